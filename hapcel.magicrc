# Hapcel start-up for Magic 8.3:
#   PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile <repo>/hapcel.magicrc
# Loads the kit's own magicrc (tech, device generators), then the hap package.
# A wrong or missing kit is not an error here, so that hap::cell can say `nokit`
# clearly instead of Magic quitting on the kit's start-up.
set hap_root [file dirname [file normalize [info script]]]
set hap_kit_ok 0
if {[info exists env(PDK)] && $env(PDK) eq "ihp-sg13g2" && [info exists env(PDK_ROOT)]} {
    set hap_kitrc $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
    if {[file readable $hap_kitrc]} {
        source $hap_kitrc
        set hap_kit_ok [expr {[tech name] eq "ihp-sg13g2"}]
    }
}
# Repeatable GDS and generator output (the kit's rc leaves the seed random).
catch {random seed 20261216}
lappend auto_path [file join $hap_root tcl]
package require hap
