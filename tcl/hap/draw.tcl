# Small drawing procs shared by the generators.  All coordinates in microns,
# relative to the cell origin (lower-left of the abutment box).

# Magic's internal grid here is 5 nm: snap so float sums never round apart.
proc hap::snap {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc hap::setbox {x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
}

proc hap::rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# Start a cell from nothing, even when a .mag of that name sits in the folder.
proc hap::fresh_cell {name} {
    load $name -silent
    box -50 -50 50 50
    select area
    delete
    erase
    erase labels
    select clear
    box 0 0 0 0
}

# Where the kit's generator puts a device's gate relative to the placement box:
# measured once per device kind and width in a scratch cell, so a change in the
# generator's surrounds cannot shift our layout silently.
proc hap::fet_offset {kind w {l ""}} {
    variable fet_offsets
    set key $kind,$w,$l
    if {[info exists fet_offsets($key)]} { return $fet_offsets($key) }
    # draw it far from the cell, measure its gate, erase it again
    box 100 100 100 100
    # a fresh instance name each time: gencell would edit an existing one
    set probe [new_fet_name]
    uplevel #0 [list magic::gencell sg13g2::$kind $probe {*}[fet_params $w $l]]
    select cell $probe
    lassign [box values] bx1 by1 bx2 by2
    flatten -doinplace $probe
    select clear
    box $bx1 $by1 $bx2 $by2
    select area [expr {[string match *pmos $kind] ? "pmos" : "nmos"}]
    lassign [select bbox] gx1 gy1 gx2 gy2
    select clear
    box $bx1 $by1 $bx2 $by2
    erase
    erase labels
    set fet_offsets($key) [list [expr {($gx1 + $gx2) / 2.0 - 100}] [expr {$gy1 - 100}]]
    return $fet_offsets($key)
}

# One finger, no Via1/Metal2 on its terminals and no gate contacts: the cell
# wires its own gates and contacts, so the generator only draws the device.
# Channel length l: the kit's minimum unless given (long devices of dly2).
proc hap::fet_params {w {l ""}} {
    variable lmin
    if {$l eq ""} { set l $lmin }
    return [list w $w l $l m 1 nf 1 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0]
}

# Place a device with its gate centred at x=gx and its channel starting at y=dy
# (channel length l, default the minimum), then flatten it so neighbours can
# share source/drain contacts.
proc hap::new_fet_name {} {
    variable fet_count
    if {![info exists fet_count]} { set fet_count 0 }
    return hapfet[incr fet_count]
}

proc hap::fet {kind w gx dy {l ""}} {
    lassign [fet_offset $kind $w $l] ox oy
    set name [new_fet_name]
    set x [snap [expr {$gx - $ox}]]
    set y [snap [expr {$dy - $oy}]]
    box $x $y $x $y
    uplevel #0 [list magic::gencell sg13g2::$kind $name {*}[fet_params $w $l]]
    select cell $name
    flatten -doinplace $name
    select clear
}

# Remove a generated source/drain contact with the Metal1 the generator puts
# 0.05 either side of it; erasing a contact also takes its diffusion, which the
# caller paints back to the shape it wants.
proc hap::clear_contact {diff x1 x2 y1 y2} {
    set dc [expr {$diff eq "ndiff" ? "ndc" : "pdc"}]
    setbox $x1 $y1 $x2 $y2
    erase $dc
    erase m1
}

# The same, with the whole area given back to diffusion.
proc hap::uncontact {diff x1 x2 y1 y2} {
    clear_contact $diff $x1 $x2 $y1 $y2
    rect $diff $x1 $y1 $x2 $y2
}

# Source/drain contact bar centred at x, with Metal1 0.05 beyond it in x as
# the generator draws it (M1.c1's end-cap).
proc hap::diffcontact {dc x y1 y2} {
    rect $dc [expr {$x-0.08}] $y1 [expr {$x+0.08}] $y2
    rect m1  [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2
}

# Poly contact: contact centred at (x,y), poly pad and Metal1 around it.
# Metal1 gets its 0.05 end-cap in x; the wires run through pads along x.
proc hap::polycontact {x y} {
    rect poly [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    rect m1   [expr {$x-0.13}] [expr {$y-0.08}] [expr {$x+0.13}] [expr {$y+0.08}]
    rect pc   [expr {$x-0.08}] [expr {$y-0.08}] [expr {$x+0.08}] [expr {$y+0.08}]
}

# The row frame of the template: Metal1 rails, taps under them, NWell.
proc hap::frame {w} {
    variable row
    dict with row {
        set rh [expr {$rail_width / 2.0}]
        rect m1 0 [expr {-$rh}] $w $rh
        rect m1 0 [expr {$height - $rh}] $w [expr {$height + $rh}]
        rect nwell [expr {-$nwell_xext}] $nwell_ybot [expr {$w + $nwell_xext}] $nwell_ytop
        # taps in every cell, contacts on the site pitch so abutting cells line up
        set t $tap_activ_halfheight
        rect psubdiff 0 [expr {-$t}] $w $t
        rect nsubdiff 0 [expr {$height - $t}] $w [expr {$height + $t}]
        for {set x $tap_cont_offset} {$x + 0.16 <= $w - 0.07 + 1e-9} {set x [expr {$x + $tap_cont_pitch}]} {
            set x2 [expr {$x + 0.16}]
            rect psc $x -0.08 $x2 0.08
            rect nsc $x [expr {$height - 0.08}] $x2 [expr {$height + 0.08}]
        }
    }
}

# pSD over the p devices as the kit draws it: one band past both cell edges.
# Magic would bloat it from the diffusion in steps that leave sub-rule notches
# (pSD.b) against a neighbour; a mask hint puts the band in the stream as drawn.
# (The tap's pSD, bloated from the tap, is already a full-width band.)  Magic
# keeps neither a mask hint through a save nor more than one box of it when the
# cell was read from disk, so this is applied at stream-out, from the
# abutment box.
proc hap::implant_hints {} {
    variable row
    set bb [property FIXED_BBOX]
    set w [expr {[lindex $bb 2] - [lindex $bb 0]}]
    dict with row {
        property MASKHINTS_PSD [list [expr {-$psd_pmos_xext}] $psd_pmos_ybot \
                                    [expr {$w + $psd_pmos_xext}] $psd_pmos_ytop]
    }
}

# Label a port on a Metal1 shape and give it its LEF direction and use.
proc hap::pin {name idx class use x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    label $name c metal1
    select area label
    port make $idx
    port class $class
    port use $use
    select clear
}

# Abutment box and the LEF properties Magic writes for a core cell.
proc hap::cellprops {w} {
    variable row
    # in `units microns` mode Magic takes the box in microns
    property FIXED_BBOX "0 0 $w [dict get $row height]"
    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"
}

# Save with a fixed timestamp so two runs write the same bytes.  Magic stamps
# the time of saving when the cell was first read from an older file, so the
# line is set in the written file as well.
proc hap::finish {name} {
    variable timestamp
    select top cell
    cellname timestamp $name $timestamp
    save $name
    set f [open $name.mag r]; set txt [read $f]; close $f
    regsub -line {^timestamp \d+$} $txt "timestamp $timestamp" txt
    set f [open $name.mag w]; puts -nonewline $f $txt; close $f
    return $name
}
