* Hapcel bench: hap_c2_1 at one (slew, load) point, hand-written and
* independent of char/ (that one generates control-language decks and
* measures in Tcl; this one measures with .measure only).  bench/bench.tcl
* writes bench.inc beside it: the model corner, the cell netlist, a `dut`
* wrapper in this deck's port order, and the .param values below.
*
* Related pin P (node p), other pin Q (node q).  Slot k = [k*slot, (k+1)*slot),
* each edge 0.2 ns into its slot:
*   1 Q rises          2 P rises -> Z rises     3 Q falls
*   4 P falls -> Z falls                        5 P rises, Z holds 0
*   6 Q rises -> Z rises                        7 P falls, Z holds 1
.include bench.inc

* full ramp of a Liberty slew: the slew is the lo..hi time, derated
.param ramp = {slew / derate / (slew_hi - slew_lo)}
.param qramp = 20p
.param slot = {0.2n + ramp + 3n + 15n * cl / 1p}
.param e = 0.2n

Vdd vdd 0 {vdd}
Vp p 0 pwl(0 0 {2*slot+e} 0 {2*slot+e+ramp} {vdd} {4*slot+e} {vdd} {4*slot+e+ramp} 0
+ {5*slot+e} 0 {5*slot+e+ramp} {vdd} {7*slot+e} {vdd} {7*slot+e+ramp} 0)
Vq q 0 pwl(0 0 {1*slot+e} 0 {1*slot+e+qramp} {vdd} {3*slot+e} {vdd} {3*slot+e+qramp} 0
+ {6*slot+e} 0 {6*slot+e+qramp} {vdd})
Xdut z p q vdd 0 dut
* load through a 0 V sense source, so its charge is measured, not assumed
Vload z zl 0
Cload zl 0 {cl}

.option reltol=1e-4 method=gear
.tran 1p {9*slot} 0 {tmax}

* delays and transitions of the two switching edges
.measure tran d_rise trig v(p) val={vdd*in_r} rise=1 td={2*slot} targ v(z) val={vdd*out_r} rise=1 td={2*slot}
.measure tran t_rise trig v(z) val={vdd*slew_lo} rise=1 td={2*slot} targ v(z) val={vdd*slew_hi} rise=1 td={2*slot}
.measure tran d_fall trig v(p) val={vdd*in_f} fall=1 td={4*slot} targ v(z) val={vdd*out_f} fall=1 td={4*slot}
.measure tran t_fall trig v(z) val={vdd*slew_hi} fall=1 td={4*slot} targ v(z) val={vdd*slew_lo} fall=1 td={4*slot}

* the sense: where Z went on P's rising (slot 2) and falling (slot 4) edge,
* and that it stayed put on the edges that must not move it (slots 5, 7)
.measure tran z2a find v(z) at={2*slot}
.measure tran z2b find v(z) at={3*slot}
.measure tran z4a find v(z) at={4*slot}
.measure tran z4b find v(z) at={5*slot}
.measure tran z5max max v(z) from={5*slot} to={6*slot}
.measure tran z7min min v(z) from={7*slot} to={8*slot}

* per-slot supply charge (a fixed 2 ps step keeps .measure's integral honest),
* load charge, input charge, quiet supply current
.measure tran qd2 integ i(Vdd) from={2*slot} to={3*slot}
.measure tran qd4 integ i(Vdd) from={4*slot} to={5*slot}
.measure tran qd5 integ i(Vdd) from={5*slot} to={6*slot}
.measure tran qd7 integ i(Vdd) from={7*slot} to={8*slot}
.measure tran ql2 integ i(Vload) from={2*slot} to={3*slot}
.measure tran ql4 integ i(Vload) from={4*slot} to={5*slot}
.measure tran qp2 integ i(Vp) from={2*slot} to={3*slot}
.measure tran qp4 integ i(Vp) from={4*slot} to={5*slot}
.measure tran qp5 integ i(Vp) from={5*slot} to={6*slot}
.measure tran qp7 integ i(Vp) from={7*slot} to={8*slot}
.measure tran iq2 find i(Vdd) at={2*slot+e/2}
.measure tran iq3 find i(Vdd) at={3*slot+e/2}
.measure tran iq4 find i(Vdd) at={4*slot+e/2}
.measure tran iq5 find i(Vdd) at={5*slot+e/2}
.measure tran iq6 find i(Vdd) at={6*slot+e/2}
.measure tran iq7 find i(Vdd) at={7*slot+e/2}
.measure tran iq8 find i(Vdd) at={8*slot+e/2}
.measure tran slotlen param='slot'
.end
