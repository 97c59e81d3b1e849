# Figures not yet met

Every figure the mission or an open issue asks for that the library does not
meet yet.  CI prints this file on every run; no release is cut while it holds a row.

| what | target | now | what was tried / next |
|---|---|---|---|
| hap_c2a_1 (asymmetric C-element) | drawn, passes every step | not drawn | after the spine |
| hap_pgen_1 (pulse generator) | drawn, passes every step; cut inner node of its delay chain must fail | not drawn | after the spine |
| hap_arrdet4_1 (4-input arrival detector) | drawn, passes every step | not drawn | after the spine |
| hap_dly2_1 (delay element) | drawn, passes every step | not drawn | after the spine |
| planted fault: swapped p and symmetric inputs of hap_c2a_1 | must fail | cell not drawn | with hap_c2a_1 |
| wrappers A, B, C and `hap::wrapper` / `hap::study` | energy per handshake, Cin-to-Dout delay, GC pulse width, area at typ and slow; CSV | not built | after the first five cells |
| GC pulse-width ripple vs loopback delay, checked against the delay chain's own simulated delay | within stated tolerance | not built | with hap_pgen_1 and hap_dly2_1 |
| core cells (c2, c3 in drives 1, 2, 4; C-elements with reset; toggle; select; call) | about 16 cells | 1 (hap_c2_1) | after the wrappers |
| routed four-stage 8-bit two-phase FIFO using every cell | routed, DRC/LVS clean | not built (a 4-stage control ring with hap_c2_1 is routed) | with the core cells |
| mutex with metastability filter | next release | not started | next release |
| XNOR-pulsed double-edge latch | phase 2 | not started | phase 2 |
