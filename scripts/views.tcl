# Magic batch driver: draw a cell and write its views and Magic DRC report into
# the current folder.  Cell from the environment: HAP_FAMILY, HAP_DRIVE.
if {[catch {
    set name [hap::cell $env(HAP_FAMILY) -drive $env(HAP_DRIVE)]
    hap::views $name
    puts "magic drc errors: [hap::magic_drc $name]"
} err]} {
    puts stderr "views: $err"
    quit -noprompt
    exit 1
}
quit -noprompt
