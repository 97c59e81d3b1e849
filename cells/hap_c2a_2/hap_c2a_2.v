// hap_c2a_2: asymmetric C-element, P acts on Z's rising edge only, drive 2.
// Z rises when A = P = 1, falls when A = 0 whatever P is, holds otherwise.
// Written by char/specify.tcl from the catalogue (tcl/hap/catalogue.tcl,
// next: A&(P|Z)) and hapcel_typ_1p20V_25C.lib; do not edit, `make lib`.
/// sta-blackbox: timing from the Liberty (OpenSTA reads no behavioural Verilog)
`timescale 1ns/1ps
`celldefine
module hap_c2a_2 (Z, A, P);
  output Z;
  input  A, P;
  reg    z_r;
  initial z_r = 1'bx;
  // the output's next value; an unknown input keeps it only where the
  // known ones already decide it (four-valued & and |)
  always @(A or P) z_r = A&(P|z_r);
  assign Z = z_r;
  specify
    // (rise, fall) = the default arc's cell_rise, cell_fall at the first index
    // point (input slew 0.0186 ns, load 0.001 pF)
    (A => Z) = (0.107, 0.108);
    (P => Z) = (0.101, 0.101);  // P moves Z one way only
  endspecify
endmodule
`endcelldefine
