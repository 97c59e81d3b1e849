# Step 10 (LEF half): each cell's LEF comes from Magic and is committed
# (cells/<cell>/<cell>.lef); the committed one equals the regenerated one, and
# scripts/lef_check.py holds it against the GDS: SIZE, every pin present,
# every pin and OBS shape on its layer's shapes in the GDS (any layer the LEF
# names), the internal wiring obstructed.  Damaged copies must each be caught.

namespace eval ::lef {}

# lef_check CELL LEF: the check against the cell's regenerated GDS, with the
# catalogue's pins and the supplies as the pins the LEF must have.
proc ::lef::check {cell lef} {
    set pins [concat [dict get [hap::cell_info $cell] pins] VDD VSS]
    ::t::run $::env(PYTHON_EXE) scripts/lef_check.py $lef \
        $::t::build/views/$cell/$cell.gds $cell {*}$pins
}

proc ::lef::committed {cell} { return $::t::root/cells/$cell/$cell.lef }
proc ::lef::text {cell} { set f [open [committed $cell]]; set t [read $f]; close $f; return $t }
proc ::lef::text_of {file} { set f [open $file]; set t [read $f]; close $f; return $t }

# Write a damaged copy of CELL's committed LEF and return its path.
proc ::lef::write {cell name txt} {
    file mkdir $::t::build/damage/lef
    set out $::t::build/damage/lef/${cell}_$name.lef
    set f [open $out w]; puts -nonewline $f $txt; close $f
    return $out
}

# The first RECT of PIN PIN: {from to layer x1 y1 x2 y2}, from/to the indices
# of the statement "RECT ... ;" in the text, layer the LAYER it is drawn on.
proc ::lef::pin_rect {txt pin} {
    set s [string first "\n  PIN $pin\n" $txt]
    set e [string first "\n  END $pin\n" $txt $s]
    if {$s < 0 || $e < 0} { error "no PIN $pin" }
    if {![regexp -start $s -indices {RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} $txt all]
            || [lindex $all 0] > $e} { error "PIN $pin has no RECT" }
    regexp -start $s {RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} $txt -> x1 y1 x2 y2
    set before [string range $txt $s [lindex $all 0]]
    set layer [lindex [regexp -all -inline {LAYER\s+(\S+)} $before] end]
    return [list {*}$all $layer $x1 $y1 $x2 $y2]
}

# CELL's LEF with the first RECT of PIN replaced by STATEMENT.
proc ::lef::with_rect {cell pin statement} {
    set txt [text $cell]
    lassign [pin_rect $txt $pin] from to
    return [string replace $txt $from $to $statement]
}
proc ::lef::rect {x1 y1 x2 y2} { format "RECT %.3f %.3f %.3f %.3f ;" $x1 $y1 $x2 $y2 }

