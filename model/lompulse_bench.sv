`timescale 1ps / 1ps

module lompulse_bench;
  parameter real VDD_V = 1.2;
  parameter real IREF_UA = 5.0;
  parameter real BASE_UNITS = 23.0;
  parameter real RING_FIXED_PS = 250.0;
  parameter real RING_STARVED_PS = 12145.0;
  parameter real POS_FIXED_PS = 250.0;
  parameter real POS_STARVED_PS = 12145.0;
  parameter real NEG_FIXED_PS = 250.0;
  parameter real NEG_STARVED_PS = 12145.0;
  parameter real DELAY_PS = 700.0;
  parameter real GAP_PS = 100.0;
  parameter real RISE_PS = 60.0;
  parameter real FALL_PS = 60.0;
  parameter real HIGH_V = 0.70;
  parameter real LOW_V = 0.20;
  parameter real ENERGY_PJ = 1.0;
  parameter real STATIC_UA = 20.0;

  real vdd, trig, pd, rst_n, clk, iref, outp, outn;
  logic ready, trim_ok;

  lompulse #(
      .BASE_UNITS(BASE_UNITS),
      .IREF_UA(IREF_UA),
      .RING_FIXED_PS(RING_FIXED_PS),
      .RING_STARVED_PS(RING_STARVED_PS),
      .POS_FIXED_PS(POS_FIXED_PS),
      .POS_STARVED_PS(POS_STARVED_PS),
      .NEG_FIXED_PS(NEG_FIXED_PS),
      .NEG_STARVED_PS(NEG_STARVED_PS),
      .DELAY_PS(DELAY_PS),
      .GAP_PS(GAP_PS),
      .RISE_PS(RISE_PS),
      .FALL_PS(FALL_PS),
      .HIGH_V(HIGH_V),
      .LOW_V(LOW_V),
      .ENERGY_PJ(ENERGY_PJ),
      .STATIC_UA(STATIC_UA)
  ) dut (
      .VDD(vdd),
      .TRIG(trig),
      .PD(pd),
      .RST_N(rst_n),
      .CLK(clk),
      .IREF(iref),
      .OUTP(outp),
      .OUTN(outn),
      .READY(ready),
      .TRIM_OK(trim_ok)
  );

  // 20 MHz bench clock
  initial clk = 0.0;
  always #25000 clk = (clk > 0.0) ? 0.0 : vdd;

  integer wave, triggers, pulse;
  real period_ps, ready_ps, start_pj, start_ps, power_uw;
  string wave_name;

  initial begin
    // OUTP and OUTN go to the +wave file at every change, and hold in between
    wave = 0;
    if ($value$plusargs("wave=%s", wave_name)) begin
      wave = $fopen(wave_name, "w");
      if (wave == 0) $fatal(1, "cannot write %s", wave_name);
    end
    if (!$value$plusargs("triggers=%d", triggers)) triggers = 1;
    if (!$value$plusargs("period_ps=%f", period_ps)) period_ps = 1e6;

    vdd = VDD_V;
    iref = IREF_UA * 1e-6;
    trig = 0.0;
    pd = 0.0;
    rst_n = 0.0;
    #100000 rst_n = vdd;

    fork
      @(posedge ready);
      #20000000 $fatal(1, "no READY within 20 us");
    join_any
    disable fork;
    ready_ps = $realtime;
    $display("code = %0d", dut.code);
    $display("trim_ok = %0d", trim_ok);
    $display("ready_us = %0.4f", ready_ps * 1e-6);

    // whole periods from the first trigger on
    #(period_ps * ($floor($realtime / period_ps) + 1.0) - $realtime);
    start_pj = dut.supply_energy_pj();
    start_ps = $realtime;
    for (pulse = 0; pulse < triggers; pulse++) begin
      trig = vdd;
      $display("trigger_ns_%0d = %0.4f", pulse, $realtime * 1e-3);
      #(0.5 * period_ps) trig = 0.0;
      #(0.5 * period_ps);
    end
    power_uw = (dut.supply_energy_pj() - start_pj) / ($realtime - start_ps) * 1e6;
    $display("doublets = %0d", dut.doublets);
    $display("avg_power_uw = %0.6f", power_uw);
    if (wave != 0) $fclose(wave);
    $finish;
  end

  always @(outp or outn)
    if (wave != 0) $fwrite(wave, "%0.1f %0.6f %0.6f\n", $realtime, outp, outn);
endmodule
