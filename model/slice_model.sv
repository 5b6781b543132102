// Real-number model of the analog slice, from serialiser inputs to demux outputs.
`timescale 1ps/1fs
module slice_model (
  input  logic       ck0_in,
  input  logic       ck90_in,
  input  logic       ck180_in,
  input  logic       ck270_in,
  input  logic       wck,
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
  input  logic [6:0] dly,
  input  logic [6:0] code_h,
  input  logic [6:0] code_l,
  input  logic [21:0] trim_uck,   // unit lines: fine, coarse, sign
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

  localparam real UI_PS = 125.0;
  localparam real LAUNCH_PS = 50.0;   // serialiser inputs to the start of symbol 0's slot

  logic ck, ckb;
  real vrefh, vrefl;
  logic l_uck, l_lck, l_ucb, l_lcb;
  logic slip = 0;

  // BLOCKS
  driver driver (.seg_en, .tap_en, .pt_en, .zq_pu, .zq_pd);
  channel channel ();
  zq_replica zq (.zq_pu, .zq_pd, .step(zq_step), .swap(zq_swap), .clk(zq_clk), .cmp(zq_cmp));
  strobe_line strobe (.wck, .dly, .reset(div_reset), .ck, .ckb);
  reference_ladder ladder (.code_h, .code_l, .vrefh, .vrefl);
  slicer #(.UPPER(1), .NAME("uck")) uck (.trim(trim_uck), .cal);
  slicer #(.UPPER(0), .NAME("lck")) lck (.trim(trim_lck), .cal);
  slicer #(.UPPER(1), .NAME("ucb")) ucb (.trim(trim_ucb), .cal);
  slicer #(.UPPER(0), .NAME("lcb")) lcb (.trim(trim_lcb), .cal);
  sr_latch latch_uck (.ck, .ckb, .q(l_uck));
  sr_latch latch_lck (.ck, .ckb, .q(l_lck));
  sr_latch latch_ucb (.ck, .ckb, .q(l_ucb));
  sr_latch latch_lcb (.ck, .ckb, .q(l_lcb));
  clock_divider divider (.ck, .ckb, .reset(div_reset), .slip, .ck2_i, .ck2_q);

  // A ck latch moves just after ck rising, so its demux samples on ck2_q, which moves on ck falling.
  demux demux_uck (.d(l_uck), .ck2(ck2_q), .q0(q_uck0), .q1(q_uck1));
  demux demux_lck (.d(l_lck), .ck2(ck2_q), .q0(q_lck0), .q1(q_lck1));
  demux demux_ucb (.d(l_ucb), .ck2(ck2_i), .q0(q_ucb0), .q1(q_ucb1));
  demux demux_lcb (.d(l_lcb), .ck2(ck2_i), .q0(q_lcb0), .q1(q_lcb1));

  // SERIALISER
  // The group that follows the ck0 rising edge at T is stable by ck90 rising, where it is taken.
  // Its symbol k has its slot from T + 50 ps + k*125 ps, and the driver times each half's edge
  // from there.
  real group_ps;
  bit grouped = 0;
  bit started = 0;

  always @(posedge ck0_in) begin
    group_ps = $realtime;
    grouped = 1;
  end

  always @(posedge ck90_in)
    if (grouped) begin
      if (!started) begin
        driver.start();
        channel.start(driver.middle());
      end
      started = 1;
      for (int k = 0; k < 4; k++) begin
        channel.symbol(group_ps + LAUNCH_PS + k * UI_PS);
        driver.symbol(k, {d_up[k], d_dn[k], d_up_post[k], d_dn_post[k]});
        for (int e = 0; e < driver.edge_count; e++)
          channel.launch(driver.edge_kind[e], driver.offset_ps(driver.edge_kind[e]), driver.edge_level[e]);
      end
    end

  // SLICERS
  // ck slicers decide on ck rising and ckb slicers on ckb rising. The two upper slicers sample
  // alike after their clock, and so do the two lower ones.
  always @(posedge ck or posedge ckb) begin
    real now, upper, lower;
    now = $realtime;
    upper = channel.upper_at(now + uck.sample_ps);
    lower = channel.lower_at(now + lck.sample_ps);
    if (ck) begin
      latch_uck.set(uck.decide(upper, vrefh), now + uck.resolve_ps);
      latch_lck.set(lck.decide(lower, vrefl), now + lck.resolve_ps);
    end else begin
      latch_ucb.set(ucb.decide(upper, vrefh), now + ucb.resolve_ps);
      latch_lcb.set(lcb.decide(lower, vrefl), now + lcb.resolve_ps);
    end
  end

  // SLIP KNOB
  // With +slip_on_delay the divider misses the first ck pulse after each change of dly.
  bit slip_on_delay;
  bit watching = 0;
  bit [6:0] dly_seen;

  initial begin
    slip_on_delay = $test$plusargs("slip_on_delay");
    if (slip_on_delay) $display("model: fault knob slip_on_delay");
  end

  always @(posedge ckb) begin
    slip <= slip_on_delay && watching && dly !== dly_seen;
    dly_seen = dly;
    watching = 1;
  end

endmodule
