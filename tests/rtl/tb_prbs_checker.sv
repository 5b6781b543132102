// Unit testbench of the PRBS checker on a looped-back stream with known latency and errors.
`timescale 1ps / 1fs
module tb_prbs_checker;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        order15 = 1'b0;
  logic [23:0] tx_bits;
  logic        rx_valid = 1'b0;
  logic [15:0] rx_upper = 16'd0, rx_lower = 16'd0;
  logic        measure = 1'b0;
  logic [1:0]  align_eyes = 2'b11;
  logic        full_search = 1'b0;
  logic        dwell = 1'b0;
  logic        busy, finished, locked, no_data;
  logic [11:0] upper_errors, lower_errors;
  logic [3:0]  lock_slip, lock_delay;
  int          failures = 0;

  always #1000 clk = ~clk;

  prbs #(
      .DWELL_WORDS(128)
  ) checker_under_test (
      .clk         (clk),
      .rst_n       (rst_n),
      .order15     (order15),
      .tx_bits     (tx_bits),
      .rx_valid    (rx_valid),
      .rx_upper    (rx_upper),
      .rx_lower    (rx_lower),
      .measure     (measure),
      .align_eyes  (align_eyes),
      .full_search (full_search),
      .dwell       (dwell),
      .busy        (busy),
      .finished    (finished),
      .upper_errors(upper_errors),
      .lower_errors(lower_errors),
      .locked      (locked),
      .lock_slip   (lock_slip),
      .lock_delay  (lock_delay),
      .no_data     (no_data)
  );

  // LOOPBACK
  // Symbols sent are kept by index, and each received word starts `latency` symbols back.
  localparam int KEPT = 8192;
  int  sent[KEPT];
  int  words = 0;
  int  latency = 100;
  bit  flowing = 1'b1;
  logic [15:0] upper_flips = 16'd0;  // symbols of every word whose upper bit is inverted
  logic [15:0] lower_flips = 16'd0;

  function automatic int pair_symbol(input logic [2:0] value, input int which);
    int first[8] = '{-1, -1, -1, 0, 0, 1, 1, 1};
    int second[8] = '{-1, 0, 1, -1, 1, -1, 0, 1};
    return which ? second[value] : first[value];
  endfunction

  always @(posedge clk) begin
    int s;
    for (int p = 0; p < 8; p++) begin
      sent[(16*words+2*p)%KEPT] = pair_symbol(tx_bits[23-3*p-:3], 0);
      sent[(16*words+2*p+1)%KEPT] = pair_symbol(tx_bits[23-3*p-:3], 1);
    end
    words <= words + 1;
    rx_valid <= flowing && (16 * words - latency >= 0);
    for (int j = 0; j < 16; j++) begin
      s = sent[(16*words-latency+j+KEPT)%KEPT];
      rx_upper[j] <= (s == 1) ^ upper_flips[j];
      rx_lower[j] <= (s >= 0) ^ lower_flips[j];
    end
  end

  // ONE MEASUREMENT
  task run(input bit full, input logic [1:0] eyes, input bit count);
    @(posedge clk);
    measure <= 1'b1;
    full_search <= full;
    align_eyes <= eyes;
    dwell <= count;
    @(posedge clk);
    measure <= 1'b0;
    while (!finished) @(posedge clk);
  endtask

  task expect_result(input string name, input bit want_locked, input int want_slip, input int want_upper,
                     input int want_lower);
    if (locked !== want_locked || (want_slip >= 0 && lock_slip != 4'(want_slip)) ||
        upper_errors != 12'(want_upper) || lower_errors != 12'(want_lower)) begin
      $display("FAIL %s: locked %0d slip %0d errors %0d/%0d, expected %0d, %0d, %0d/%0d", name, locked,
               lock_slip, upper_errors, lower_errors, want_locked, want_slip, want_upper, want_lower);
      failures++;
    end
  endtask

  int first_delay;

  initial begin
    #5100 rst_n = 1'b1;
    repeat (40) @(posedge clk);

    // CLEAN STREAM
    // A word then starts on a sent word boundary at slip = latency mod 16.
    run(1'b1, 2'b11, 1'b1);
    expect_result("clean, full search", 1'b1, latency % 16, 0, 0);
    first_delay = lock_delay;

    // three symbols later: the local search finds it without the full search
    latency = 103;
    repeat (4) @(posedge clk);
    run(1'b0, 2'b11, 1'b1);
    expect_result("three symbols later", 1'b1, latency % 16, 0, 0);

    // a whole word later
    latency = 119;
    repeat (4) @(posedge clk);
    run(1'b0, 2'b11, 1'b1);
    expect_result("one word later", 1'b1, latency % 16, 0, 0);
    if (lock_delay != 4'(first_delay + 1)) begin
      $display("FAIL one word later: word delay %0d after %0d", lock_delay, first_delay);
      failures++;
    end

    // ERRORS ON ONE EYE
    // Aligned on the other eye, the count is exact: one upper error a word over 128 words.
    upper_flips = 16'h0008;
    run(1'b0, 2'b10, 1'b1);
    expect_result("upper errors aligned on lower", 1'b1, latency % 16, 128, 0);

    upper_flips = 16'd0;
    lower_flips = 16'h0220;
    run(1'b0, 2'b01, 1'b1);
    expect_result("lower errors aligned on upper", 1'b1, latency % 16, 0, 256);

    // errors on both eyes still leave the true alignment the best one
    upper_flips = 16'h0001;
    run(1'b0, 2'b11, 1'b1);
    expect_result("errors on both eyes", 1'b0, latency % 16, 128, 256);
    upper_flips = 16'd0;
    lower_flips = 16'd0;

    // NO DATA
    flowing = 1'b0;
    run(1'b0, 2'b11, 1'b1);
    if (!no_data || upper_errors != 12'hFFF || lower_errors != 12'hFFF) begin
      $display("FAIL no data: no_data %0d errors %0d/%0d", no_data, upper_errors, lower_errors);
      failures++;
    end
    flowing = 1'b1;

    // PRBS15
    order15 = 1'b1;
    latency = 77;
    repeat (40) @(posedge clk);
    run(1'b1, 2'b11, 1'b1);
    expect_result("PRBS15", 1'b1, latency % 16, 0, 0);

    // alignment only, no count
    run(1'b0, 2'b11, 1'b0);
    expect_result("alignment only", 1'b1, latency % 16, 0, 0);

    if (failures == 0) $display("PASS tb_prbs_checker");
    $finish;
  end

endmodule
