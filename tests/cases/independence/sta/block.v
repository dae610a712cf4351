module block (clk,
    in_a,
    in_b,
    qa,
    qb,
    la,
    lb);
 input clk;
 input in_a;
 input in_b;
 output qa;
 output qb;
 output la;
 output lb;
 wire ck_a;
 wire ck_b;
 wire ck_b1;

 sg13g2_buf_1 clkbuf_a (.A(clk),
    .X(ck_a));
 sg13g2_buf_1 clkbuf_b1 (.A(clk),
    .X(ck_b1));
 sg13g2_buf_1 clkbuf_b2 (.A(ck_b1),
    .X(ck_b));
 wdx_dupdff_1 \pair[0].ff  (.DA(in_a),
    .DB(in_b),
    .CLKA(ck_a),
    .CLKB(ck_b),
    .QA(qa),
    .QB(qb));
 wdx_duplat_1 latch (.DA(in_a),
    .DB(in_b),
    .GATEA(ck_a),
    .GATEB(ck_a),
    .QA(la),
    .QB(lb));
endmodule
