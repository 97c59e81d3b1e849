# Magic batch driver: draw a cell and write its views and Magic DRC report into
# the current folder.  Cell from the environment: HAP_CELL (e.g. hap_c2a_2).
# Exits non-zero on any error, and when Magic's own DRC finds anything.
if {[catch {
    set info [hap::cell_info $env(HAP_CELL)]
    set name [hap::cell [dict get $info family] -drive [dict get $info drive]]
    hap::views $name
    set n [hap::magic_drc $name]
    puts "magic drc errors: $n"
    if {$n} { error "Magic DRC: $n errors (see $name.magic_drc.txt)" }
} err]} {
    puts stderr "views: $err"
    # (`quit` would end Magic with status 0 first)
    exit 1
}
quit -noprompt
