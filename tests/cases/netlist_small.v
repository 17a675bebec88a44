// ===========================================================================
// netlist_small.v  mapped netlist case for the SPICE writer
// ===========================================================================

module small(clk, en, q);
  input clk;
  wire clk;
  input en;
  wire en;
  output q;
  wire q;
  wire _0_;
  wire gated;
  wire [1:0] count;
  sg13g2_lgcp_1 u_gate (
    .CLK(clk),
    .GATE(en),
    .GCLK(gated)
  );
  sg13g2_dfrbpq_1 \count[0]_reg  (
    .CLK(gated),
    .D(_0_),
    .Q(count[0]),
    .RESET_B(en)
  );
  sg13g2_inv_1 _1_ (
    .A(count[0]),
    .Y(_0_)
  );
  sg13g2_tiehi _2_ (
    .L_HI(count[1])
  );
  sg13g2_buf_1 _3_ (
    .A(count[0]),
    .X(q)
  );
endmodule
