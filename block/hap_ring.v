// hap_ring: four-stage two-phase micropipeline control, closable into a ring.
// Stage i is a Muller C-element joining the request from stage i-1 with the
// inverted acknowledge from stage i+1.  With en=0 it is a FIFO control between
// req_in/ack_out and req_out/ack_in; with en=1 the two muxes close the loop so
// the events already in the pipeline circulate.  Hand-written structural
// netlist: the flow places and routes it as it is (tests compare instances and
// connections of the routed netlist with this file).
module hap_ring (req_in, ack_out, req_out, ack_in, en);
  input  req_in;   // request into stage 0
  output ack_out;  // stage 0's output: acknowledges req_in
  output req_out;  // stage 3's output: request to the environment
  input  ack_in;   // acknowledge from the environment to stage 3
  input  en;       // 1 closes the ring

  wire r0;              // stage 0's request: req_in, or stage 3 in the ring
  wire a3;              // stage 3's acknowledge: ack_in, or stage 0 in the ring
  wire c1, c2;          // stage outputs (c0 is ack_out, c3 is req_out)
  wire na0, na1, na2, na3;  // inverted acknowledges into stages 0..3

  sg13g2_mux2_1 u_req_mux (.A0(req_in), .A1(req_out), .S(en), .X(r0));
  sg13g2_mux2_1 u_ack_mux (.A0(ack_in), .A1(ack_out), .S(en), .X(a3));

  sg13g2_inv_1 u_ack_inv0 (.A(c1),  .Y(na0));
  sg13g2_inv_1 u_ack_inv1 (.A(c2),  .Y(na1));
  sg13g2_inv_1 u_ack_inv2 (.A(req_out), .Y(na2));
  sg13g2_inv_1 u_ack_inv3 (.A(a3),  .Y(na3));

  hap_c2_1 u_stage0 (.A(r0),      .B(na0), .Z(ack_out));
  hap_c2_1 u_stage1 (.A(ack_out), .B(na1), .Z(c1));
  hap_c2_1 u_stage2 (.A(c1),      .B(na2), .Z(c2));
  hap_c2_1 u_stage3 (.A(c2),      .B(na3), .Z(req_out));
endmodule
