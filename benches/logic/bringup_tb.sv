// Bring-up of the logic on the slice model with the transistor lane's bench timing.
`timescale 1ps/1fs
module bringup_tb;

  localparam int FIFO_DEPTH = 8;
  localparam real LADDER_STEP_MV = 0.4 * 665.0 / 128;   // the selection rule's step, at the lowest supply
  localparam int SHOWN = 10;                            // monitor failures printed in full

  // BENCH CLOCKS AND STROBE
  // ck0..ck270 rise at 200 ps + k*125 ps + m*500 ps, and the word clock with every fourth ck0.
  logic ck0 = 0, ck90 = 0, ck180 = 0, ck270 = 0, wck = 0, clk_word = 0;

  initial begin
    int m;
    m = 0;
    #200;
    forever begin
      ck0 = 1; ck180 = 0;
      if (m % 4 == 0) clk_word = 1;
      if (m % 4 == 2) clk_word = 0;
      m++;
      #125;
      ck90 = 1; ck270 = 0; #125;
      ck180 = 1; ck0 = 0; #125;
      ck270 = 1; ck90 = 0; #125;
    end
  end

  // The strobe table counts from the 50% point of the lane's strobe source, whose ramp starts at
  // 285 ps and lasts 25 ps.
  initial begin
    #297.5;
    forever begin
      wck = 1; #125;
      wck = 0; #125;
    end
  end

  // LOGIC AND SLICE MODEL
  logic        rst_n = 0;
  logic        reg_write = 0, reg_read = 0;
  logic [ 7:0] reg_addr = 0;
  logic [31:0] reg_wdata = 0, reg_rdata;
  logic [23:0] tx_word = 0, rx_word;
  logic        rx_valid, done;
  logic [ 3:0] d_up, d_dn, d_up_post, d_dn_post, seg_en, pt_en;
  logic [ 1:0] tap_en;
  logic [ 6:0] zq_pu, zq_pd, dly, code_h, code_l;
  logic        zq_step, zq_swap, zq_cmp, cal, div_reset;
  logic [21:0] trim_uck, trim_lck, trim_ucb, trim_lcb;
  logic        q_uck0, q_uck1, q_lck0, q_lck1, q_ucb0, q_ucb1, q_lcb0, q_lcb1, ck2_i, ck2_q;

  slice_logic dut (
    .clk_word, .clk_2g(ck0), .rst_n, .reg_write, .reg_read, .reg_addr, .reg_wdata, .reg_rdata,
    .tx_word, .rx_word, .rx_valid, .done,
    .d_up, .d_dn, .d_up_post, .d_dn_post, .seg_en, .tap_en, .pt_en,
    .zq_pu, .zq_pd, .zq_step, .zq_swap, .zq_cmp,
    .dly, .code_h, .code_l, .trim_uck, .trim_lck, .trim_ucb, .trim_lcb, .cal, .div_reset,
    .q_uck0, .q_uck1, .q_lck0, .q_lck1, .q_ucb0, .q_ucb1, .q_lcb0, .q_lcb1, .ck2_i, .ck2_q);

  slice_model analog (
    .ck0_in(ck0), .ck90_in(ck90), .ck180_in(ck180), .ck270_in(ck270), .wck,
    .d_up, .d_dn, .d_up_post, .d_dn_post, .seg_en, .tap_en, .pt_en,
    .zq_pu, .zq_pd, .zq_step, .zq_swap, .zq_clk(clk_word), .zq_cmp,
    .dly, .code_h, .code_l, .trim_uck, .trim_lck, .trim_ucb, .trim_lcb, .cal, .div_reset,
    .q_uck0, .q_uck1, .q_lck0, .q_lck1, .q_ucb0, .q_ucb1, .q_lcb0, .q_lcb1, .ck2_i, .ck2_q);

  // REGISTER PORT
  // Inputs change on the falling edge, away from the flops that take them.
  task automatic write_register(input logic [7:0] address, input logic [31:0] data);
    @(negedge clk_word);
    reg_write = 1;
    reg_addr = address;
    reg_wdata = data;
    @(negedge clk_word);
    reg_write = 0;
  endtask

  task automatic read_register(input logic [7:0] address, output logic [31:0] data);
    @(negedge clk_word);
    reg_read = 1;
    reg_addr = address;
    @(negedge clk_word);
    reg_read = 0;
    data = reg_rdata;
  endtask

  // MONITORS
  int monitor_failures = 0;
  int words = 0;                // word clock edges since reset release
  int delay_moves = 0;
  int occupancy_max = 0;
  int stable_words = 0;
  logic [6:0] last_dly, last_delay, delay;
  bit released = 0;

  function automatic void fail(string text);
    if (monitor_failures < SHOWN) $display("ASSERTION bringup_tb: %s at %0t ps", text, $time);
    monitor_failures++;
  endfunction

  function automatic int coarse(logic [6:0] code);
    return int'(code[6:3]);
  endfunction

  // the delay line's pins carry the coarse code in Gray code
  function automatic logic [6:0] binary(logic [6:0] pins);
    logic [6:0] code;
    code[6] = pins[6];
    for (int b = 5; b >= 3; b--) code[b] = code[b + 1] ^ pins[b];
    code[2:0] = pins[2:0];
    return code;
  endfunction

  // slices per half of the main, tap and termination segments, as the swing decoder must give them
  function automatic logic [9:0] enables(int code, int tap);
    int main, term;
    if (code == 8) begin
      main = 14 - tap;
      term = 0;
    end else begin
      if (tap > code / 2) tap = code / 2;
      main = 2 * code - tap;
      term = 15 - 2 * code;
    end
    return {4'(main), 2'(tap), 4'(term)};
  endfunction

  always @(posedge clk_word) if (released) begin
    words++;

    // delay moves of one coarse tap at most
    delay = binary(dly);
    if (words > 1 && delay !== last_delay) begin
      delay_moves++;
      stable_words = 0;
      if (int'(delay) - int'(last_delay) > 8 || int'(last_delay) - int'(delay) > 8 ||
          coarse(delay) - coarse(last_delay) > 1 || coarse(last_delay) - coarse(delay) > 1 ||
          ((dly[6:3] ^ last_dly[6:3]) & ((dly[6:3] ^ last_dly[6:3]) - 4'd1)) != 4'd0)
        fail($sformatf("delay moved from %0d to %0d", last_delay, delay));
    end else begin
      stable_words++;
    end
    last_dly = dly;
    last_delay = delay;

    // the delay line must be on the code it was given once a move has had a word
    if (stable_words >= 1 && analog.strobe.code != delay)
      fail($sformatf("delay line on code %0d while the delay is %0d", analog.strobe.code, delay));

    // settings known and in range
    if ((^{d_up, d_dn, d_up_post, d_dn_post, seg_en, tap_en, pt_en, zq_pu, zq_pd, zq_step, zq_swap,
           dly, code_h, code_l, trim_uck, trim_lck, trim_ucb, trim_lcb, cal, div_reset, done}) === 1'bx)
      fail("unknown slice setting");
    else if (words > 4) begin
      if (dut.swing_code < 1 || dut.swing_code > 8)
        fail($sformatf("swing code %0d", dut.swing_code));
      else if ({seg_en, tap_en, pt_en} != enables(int'(dut.swing_code), int'(dut.tap)))
        fail($sformatf("enables %0d/%0d/%0d at swing code %0d tap %0d", seg_en, tap_en, pt_en,
                       dut.swing_code, dut.tap));
      if (zq_pu < 29 || zq_pd < 29) fail($sformatf("ZQ codes %0d/%0d below 29", zq_pu, zq_pd));
      if (trim_uck == 22'd1 || trim_lck == 22'd1 || trim_ucb == 22'd1 || trim_lcb == 22'd1)
        fail("trim of negative zero");
    end
  end

  // FIFO occupancy as the write side sees it, at every write
  always @(posedge ck2_i) if (released && dut.gearbox_rst_n && dut.word_enable) begin
    if (int'(dut.fifo_occupancy) > occupancy_max) occupancy_max = int'(dut.fifo_occupancy);
    if (int'(dut.fifo_occupancy) > FIFO_DEPTH)
      fail($sformatf("FIFO occupancy %0d over its depth %0d", dut.fifo_occupancy, FIFO_DEPTH));
  end

  // SCAN TRACE
  // With +trace every scan point prints its settings and error counts as it finishes. The sweep
  // is 0 for the first delay sweep, 1 and 2 for the upper and lower thresholds, 3 for the
  // centred delay sweep.
  bit tracing = 0;
  initial tracing = $test$plusargs("trace");

  always @(posedge clk_word)
    if (tracing && dut.control.state == dut.control.POINT_WAIT && dut.control.checker_finished)
      $display("trace word %0d sweep %0d code %0d tap %0d delay %0d code_h %0d code_l %0d upper %0d lower %0d locked %0d slip %0d",
               words, dut.control.sweep, dut.swing_code, dut.tap, binary(dly), code_h, code_l,
               dut.control.upper_errors, dut.control.lower_errors, dut.control.locked, dut.control.lock_slip);

  // USER WORDS
  // A counter goes out through tx_word once the logic is done, and the received words must hold
  // it as one run in the order sent.
  localparam int USER_LIMIT = 4096;
  logic [23:0] sent [USER_LIMIT];
  logic [23:0] received [USER_LIMIT + 256];
  int sending = 0, sent_count = 0, received_count = 0, collecting = 0;

  always @(negedge clk_word) begin
    if (sending > 0) begin
      tx_word = 24'h5A0000 + 24'(sent_count);
      sent[sent_count] = tx_word;
      sent_count++;
      sending--;
    end
    if (collecting > 0) begin
      if (rx_valid && received_count < USER_LIMIT + 256) begin
        received[received_count] = rx_word;
        received_count++;
      end
      collecting--;
    end
  end

  function automatic int user_errors();
    int first = -1, errors = 0;
    for (int i = 0; i < received_count && first < 0; i++) if (received[i] == sent[0]) first = i;
    if (first < 0) return sent_count;
    for (int j = 0; j < sent_count; j++)
      if (first + j >= received_count || received[first + j] != sent[j]) errors++;
    return errors;
  endfunction

  // REPORT
  string failure_names [15] = '{"zq_pull_up", "zq_pull_down", "trim_uck", "trim_lck", "trim_ucb",
                                "trim_lcb", "zq_timeout", "offset_timeout", "delay_timeout",
                                "threshold_timeout", "receive_timeout", "lock_failure",
                                "no_code_clears", "map_timeout", "fifo_fault"};

  task automatic report(input real bring_up_us);
    logic [31:0] status, state, selection, zq, receive, trims, bring_up_words, eye, width;
    int failures = 0;
    read_register(8'h04, status);
    read_register(8'h08, state);
    read_register(8'h14, selection);
    read_register(8'h18, zq);
    read_register(8'h1C, receive);
    read_register(8'h20, trims);
    read_register(8'h24, bring_up_words);
    for (int b = 0; b < 15; b++) failures += int'(status[b]);

    $display("bring_up_us = %0.3f", bring_up_us);
    $display("bring_up_words = %0d", bring_up_words);
    $display("bring_up_failures = %0d", failures);
    for (int b = 0; b < 15; b++) $display("status_%s = %0d", failure_names[b], status[b]);
    $display("second_pass = %0d", state[1]);
    $display("cleared = %0d", selection[8]);
    $display("swing_code = %0d", selection[3:0]);
    $display("ffe_tap = %0d", selection[5:4]);
    $display("zq_pu = %0d", zq[6:0]);
    $display("zq_pd = %0d", zq[14:8]);
    $display("delay_code = %0d", receive[6:0]);
    $display("code_h = %0d", receive[14:8]);
    $display("code_l = %0d", receive[22:16]);
    $display("trim_uck = %0d", trims[7:0]);
    $display("trim_lck = %0d", trims[15:8]);
    $display("trim_ucb = %0d", trims[23:16]);
    $display("trim_lcb = %0d", trims[31:24]);

    // one record per scanned code; heights only where the thresholds were swept
    for (int k = 1; k <= 8; k++) begin
      read_register(8'(8'h40 + 8 * (k - 1)), eye);
      read_register(8'(8'h44 + 8 * (k - 1)), width);
      if (eye[24]) begin
        $display("code%0d_tap = %0d", k, eye[17:16]);
        $display("code%0d_cleared = %0d", k, eye[26]);
        if (eye[25]) begin
          $display("code%0d_height_upper_mv = %0.3f", k, eye[6:0] * LADDER_STEP_MV);
          $display("code%0d_height_lower_mv = %0.3f", k, eye[14:8] * LADDER_STEP_MV);
        end
        $display("code%0d_width_upper_ui = %0.4f", k, width[14:8] == 0 ? 0.0 : real'(width[6:0]) / width[14:8]);
        $display("code%0d_width_lower_ui = %0.4f", k, width[30:24] == 0 ? 0.0 : real'(width[22:16]) / width[30:24]);
      end
    end
  endtask

  // RUN
  initial begin
    int limit_words, tap, user_words;
    real released_ps, done_ps;
    logic [31:0] code_errors;

    limit_words = 300000;
    user_words = 0;
    void'($value$plusargs("limit_words=%d", limit_words));
    void'($value$plusargs("user_words=%d", user_words));
    if (user_words < 0 || user_words > USER_LIMIT) $fatal(1, "bringup_tb: +user_words runs from 0 to %0d", USER_LIMIT);

    #10000;
    rst_n = 1;
    released_ps = $realtime;
    released = 1;

    // taps for the scan, read when it starts
    repeat (4) @(posedge clk_word);
    if ($value$plusargs("ffe_tap=%d", tap)) write_register(8'h0C, 32'(tap));
    if ($value$plusargs("ffe_tap_retry=%d", tap)) write_register(8'h10, 32'(tap));

    while (!done && words < limit_words) @(posedge clk_word);
    if (!done) begin
      $display("bringup_tb: time-out, done not asserted within %0d words", limit_words);
      $fatal(1, "bringup_tb: time-out");
    end
    done_ps = $realtime;
    repeat (4) @(posedge clk_word);
    report((done_ps - released_ps) * 1e-6);

    if (user_words > 0) begin
      write_register(8'h28, 32'd0);
      write_register(8'h00, 32'h2);
      collecting = user_words + 64;
      sending = user_words;
      wait (collecting == 0);
      read_register(8'h28, code_errors);
      $display("user_words_sent = %0d", sent_count);
      $display("user_words_received = %0d", received_count);
      $display("user_word_errors = %0d", user_errors());
      $display("user_code_errors = %0d", code_errors[15:0]);
    end

    $display("delay_moves = %0d", delay_moves);
    $display("fifo_occupancy_max = %0d", occupancy_max);
    $display("delay_line_code = %0d", analog.strobe.code);
    $display("monitor_failures = %0d", monitor_failures);
    $finish;
  end

endmodule
