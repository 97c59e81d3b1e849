package ifneeded hap 0.1 [list apply {{dir} {
    foreach f {catalogue.tcl logic.tcl hap.tcl row.tcl draw.tcl views.tcl} {
        source [file join $dir $f]
    }
    # one generator file a family, named as the family (hap::gen_<family>)
    foreach family [hap::families] {
        set f [file join $dir $family.tcl]
        if {[file exists $f]} { source $f }
    }
    package provide hap 0.1
}} $dir]
