* Hapcel bench: one cell's leakage in one state, by DC operating point (char/
* gets it from a long transient instead).  bench.inc (from bench/bench.tcl)
* sets the corner, the `dut` wrapper (ports z hi vdd vss: every input held
* high of the state is tied to hi, every other to vss) and .param vdd and
* z0, the held output the .nodeset steers a cell that holds state into.
* As the kit counts it, the power is what the supply and the inputs held
* high deliver: vdd * (i(Vdd) + i(Vhi)).
.include bench.inc
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vsweep sw 0 0
Xdut z hi vdd 0 dut
.nodeset v(z)={z0}
* a one-step DC sweep, so that .measure can read the operating point
.dc Vsweep 0 1m 1m
.measure dc idd find i(Vdd) at=0.5m
.measure dc ihi find i(Vhi) at=0.5m
.measure dc zop find v(z) at=0.5m
.end
