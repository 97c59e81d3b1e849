# Step 10 (LEF half): the LEF comes from Magic and is committed; the committed
# one equals the regenerated one, and every pin shape sits on its own Metal1.

set V $::t::build/views/hap_c2_1
set committed $::t::root/cells/hap_c2_1/hap_c2_1.lef

proc ::t::lef_check {lef} {
    ::t::run $::env(PYTHON_EXE) scripts/lef_check.py $lef \
        $::t::build/views/hap_c2_1/hap_c2_1.gds hap_c2_1
}

# A copy of the LEF with one edit applied by `string map`-style regsub.
proc ::t::lef_variant {name from to} {
    set f [open $::t::root/cells/hap_c2_1/hap_c2_1.lef]; set txt [read $f]; close $f
    if {![regsub -- $from $txt $to txt]} { error "variant $name: pattern not found" }
    file mkdir $::t::build/damage
    set out $::t::build/damage/$name.lef
    set f [open $out w]; puts -nonewline $f $txt; close $f
    return $out
}

::t::check "lef: committed LEF equals the regenerated one" {
    ::t::run make views
    expr {[catch {exec cmp $committed $V/hap_c2_1.lef} msg] == 0 ? 1 : [error "committed LEF is stale: $msg"]}
}

::t::check "lef: every pin and OBS shape lies on the layout's Metal1" {
    ::t::lef_check $committed
    expr 1
}

# Pin A is one rect on track T4: "RECT 0.415 2.040 2.715 2.200".
::t::must_fail "lef damage: pin A moved 0.5 um off its shape is caught" {
    ::t::lef_check [::t::lef_variant pin_moved {RECT 0\.415 2\.040 2\.715 2\.200} {RECT 0.415 2.540 2.715 2.700}]
} "*pin A rect*off its Metal1*"
::t::must_fail "lef gate: pin A one grid step (5 nm) past its shape is caught" {
    ::t::lef_check [::t::lef_variant pin_grid {RECT 0\.415 2\.040 2\.715 2\.200} {RECT 0.415 2.045 2.715 2.205}]
} "*pin A rect*off its Metal1*"
::t::check "lef gate: pin A shrunk inside its shape passes" {
    ::t::lef_check [::t::lef_variant pin_inside {RECT 0\.415 2\.040 2\.715 2\.200} {RECT 0.420 2.045 2.710 2.195}]
    expr 1
}
::t::must_fail "lef damage: a SIZE that disagrees with the boundary is caught" {
    ::t::lef_check [::t::lef_variant size {SIZE 3\.840 BY} {SIZE 4.320 BY}]
} "*SIZE*GDS boundary*"
