module no_driver (clk_a, clk_b, in_a, qa, qb);
 input clk_a;
 input clk_b;
 input in_a;
 output qa;
 output qb;
 wire floating;
 wire db;
 inv_1 to_b (.A(floating), .Y(db));
 wdx_dupdff_1 ff (.DA(in_a), .DB(db), .CLKA(clk_a), .CLKB(clk_b), .QA(qa), .QB(qb));
endmodule
