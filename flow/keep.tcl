# POST_SYNTH hook: connect the supplies, then freeze the netlist.  global_connect
# skips anything marked dont_touch, so the supplies come first and stay
# unfrozen.  With every instance and signal net frozen, no placement or repair
# step can remove, resize or buffer anything: the netlist comes out as it went in.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set block [ord::get_db_block]
set n_inst 0; set n_net 0
foreach inst [$block getInsts] { $inst setDoNotTouch 1; incr n_inst }
foreach net [$block getNets] {
    if {[$net getSigType] eq "SIGNAL"} { $net setDoNotTouch 1; incr n_net }
}
puts "hap keep: $n_inst instances and $n_net signal nets dont_touch"
