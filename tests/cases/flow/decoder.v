// Small routed-style netlist of the decoder's ports for the SPICE generator's tests
module miyodac_decoder (clk,
    pd,
    rst_n,
    b,
    code,
    t);
 input clk;
 input pd;
 input rst_n;
 output [3:0] b;
 input [7:0] code;
 output [14:0] t;

 wire register_clock;
 wire \code_gated_n[0] ;

 sg13g2_nand2b_1 \gate/_0_  (.Y(\code_gated_n[0] ),
    .B(code[0]),
    .A_N(pd));
 sg13g2_nand2b_1 \gate/_1_  (.Y(\code_gated_n[1] ),
    .B(code[1]),
    .A_N(pd));
 sg13g2_nand2b_1 \gate/_2_  (.Y(\code_gated_n[2] ),
    .B(code[2]),
    .A_N(pd));
 sg13g2_nand2b_1 \gate/_3_  (.Y(\code_gated_n[3] ),
    .B(code[3]),
    .A_N(pd));
 sg13g2_nand2b_1 \gate/_4_  (.Y(\code_gated_n[4] ),
    .B(code[4]),
    .A_N(pd));
 sg13g2_nand2b_1 \gate/_5_  (.Y(\code_gated_n[5] ),
    .B(code[5]),
    .A_N(pd));
 sg13g2_nand2b_1 \gate/_6_  (.Y(\code_gated_n[6] ),
    .B(code[6]),
    .A_N(pd));
 sg13g2_nand2b_1 \gate/_7_  (.Y(\code_gated_n[7] ),
    .B(code[7]),
    .A_N(pd));
 sg13g2_nor2_1 \gate/_8_  (.A(pd),
    .B(clk),
    .Y(register_clock));
 sg13g2_inv_1 clkload0 (.A(register_clock));
 sg13g2_dfrbpq_1 \b[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(\code_gated_n[0] ),
    .Q(b[0]),
    .CLK(register_clock));
 sg13g2_dfrbpq_1 \b[1]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(\code_gated_n[1] ),
    .Q(b[1]),
    .CLK(register_clock));
 sg13g2_dfrbpq_1 \b[2]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(\code_gated_n[2] ),
    .Q(b[2]),
    .CLK(register_clock));
 sg13g2_dfrbpq_1 \b[3]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(\code_gated_n[3] ),
    .Q(b[3]),
    .CLK(register_clock));
 sg13g2_dfrbpq_1 \t[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(\code_gated_n[4] ),
    .Q(t[0]),
    .CLK(register_clock));
 sg13g2_dfrbpq_1 \t[1]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(\code_gated_n[5] ),
    .Q(t[1]),
    .CLK(register_clock));
 sg13g2_dfrbpq_1 \t[2]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(\code_gated_n[6] ),
    .Q(t[2]),
    .CLK(register_clock));
 sg13g2_dfrbpq_1 \t[3]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(\code_gated_n[7] ),
    .Q(t[3]),
    .CLK(register_clock));
 sg13g2_dfrbpq_1 \t[4]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(\code_gated_n[4] ),
    .Q(t[4]),
    .CLK(register_clock));
 sg13g2_dfrbpq_1 \t[5]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(\code_gated_n[5] ),
    .Q(t[5]),
    .CLK(register_clock));
 sg13g2_dfrbpq_1 \t[6]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(\code_gated_n[6] ),
    .Q(t[6]),
    .CLK(register_clock));
 sg13g2_dfrbpq_1 \t[7]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(\code_gated_n[7] ),
    .Q(t[7]),
    .CLK(register_clock));
 sg13g2_dfrbpq_1 \t[8]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(\code_gated_n[4] ),
    .Q(t[8]),
    .CLK(register_clock));
 sg13g2_dfrbpq_1 \t[9]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(\code_gated_n[5] ),
    .Q(t[9]),
    .CLK(register_clock));
 sg13g2_dfrbpq_1 \t[10]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(\code_gated_n[6] ),
    .Q(t[10]),
    .CLK(register_clock));
 sg13g2_dfrbpq_1 \t[11]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(\code_gated_n[7] ),
    .Q(t[11]),
    .CLK(register_clock));
 sg13g2_dfrbpq_1 \t[12]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(\code_gated_n[4] ),
    .Q(t[12]),
    .CLK(register_clock));
 sg13g2_dfrbpq_1 \t[13]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(\code_gated_n[5] ),
    .Q(t[13]),
    .CLK(register_clock));
 sg13g2_dfrbpq_1 \t[14]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(\code_gated_n[6] ),
    .Q(t[14]),
    .CLK(register_clock));
endmodule
