# Netlist handling for the characterizer: turn the cell's netlist into
# something ngspice can include, and read its port order.
#
# The kit's sg13_lv_nmos/pmos are subcircuits in ngspice (PSP via OSDI), so
# the CDL's M cards must become X cards; Magic's pex.spice already uses X.
namespace eval char {}

# subckt_ports FILE CELL -> port names in the file's .subckt order.
# Magic may order ports differently from the CDL, so decks never assume it.
proc char::subckt_ports {file cell} {
    set f [open $file]; set text [read $f]; close $f
    # join SPICE continuation lines first
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] >= 2 && [string equal -nocase [lindex $w 0] .subckt]
                && [string equal -nocase [lindex $w 1] $cell]} {
            set ports {}
            foreach p [lrange $w 2 end] {
                if {[string first = $p] >= 0} break
                lappend ports $p
            }
            return $ports
        }
    }
    error "no .subckt $cell in $file"
}

# prepare SRC DST: write an includable netlist.  CDL (.cdl, a schematic) gets
# its M cards rewritten as X cards and keeps the model's pre_layout default;
# any other netlist is an extraction and every kit MOS card gets spec.tcl's
# `extracted pre_layout` (reports/prelayout.md: Magic extracts wires only, so
# the model keeps its own gate-to-S/D fringe).  Repeated element names (an
# extraction can leave them) get a suffix, as ngspice needs them unique.
proc char::prepare_netlist {src dst} {
    set f [open $src]; set text [read $f]; close $f
    regsub -all {\n\+} $text " " text
    set schematic [string match -nocase *.cdl $src]
    set pre_layout ""
    if {!$schematic && [dict exists $::hapspec extracted pre_layout]} {
        set pre_layout [dict get $::hapspec extracted pre_layout]
    }
    set out {}
    set seen {}
    foreach line [split $text \n] {
        if {[regexp {^[Mm]\S*\s} $line]} { set line X$line }
        set w [regexp -all -inline {\S+} $line]
        if {[regexp {^[Xx]} $line] && [llength $w] > 5
                && [regexp -nocase {^sg13_(lv|hv)_(n|p)mos$} [lindex $w 5]] && $pre_layout ne ""} {
            set w [lsearch -all -inline -not -regexp $w {(?i)^pre_layout=}]
            lappend w pre_layout=$pre_layout
            set line [join $w " "]
        }
        if {[regexp {^([A-Za-z]\S*)(.*)$} $line -> name rest] && ![string match .* $name]} {
            set key [string tolower $name]
            set n 1
            while {[dict exists $seen $key]} { set key [string tolower $name]_$n; incr n }
            if {$n > 1} { set line [string range $key 0 end]$rest }
            dict set seen $key 1
        }
        lappend out $line
    }
    file mkdir [file dirname $dst]
    set f [open $dst w]; puts -nonewline $f [join $out \n]; close $f
    return $dst
}

# instance NAME CELL PORTS CONN -> an X line, CONN a dict port -> net
# (case-insensitive on the port, as SPICE is).
proc char::instance {name cell ports conn} {
    set nets {}
    foreach p $ports {
        set hit ""
        dict for {k v} $conn { if {[string equal -nocase $k $p]} { set hit $v } }
        if {$hit eq ""} { error "port $p of $cell not connected" }
        lappend nets $hit
    }
    return "X$name [join $nets] $cell"
}
