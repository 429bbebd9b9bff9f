`timescale 1ps / 1ps

module trim_ctrl #(
    // The model bench's run at typ (2026-12-21, 23:44 UTC, extracted core, supply network, fit
    // over codes 2, 16 and 29) puts a 585 ps output lobe at 355.3 periods in 400 ns. The slow
    // corners reach only 349.2 (slow_hot) and 358.4 (slow_cold) at code 29 (range bench,
    // 2026-12-22, 00:06 UTC), and their lobes are 585 ps near 345. At slow_hot a code moves the
    // ring by about one period, and the search's count runs about 1.4 periods below the ring's
    // periods in 400 ns, so a target of 347 ended slow_hot at code 28 with a trim error of 1.41
    // steps (clean-clone CI run, 2026-12-22, 01:12 UTC); at 345 it ends at code 25 with 0.28.
    parameter logic [9:0] TARGET = 10'd345,
    // a 16-to-8 code step comes within 0.1 of a step in 10.3 cycles at worst (fast_hot with the
    // reference at 4.5 uA, settling bench 2026-12-21), and 8 to 4 at ff 1.08 V 85 C in 9.9
    parameter int SETTLE_CYCLES = 13
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       RING,
    output logic [4:0] CODE,
    output logic       RING_EN,
    output logic       TX_EN,
    output logic       READY,
    output logic       TRIM_OK
);

  // phase is Gray coded so the decoded window and clear never glitch
  localparam logic [1:0] SETTLE = 2'b00, COUNT = 2'b01, HOLD = 2'b11, READ = 2'b10;
  localparam logic [2:0] LAST_TRIAL = 3'd4, ZERO = 3'd5, STOP = 3'd7;
  // the wake wait before the first count is WAKE_CYCLES + SETTLE_CYCLES; the bias comes within
  // 0.1 of a code step 14.8 cycles after PD falls at worst (code 4, fast_hot, reference at 4.5 uA)
  localparam int WAKE_CYCLES = 24, COUNT_CYCLES = 8;

  // one timer serves the wake wait, the settling wait and the count window
  localparam int TIMER_BITS = 6;
  localparam int TIMER_MAX = (1 << TIMER_BITS) - 1;
  localparam logic [TIMER_BITS-1:0] WAKE_LOAD = TIMER_BITS'(WAKE_CYCLES + SETTLE_CYCLES - 1);
  localparam logic [TIMER_BITS-1:0] SETTLE_LOAD = TIMER_BITS'(SETTLE_CYCLES - 1);
  localparam logic [TIMER_BITS-1:0] COUNT_LOAD = TIMER_BITS'(COUNT_CYCLES - 1);

  // a loaded value that does not fit wraps to a short wait, so it stops elaboration
  if (SETTLE_CYCLES < 1 || WAKE_CYCLES + SETTLE_CYCLES - 1 > TIMER_MAX) begin : settle_check
    $error("trim_ctrl: WAKE_CYCLES + SETTLE_CYCLES - 1 does not fit the timer");
  end
  if (COUNT_CYCLES < 1 || COUNT_CYCLES - 1 > TIMER_MAX) begin : count_check
    $error("trim_ctrl: COUNT_CYCLES - 1 does not fit the timer");
  end

  logic       clock_enable, gated_clock;

  logic [4:0] code;
  logic [2:0] step;
  logic [TIMER_BITS-1:0] timer;
  logic [1:0] phase;
  logic       ring_enable, ready, trim_ok;

  logic       window, clear;
  logic [1:0] window_sync;
  logic [1:0] divider;
  logic       counted_ring, divided_clock;
  logic [7:0] counter;
  logic [9:0] count;
  logic       below;

  // logic_power stops CLK and holds RST_N low while PD is high; the clock gate closes after READY
  assign clock_enable = !ready;
  clock_gate gate (.clk(CLK), .enable(clock_enable), .gclk(gated_clock));

  // ring count: enable synchronised to the undivided ring, divider and counter frozen with it
  assign window = ring_enable && phase == COUNT;
  assign clear  = phase == SETTLE;

  always_ff @(posedge RING or negedge RST_N)
    if (!RST_N) window_sync <= 2'b00;
    else window_sync <= {window_sync[0], window};

  // The synchronised enable gates the ring, and the divider is a Johnson pair (00, 01, 11, 10),
  // so no logic sits between flops at the ring's 0.7 ns. An enable in the divider's data path
  // missed that period by 40 ps at the slow corner.
  clock_gate ring_gate (.clk(RING), .enable(window_sync[1]), .gclk(counted_ring));

  always_ff @(posedge counted_ring or posedge clear)
    if (clear) divider <= 2'b00;
    else divider <= {divider[0], !divider[1]};

  // The divided clock leaves through a buffer of its own, which the flow's constraints name.
  // A generated clock on the divider's flop, or on an inverter that the tree builder clones,
  // stops the tree builder.
`ifdef SYNTHESIS
  sg13g2_buf_1 divided_clock_driver (.A(divider[1]), .X(divided_clock));