set cells [::t::cells]
foreach cell $cells {
    set info [hap::cell_info $cell]
    set pin [lindex [dict get $info inputs] 0]      ;# the pin the damage is done to
    set last [lindex [dict get $info inputs] end]

    ::t::check "lef $cell: committed LEF equals the regenerated one" {
        ::t::cell_views $cell
        set c [::lef::committed $cell]
        if {![file exists $c]} { error "no committed LEF $c" }
        if {[catch {exec cmp $c $::t::build/views/$cell/$cell.lef} msg]} { error "committed LEF is stale: $msg" }
        expr 1
    }

    ::t::check "lef $cell: every pin and OBS shape lies on its layer in the layout, internal wiring obstructed" {
        ::t::cell_views $cell
        ::lef::check $cell [::lef::committed $cell]
        expr 1
    }

    # the pin's first rect as committed
    if {[catch {::lef::pin_rect [::lef::text $cell] $pin} r]} {
        ::t::check "lef $cell: pin $pin has a RECT to damage" [list error $r]
        continue
    }
    lassign $r from to layer x1 y1 x2 y2

    ::t::must_fail "lef $cell damage: pin $pin moved 0.5 um off its shape is caught" {
        ::lef::check $cell [::lef::write $cell pin_moved [::lef::with_rect $cell $pin \
            [::lef::rect $x1 [expr {$y1 + 0.5}] $x2 [expr {$y2 + 0.5}]]]]
    } "*pin $pin rect*off its $layer*"

    # the gate has no tolerance: one grid step out fails, anything on the shape passes
    ::t::must_fail "lef $cell gate: pin $pin one grid step (5 nm) past its shape is caught" {
        ::lef::check $cell [::lef::write $cell pin_grid [::lef::with_rect $cell $pin \
            [::lef::rect [expr {$x1 - 0.005}] [expr {$y1 - 0.005}] [expr {$x2 + 0.005}] [expr {$y2 + 0.005}]]]]
    } "*pin $pin rect*off its $layer*"
    ::t::check "lef $cell gate: pin $pin shrunk 5 nm inside its shape passes" {
        ::lef::check $cell [::lef::write $cell pin_inside [::lef::with_rect $cell $pin \
            [::lef::rect [expr {$x1 + 0.005}] [expr {$y1 + 0.005}] [expr {$x2 - 0.005}] [expr {$y2 - 0.005}]]]]
        expr 1
    }

    # a shape on a layer where the GDS has none: this rect alone goes up a layer
    set up [expr {$layer eq "Metal2" ? "Metal3" : "Metal2"}]
    ::t::must_fail "lef $cell damage: a pin $pin shape moved to $up (none in the layout) is caught" {
        ::lef::check $cell [::lef::write $cell pin_$up [::lef::with_rect $cell $pin \
            "LAYER $up ;\n        [::lef::rect $x1 $y1 $x2 $y2]\n      LAYER $layer ;"]]
    } "*pin $pin rect*off its $up*the GDS has no $up there*"

    ::t::must_fail "lef $cell damage: pin $last removed is caught" {
        set txt [::lef::text $cell]
        if {![regsub "\n  PIN $last\n.*?\n  END $last\n" $txt "\n" txt]} { error "no PIN $last" }
        ::lef::check $cell [::lef::write $cell no_$last $txt]
    } "*pin $last of the GDS is missing from the LEF*"

    if {[regexp {\n  OBS\n} [::lef::text $cell]]} {
        ::t::must_fail "lef $cell damage: OBS removed is caught (internal wiring left bare)" {
            set txt [::lef::text $cell]
            if {![regsub {\n  OBS\n.*?\n  END\n} $txt "\n" txt]} { error "no OBS" }
            ::lef::check $cell [::lef::write $cell no_obs $txt]
        } "*internal wiring*not covered by OBS*"
        # the coverage has no tolerance either: one OBS rect 5 nm short of its wiring
        ::t::must_fail "lef $cell gate: an OBS rect one grid step (5 nm) short of its wiring is caught" {
            set txt [::lef::text $cell]
            set s [string first "\n  OBS\n" $txt]
            regexp -start $s -indices {RECT\s+\S+\s+\S+\s+\S+\s+\S+\s*;} $txt all
            regexp -start $s {RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} $txt -> a b c d
            set txt [string replace $txt {*}$all [::lef::rect $a $b $c [expr {$d - 0.005}]]]
            ::lef::check $cell [::lef::write $cell obs_short $txt]
        } "*internal wiring*not covered by OBS*"
    } else {
        puts "note: $cell has no OBS in its LEF (no internal wiring): OBS-removed case not applicable"
    }

    ::t::must_fail "lef $cell damage: a SIZE that disagrees with the boundary is caught" {
        set txt [::lef::text $cell]
        if {![regexp {SIZE ([0-9.]+) BY} $txt -> w]} { error "no SIZE" }
        regsub {SIZE [0-9.]+ BY} $txt [format "SIZE %.3f BY" [expr {$w + 0.48}]] txt
        ::lef::check $cell [::lef::write $cell size $txt]
    } "*SIZE*GDS boundary*"
}

# The merged LEF (libs.ref/hapcel/lef/hapcel.lef, scripts/libviews.tcl) is what
# a flow reads: OpenROAD must read it beside the kit's tech LEF with no parser
# message and find every cell of the catalogue as a master.  A copy with one
# header line left uncommented (how the header once went out) must fail.
proc ::lef::openroad_reads {lef} {
    set dir $::t::build/lef_read
    file mkdir $dir
    set tech [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
    set f [open $dir/read.tcl w]
    puts $f "read_lef $tech"
    puts $f "read_lef $lef"
    puts $f {puts "masters: [lmap m [[lindex [[ord::get_db] getLibs] end] getMasters] {$m getName}]"}
    puts $f "exit"
    close $f
    catch {exec openroad -no_init -no_splash -exit $dir/read.tcl 2>@1} out
    if {[regexp -line {^.*(\[ERROR|LEFPARS|discarded|Error).*$} $out bad]} { error "OpenROAD on [file tail $lef]: $bad" }
    if {![regexp -line {^masters: (.*)$} $out -> masters]} { error "OpenROAD read no library from $lef:\n$out" }
    foreach cell [hap::cell_list] {
        if {$cell ni $masters} { error "no master $cell in $lef (masters: $masters)" }
    }
    return 1
}
if {[::t::once]} {
    set lef_merged [file join $::t::root libs.ref hapcel lef hapcel.lef]
    ::t::check "lef: OpenROAD reads the merged hapcel.lef with no message, every catalogue cell a master" {
        ::lef::openroad_reads $lef_merged
    }
    ::t::must_fail "lef: a merged LEF with a header line left uncommented is caught" {
        set f [open $lef_merged]; set t [read $f]; close $f
        set bad [::lef::write merged header_uncommented [regsub -line {^# (Cells: .*)$} $t {\1}]]
        if {$bad eq "" || [string first "\nCells: " [::lef::text_of $bad]] < 0} { error "damage not applied" }
        ::lef::openroad_reads $bad
    } "OpenROAD on *"
}
