module shared_port (clk, in_a, in_b, qa, qb);
 input clk;
 input in_a;
 input in_b;
 output qa;
 output qb;
 wire ck_a;
 wire ck_b;
 buf_1 clkbuf_a (.A(clk), .X(ck_a));
 buf_1 clkbuf_b (.A(clk), .X(ck_b));
 wdx_dupdff_1 ff (.DA(in_a), .DB(in_b), .CLKA(ck_a), .CLKB(ck_b), .QA(qa), .QB(qb));
endmodule
