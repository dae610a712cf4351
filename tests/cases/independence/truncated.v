module truncated (clk_a, clk_b, in_a, in_b, qa, qb);
 input clk_a;
 input clk_b;
 input in_a;
 input in_b;
 output qa;
 output qb;
 wdx_dupdff_1 ff (.DA(in_a), .DB(in_b), .CLKA(clk_a), .CLKB(clk_b), .QA(qa), .QB(qb));
