module shared_buffer (clk_a, clk_b, in_a, qa, qb);
 input clk_a;
 input clk_b;
 input in_a;
 output qa;
 output qb;
 wire q;
 wire n;
 wire da;
 wire db;
 dff_1 src (.CLK(clk_a), .D(in_a), .Q(q));
 buf_1 split (.A(q), .X(n));
 buf_1 to_a (.A(n), .X(da));
 inv_1 to_b (.A(n), .Y(db));
 wdx_dupdff_1 ff (.DA(da), .DB(db), .CLKA(clk_a), .CLKB(clk_b), .QA(qa), .QB(qb));
endmodule
