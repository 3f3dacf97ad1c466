module xo_ready (amp_ok,
    clk,
    clk_raw,
    en,
    ready,
    slicer_on,
    slicer_run);
 input amp_ok;
 output clk;
 input clk_raw;
 input en;
 output ready;
 output slicer_on;
 output slicer_run;

 wire \count[0] ;
 wire \count[1] ;
 wire carry;
 wire sum;
 wire d_ready;
 wire q_ready;
 wire count_clk;
 wire counting;
 wire one;

 sky130_fd_sc_hd__and2_1 _1_ (.A(en), .B(amp_ok), .X(slicer_run));
 sky130_fd_sc_hd__dlclkp_1 count_gate (.CLK(clk_raw), .GATE(counting), .GCLK(count_clk));
 sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(clk_raw), .GATE(q_ready), .GCLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \count[0]$_DFF_PN0_  (.CLK(count_clk), .D(sum), .Q(\count[0] ), .RESET_B(slicer_run));
 sky130_fd_sc_hd__dfrtp_1 \count[1]$_DFF_PN0_  (.CLK(count_clk), .D(carry), .Q(\count[1] ), .RESET_B(slicer_run));
 sky130_fd_sc_hd__ha_1 _2_ (.A(\count[0] ), .B(\count[1] ), .COUT(carry), .SUM(sum));
 sky130_fd_sc_hd__nand2_1 _3_ (.A(\count[0] ), .B(\count[1] ), .Y(nand_out));
 sky130_fd_sc_hd__or2_1 _4_ (.A(q_ready), .B(carry), .X(d_ready));
 sky130_fd_sc_hd__o21ai_0 _5_ (.A1(q_ready), .A2(nand_out), .B1(one), .Y(counting));
 sky130_fd_sc_hd__dfrtp_1 \ready$_DFFE_PN0P_  (.CLK(clk_raw), .D(d_ready), .Q(q_ready), .RESET_B(slicer_run));
 sky130_fd_sc_hd__conb_1 tie (.HI(one));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__or2_1 _6_ (.A(slicer_run), .B(q_ready), .X(slicer_on));
 assign ready = q_ready;
endmodule
