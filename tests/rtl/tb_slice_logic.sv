// Testbench of the whole logic around the stand-in slice: bring-up, selection, user data and map.
`timescale 1ps / 1fs
module tb_slice_logic #(
    parameter int DWELL_WORDS = 128
);

  // CLOCKS AND RESET
  logic clk_word = 1'b0;
  logic clk_2g = 1'b0;
  logic rst_n = 1'b0;

  initial begin
    #200;
    forever begin
      clk_2g = 1'b1;
      #250 clk_2g = 1'b0;
      #250;
    end
  end

  initial begin
    #200;
    forever begin
      clk_word = 1'b1;
      #1000 clk_word = 1'b0;
      #1000;
    end
  end

  // DEVICE
  logic        reg_write = 1'b0, reg_read = 1'b0;
  logic [ 7:0] reg_addr = 8'd0;
  logic [31:0] reg_wdata = 32'd0, reg_rdata;
  logic [23:0] tx_word = 24'd0, rx_word;
  logic        rx_valid, done;
  logic [ 3:0] d_up, d_dn, d_up_post, d_dn_post, seg_en, pt_en;
  logic [ 1:0] tap_en;
  logic [ 6:0] zq_pu, zq_pd, dly, code_h, code_l;
  logic        zq_step, zq_swap, zq_cmp, cal, div_reset;
  logic [21:0] trim_uck, trim_lck, trim_ucb, trim_lcb;
  logic        q_uck0, q_uck1, q_lck0, q_lck1, q_ucb0, q_ucb1, q_lcb0, q_lcb1, ck2_i, ck2_q;

  slice_logic #(
      .DWELL_WORDS(DWELL_WORDS)
  ) dut (
      .*
  );

  slice_standin standin (
      .ck0   (clk_2g),
      .zq_clk(clk_word),
      .*
  );

  int failures = 0;

  // SCENARIOS
  // Each swing code gets ladder windows around its nominal thresholds and an eye width; the delay
  // line gives 62.5 codes a UI, so 75 ps is 0.6 UI and 50 ps is 0.4 UI.
  int scenario = 1;
  int expected_code, expected_tap, expected_status, expected_retry;

  function automatic int nominal_h(input int k);
    int table_h[9] = '{0, 11, 21, 32, 43, 53, 64, 75, 80};
    return table_h[k];
  endfunction

  function automatic int nominal_l(input int k);
    int table_l[9] = '{0, 117, 107, 96, 85, 75, 64, 53, 48};
    return table_l[k];
  endfunction

  // open_h and open_l codes of ladder, centred 2 codes inside the nominal thresholds
  task set_eye(input int k, input int t, input int open_h, input int open_l, input real width_ps);
    standin.upper_low[k][t] = nominal_h(k) - 2 - (open_h - 1) / 2;
    standin.upper_high[k][t] = standin.upper_low[k][t] + open_h - 1;
    standin.lower_low[k][t] = nominal_l(k) + 2 - (open_l - 1) / 2;
    standin.lower_high[k][t] = standin.lower_low[k][t] + open_l - 1;
    standin.upper_width_ps[k][t] = width_ps;
    standin.lower_width_ps[k][t] = width_ps;
  endtask

  // windows given by their ends, for eyes that ISI has pulled inside the nominal thresholds
  task set_window(input int k, input int t, input int low_h, input int high_h, input int low_l, input int high_l,
                  input real width_ps);
    standin.upper_low[k][t] = low_h;
    standin.upper_high[k][t] = high_h;
    standin.lower_low[k][t] = low_l;
    standin.lower_high[k][t] = high_l;
    standin.upper_width_ps[k][t] = width_ps;
    standin.lower_width_ps[k][t] = width_ps;
  endtask

  // after the stand-in's own defaults at time 0
  initial begin
    #1;
    void'($value$plusargs("scenario=%d", scenario));
    expected_tap = 3;
    expected_status = 0;
    expected_retry = 0;
    case (scenario)
      // normal: codes 1 and 2 closed, code 3 too narrow, code 4 clears
      1, 7: begin
        for (int t = 0; t < 4; t++) begin
          for (int k = 3; k <= 8; k++) set_eye(k, t, 10 * k, 10 * k, (k == 3) ? 50.0 : 75.0);
        end
        expected_code = 4;
        if (scenario == 7) expected_tap = 2;
      end
      // boundary: code 4 has 35 open codes on its upper eye (34 steps), code 5 exactly 36 (35 steps)
      2: begin
        for (int t = 0; t < 4; t++) begin
          for (int k = 3; k <= 8; k++) set_eye(k, t, 10 * k, 10 * k, 75.0);
          set_eye(3, t, 30, 36, 75.0);
          set_eye(4, t, 35, 40, 75.0);
          set_eye(5, t, 36, 36, 75.0);
        end
        expected_code = 5;
      end
      // second pass: too narrow everywhere at tap 3, codes 6 to 8 open wide enough at tap 2
      3: begin
        for (int k = 1; k <= 8; k++) set_eye(k, 3, 60, 60, 50.0);
        for (int k = 1; k <= 8; k++) set_eye(k, 2, 60, 60, (k >= 6) ? 75.0 : 50.0);
        expected_code = 6;
        expected_tap = 2;
        expected_retry = 1;
      end
      // no code clears: code 8 is loaded with its centred settings
      4, 6: begin
        for (int t = 0; t < 4; t++) for (int k = 1; k <= 8; k++) set_eye(k, t, 60, 60, 50.0);
        expected_code = 8;
        expected_status = 1 << 12;
        expected_retry = int'(scenario == 4);
        if (scenario == 4) expected_tap = 2;
      end
      // worst case for time: every code high enough and as wide as can still fail (30 codes over a
      // period of 62), so every code runs all four sweeps in both passes
      8: begin
        for (int t = 0; t < 4; t++) for (int k = 1; k <= 8; k++) set_eye(k, t, 60, 60, 59.0);
        expected_code = 8;
        expected_tap = 2;
        expected_status = 1 << 12;
        expected_retry = 1;
      end
      // Eyes inside the nominal thresholds at tap 0, open at three quarters of their distance
      // from VDD/2. Code 3 (32 codes) is not repeated. Code 4 (43) is, meets and is too low, and
      // later codes start at the inner thresholds with no repeat: code 5, open only at its
      // nominal thresholds, is skipped, and code 6 clears.
      9: begin
        set_window(3, 0, 16, 30, 98, 112, 75.0);
        set_window(4, 0, 22, 41, 87, 106, 75.0);
        set_window(5, 0, 45, 60, 68, 83, 75.0);
        set_window(6, 0, 27, 62, 66, 103, 75.0);
        expected_code = 6;
        expected_tap = 0;
      end
      // Nothing meets in the first pass, where codes 5 to 8 are repeated for nothing and code 8
      // sweeps its thresholds all the same. In the second pass code 6 meets only at the inner
      // thresholds and codes 7 and 8 start there.
      10: begin
        set_window(8, 3, 10, 40, 88, 118, 59.0);
        set_window(6, 2, 0, 52, 76, 127, 59.0);
        set_eye(7, 2, 60, 60, 59.0);
        set_eye(8, 2, 60, 60, 59.0);
        expected_code = 8;
        expected_tap = 2;
        expected_status = 1 << 12;
        expected_retry = 1;
      end
      // Code 3 meets at its nominal thresholds and is too narrow, so code 5, which would clear at
      // its inner thresholds, is not repeated, and code 6 clears at its nominal ones.
      11: begin
        set_window(3, 1, 12, 42, 86, 116, 50.0);
        set_window(5, 2, 6, 41, 87, 122, 75.0);
        set_window(6, 3, 18, 78, 50, 110, 75.0);
        expected_code = 6;
      end
      // reference resistor outside the calibration range
      5: begin
        for (int t = 0; t < 4; t++) for (int k = 3; k <= 8; k++) set_eye(k, t, 10 * k, 10 * k, 75.0);
        standin.rzq_ohm = 1000.0;
        expected_code = 4;
        expected_status = 1 << 0;
      end
      default: begin
        $display("FAIL unknown scenario %0d", scenario);
        $finish;
      end
    endcase
  end

  // REGISTER ACCESS
  // Inputs change on the falling edge: Verilator lets a testbench assignment made on the rising
  // edge reach the flops of that same edge.
  task write_register(input logic [7:0] address, input logic [31:0] data);
    @(negedge clk_word);
    reg_write = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    @(negedge clk_word);
    reg_write = 1'b0;
  endtask

  logic [31:0] read_value;

  task read_register(input logic [7:0] address);
    @(negedge clk_word);
    reg_read = 1'b1;
    reg_addr = address;
    @(negedge clk_word);
    reg_read = 1'b0;
    read_value = reg_rdata;
  endtask

  // PIN CHECKS
  // Outputs must be known from reset on, and the delay line code is the delay in Gray code, which
  // changes one coarse bit at a time.
  logic [6:0] last_dly;
  int unknown_outputs = 0;
  int checked_cycles = 0;

  always @(posedge clk_word) begin
    // reduction rather than $isunknown, which misreads some concatenations in Icarus 13
    if ((^{reg_rdata, rx_word, rx_valid, done, d_up, d_dn, d_up_post, d_dn_post, seg_en, tap_en, pt_en, zq_pu, zq_pd,
           zq_step, zq_swap, dly, code_h, code_l, trim_uck, trim_lck, trim_ucb, trim_lcb, cal,
           div_reset}) === 1'bx && checked_cycles > 2) begin
      if (unknown_outputs < 5) $display("FAIL unknown output at %0t", $time);
      unknown_outputs++;
    end
    checked_cycles++;
    last_dly <= dly;
    if (checked_cycles > 2 && ((dly[6:3] ^ last_dly[6:3]) & ((dly[6:3] ^ last_dly[6:3]) - 4'd1)) != 4'd0) begin
      $display("FAIL delay line code jumped from %0d to %0d", last_dly, dly);
      failures++;
    end
    if (checked_cycles > 2 && dly != {dut.delay_code[6], dut.delay_code[6:4] ^ dut.delay_code[5:3], dut.delay_code[2:0]}) begin
      $display("FAIL delay line code %0d for delay %0d", dly, dut.delay_code);
      failures++;
    end
  end

  // FIRST SWEEPS
  // The ladder codes that every first delay sweep starts at, one visit of a code after another.
  // The expectation follows the stand-in's windows. Until the eyes of a code have met, a sweep
  // that sees no joint opening is repeated at the inner thresholds where the nominal threshold
  // sits at least 36 codes from VDD/2. Every later code starts at the thresholds where they met,
  // with no repeat.
  int visit_code[$], visit_tap[$], visit_first[$], visit_second[$];
  bit visit_swept = 1'b0;           // a threshold or centred sweep since the last first sweep
  int last;

  always @(posedge clk_word) begin
    if (dut.control.measure && dut.control.sweep == 2'd0 && dut.scanning && dly == 7'd0) begin
      last = visit_code.size() - 1;
      if (last >= 0 && visit_code[last] == int'(dut.control.swing_code) && visit_tap[last] == int'(tap_en) &&
          visit_second[last] < 0 && !visit_swept)
        visit_second[last] = int'(code_h);
      else begin
        visit_code.push_back(int'(dut.control.swing_code));
        visit_tap.push_back(int'(tap_en));
        visit_first.push_back(int'(code_h));
        visit_second.push_back(-1);
      end
      visit_swept = 1'b0;
    end
    if (dut.control.measure && dut.control.sweep != 2'd0) visit_swept = 1'b1;
  end

  function automatic int nominal_at(input int k, input int t);
    if (k == 8) return (40 * (14 - t) + 3) / 7;
    return (16 * (2 * k - t) + 1) / 3;
  endfunction

  function automatic int inner_at(input int k, input int t);
    return (3 * nominal_at(k, t) + 2) / 4;
  endfunction

  function automatic bit meets(input int k, input int t, input int h);
    return h >= standin.upper_low[k][t] && h <= standin.upper_high[k][t] && 128 - h >= standin.lower_low[k][t] &&
           128 - h <= standin.lower_high[k][t] && standin.upper_width_ps[k][t] >= 20.0 &&
           standin.lower_width_ps[k][t] >= 20.0;
  endfunction

  task check_first_sweeps();
    bit known, inner;
    int k, t, start, repeat_at;
    known = 1'b0;
    inner = 1'b0;
    for (int v = 0; v < visit_code.size(); v++) begin
      k = visit_code[v];
      t = visit_tap[v];
      start = inner ? inner_at(k, t) : nominal_at(k, t);
      repeat_at = (!known && !meets(k, t, start) && nominal_at(k, t) >= 36) ? inner_at(k, t) : -1;
      if (visit_first[v] != start || visit_second[v] != repeat_at) begin
        $display("FAIL code %0d tap %0d first sweeps at code_h %0d and %0d, expected %0d and %0d", k, t,
                 visit_first[v], visit_second[v], start, repeat_at);
        failures++;
      end
      if (!known && meets(k, t, start)) known = 1'b1;
      else if (repeat_at >= 0 && meets(k, t, repeat_at)) {known, inner} = 2'b11;
    end
    if (visit_code.size() == 0) begin
      $display("FAIL no first delay sweep seen");
      failures++;
    end
    $display("first sweeps: %0d code visits", visit_code.size());
  endtask

  // tap seen by the driver while the scan runs at the default tap
  int tap_seen_scan[4];

  always @(posedge clk_word) if (dut.scanning) tap_seen_scan[tap_en]++;

  // USER DATA
  // Every received word must equal a sent one, in order, once the first one is found.
  logic [23:0] sent_words[$];
  logic [23:0] received_words[$];
  bit          user_traffic = 1'b0;
  int          user_seed = 5;

  always @(negedge clk_word) begin
    if (user_traffic) begin
      tx_word = 24'($random(user_seed));
      sent_words.push_back(tx_word);
      if (rx_valid) received_words.push_back(rx_word);
    end
  end

  int position;
  bit same;

  task check_user_data(input string name);
    sent_words.delete();
    received_words.delete();
    write_register(8'h00, 32'h2);
    repeat (8) @(posedge clk_word);
    user_traffic = 1'b1;
    repeat (300) @(posedge clk_word);
    user_traffic = 1'b0;
    write_register(8'h00, 32'h0);
    // the first received words may still be PRBS
    while (received_words.size() > 0 && received_words.size() > 200) void'(received_words.pop_front());
    position = -1;
    for (int start = 0; start + received_words.size() <= sent_words.size() && position < 0; start++) begin
      same = 1'b1;
      for (int j = 0; j < received_words.size() && same; j++) if (received_words[j] != sent_words[start+j]) same = 1'b0;
      if (same) position = start;
    end
    if (received_words.size() < 150 || position < 0) begin
      $display("FAIL %s: %0d user words received, not a run of the words sent", name, received_words.size());
      failures++;
    end else begin
      $display("%s: %0d user words received as sent", name, received_words.size());
    end
  endtask

  // RESULTS
  int status, selection, receive, trims, zq, words, state;

  function automatic int ones(input int value);
    int total = 0;
    for (int i = 0; i < 32; i++) total += (value >> i) & 1;
    return total;
  endfunction

  task report();
    read_register(8'h04);
    status = read_value;
    read_register(8'h08);
    state = read_value;
    read_register(8'h14);
    selection = read_value;
    read_register(8'h18);
    zq = read_value;
    read_register(8'h1C);
    receive = read_value;
    read_register(8'h20);
    trims = read_value;
    read_register(8'h24);
    words = read_value;
    $display("bring_up_us = %0.3f", words * 0.002);
    $display("bring_up_failures = %0d", ones(status));
    $display("swing_code = %0d", selection & 15);
    $display("ffe_tap = %0d", (selection >> 4) & 3);
    $display("zq_pu = %0d", zq & 127);
    $display("zq_pd = %0d", (zq >> 8) & 127);
    $display("delay_code = %0d", receive & 127);
    $display("code_h = %0d", (receive >> 8) & 127);
    $display("code_l = %0d", (receive >> 16) & 127);
    $display("trim_uck = %0d", trims & 255);
    $display("trim_lck = %0d", (trims >> 8) & 255);
    $display("trim_ucb = %0d", (trims >> 16) & 255);
    $display("trim_lcb = %0d", (trims >> 24) & 255);
    for (int k = 1; k <= 8; k++) begin
      int eye, width;
      read_register(8'(8'h40 + 8 * (k - 1)));
      eye = read_value;
      read_register(8'(8'h44 + 8 * (k - 1)));
      width = read_value;
      if (((eye >> 24) & 1) != 0) begin
        $display("code_%0d: height_upper = %0d height_lower = %0d width_upper = %0d/%0d width_lower = %0d/%0d tap = %0d cleared = %0d centred = %0d",
                 k, eye & 127, (eye >> 8) & 127, width & 127, (width >> 8) & 127, (width >> 16) & 127,
                 (width >> 24) & 127, (eye >> 16) & 3, (eye >> 26) & 1, (eye >> 27) & 1);
        check_code(k, eye, width);
      end
    end
  endtask

  // EXPECTED EYES
  // Heights are the open ladder codes less one, clipped at the ladder ends. Widths come from the
  // stand-in's sampling phase, (95 + 2 * dly) mod 125 ps, against its window. The period is the
  // distance between the centres of the first two runs with a rise and a fall where both eyes are
  // open. A width measured at the centred thresholds is the length less one of one of its eye's
  // whole runs, because the first sweep may centre on either eye.
  function automatic int open_steps(input int low, input int high);
    int first, last;
    first = (low < 0) ? 0 : low;
    last = (high > 127) ? 127 : high;
    return (last >= first) ? last - first : 0;
  endfunction

  function automatic bit open_phase(input int d, input real width_ps);
    real phase;
    phase = real'((95 + 2 * d) % 125);
    return (phase >= 62.5 - width_ps / 2.0) && (phase <= 62.5 + width_ps / 2.0);
  endfunction

  localparam int JOINT = 0, UPPER = 1, LOWER = 2;
  int expected_period;
  int run_count[3];
  int run_length[3][8];

  // lengths of the runs between a rise and a fall, and from the joint runs the period
  task whole_runs(input real upper_ps, input real lower_ps, input int eye);
    bit open_at[128];
    int rises[$], falls[$], centres[$], start;
    bit rose;
    rises.delete();
    falls.delete();
    centres.delete();
    run_count[eye] = 0;
    for (int d = 0; d < 128; d++)
      open_at[d] = (eye == JOINT) ? open_phase(d, upper_ps) && open_phase(d, lower_ps) :
                                    open_phase(d, (eye == LOWER) ? lower_ps : upper_ps);
    rose = 1'b0;
    for (int d = 1; d < 128; d++) begin
      if (open_at[d] && !open_at[d-1]) begin
        rises.push_back(d);
        start = d;
        rose = 1'b1;
      end
      if (!open_at[d] && open_at[d-1]) begin
        falls.push_back(d - 1);
        if (rose && run_count[eye] < 8) begin
          run_length[eye][run_count[eye]] = d - start;
          run_count[eye]++;
          centres.push_back(start + d - 1);
        end
        rose = 1'b0;
      end
    end
    if (eye == JOINT) begin
      if (centres.size() >= 2) expected_period = (centres[1] - centres[0] + 1) / 2;
      else if (rises.size() >= 2) expected_period = rises[1] - rises[0];
      else if (falls.size() >= 2) expected_period = falls[1] - falls[0];
      else expected_period = 0;
    end
  endtask

  function automatic bit one_of(input int numerator, input int eye);
    for (int i = 0; i < run_count[eye]; i++) if (numerator == run_length[eye][i] - 1) return 1'b1;
    return 1'b0;
  endfunction

  task check_code(input int k, input int eye, input int width);
    int t, want_upper, want_lower, numerator_upper, numerator_lower, period_upper, period_lower;
    bit swept, centred, heights_pass;
    t = (eye >> 16) & 3;
    t = (k == 8) ? t : ((t > k / 2) ? k / 2 : t);
    swept = eye[25];
    centred = eye[27];
    want_upper = open_steps(standin.upper_low[k][t], standin.upper_high[k][t]);
    want_lower = open_steps(standin.lower_low[k][t], standin.lower_high[k][t]);
    heights_pass = want_upper >= 35 && want_lower >= 35;
    if (swept && ((eye & 127) != want_upper || ((eye >> 8) & 127) != want_lower)) begin
      $display("FAIL code %0d heights %0d/%0d, expected %0d/%0d", k, eye & 127, (eye >> 8) & 127, want_upper,
               want_lower);
      failures++;
    end

    for (int e = JOINT; e <= LOWER; e++) whole_runs(standin.upper_width_ps[k][t], standin.lower_width_ps[k][t], e);
    numerator_upper = width & 127;
    period_upper = (width >> 8) & 127;
    numerator_lower = (width >> 16) & 127;
    period_lower = (width >> 24) & 127;

    // the centred sweep runs after the threshold sweeps when the heights pass, and always at code 8
    if (centred != (swept && expected_period != 0 && (heights_pass || k == 8))) begin
      $display("FAIL code %0d widths %s at the centred thresholds", k, centred ? "measured" : "not measured");
      failures++;
    end
    if (centred) begin
      if (!one_of(numerator_upper, UPPER) || !one_of(numerator_lower, LOWER) ||
          period_upper != expected_period || period_lower != expected_period) begin
        $display("FAIL code %0d widths %0d/%0d and %0d/%0d, expected one of the runs less one over %0d", k,
                 numerator_upper, period_upper, numerator_lower, period_lower, expected_period);
        failures++;
      end
    end else if (numerator_upper != 0 || numerator_lower != 0 ||
                 (period_upper != expected_period && period_upper != 0) || period_lower != period_upper) begin
      $display("FAIL code %0d widths %0d/%0d and %0d/%0d without a centred sweep", k, numerator_upper, period_upper,
               numerator_lower, period_lower);
      failures++;
    end
  endtask

  // SELECTION CHECKS
  // The centred codes must sit in the middle of the stand-in's windows.
  task check_selection();
    int k, t, centre_h, centre_l, phase;
    k = selection & 15;
    t = (selection >> 4) & 3;
    if (k != expected_code || t != expected_tap) begin
      $display("FAIL selected code %0d tap %0d, expected %0d tap %0d", k, t, expected_code, expected_tap);
      failures++;
    end
    if (status != expected_status) begin
      $display("FAIL status %h, expected %h", status, expected_status);
      failures++;
    end
    if (((state >> 1) & 1) != expected_retry) begin
      $display("FAIL second pass ran %0d, expected %0d", (state >> 1) & 1, expected_retry);
      failures++;
    end
    centre_h = (standin.upper_low[k][t] + standin.upper_high[k][t]) / 2;
    centre_l = (standin.lower_low[k][t] + standin.lower_high[k][t]) / 2;
    if (((receive >> 8) & 127) - centre_h > 1 || centre_h - ((receive >> 8) & 127) > 1 ||
        ((receive >> 16) & 127) - centre_l > 1 || centre_l - ((receive >> 16) & 127) > 1) begin
      $display("FAIL thresholds %0d/%0d, window centres %0d/%0d", (receive >> 8) & 127, (receive >> 16) & 127,
               centre_h, centre_l);
      failures++;
    end
    // eye centre phase of the stand-in: (95 + 2 dly) mod 125 against 62.5
    phase = (95 + 2 * (receive & 127)) % 125;
    if (phase < 57 || phase > 68) begin
      $display("FAIL delay %0d samples %0d ps into the symbol, the eye centre is at 62.5 ps", receive & 127, phase);
      failures++;
    end
    if (words * 2 > 500000) begin
      $display("FAIL bring-up took %0d words", words);
      failures++;
    end
  endtask

  // ERROR MAP
  // A coarse map, checked point by point against the stand-in's eye.
  task check_map();
    int points, wrong, point, errors, delay, threshold, eye, k, t, phase;
    bit open_phase, open_level;
    k = selection & 15;
    t = (selection >> 4) & 3;
    write_register(8'h2C, 32'h2020);
    write_register(8'h00, 32'h1);
    points = 0;
    wrong = 0;
    forever begin
      read_register(8'h30);
      point = read_value;
      if (((point >> 31) & 1) != 0) begin
        read_register(8'h34);
        errors = read_value;
        delay = point & 127;
        threshold = (point >> 8) & 127;
        eye = (point >> 16) & 1;
        phase = (95 + 2 * delay) % 125;
        open_phase = (phase >= 25 && phase <= 100);
        if (eye == 0) open_level = threshold >= standin.upper_low[k][t] && threshold <= standin.upper_high[k][t];
        else open_level = threshold >= standin.lower_low[k][t] && threshold <= standin.lower_high[k][t];
        if ((errors == 0) != (open_phase && open_level)) begin
          if (wrong < 5)
            $display("FAIL map delay %0d %s threshold %0d: %0d errors", delay, (eye == 1) ? "lower" : "upper",
                     threshold, errors);
          wrong++;
        end
        points++;
        write_register(8'h38, 32'h0);
      end else if (((point >> 30) & 1) != 0) begin
        break;
      end
    end
    $display("map: %0d points, %0d wrong", points, wrong);
    if (points != 32 || wrong != 0) failures++;
  endtask

  // RUN
  initial begin
    #10000 rst_n = 1'b1;
    repeat (4) @(posedge clk_word);

    // a tap written in the first microsecond applies to the scan
    if (scenario == 7) begin
      #400000;
      write_register(8'h0C, 32'd2);
    end
    if (scenario == 6) write_register(8'h10, 32'd3);
    if (scenario == 9) begin
      write_register(8'h0C, 32'd0);
      write_register(8'h10, 32'd0);
    end

    fork
      wait (done);
      #800000000;
    join_any
    if (!done) begin
      $display("FAIL done not asserted within 800 us");
      failures++;
    end
    repeat (4) @(posedge clk_word);
    report();
    check_selection();
    check_first_sweeps();
    if (scenario == 7 && (tap_seen_scan[2] == 0 || tap_seen_scan[3] != 0)) begin
      $display("FAIL scan ran at taps 3: %0d cycles, 2: %0d cycles", tap_seen_scan[3], tap_seen_scan[2]);
      failures++;
    end
    check_user_data("after bring-up");
    if (scenario == 1) begin
      check_map();
      check_user_data("after the map");
    end

    $display("reset_unknown_outputs = %0d", unknown_outputs);
    if (unknown_outputs != 0) failures++;
    if (failures == 0) $display("PASS tb_slice_logic scenario %0d", scenario);
    $finish;
  end

endmodule
