// Fixture (tests/93_recipes): an early hap_c2_1 model whose next value was an
// if/else chain; LibreLane's model clean-up drops the `if (...) z_r = A;` line
// and leaves a dangling else, which stopped its lint step.
// hap_c2_1: symmetric 2-input Muller C-element, drive 1.
// Z takes the inputs' value when A == B and holds otherwise.
// The specify delays are the Liberty's (typ corner, smallest slew and load
// point); tests/ check that they match lib/hapcel_typ_1p20V_25C.lib.
`timescale 1ns/1ps
`celldefine
module hap_c2_1 (Z, A, B);
  output Z;
  input  A, B;
  reg    z_r;
  initial z_r = 1'bx;
  // Z = maj(A, B, Z): known and equal inputs set Z; known and different hold;
  // an unknown input keeps Z only if the other input already agrees with Z.
  always @(A or B)
    if (A === B && (A === 1'b0 || A === 1'b1)) z_r = A;
    else if ((A === 1'b0 || A === 1'b1) && (B === 1'b0 || B === 1'b1)) z_r = z_r;
    else if (z_r !== A && z_r !== B) z_r = 1'bx;
  assign Z = z_r;
  specify
    // BEGIN LIBERTY DELAYS (generated from the Liberty; do not edit by hand)
    // char/specify.tcl from hapcel_typ_1p20V_25C.lib: (rise, fall) = cell_rise,
    // cell_fall at the first index point (input slew 0.0186 ns, load 0.001 pF)
    (A => Z) = (0.135, 0.147);
    (B => Z) = (0.134, 0.148);
    // END LIBERTY DELAYS
  endspecify
endmodule
`endcelldefine
