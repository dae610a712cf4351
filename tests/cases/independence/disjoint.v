// Each side has its own ports, clock buffers and data logic. The flip-flop's A data comes from a flop that is fed
// by the B side's port, which is allowed: the trace stops at the flop's output.
module disjoint (clk_a, clk_b, in_a, in_b, en_a, en_b, qa, qb, la, lb);
 input clk_a;
 input clk_b;
 input [1:0] in_a;
 input [1:0] in_b;
 input en_a;
 input en_b;
 output qa;
 output qb;
 output la;
 output lb;
 wire ck_a;
 wire ck_b;
 wire \pipe.q ;
 wire d_a;
 wire d_b;
 wire d_b_alias;
 wire g_a;
 wire g_b;
 wire n_a;
 wire high;

 (* keep *)
 buf_1 clkbuf_a (.A(clk_a),
    .X(ck_a));
 buf_1 clkbuf_b (.A(clk_b),
    .X(ck_b));
 dff_1 \pipe.reg  (.CLK(ck_b),
    .D(in_b[1]),
    .Q(\pipe.q ));
 nand2_1 side_a (.A(\pipe.q ),
    .B(in_a[0]),
    .Y(d_a));
 inv_1 side_b (.A(in_b[0]),
    .Y(d_b));
 wdx_dupdff_1 \pair[0].ff  (.DA(d_a), .DB(d_b_alias), .CLKA(ck_a), .CLKB(ck_b), .QA(qa), .QB(qb));
 tiehi tie (.H(high));
 nand2_1 gate_a (.A(en_a), .B(high), .Y(n_a));
 inv_1 gate_a2 (.A(n_a), .Y(g_a));
 buf_1 gate_b (.A(en_b), .X(g_b));
 wdx_duplat_1 latch (.DA(in_a[1]), .DB(in_b[1]), .GATEA(g_a), .GATEB(g_b), .QA(la), .QB(lb));
 fill_1 filler_0 ();
 assign d_b_alias = d_b;
endmodule
