package ifneeded hap 0.1 [list apply {{dir} {
    foreach f {hap.tcl row.tcl draw.tcl c2.tcl views.tcl} {
        source [file join $dir $f]
    }
    package provide hap 0.1
}} $dir]
