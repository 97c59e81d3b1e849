// hap_arrdet4_1: four-input arrival detector: all high while S = 0, all low while S = 1, drive 1.
// Z = AND(A,B,C,D) while S = 0, NOR(A,B,C,D) while S = 1.
// Written by char/specify.tcl from the catalogue (tcl/hap/catalogue.tcl,
// next: !S&A&B&C&D | S&!A&!B&!C&!D) and hapcel_typ_1p20V_25C.lib; do not edit, `make lib`.
/// sta-blackbox: timing from the Liberty (OpenSTA reads no behavioural Verilog)
`timescale 1ns/1ps
`celldefine
module hap_arrdet4_1 (Z, A, B, C, D, S);
  output Z;
  input  A, B, C, D, S;
  assign Z = ~S&A&B&C&D | S&~A&~B&~C&~D;
  specify
    // (rise, fall) = the default arc's cell_rise, cell_fall at the first index
    // point (input slew 0.0186 ns, load 0.001 pF)
    (A => Z) = (0.221, 0.174);
    (B => Z) = (0.250, 0.189);
    (C => Z) = (0.250, 0.193);
    (D => Z) = (0.252, 0.198);
    (S => Z) = (0.122, 0.090);
  endspecify
endmodule
`endcelldefine
