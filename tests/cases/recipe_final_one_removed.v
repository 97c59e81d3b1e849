// Fixture (tests/93_recipes): a routed netlist of recipes/hap_demo.v as a flow
// writes it, with the delay element hap_sel (hap_dly2_1) gone and its output
// driven by a kit buffer: the instances-kept check must reject it.
module hap_demo (ack_in,
    ack_out,
    d,
    q,
    qn,
    req_in,
    req_out,
    rst_n,
    run,
    wave);
 input ack_in;
 output ack_out;
 input d;
 output q;
 output qn;
 input req_in;
 output req_out;
 input rst_n;
 input run;
 output wave;

 wire gc;
 wire nack;
 wire r;
 wire s;

 sg13g2_inv_1 _0_ (.Y(nack),
    .A(ack_in));
 hap_pgen_1 hap_gc (.Z(gc),
    .A(ack_out),
    .B(ack_out));
 hap_c2a_1 hap_pause_in (.Z(r),
    .A(req_in),
    .P(run));
 hap_c2a_2 hap_pause_out (.Z(req_out),
    .A(ack_out),
    .P(run));
 sg13g2_buf_1 _1_ (.X(s),
    .A(ack_out));
 hap_c2_1 hap_stage (.Z(ack_out),
    .A(r),
    .B(nack));
 hap_arrdet4_1 hap_wave (.Z(wave),
    .A(req_in),
    .B(r),
    .C(ack_out),
    .D(ack_in),
    .S(s));
 sg13g2_dfrbp_1 u_reg (.RESET_B(rst_n),
    .D(d),
    .Q(q),
    .Q_N(qn),
    .CLK(gc));
 sg13g2_fill_2 FILLER_0_0 ();
endmodule
