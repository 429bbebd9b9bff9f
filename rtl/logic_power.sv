`timescale 1ps / 1ps

// gate-level twin of the logic_power subcircuit, the same kit cells under the same names
module logic_power (
    input  wire CLK,
    input  wire RST_N,
    input  wire PD,
    output wire CLK_SW,
    output wire RST_SW_N,
    output wire VDD_SW,
    input  wire SW_CODE4,
    input  wire SW_CODE3,
    input  wire SW_CODE2,
    input  wire SW_CODE1,
    input  wire SW_CODE0,
    input  wire SW_RING_EN,
    input  wire SW_TX_EN,
    input  wire SW_READY,
    input  wire SW_TRIM_OK,
    output wire CODE4,
    output wire CODE3,
    output wire CODE2,
    output wire CODE1,
    output wire CODE0,
    output wire RING_EN,
    output wire TX_EN,
    output wire READY,
    output wire TRIM_OK
);
  wire pd_n, reset_n, sync1, sync1_n, sync2_n;

  // header of the switched domain
  // The PMOS header has no Verilog view, so VDD_SW is a flag that is high while the switched
  // supply is up. A testbench must corrupt the switched domain's state while it is low.
  assign VDD_SW = !PD;

  // clock entry
  sg13g2_inv_1 xpd_n (.Y(pd_n), .A(PD));
  sg13g2_and2_1 xclock (.X(CLK_SW), .A(CLK), .B(pd_n));

  // reset synchronizer
  sg13g2_and2_1 xreset (.X(reset_n), .A(RST_N), .B(pd_n));
  sg13g2_dfrbp_1 xsync1 (.Q(sync1), .Q_N(sync1_n), .CLK(CLK_SW), .D(1'b1), .RESET_B(reset_n));
  sg13g2_dfrbp_1 xsync2 (.Q(RST_SW_N), .Q_N(sync2_n), .CLK(CLK_SW), .D(sync1), .RESET_B(reset_n));

  // isolation
  sg13g2_and2_1 xiso4 (.X(CODE4), .A(SW_CODE4), .B(RST_SW_N));
  sg13g2_and2_1 xiso3 (.X(CODE3), .A(SW_CODE3), .B(RST_SW_N));
  sg13g2_and2_1 xiso2 (.X(CODE2), .A(SW_CODE2), .B(RST_SW_N));
  sg13g2_and2_1 xiso1 (.X(CODE1), .A(SW_CODE1), .B(RST_SW_N));
  sg13g2_and2_1 xiso0 (.X(CODE0), .A(SW_CODE0), .B(RST_SW_N));
  sg13g2_and2_1 xisoring (.X(RING_EN), .A(SW_RING_EN), .B(RST_SW_N));
  sg13g2_and2_1 xisotx (.X(TX_EN), .A(SW_TX_EN), .B(RST_SW_N));
  sg13g2_and2_1 xisoready (.X(READY), .A(SW_READY), .B(RST_SW_N));
  sg13g2_and2_1 xisook (.X(TRIM_OK), .A(SW_TRIM_OK), .B(RST_SW_N));
endmodule
