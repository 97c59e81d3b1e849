* Hapcel bench: one delay element (port order X A VDD VSS) at one corner,
* one input slew and one load, .measure only.  bench/dly2_sweep.tcl writes
* dly2.inc beside it: the model corner and .temp, the netlist of the element
* (a candidate of the sweep, the kit's sg13g2_dlygate4sd3_1, or an extracted
* hap_dly2_1), a `dut` wrapper X A VDD VSS, and .param vdd slew cl tmax.
*
* Slots of `slot` ns, each edge 0.2 ns into its slot:
*   0 A = 0, settle     1 A rises -> X rises     2 A falls -> X falls
* Internal energy of an edge (as char/ and the kit's Liberty count it): the
* supply energy of its slot, less leakage (mean of the currents held before
* and after the edge), less the load's C*V^2 share (VDD times the charge the
* load took from VDD: on the rising edge only).
.include dly2.inc

* full ramp of a 20-80 % slew
.param ramp = {slew / 0.6}
.param slot = 6n
.param e = 0.2n

Vdd vdd 0 {vdd}
Va a 0 pwl(0 0 {slot+e} 0 {slot+e+ramp} {vdd} {2*slot+e} {vdd} {2*slot+e+ramp} 0)
Xdut x a vdd 0 dut
Cload x 0 {cl}
* charge integrators: v(qdd), v(qa) = charge the source gave, in fC (1 fF),
* integrated by the solver itself so it balances against the load's C*dV;
* the 1e14 ohm shunt only gives the node a DC path, and .ic starts both at 0
* (else the operating point parks them at leakage times 1e14)
Fqdd 0 qdd Vdd -1
Cqdd qdd 0 1f
Rqdd qdd 0 1e14
Fqa 0 qa Va -1
Cqa qa 0 1f
Rqa qa 0 1e14
.ic v(qdd)=0 v(qa)=0

.option reltol=1e-4 method=gear
.tran 1p {3*slot+0.1n} 0 {tmax}

.measure tran d_rise trig v(a) val={vdd/2} rise=1 targ v(x) val={vdd/2} rise=1
.measure tran d_fall trig v(a) val={vdd/2} fall=1 targ v(x) val={vdd/2} fall=1
.measure tran t_rise trig v(x) val={vdd*0.2} rise=1 targ v(x) val={vdd*0.8} rise=1
.measure tran t_fall trig v(x) val={vdd*0.8} fall=1 targ v(x) val={vdd*0.2} fall=1
* X settled where it should, and no second crossing (a clean edge)
.measure tran x0 find v(x) at={slot}
.measure tran x1 find v(x) at={2*slot}
.measure tran x2 find v(x) at={3*slot}
.measure tran n_rise_x when v(x)={vdd/2} cross=3
* supply and input charge per slot (fC), leakage currents held (A)
.measure tran q1a find v(qdd) at={slot}
.measure tran q1b find v(qdd) at={2*slot}
.measure tran q2b find v(qdd) at={3*slot}
.measure tran qa1a find v(qa) at={slot}
.measure tran qa1b find v(qa) at={2*slot}
.measure tran qa2b find v(qa) at={3*slot}
.measure tran i0 find i(Vdd) at={slot}
.measure tran i1 find i(Vdd) at={2*slot}
.measure tran i2 find i(Vdd) at={3*slot}
* energies (fJ) and input capacitance (fF)
.measure tran e_rise param='vdd*(q1b-q1a) + vdd*(i0+i1)/2*slot*1e15 - vdd*cl*1e15*(x1-x0)'
.measure tran e_fall param='vdd*(q2b-q1b) + vdd*(i1+i2)/2*slot*1e15'
.measure tran cin_rise param='(qa1b-qa1a)/vdd'
.measure tran cin_fall param='(qa1b-qa2b)/vdd'
* leakage held with A = 0 (settled since the operating point)
.measure tran leak_nw param='-vdd*i0*1e9'
.end
