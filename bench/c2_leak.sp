* Hapcel bench: hap_c2_1 leakage in one state, by DC operating point (char/
* gets it from a long transient instead).  bench.inc (from bench/bench.tcl)
* sets the corner, the `dut` wrapper and .param vdd, va, vb, vz: the input
* levels and the held output the .nodeset steers the bistable core into.
.include bench.inc
Vdd vdd 0 {vdd}
Va a 0 {va}
Vb b 0 {vb}
Vsweep sw 0 0
Xdut z a b vdd 0 dut
.nodeset v(z)={vz}
* a one-step DC sweep, so that .measure can read the operating point
.dc Vsweep 0 1m 1m
.measure dc idd find i(Vdd) at=0.5m
.measure dc zop find v(z) at=0.5m
.end
