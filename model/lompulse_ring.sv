`timescale 1ps / 1ps

// delay_line1 closed into a ring through its select, seen on node B
module lompulse_ring #(
    // half period = FIXED_PS + STARVED_PS / (BASE_UNITS + CODE)
    parameter real FIXED_PS   = 250.0,
    parameter real STARVED_PS = 12145.0,
    parameter real BASE_UNITS = 23.0
) (
    input  logic [4:0] CODE,
    input  logic       RING_EN,
    output logic       RING
);
  function automatic real half_period_ps(input logic [4:0] code);
    return FIXED_PS + STARVED_PS / (BASE_UNITS + code);
  endfunction

  // the ring starts from rest at its enable and stops low when the select opens again
  initial RING = 1'b0;
  always begin
    if (RING_EN) begin
      #(half_period_ps(CODE)) RING = RING_EN ? !RING : 1'b0;
    end else begin
      RING = 1'b0;
      @(posedge RING_EN);
    end
  end
endmodule
