`timescale 1ps / 1ps

module trim_cosim (
    input  logic [3:0] din,
    output logic [8:0] dout
);
  // d_cosim lists vector bits from the left, so the deck's order is the order written here
  logic clk, pd, rst_n, ring;
  logic [4:0] code;
  logic ring_en, tx_en, ready, trim_ok;

  assign {clk, pd, rst_n, ring} = din;
  assign dout = {code, ring_en, tx_en, ready, trim_ok};

  trim_ctrl ctrl (
      .CLK(clk && !pd),
      .RST_N(rst_n),
      .RING(ring),
      .CODE(code),
      .RING_EN(ring_en),
      .TX_EN(tx_en),
      .READY(ready),
      .TRIM_OK(trim_ok)
  );
endmodule
