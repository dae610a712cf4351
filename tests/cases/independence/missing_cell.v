module missing_cell (clk_a, clk_b, in_a, in_b, qa, qb);
 input clk_a;
 input clk_b;
 input in_a;
 input in_b;
 output qa;
 output qb;
 wire db;
 sg13g2_mystery_1 to_b (.A(in_b), .X(db));
 wdx_dupdff_1 ff (.DA(in_a), .DB(db), .CLKA(clk_a), .CLKB(clk_b), .QA(qa), .QB(qb));
endmodule
