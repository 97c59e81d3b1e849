// hap_pgen_1: XOR-loopback pulse generator: GC from an event and its loopback, drive 1.
// Z = A xor B', B' being B through the cell's inner delay chain: an event on A raises Z until B's answering event has passed the chain.
// Written by char/specify.tcl from the catalogue (tcl/hap/catalogue.tcl,
// next: A^B) and hapcel_typ_1p20V_25C.lib; do not edit, `make lib`.
/// sta-blackbox: timing from the Liberty (OpenSTA reads no behavioural Verilog)
`timescale 1ns/1ps
`celldefine
module hap_pgen_1 (Z, A, B);
  output Z;
  input  A, B;
  assign Z = A^B;
  specify
    // (rise, fall) = the default arc's cell_rise, cell_fall at the first index
    // point (input slew 0.0186 ns, load 0.001 pF)
    (A => Z) = (0.089, 0.105);
    (B => Z) = (0.255, 0.295);
  endspecify
endmodule
`endcelldefine
