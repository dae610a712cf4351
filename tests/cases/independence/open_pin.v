module open_pin (clk_a, clk_b, in_a, in_b, en_a, qa, qb, la, lb);
 input clk_a;
 input clk_b;
 input in_a;
 input in_b;
 input en_a;
 output qa;
 output qb;
 output la;
 output lb;
 wdx_dupdff_1 ff (.DA(in_a), .DB(in_b), .CLKA(clk_a), .CLKB(clk_b), .QA(qa), .QB(qb));
 wdx_duplat_1 latch (.DA(in_a), .DB(in_b), .GATEA(en_a), .GATEB(), .QA(la), .QB(lb));
endmodule
