// Unit testbench of the ZQ calibration against a replica with a comparator offset.
`timescale 1ps / 1fs
module tb_zq_calibration;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       zq_cmp;
  logic [6:0] zq_pu, zq_pd;
  logic       zq_step, zq_swap;
  logic       busy, finished, failed_pull_up, failed_pull_down;
  int         failures = 0;

  always #1000 clk = ~clk;

  zq_calibration calibration (
      .clk             (clk),
      .rst_n           (rst_n),
      .start           (start),
      .abort           (1'b0),
      .zq_cmp          (zq_cmp),
      .zq_pu           (zq_pu),
      .zq_pd           (zq_pd),
      .zq_step         (zq_step),
      .zq_swap         (zq_swap),
      .busy            (busy),
      .finished        (finished),
      .failed_pull_up  (failed_pull_up),
      .failed_pull_down(failed_pull_down)
  );

  // only the replica of the stand-in is used here
  slice_standin replica (
      .ck0      (1'b0),
      .d_up     (4'hF),
      .d_dn     (4'hF),
      .d_up_post(4'hF),
      .d_dn_post(4'hF),
      .seg_en   (4'd2),
      .tap_en   (2'd0),
      .pt_en    (4'd13),
      .zq_pu    (zq_pu),
      .zq_pd    (zq_pd),
      .zq_step  (zq_step),
      .zq_swap  (zq_swap),
      .zq_clk   (clk),
      .zq_cmp   (zq_cmp),
      .dly      (7'd0),
      .code_h   (7'd0),
      .code_l   (7'd0),
      .trim_uck (22'd0),
      .trim_lck (22'd0),
      .trim_ucb (22'd0),
      .trim_lcb (22'd0),
      .cal      (1'b0),
      .div_reset(1'b1),
      .q_uck0   (),
      .q_uck1   (),
      .q_lck0   (),
      .q_lck1   (),
      .q_ucb0   (),
      .q_ucb1   (),
      .q_lcb0   (),
      .q_lcb1   (),
      .ck2_i    (),
      .ck2_q    ()
  );

  // both comparator orders must be used in each step
  bit seen[2][2];

  always @(posedge clk) if (busy) seen[zq_step][zq_swap] = 1'b1;

  int words;

  task calibrate(input real rzq, input real offset_mv);
    replica.rzq_ohm = rzq;
    replica.zq_offset_mv = offset_mv;
    seen = '{'{0, 0}, '{0, 0}};
    @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    words = 1;
    while (!finished) begin
      @(posedge clk);
      words++;
    end
    if (!(seen[0][0] && seen[0][1] && seen[1][0] && seen[1][1])) begin
      $display("FAIL rzq %0.0f offset %0.0f mV: comparator orders used %0d%0d%0d%0d", rzq, offset_mv, seen[0][0],
               seen[0][1], seen[1][0], seen[1][1]);
      failures++;
    end
  endtask

  // The balance code of the pull-up is 12800 / rzq, and the pull-down balances the pull-up copy at
  // pu / 0.9; both searches cancel the offset, so the codes land on the nearest integers.
  task expect_codes(input real rzq, input real offset_mv, input int want_pu, input int want_pd, input bit want_fail_pu,
                    input bit want_fail_pd);
    calibrate(rzq, offset_mv);
    $display("rzq %0.0f ohm, offset %0.0f mV: pu %0d pd %0d, failures %0d %0d, %0d words", rzq, offset_mv, zq_pu, zq_pd,
             failed_pull_up, failed_pull_down, words);
    if (zq_pu != 7'(want_pu) || zq_pd != 7'(want_pd) || failed_pull_up != want_fail_pu ||
        failed_pull_down != want_fail_pd) begin
      $display("FAIL expected pu %0d pd %0d failures %0d %0d", want_pu, want_pd, want_fail_pu, want_fail_pd);
      failures++;
    end
  endtask

  initial begin
    #5100 rst_n = 1'b1;
    repeat (4) @(posedge clk);

    // NOMINAL
    // With no offset both orders bracket the pull-down between 71 and 72, and the mean of two equal
    // midpoints rounds up.
    expect_codes(200.0, 0.0, 64, 72, 1'b0, 1'b0);

    // OFFSET
    // With 45 mV the two orders end near 49.5 and 82.5 (pull-up): the geometric mean gives 64,
    // where the arithmetic mean would give 66.
    expect_codes(200.0, 45.0, 64, 71, 1'b0, 1'b0);
    expect_codes(200.0, -45.0, 64, 71, 1'b0, 1'b0);
    expect_codes(170.0, 30.0, 75, 83, 1'b0, 1'b0);

    // REFERENCE OUTSIDE THE RANGE
    // 1 kohm asks for code 12.8 and 80 ohm for code 160.
    expect_codes(1000.0, 0.0, 29, 33, 1'b1, 1'b0);
    expect_codes(80.0, 0.0, 127, 127, 1'b1, 1'b1);

    if (failures == 0) $display("PASS tb_zq_calibration");
    $finish;
  end

endmodule
