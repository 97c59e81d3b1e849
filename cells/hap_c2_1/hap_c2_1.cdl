************************************************************************
* Library Name: hapcel
* Cell Name:    hap_c2_1
* View Name:    schematic (written by hand from the circuit, not the layout)
*
* Symmetric 2-input Muller C-element, drive 1: Z follows A and B when they
* agree and holds otherwise.  Static "mirror majority" core
*   zb = NOT( A.B + Z.(A+B) )   then   Z = NOT zb
* so the feedback is through full-strength stacks (no ratioed keeper to
* fight): every input edge costs only the charge of the nodes it switches.
* Core devices are small (they only drive the output inverter's gate); the
* output inverter's n matches the kit's drive-1 inverter (0.74u); its p is
* 0.96u, what the row leaves beside the gate contacts.
************************************************************************
.SUBCKT hap_c2_1 Z A B VDD VSS
*.PININFO A:I B:I Z:O VDD:B VSS:B
* pull-down: A.B through the series pair, Z.(A+B) through x
MNA1 x  A  VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNB1 x  B  VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNZ  zb Z  x   VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNB2 zb B  y   VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNA2 y  A  VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
* pull-up: the mirror of the pull-down
MPA1 xp A  VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MPB1 xp B  VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MPZ  zb Z  xp  VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MPB2 zb B  yp  VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MPA2 yp A  VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
* output inverter
MN0  Z  zb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0  Z  zb VDD VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
.ENDS
