// hap_dly2_1: non-inverting delay element for loopback and select paths, drive 1.
// X follows A after the element's delay.
// Written by char/specify.tcl from the catalogue (tcl/hap/catalogue.tcl,
// next: A) and hapcel_typ_1p20V_25C.lib; do not edit, `make lib`.
/// sta-blackbox: timing from the Liberty (OpenSTA reads no behavioural Verilog)
`timescale 1ns/1ps
`celldefine
module hap_dly2_1 (X, A);
  output X;
  input  A;
  assign X = A;
  specify
    // (rise, fall) = the default arc's cell_rise, cell_fall at the first index
    // point (input slew 0.0186 ns, load 0.001 pF)
    (A => X) = (0.513, 0.488);
  endspecify
endmodule
`endcelldefine
