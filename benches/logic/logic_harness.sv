`timescale 1ps / 1ps

module logic_harness #(
    parameter NAME = "ring",
    parameter real FIXED_PS = 250.0,
    parameter real STARVED_PS = 12145.0,
    parameter real BASE_UNITS = 23.0,
    parameter logic [9:0] TARGET = 10'd335,
    // a start delay drawn afresh for each window, up to this much
    parameter real JITTER_PS = 0.0,
    parameter integer SEED = 1
) (
    output integer failures,
    output logic   done
);
  localparam real CLOCK_PS = 50000.0;
  localparam real WINDOW_PS = 8 * CLOCK_PS;
  localparam int WAKE_CYCLES = 24, SETTLE_CYCLES = 13, COUNT_CYCLES = 8;
  localparam int READY_TIMEOUT_CYCLES = 400;
  localparam logic [1:0] READ = 2'b10;
  localparam logic [2:0] STOP = 3'd7;

  logic clk = 1'b0, rst_n = 1'b0, pd = 1'b1, clock_running = 1'b1;
  real  base_delay_ps = 0.0, start_delay_ps = 0.0;
  integer jitter_state = SEED;

  wire clk_sw, rst_sw_n, vdd_sw;
  wire [4:0] sw_code;
  wire sw_ring_en, sw_tx_en, sw_ready, sw_trim_ok;
  wire code4, code3, code2, code1, code0, ring_en, tx_en, ready, trim_ok;
  wire [4:0] code = {code4, code3, code2, code1, code0};
  wire ring;
  logic ring_start = 1'b0;

  // switched domain inputs, unknown while its supply is down
  logic alive = 1'b0;
  wire domain_clk = alive ? clk_sw : 1'bx;
  wire domain_rst_n = alive ? rst_sw_n : 1'bx;
  wire domain_ring = alive ? ring : 1'bx;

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

  trim_ctrl #(.TARGET(TARGET)) dut (
      .CLK(domain_clk),
      .RST_N(domain_rst_n),
      .RING(domain_ring),
      .CODE(sw_code),
      .RING_EN(sw_ring_en),
      .TX_EN(sw_tx_en),
      .READY(sw_ready),
      .TRIM_OK(sw_trim_ok)
  );

  // the ring starts a little after its enable, and stops as late
  always @(ring_en) begin
    if (ring_en === 1'b1)
      start_delay_ps = base_delay_ps + JITTER_PS * ($unsigned($random(jitter_state)) % 1000) / 1000.0;
    ring_start <= #(start_delay_ps) ring_en;
  end

  lompulse_ring #(
      .FIXED_PS  (FIXED_PS),
      .STARVED_PS(STARVED_PS),
      .BASE_UNITS(BASE_UNITS)
  ) model (
      .CODE(code),
      .RING_EN(ring_start),
      .RING(ring)
  );

  // supply loss: every state element of the switched domain turns unknown while PD is high,
  // and its inputs recover only after the forces are released, so that a reset held low
  // reaches the flops as an edge
  always @(vdd_sw)
    if (vdd_sw !== 1'b1) begin
      alive = 1'b0;
      force dut.code = 'x;
      force dut.step = 'x;
      force dut.timer = 'x;
      force dut.phase = 'x;
      force dut.ring_enable = 'x;
      force dut.ready = 'x;
      force dut.trim_ok = 'x;
      force dut.window_sync = 'x;
      force dut.divider = 'x;
      force dut.counter = 'x;
      force dut.gate.latched = 'x;
      force dut.ring_gate.latched = 'x;
    end else begin
      release dut.code;
      release dut.step;
      release dut.timer;
      release dut.phase;
      release dut.ring_enable;
      release dut.ready;
      release dut.trim_ok;
      release dut.window_sync;
      release dut.divider;
      release dut.counter;
      release dut.gate.latched;
      release dut.ring_gate.latched;
      #10 alive = 1'b1;
    end

  task automatic fail(input string label, input string message);
    failures += 1;
    $display("FAIL %s %s: %s", NAME, label, message);
  endtask

  function automatic real half_period_ps(input int trial_code);
    return FIXED_PS + STARVED_PS / (BASE_UNITS + trial_code);
  endfunction

  // the ring starts late by its start delay and runs on after the window closes
  function automatic real periods(input int trial_code, input real delay_ps);
    return (WINDOW_PS - delay_ps) / (2.0 * half_period_ps(trial_code));
  endfunction

  // counts that the quantisation and the jitter can move, for the expected answer
  function automatic real spread(input int trial_code);
    return 1.0 + JITTER_PS / (2.0 * half_period_ps(trial_code));
  endfunction

  function automatic real nominal(input int trial_code);
    return periods(trial_code, base_delay_ps + JITTER_PS / 2.0);
  endfunction

  // windows of the current search, restarted whenever the switched domain leaves reset
  int windows = 0, cycles = 0, gated_edges = 0;
  int window_code[8], window_count[8];
  real window_delay_ps[8];

  always @(posedge rst_sw_n) begin
    windows = 0;
    cycles  = 0;
    if (dut.code !== 5'b10000 || dut.step !== 3'd0 || dut.phase !== 2'b00 ||
        dut.timer !== 6'(WAKE_CYCLES + SETTLE_CYCLES - 1) || dut.ring_enable !== 1'b0 ||
        dut.ready !== 1'b0 || dut.trim_ok !== 1'b0 || dut.window_sync !== 2'b00 ||
        dut.divider !== 2'd0 || dut.counter !== 8'd0)
      fail("reset", $sformatf("switched domain released out of reset at %0t ps", $time));
  end

  always @(posedge clk_sw) if (rst_sw_n === 1'b1 && sw_ready === 1'b0) cycles += 1;
  always @(posedge dut.gated_clock) gated_edges += 1;

  always @(posedge ring_en) begin
    #1;
    if (windows < 8) begin
      window_code[windows] = code;
      window_delay_ps[windows] = start_delay_ps;
    end
    windows += 1;
  end

  always @(posedge dut.gated_clock)
    if (dut.phase === READ && dut.timer === 6'd0 && dut.step !== STOP && windows > 0 && windows <= 8)
      window_count[windows-1] = (^dut.count === 1'bx) ? -1 : int'(dut.count);

  // isolation: outputs low while PD is high or the synchronizer holds the domain
  wire [8:0] outputs = {code, ring_en, tx_en, ready, trim_ok};

  // sampled 1 ps off the testbench's own edges
  initial #1 forever #10000
    if ($time > 1000 && ^outputs === 1'bx)
      fail("outputs", $sformatf("unknown output %b at %0t ps", outputs, $time));
    else if ((pd === 1'b1 || rst_sw_n !== 1'b1) && outputs !== 9'd0)
      fail("isolation", $sformatf("output %b with the domain held at %0t ps", outputs, $time));

  always @(posedge pd) begin
    #1;
    if (outputs !== 9'd0) fail("isolation", $sformatf("output %b just after PD rose", outputs));
    if (rst_sw_n !== 1'b0) fail("isolation", "RST_SW_N still high after PD rose");
  end

  task automatic wait_ready(input string label);
    for (int i = 0; i < READY_TIMEOUT_CYCLES && ready !== 1'b1; i++) #(CLOCK_PS);
    if (ready !== 1'b1) fail(label, "READY did not rise");
  endtask

  task automatic check_search(input string label);
    int final_code, expected_cycles, answer, below, above;
    bit kept, clean;

    wait_ready(label);
    if (ready !== 1'b1) return;
    #(CLOCK_PS);
    final_code = code;

    if (tx_en !== 1'b1 || ring_en !== 1'b0)
      fail(label, $sformatf("TX_EN %b RING_EN %b after READY", tx_en, ring_en));
    if (windows != 5 && windows != 6) begin
      fail(label, $sformatf("%0d count windows", windows));
      return;
    end

    // every count within one period of the ring's own, whatever the phase against CLK
    for (int i = 0; i < windows; i++)
      if (window_count[i] < 0 || (window_count[i] - periods(window_code[i], window_delay_ps[i])) > 1.5 ||
          (periods(window_code[i], window_delay_ps[i]) - window_count[i]) > 1.5)
        fail(label, $sformatf("window %0d at code %0d counted %0d against %.1f periods", i,
                              window_code[i], window_count[i], periods(window_code[i], window_delay_ps[i])));

    // successive approximation from the counts it made
    if (window_code[0] != 16) fail(label, $sformatf("first trial at code %0d", window_code[0]));
    answer = window_code[0];
    for (int i = 0; i < 5; i++) begin
      answer = window_code[i];
      if (window_count[i] > TARGET) answer &= ~(1 << (4 - i));
      if (i < 4) answer |= 1 << (3 - i);
      if (i < 4 && window_code[i+1] != answer)
        fail(label, $sformatf("trial %0d at code %0d, expected %0d", i + 1, window_code[i+1], answer));
    end
    if (final_code != answer)
      fail(label, $sformatf("CODE %0d after READY, the trials give %0d", final_code, answer));

    // TRIM_OK from the trials' own counts at the final code and the one above it; code 0 is
    // counted once after the trials, and code 31 has no code above it
    below = -1;
    above = -1;
    for (int i = 0; i < windows; i++) begin
      if (window_code[i] == final_code) below = window_count[i];
      if (window_code[i] == final_code + 1) above = window_count[i];
    end
    if (windows == 6 && (final_code != 0 || window_code[5] != 0))
      fail(label, $sformatf("sixth count at code %0d with CODE %0d", window_code[5], final_code));
    if (windows == 5 && final_code == 0)
      fail(label, "no count at code 0");
    if (trim_ok !== (below >= 0 && below <= int'(TARGET) && above > int'(TARGET)))
      fail(label, $sformatf("TRIM_OK %b for counts %0d and %0d at codes %0d and %0d", trim_ok, below, above,
                            final_code, final_code + 1));

    // the answer the ring model gives
    if (nominal(31) + spread(31) < TARGET) begin
      if (final_code != 31 || trim_ok !== 1'b0 || windows != 5)
        fail(label, $sformatf("range exhausted at the top, CODE %0d TRIM_OK %b", final_code, trim_ok));
    end else if (nominal(0) - spread(0) > TARGET) begin
      if (final_code != 0 || trim_ok !== 1'b0 || windows != 6)
        fail(label, $sformatf("range exhausted at the bottom, CODE %0d TRIM_OK %b", final_code, trim_ok));
    end else begin
      kept = nominal(final_code) - spread(final_code) <= TARGET &&
          (final_code == 31 || nominal(final_code + 1) + spread(final_code + 1) > TARGET);
      clean = nominal(final_code) + spread(final_code) < TARGET && final_code < 31 &&
          nominal(final_code + 1) - spread(final_code + 1) > TARGET;
      if (!kept)
        fail(label, $sformatf("CODE %0d counts %.1f against target %0d", final_code, nominal(final_code), TARGET));
      else if (clean && trim_ok !== 1'b1)
        fail(label, $sformatf("TRIM_OK %b at a clean code %0d", trim_ok, final_code));
    end

    // wake wait, a settling wait before each count and before READY, two cycles after each window
    expected_cycles = WAKE_CYCLES + (windows + 1) * SETTLE_CYCLES + windows * (COUNT_CYCLES + 2);
    if ($test$plusargs("verbose")) begin
      string trials = "";
      for (int i = 0; i < windows; i++) trials = {trials, $sformatf(" %0d:%0d", window_code[i], window_count[i])};
      $display("%s, %s:%s, CODE %0d TRIM_OK %b", NAME, label, trials, final_code, trim_ok);
    end
    if (cycles != expected_cycles)
      fail(label, $sformatf("READY after %0d cycles, expected %0d", cycles, expected_cycles));
  endtask

  // outputs hold after READY whether CLK runs or stops, and the clock gate stays closed
  task automatic check_after_ready(input string label);
    logic [8:0] held;
    int edges;

    held  = outputs;
    edges = gated_edges;
    repeat (20) begin
      #(CLOCK_PS);
      if (outputs !== held) fail(label, $sformatf("output %b after READY with CLK running", outputs));
    end
    clock_running = 1'b0;
    repeat (20) begin
      #(CLOCK_PS);
      if (outputs !== held) fail(label, $sformatf("output %b after READY with CLK stopped", outputs));
    end
    clock_running = 1'b1;
    repeat (20) begin
      #(CLOCK_PS);
      if (outputs !== held) fail(label, $sformatf("output %b after CLK restarted", outputs));
    end
    if (gated_edges != edges) fail(label, $sformatf("%0d gated clock edges after READY", gated_edges - edges));
  endtask

  // start delays across one ring period at code 16
  real phases[7] = '{0.13, 0.29, 0.41, 0.55, 0.71, 0.87, 0.97};

  initial begin
    failures = 0;
    done = 1'b0;

    // power-up with RST_N low
    #(4 * CLOCK_PS) pd = 1'b0;
    #(2 * CLOCK_PS) rst_n = 1'b1;
    check_search("power-up");
    check_after_ready("after READY");

    // PD pulse inside the second count window of a search
    pd = 1'b1;
    #(20 * CLOCK_PS) pd = 1'b0;
    @(posedge ring_en);
    @(posedge ring_en);
    #(3 * CLOCK_PS) pd = 1'b1;
    #(40 * CLOCK_PS) pd = 1'b0;
    check_search("PD pulse inside a search");

    // RST_N right after PD falls
    pd = 1'b1;
    #(20 * CLOCK_PS) pd = 1'b0;
    #(0.4 * CLOCK_PS) rst_n = 1'b0;
    #(2 * CLOCK_PS) rst_n = 1'b1;
    check_search("RST_N right after PD falls");

    // ring phase against CLK, so that windows close on each side of a counter carry
    foreach (phases[i]) begin
      base_delay_ps = phases[i] * 2.0 * half_period_ps(16);
      rst_n = 1'b0;
      #(1.3 * CLOCK_PS) rst_n = 1'b1;
      check_search($sformatf("ring delayed by %.0f ps", base_delay_ps));
    end

    done = 1'b1;
  end
endmodule
