`timescale 1ps / 1ps

module reset_test;
  localparam real CLOCK_PS = 50000.0;
  localparam int SIGNALS = 20;

  logic clk = 1'bx, rst_n = 1'bx, pd = 1'bx, clock_running = 1'b0, ring_known = 1'b0;
  logic checking = 1'b0;

  wire clk_sw, rst_sw_n, vdd_sw;
  wire [4:0] sw_code;
  wire sw_ring_en, sw_tx_en, sw_ready, sw_trim_ok;
  wire code4, code3, code2, code1, code0, ring_en, tx_en, ready, trim_ok;
  wire model_ring;
  wire ring = ring_known ? model_ring : 1'bx;

  always #(CLOCK_PS / 2) if (clock_running) clk = !clk;

  logic_power power (
      .CLK(clk),
      .RST_N(rst_n),
      .PD(pd),
      .CLK_SW(clk_sw),
      .RST_SW_N(rst_sw_n),
      .VDD_SW(vdd_sw),
      .SW_CODE4(sw_code[4]),
      .SW_CODE3(sw_code[3]),
      .SW_CODE2(sw_code[2]),
      .SW_CODE1(sw_code[1]),
      .SW_CODE0(sw_code[0]),
      .SW_RING_EN(sw_ring_en),
      .SW_TX_EN(sw_tx_en),
      .SW_READY(sw_ready),
      .SW_TRIM_OK(sw_trim_ok),
      .CODE4(code4),
      .CODE3(code3),
      .CODE2(code2),
      .CODE1(code1),
      .CODE0(code0),
      .RING_EN(ring_en),
      .TX_EN(tx_en),
      .READY(ready),
      .TRIM_OK(trim_ok)
  );

  trim_ctrl dut (
      .CLK(clk_sw),
      .RST_N(rst_sw_n),
      .RING(ring),
      .CODE(sw_code),
      .RING_EN(sw_ring_en),
      .TX_EN(sw_tx_en),
      .READY(sw_ready),
      .TRIM_OK(sw_trim_ok)
  );

  lompulse_ring model (
      .CODE({code4, code3, code2, code1, code0}),
      .RING_EN(ring_en),
      .RING(model_ring)
  );

  // the switched outputs count once the synchronizer has released them
  wire [SIGNALS-1:0] outputs = {
    code4, code3, code2, code1, code0, ring_en, tx_en, ready, trim_ok, clk_sw, rst_sw_n,
    rst_sw_n === 1'b1 ? {sw_code, sw_ring_en, sw_tx_en, sw_ready, sw_trim_ok} : 9'b0
  };
  logic [SIGNALS-1:0] unknown = '0;
  string names[SIGNALS] = '{
    "SW_TRIM_OK", "SW_READY", "SW_TX_EN", "SW_RING_EN", "SW_CODE0", "SW_CODE1", "SW_CODE2", "SW_CODE3",
    "SW_CODE4", "RST_SW_N", "CLK_SW", "TRIM_OK", "READY", "TX_EN", "RING_EN", "CODE0", "CODE1", "CODE2",
    "CODE3", "CODE4"
  };

  always @(outputs or checking)
    if (checking) #1 for (int i = 0; i < SIGNALS; i++) if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;

  task automatic all_unknown;
    checking = 1'b0;
    clock_running = 1'b0;
    clk = 1'bx;
    rst_n = 1'bx;
    pd = 1'bx;
    ring_known = 1'b0;
    #(10 * CLOCK_PS);
  endtask

  task automatic run_to_ready;
    for (int i = 0; i < 400 && ready !== 1'b1; i++) #(CLOCK_PS);
    #(20 * CLOCK_PS);
  endtask

  initial begin
    // reset through RST_N
    all_unknown();
    rst_n = 1'b0;
    pd = 1'b0;
    clk = 1'b0;
    ring_known = 1'b1;
    checking = 1'b1;
    clock_running = 1'b1;
    #(4 * CLOCK_PS) rst_n = 1'b1;
    run_to_ready();
    if (ready !== 1'b1) $fatal(1, "reset test: no READY after reset through RST_N");

    // reset through PD, from the state the search left
    all_unknown();
    pd = 1'b1;
    rst_n = 1'b1;
    clk = 1'b0;
    ring_known = 1'b1;
    checking = 1'b1;
    clock_running = 1'b1;
    #(4 * CLOCK_PS) pd = 1'b0;
    run_to_ready();
    if (ready !== 1'b1) $fatal(1, "reset test: no READY after reset through PD");

    for (int i = 0; i < SIGNALS; i++)
      if (unknown[i]) $display("unknown output %s", names[i]);
    $display("logic.reset_unknown_outputs = %0d", $countones(unknown));
    $finish;
  end
endmodule
