# ORFS POST_SYNTH_TCL for a design that instantiates Hapcel cells: keeps every
# hap instance as written.  The resizer and the placer would otherwise treat
# them as any other cell: hap_dly2_1's Liberty function is a buffer's (the
# flow removes buffers it finds after synthesis), and a C-element could be
# resized or swapped.  dont_touch stops all of that, and global_connect skips
# a dont_touch instance: the supplies are connected first, here.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set hap_kept {}
foreach inst [[ord::get_db_block] getInsts] {
    if {[string match hap_* [[$inst getMaster] getName]]} {
        $inst setDoNotTouch 1
        lappend hap_kept [$inst getName]
    }
}
puts "hapcel: [llength $hap_kept] hap instances dont_touch: [lsort $hap_kept]"
