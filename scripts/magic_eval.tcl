# Magic batch driver for tests: evaluate the Tcl in $HAP_EVAL, print its result
# as `RESULT: ...` or its error as `ERROR: ...`, then quit.
if {[catch {uplevel #0 $env(HAP_EVAL)} res]} {
    puts "ERROR: $res"
} else {
    puts "RESULT: $res"
}
quit -noprompt
