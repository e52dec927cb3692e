module ps_seq (a_hi_clr,
    a_hi_set,
    a_lo_clr,
    a_lo_set,
    b_hi_on,
    b_lo_on,
    bias_en,
    clk,
    en,
    fire,
    ready,
    rst_n,
    wake,
    wake_clear);
 output a_hi_clr;
 output a_hi_set;
 output a_lo_clr;
 output a_lo_set;
 output b_hi_on;
 output b_lo_on;
 output bias_en;
 input clk;
 input en;
 input fire;
 output ready;
 input rst_n;
 input wake;
 output wake_clear;

 wire core_async_n;
 wire net;
 wire \reset_sync[0] ;

 sky130_fd_sc_hd__and2_1 _180_ (.A(rst_n),
    .B(wake),
    .X(core_async_n));
 sky130_fd_sc_hd__conb_1 \reset_sync[0]$_DFF_PN0__1  (.HI(net));
 sky130_fd_sc_hd__dfrtp_1 \reset_sync[0]$_DFF_PN0_  (.D(net),
    .Q(\reset_sync[0] ),
    .RESET_B(core_async_n),
    .CLK(clk));
endmodule
