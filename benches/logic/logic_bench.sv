`timescale 1ps / 1ps

module logic_bench;
  localparam int HARNESSES = 12;
  localparam real TIMEOUT_PS = 2.0e9;

  integer failures[HARNESSES];
  logic   done[HARNESSES];

  // default ring: 257 periods at code 0 to 421 at code 31, about 5 a code
  logic_harness #(.NAME("default ring, target 335"), .TARGET(10'd335)) default_target (failures[0], done[0]);
  logic_harness #(.NAME("default ring, target 300"), .TARGET(10'd300)) low_target (failures[1], done[1]);
  logic_harness #(.NAME("default ring, target 373"), .TARGET(10'd373)) high_target (failures[2], done[2]);
  logic_harness #(.NAME("default ring, target 500"), .TARGET(10'd500)) above_range (failures[3], done[3]);
  logic_harness #(.NAME("default ring, target 200"), .TARGET(10'd200)) below_range (failures[4], done[4]);
  // code 0 is no trial, so it is counted once after the trials
  logic_harness #(.NAME("default ring, target 260"), .TARGET(10'd260)) code_zero (failures[11], done[11]);

  // fast ring: code 6 at target 340
  logic_harness #(.NAME("fast ring, target 340"), .FIXED_PS(150.0), .STARVED_PS(16000.0), .BASE_UNITS(30.0),
                  .TARGET(10'd340)) fast_ring (failures[5], done[5]);

  // steps of 0.3 to 0.6 counts, finer than one count
  logic_harness #(.NAME("fine steps, target 370"), .FIXED_PS(500.0), .STARVED_PS(3000.0), .BASE_UNITS(60.0),
                  .TARGET(10'd370)) fine_steps (failures[6], done[6]);

  // a start delay drawn afresh for each window moves its count by up to 1.4 periods, so a verify
  // count can land at or below the target
  logic_harness #(.NAME("fine steps with jitter, target 371"), .FIXED_PS(500.0), .STARVED_PS(3000.0),
                  .BASE_UNITS(60.0), .TARGET(10'd371), .JITTER_PS(1500.0), .SEED(11)) fine_jitter (failures[9], done[9]);
  logic_harness #(.NAME("default ring with jitter, target 335"), .TARGET(10'd335), .JITTER_PS(1500.0), .SEED(23))
      default_jitter (failures[10], done[10]);

  // 256 periods at code 16, so the first window closes on the counter's carry into bit 8
  logic_harness #(.NAME("carry at 256, target 256"), .FIXED_PS(469.84), .STARVED_PS(12145.0), .BASE_UNITS(23.0),
                  .TARGET(10'd256)) carry_256 (failures[7], done[7]);

  // 96 periods at code 16, a carry through four bits
  logic_harness #(.NAME("carry at 96, target 96"), .FIXED_PS(1771.9), .STARVED_PS(12145.0), .BASE_UNITS(23.0),
                  .TARGET(10'd96)) carry_96 (failures[8], done[8]);

  integer total, finished;

  initial begin
    total = 0;
    finished = 0;
    while (finished < HARNESSES && $realtime < TIMEOUT_PS) begin
      #1000000;
      finished = 0;
      for (int i = 0; i < HARNESSES; i++) finished += (done[i] === 1'b1);
    end
    for (int i = 0; i < HARNESSES; i++) begin
      total += failures[i];
      if (done[i] !== 1'b1) begin
        $display("FAIL harness %0d did not finish", i);
        total += 1;
      end
    end
    $display("logic.failures = %0d", total);
    $finish;
  end
endmodule
