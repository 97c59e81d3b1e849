# hap: Hapcel's cell generators and views for IHP SG13G2, run inside Magic.
# One namespace, one generator proc per cell family (hap::gen_<family>), the
# defaults in this file; the catalogue (families, drives, pins, functions)
# is tcl/hap/catalogue.tcl.
namespace eval hap {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # Devices come from the kit's generators; these are its names.
    variable nfet sg13_lv_nmos
    variable pfet sg13_lv_pmos
    variable lmin 0.13

    # .mag timestamp written on every save (repeatable output; 2026-12-16)
    variable timestamp 1797379200
}

# The kit must be ihp-sg13g2: anything else is `nokit`, never a silent fallback.
# hapcel.magicrc says why in hap_kit_why when it could not load the kit.
proc hap::kit_check {} {
    global hap_kit_ok hap_kit_why env
    if {[info exists hap_kit_ok] && $hap_kit_ok && [tech name] eq "ihp-sg13g2"} return
    if {[info exists hap_kit_why] && $hap_kit_why ne ""} {
        error "nokit: $hap_kit_why"
    }
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "(unset)"}]
    error "nokit: hap needs PDK=ihp-sg13g2 with the kit under PDK_ROOT, started by hapcel.magicrc (PDK is $pdk, tech is [tech name])"
}

# Magic prints a "Root cell box" report every time `box llx lly urx ury` sets
# the box; `box values` sets it silently.  Every proc of the namespace (the
# drawing procs and each family's generator) finds this `box` first.
# (Magic finds its command by the name it is called with, so `::box` will not
# do: the call is made from the global namespace.)
proc hap::box {args} {
    if {[llength $args] == 4} { set args [linsert $args 0 values] }
    return [namespace eval :: [list box {*}$args]]
}

# hap::batch SCRIPT: a job for Magic run from a script file
#   magic -dnull -noconsole -rcfile <repo>/hapcel.magicrc job.tcl
# runs SCRIPT at global level and ends Magic: status 0 when it ran through,
# 1 with the error on stderr when it failed (Magic itself would report an
# error in job.tcl and still exit 0).
proc hap::batch {script} {
    if {[catch {uplevel #0 $script} err]} {
        puts stderr "hap: $err"
        # not `quit`: it ends Magic with status 0 before `exit` runs
        exit 1
    }
    quit -noprompt
}

proc hap::cell_name {family drive} { return hap_${family}_${drive} }

# hap::cells: the catalogue, a family a line (drives, pins, kit neighbour, function).
proc hap::cells {} { return [catalogue_table] }

# Planned commands say they are planned, not "invalid command name".
foreach {cmd msg} $::hap::planned {
    proc hap::$cmd {args} [list error $msg]
}

# hap::cell FAMILY -drive N : draw the cell and save FAMILY_N.mag in the current folder.
proc hap::cell {family args} {
    variable catalogue
    set drive 1
    foreach {opt val} $args {
        switch -- $opt {
            -drive  { set drive $val }
            default { error "hap::cell: unknown option '$opt' (expected -drive N)" }
        }
    }
    if {[llength $args] % 2} { error "hap::cell: option '[lindex $args end]' needs a value" }
    if {![dict exists $catalogue $family]} {
        error "hap::cell: unknown cell family '$family' (offered: [join [dict keys $catalogue] {, }])"
    }
    set offered [dict get $catalogue $family drives]
    if {$drive ni $offered} {
        error "hap::cell: $family has no drive '$drive' (offered: [join $offered {, }])"
    }
    kit_check
    if {![llength [info commands ::hap::gen_$family]]} {
        error "hap::cell: $family is in the catalogue but its generator tcl/hap/$family.tcl is missing"
    }
    set name [cell_name $family $drive]
    # The same bytes whatever ran before: a cell already in memory keeps its
    # properties (hap::views' mask hint) through the generator's erase.
    load $name -silent
    foreach p [property] { property [lindex $p 0] "" }
    gen_$family $name $drive
    return $name
}

# wrapper_tool FILE SCRIPT: SCRIPT's result in an interpreter of its own
# that has sourced wrapper/FILE: the wrapper tools are plain Tcl and leave
# Magic's session as it was.
proc hap::wrapper_tool {file script} {
    variable root
    kit_check
    set i [interp create]
    try {
        $i eval [list set ::argv {}]
        $i eval [list source [file join $root wrapper $file]]
        return [$i eval $script]
    } finally {
        interp delete $i
    }
}

# hap::wrapper KIND -ctl N -data M -corner C: one micropipeline control
# wrapper routed, extracted, simulated and checked (wrapper/run.tcl, which
# also runs from tclsh); prints a progress line a step and the row, returns
# the row as a CSV line.
proc hap::wrapper {args} {
    return [wrapper_tool run.tcl [list apply {{argv} { hapw::csv_row [hapw::wrapper {*}$argv] }} $args]]
}

# hap::study -ctl {2 4 8} -data {16 64} -corners {typ slow} ?-kinds {..}?:
# every wrapper kind at every size and corner asked for, in parallel and
# resumable, ranked (wrapper/study.tcl, which also runs from tclsh); prints
# a progress line a row, the table and the ranking; returns the paths of the
# CSV, the plot and the report.
proc hap::study {args} {
    return [wrapper_tool study.tcl [list apply {{argv} {
        hapw::study {*}$argv
        dict values [hapw::study_paths [hapw::study_options $argv]]
    }} $args]]
}
