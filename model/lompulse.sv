`timescale 1ps / 1ps

module lompulse #(
    // bias: the starving current is BASE_UNITS + CODE units of the bank
    parameter real BASE_UNITS      = 23.0,
    parameter real IREF_UA         = 5.0,

    // ring half period and lobe widths, FIXED + STARVED / (BASE_UNITS + CODE)
    parameter real RING_FIXED_PS   = 250.0,
    parameter real RING_STARVED_PS = 12145.0,
    parameter real POS_FIXED_PS    = 250.0,
    parameter real POS_STARVED_PS  = 12145.0,
    parameter real NEG_FIXED_PS    = 250.0,
    parameter real NEG_STARVED_PS  = 12145.0,

    // doublet timing at half of each lobe's peak, and the 0 to 100 % edge ramps
    parameter real DELAY_PS        = 700.0,
    parameter real GAP_PS          = 100.0,
    parameter real RISE_PS         = 60.0,
    parameter real FALL_PS         = 60.0,

    // levels into the 100 ohm antenna while a lobe is driven: the driven output and the other one
    parameter real HIGH_V          = 0.70,
    parameter real LOW_V           = 0.20,

    // supply: dynamic energy of one doublet and the static current of bank and reference pin
    parameter real ENERGY_PJ       = 1.0,
    parameter real STATIC_UA       = 20.0,

    parameter real SAMPLE_PS       = 1.0
) (
    input  real  VDD,
    input  real  TRIG,
    input  real  PD,
    input  real  RST_N,
    input  real  CLK,
    input  real  IREF,
    output real  OUTP,
    output real  OUTN,
    output logic READY,
    output logic TRIM_OK
);

  // pins at half the supply
  logic trig, pd, rst_n, clk;
  assign trig  = TRIG > 0.5 * VDD;
  assign pd    = PD > 0.5 * VDD;
  assign rst_n = RST_N > 0.5 * VDD;
  assign clk   = CLK > 0.5 * VDD;

  // logic_power: clock entry, reset synchronizer and isolation of the switched domain
  logic clock_switched, reset_n, sync_first, release_n;
  logic [4:0] code_switched, code;
  logic ring_enable_switched, tx_enable_switched, ready_switched, trim_ok_switched;
  logic ring_enable, tx_enable, ring;

  assign clock_switched = clk && !pd;
  assign reset_n = rst_n && !pd;

  always_ff @(posedge clock_switched or negedge reset_n)
    if (!reset_n) {release_n, sync_first} <= 2'b00;
    else {release_n, sync_first} <= {sync_first, 1'b1};

  trim_ctrl search (
      .CLK(clock_switched),
      .RST_N(release_n),
      .RING(ring),
      .CODE(code_switched),
      .RING_EN(ring_enable_switched),
      .TX_EN(tx_enable_switched),
      .READY(ready_switched),
      .TRIM_OK(trim_ok_switched)
  );

  assign code        = code_switched & {5{release_n}};
  assign ring_enable = ring_enable_switched && release_n;
  assign tx_enable   = tx_enable_switched && release_n;
  assign READY       = ready_switched && release_n;
  assign TRIM_OK     = trim_ok_switched && release_n;

  // delay_line1 closed into a ring
  lompulse_ring #(
      .FIXED_PS(RING_FIXED_PS),
      .STARVED_PS(RING_STARVED_PS),
      .BASE_UNITS(BASE_UNITS)
  ) oscillator (
      .CODE(code),
      .RING_EN(ring_enable),
      .RING(ring)
  );

  // the arm latch is transparent while TRIG is low, and TX_EN low clears it at once
  logic armed;
  always @(tx_enable or trig)
    if (!tx_enable) armed = 1'b0;
    else if (!trig) armed = 1'b1;

  // doublet equations
  function automatic real lobe_ps(input real fixed_ps, input real starved_ps,
                                  input logic [4:0] at_code);
    return fixed_ps + starved_ps / (BASE_UNITS + at_code);
  endfunction

  function automatic real ramp(input real t, input real edge_start, input real edge_ps);
    if (t <= edge_start) return 0.0;
    if (t >= edge_start + edge_ps) return 1.0;
    return (t - edge_start) / edge_ps;
  endfunction

  // envelope 0 to 1 of a lobe whose half-peak crossings are at start_ps and start_ps + width_ps
  function automatic real envelope(input real t, input real start_ps, input real width_ps);
    return ramp(t, start_ps - 0.5 * RISE_PS, RISE_PS)
        - ramp(t, start_ps + width_ps - 0.5 * FALL_PS, FALL_PS);
  endfunction

  real pos_start_ps, pos_width_ps, neg_start_ps, neg_width_ps, end_ps;
  real pos_envelope, neg_envelope;
  int unsigned doublets;

  initial begin
    OUTP = 0.0;
    OUTN = 0.0;
    doublets = 0;
    pos_envelope = 0.0;
    neg_envelope = 0.0;
  end

  // power-down cuts a doublet off where it stands
  always @(posedge trig) begin
    if (armed && !pd) begin
      doublets += 1;
      pos_width_ps = lobe_ps(POS_FIXED_PS, POS_STARVED_PS, code);
      neg_width_ps = lobe_ps(NEG_FIXED_PS, NEG_STARVED_PS, code);
      pos_start_ps = $realtime + DELAY_PS;
      neg_start_ps = pos_start_ps + pos_width_ps + GAP_PS;
      end_ps = neg_start_ps + neg_width_ps + FALL_PS;
      #(DELAY_PS - RISE_PS);
      while ($realtime <= end_ps && !pd) begin
        pos_envelope = envelope($realtime, pos_start_ps, pos_width_ps);
        neg_envelope = envelope($realtime, neg_start_ps, neg_width_ps);
        OUTP = pos_envelope * HIGH_V + neg_envelope * LOW_V;
        OUTN = pos_envelope * LOW_V + neg_envelope * HIGH_V;
        #(SAMPLE_PS);
      end
      OUTP = 0.0;
      OUTN = 0.0;
    end
  end

  // the bridge floats at power-down, which the antenna sees as 0 V
  always @(posedge pd) begin
    OUTP = 0.0;
    OUTN = 0.0;
  end

  // supply energy: every doublet, and the static current while awake
  real awake_ps, awake_since_ps;
  initial begin
    awake_ps = 0.0;
    awake_since_ps = 0.0;
  end

  always @(pd)
    if (pd) awake_ps += $realtime - awake_since_ps;
    else awake_since_ps = $realtime;

  function automatic real supply_energy_pj();
    real awake_now_ps;
    awake_now_ps = awake_ps + (pd ? 0.0 : $realtime - awake_since_ps);
    return doublets * ENERGY_PJ + VDD * STATIC_UA * 1e-6 * awake_now_ps;
  endfunction

  // the parameters hold at the reference current they were taken at
  always @(IREF)
    if (!pd && IREF > 0.0 && (IREF * 1e6 < 0.99 * IREF_UA || IREF * 1e6 > 1.01 * IREF_UA))
      $warning("lompulse: IREF %0.3f uA, but the parameters were taken at %0.3f uA",
               IREF * 1e6, IREF_UA);

endmodule
