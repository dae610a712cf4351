module shared_net (clk_a, clk_b, in_a, qa, qb);
 input clk_a;
 input clk_b;
 input in_a;
 output qa;
 output qb;
 wire q;
 wire db;
 dff_1 src (.CLK(clk_a), .D(in_a), .Q(q));
 buf_1 to_b (.A(q), .X(db));
 wdx_dupdff_1 ff (.DA(q), .DB(db), .CLKA(clk_a), .CLKB(clk_b), .QA(qa), .QB(qb));
endmodule
