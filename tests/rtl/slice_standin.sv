// Behavioural stand-in of the analog slice for the logic testbenches, with ideal rectangular eyes.
`timescale 1ps / 1fs
module slice_standin (
    input  logic       ck0,
    input  logic [3:0] d_up,
    input  logic [3:0] d_dn,
    input  logic [3:0] d_up_post,
    input  logic [3:0] d_dn_post,
    input  logic [3:0] seg_en,
    input  logic [1:0] tap_en,
    input  logic [3:0] pt_en,
    input  logic [6:0] zq_pu,
    input  logic [6:0] zq_pd,
    input  logic       zq_step,
    input  logic       zq_swap,
    input  logic       zq_clk,
    output logic       zq_cmp,
    input  logic [6:0] dly,       // coarse bits in Gray code
    input  logic [6:0] code_h,
    input  logic [6:0] code_l,
    input  logic [21:0] trim_uck,  // unit lines: fine, coarse, sign
    input  logic [21:0] trim_lck,
    input  logic [21:0] trim_ucb,
    input  logic [21:0] trim_lcb,
    input  logic       cal,
    input  logic       div_reset,
    output logic       q_uck0,
    output logic       q_uck1,
    output logic       q_lck0,
    output logic       q_lck1,
    output logic       q_ucb0,
    output logic       q_ucb1,
    output logic       q_lcb0,
    output logic       q_lcb1,
    output logic       ck2_i,
    output logic       ck2_q
);

  // SETTINGS
  // The testbench may change any of these after time 0, once the defaults below are set.
  real channel_ps = 730.0;      // launch to the slicer input
  real eye_centre_ps = 62.5;    // eye centre within the symbol slot
  real ck_base_ps = 40.0;       // wck edge to ck at delay code 0
  real step_ps = 2.0;           // per delay code, so 127 codes span about 2 UI
  real resolve_ps = 40.0;
  real demux_ps = 20.0;
  real vdd = 0.7;
  real rzq_ohm = 200.0;
  real zq_offset_mv = 0.0;
  real pull_down_strength = 0.9; // pull-down conductance per code against the pull-up's
  real noise_mv = 4.0;           // uniform, on the slicers with cal set
  real offset_mv[4] = '{-13.0, 7.0, 21.0, -3.0};  // uck, lck, ucb, lcb
  int  seed = 7;

  // eyes per swing code 1..8 and tap 0..3: ladder codes where each slicer is right, and widths
  int  upper_low[9][4];
  int  upper_high[9][4];
  int  lower_low[9][4];
  int  lower_high[9][4];
  real upper_width_ps[9][4];
  real lower_width_ps[9][4];

  initial begin
    for (int k = 0; k < 9; k++)
      for (int t = 0; t < 4; t++) begin
        upper_low[k][t] = 200;
        upper_high[k][t] = -1;
        lower_low[k][t] = 200;
        lower_high[k][t] = -1;
        upper_width_ps[k][t] = 0.0;
        lower_width_ps[k][t] = 0.0;
      end
  end

  // TRANSMITTED SYMBOLS
  localparam int KEPT = 4096;
  int  symbols[KEPT];
  int  count = 0;
  real first_slot = -1.0;

  function automatic int symbol_of(input logic up_rail, input logic dn_rail);
    if (up_rail && !dn_rail) return 1;
    if (!up_rail && dn_rail) return -1;
    return 0;
  endfunction

  always @(posedge ck0) begin
    #1;
    if (first_slot < 0.0) first_slot = $realtime - 1.0 + 50.0;
    for (int k = 0; k < 4; k++) begin
      symbols[count%KEPT] = symbol_of(d_up[k], d_dn[k]);
      count++;
    end
  end

  function automatic int symbol_at(input int n);
    if (n < 0 || n >= count) return 0;
    return symbols[n%KEPT];
  endfunction

  // SWING CODE SEEN BY THE DRIVER
  function automatic int swing_code();
    if (pt_en == 4'd0) return 8;
    return (15 - int'(pt_en)) / 2;
  endfunction

  // SLICER DECISIONS
  // Outside its width a slicer sees a symbol or its neighbour at random where the two differ, and
  // outside its ladder window its threshold sits beyond a level.
  int eye_seed = 17;

  // Draws come from a shift register of the stand-in's own rather than $random, whose sequence for
  // a given seed differs between Icarus and Verilator, so that both simulators see the same eyes.
  function automatic int next_draw(input int state);
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return state;
  endfunction

  function automatic logic decide(input real when, input logic is_upper, input int slicer);
    real position, phase, width;
    int  n, k, t, value, low, high, code;
    real offset, trim_mv;
    logic [21:0] trim;
    if (cal) begin
      // 16 mV a coarse unit and 4 mV a fine one
      trim = (slicer == 0) ? trim_uck : (slicer == 1) ? trim_lck : (slicer == 2) ? trim_ucb : trim_lcb;
      trim_mv = 0.0;
      for (int i = 1; i <= 13; i++) trim_mv += 16.0 * real'(trim[i]);
      for (int i = 14; i <= 21; i++) trim_mv += 4.0 * real'(trim[i]);
      if (trim[0]) trim_mv = -trim_mv;
      seed = next_draw(seed);
      offset = offset_mv[slicer] + trim_mv + noise_mv * real'(seed % 10000) / 10000.0;
      return offset < 0.0;
    end
    k = swing_code();
    t = int'(tap_en);
    position = when - channel_ps - first_slot;
    n = int'($floor(position / 125.0));
    phase = position - 125.0 * n;
    width = is_upper ? upper_width_ps[k][t] : lower_width_ps[k][t];
    value = symbol_at(n);
    eye_seed = next_draw(eye_seed);
    if (eye_seed % 2 == 0) begin
      if (phase < eye_centre_ps - width / 2.0) value = symbol_at(n - 1);
      else if (phase > eye_centre_ps + width / 2.0) value = symbol_at(n + 1);
    end
    if (is_upper) begin
      low = upper_low[k][t];
      high = upper_high[k][t];
      code = int'(code_h);
      if (code < low) return value >= 0;
      if (code > high) return 1'b0;
      return value == 1;
    end else begin
      low = lower_low[k][t];
      high = lower_high[k][t];
      code = int'(code_l);
      if (code < low) return 1'b1;
      if (code > high) return value == 1;
      return value >= 0;
    end
  endfunction

  // STROBE
  // wck rises at 285 ps + j * 250 ps and ck follows by the delay line, with dly taken half a period
  // before each edge; ckb is its complement. Every delay here is a plain wait in its own process,
  // because Verilator runs an intra-assignment delay as a wait.
  logic ck = 1'b0;
  logic ckb;
  real  next_edge;
  int   wck_edge = 0;
  logic [6:0] delay;

  assign delay = {dly[6], ^dly[6:5], ^dly[6:4], ^dly[6:3], dly[2:0]};

  assign ckb = ~ck;

  initial begin
    forever begin
      next_edge = 285.0 + 250.0 * wck_edge + ck_base_ps + step_ps * delay;
      if (next_edge > $realtime) #(next_edge - $realtime);
      ck = 1'b1;
      #125;
      ck = 1'b0;
      wck_edge++;
    end
  end

  // LATCHES
  logic latch_uck = 1'b0, latch_lck = 1'b0, latch_ucb = 1'b0, latch_lcb = 1'b0;

  always @(posedge ck) begin
    logic upper, lower;
    upper = decide($realtime, 1'b1, 0);
    lower = decide($realtime, 1'b0, 1);
    #(resolve_ps);
    latch_uck = upper;
    latch_lck = lower;
  end

  always @(posedge ckb) begin
    logic upper, lower;
    upper = decide($realtime, 1'b1, 2);
    lower = decide($realtime, 1'b0, 3);
    #(resolve_ps);
    latch_ucb = upper;
    latch_lcb = lower;
  end

  // DIVIDER
  initial begin
    ck2_i = 1'b0;
    ck2_q = 1'b0;
  end

  always @(posedge ck or posedge div_reset) begin
    if (div_reset) ck2_i <= 1'b0;
    else ck2_i <= ~ck2_i;
  end

  always @(negedge ck or posedge div_reset) begin
    if (div_reset) ck2_q <= 1'b0;
    else ck2_q <= ck2_i;
  end

  // DEMUX
  initial {q_uck0, q_uck1, q_lck0, q_lck1, q_ucb0, q_ucb1, q_lcb0, q_lcb1} = 8'd0;

  always @(posedge ck2_q) begin
    logic upper, lower;
    {upper, lower} = {latch_uck, latch_lck};
    #(demux_ps);
    {q_uck0, q_lck0} = {upper, lower};
  end

  always @(negedge ck2_q) begin
    logic upper, lower;
    {upper, lower} = {latch_uck, latch_lck};
    #(demux_ps);
    {q_uck1, q_lck1} = {upper, lower};
  end

  always @(posedge ck2_i) begin
    logic upper, lower;
    {upper, lower} = {latch_ucb, latch_lcb};
    #(demux_ps);
    {q_ucb0, q_lcb0} = {upper, lower};
  end

  always @(negedge ck2_i) begin
    logic upper, lower;
    {upper, lower} = {latch_ucb, latch_lcb};
    #(demux_ps);
    {q_ucb1, q_lcb1} = {upper, lower};
  end

  // ZQ REPLICA
  // Four slices of 800 ohm at code 64 a leg, conductance proportional to the code.
  logic zq_pending = 1'b0;

  initial zq_cmp = 1'b0;

  function automatic real replica_node();
    real pull_up, pull_down;
    pull_up = real'(zq_pu) / 12800.0;
    if (!zq_step) pull_down = 1.0 / rzq_ohm;
    else pull_down = pull_down_strength * real'(zq_pd) / 12800.0;
    return vdd * pull_up / (pull_up + pull_down);
  endfunction

  always @(posedge zq_clk) begin
    real plus, minus;
    plus = zq_swap ? vdd / 2.0 : replica_node();
    minus = zq_swap ? replica_node() : vdd / 2.0;
    zq_pending <= (plus - minus + zq_offset_mv / 1000.0) > 0.0;
    zq_cmp <= zq_pending;
  end

endmodule