`else
  assign divided_clock = divider[1];
`endif

  always_ff @(negedge divided_clock or posedge clear)
    if (clear) counter <= 8'd0;
    else counter <= counter + 8'd1;

  // read two clock cycles after the window closes, when the count is frozen; the Johnson
  // pair gives the two lowest bits in binary through one gate
  assign count = {counter, divider[1], divider[1] ^ divider[0]};
  assign below = count <= TARGET;

  // Successive approximation. The last kept trial is the final code and the last dropped trial is
  // the code above it, so the search has already counted both sides of the target, and TRIM_OK
  // follows from its own decisions. A recount of either code could land one period on the other
  // side of the target, because one code moves the count by only 2 to 3 periods at the slow
  // corners. Code 0 is never a trial, so it is counted once when every trial was dropped, and a
  // search that kept every trial has no code above it.
  always_ff @(posedge gated_clock or negedge RST_N)
    if (!RST_N) begin
      code        <= 5'b10000;
      step        <= 3'd0;
      timer       <= WAKE_LOAD;
      phase       <= SETTLE;
      ring_enable <= 1'b0;
      ready       <= 1'b0;
      trim_ok     <= 1'b0;
    end else if (step == STOP) begin
      if (timer != 0) timer <= timer - 1'b1;
      else ready <= 1'b1;
    end else if (timer != 0) begin
      timer <= timer - 1'b1;
    end else begin
      case (phase)
        // the ring runs only through the window and the cycle after it, which flushes the
        // window synchroniser before the ring stops
        SETTLE: begin
          phase       <= COUNT;
          timer       <= COUNT_LOAD;
          ring_enable <= 1'b1;
        end
        COUNT: phase <= HOLD;
        HOLD: begin
          phase       <= READ;
          ring_enable <= 1'b0;
        end
        READ: begin
          phase <= SETTLE;
          timer <= SETTLE_LOAD;
          if (step == ZERO) begin
            trim_ok <= below;
            step    <= STOP;
          end else begin
            if (!below) code[3'd4 - step] <= 1'b0;
            if (step != LAST_TRIAL) begin
              code[3'd3 - step] <= 1'b1;
              step <= step + 3'd1;
            end else if (!below && code == 5'd1) begin
              step <= ZERO;
            end else begin
              trim_ok <= !(below && code == 5'd31);
              step    <= STOP;
            end
          end
        end
      endcase
    end

  assign CODE    = code;
  assign RING_EN = ring_enable;
  assign TX_EN   = ready;
  assign READY   = ready;
  assign TRIM_OK = trim_ok;

endmodule

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);
`ifdef SYNTHESIS
  sg13g2_lgcp_1 latch (.CLK(clk), .GATE(enable), .GCLK(gclk));
`else
  logic latched;

  always_latch
    if (!clk) latched = enable;

  assign gclk = clk && latched;
`endif
endmodule
