module trim_ctrl (CLK,
    READY,
    RING,
    RING_EN,
    RST_N,
    TRIM_OK,
    TX_EN,
    CODE);
 input CLK;
 output READY;
 input RING;
 output RING_EN;
 input RST_N;
 output TRIM_OK;
 output TX_EN;
 output [4:0] CODE;

 wire net1;
 wire \gate.gclk ;

 sg13g2_lgcp_1 \gate.latch  (.CLK(CLK),
    .GATE(net1),
    .GCLK(\gate.gclk ));
 sg13g2_dfrbp_1 \CODE[3]$_DFF_  (.CLK(\gate.gclk ),
    .D(RING),
    .Q(CODE[3]),
    .RESET_B(RST_N));
 sg13g2_inv_1 _101_ (.A(CODE[3]),
    .Y(net1));
 sg13g2_buf_1 output1 (.A(net1),
    .X(CODE[4]));
 sg13g2_buf_1 output2 (.A(net1),
    .X(CODE[2]));
 sg13g2_buf_1 output3 (.A(net1),
    .X(CODE[1]));
 sg13g2_buf_1 output4 (.A(net1),
    .X(CODE[0]));
 sg13g2_buf_1 output5 (.A(net1),
    .X(RING_EN));
 sg13g2_tielo tie (.L_LO(TX_EN));
 sg13g2_tiehi tie2 (.L_HI(READY));
 sg13g2_and2_1 _102_ (.A(RING),
    .B(1'b1),
    .X(TRIM_OK));
 sg13g2_fill_2 FILLER_0_0 ();
endmodule
