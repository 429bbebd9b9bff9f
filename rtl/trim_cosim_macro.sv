`timescale 1ps / 1ps

module trim_cosim_macro (
    input  logic [3:0] din,
    output logic [8:0] dout
);
  // d_cosim lists vector bits from the left, so the deck's order is the order written here
  logic clk, rst_n, pd, ring;
  logic [4:0] code;
  logic ring_en, tx_en, ready, trim_ok;

  assign {clk, rst_n, pd, ring} = din;

  // logic_power's function: clock entry, reset synchronizer and isolation
  logic clock_switched, reset_n, sync_first, release_n;

  assign clock_switched = clk && !pd;
  assign reset_n = rst_n && !pd;

  always_ff @(posedge clock_switched or negedge reset_n)
    if (!reset_n) {release_n, sync_first} <= 2'b00;
    else {release_n, sync_first} <= {sync_first, 1'b1};

  trim_ctrl ctrl (
      .CLK(clock_switched),
      .RST_N(release_n),
      .RING(ring),
      .CODE(code),
      .RING_EN(ring_en),
      .TX_EN(tx_en),
      .READY(ready),
      .TRIM_OK(trim_ok)
  );

  assign dout = {code & {5{release_n}}, ring_en && release_n, tx_en && release_n,
                 ready && release_n, trim_ok && release_n};
endmodule
