module unknown_type (clk_a, clk_b, in_a, in_b, rst_a, qa, qb, ra, rb);
 input clk_a;
 input clk_b;
 input in_a;
 input in_b;
 input rst_a;
 output qa;
 output qb;
 output ra;
 output rb;
 wdx_dupdff_1 ff (.DA(in_a), .DB(in_b), .CLKA(clk_a), .CLKB(clk_b), .QA(qa), .QB(qb));
 wdx_dupdffr_1 ffr (.DA(in_a), .DB(in_b), .CLKA(clk_a), .CLKB(clk_b), .RESET_B(rst_a), .QA(ra), .QB(rb));
endmodule
