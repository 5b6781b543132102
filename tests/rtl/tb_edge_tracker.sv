// Unit testbench of the edge tracker: runs, ends, short gaps and the period between eyes.
`timescale 1ps / 1fs
module tb_edge_tracker;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       clear = 1'b0;
  logic       ends_are_edges = 1'b0;
  logic       sample = 1'b0;
  logic [6:0] code = 7'd0;
  logic       last = 1'b0;
  logic       open = 1'b0;
  logic [6:0] best_start, any_start;
  logic [7:0] best_length, any_length, period;
  logic       period_settled, bounded_seen;
  int         failures = 0;

  always #1000 clk = ~clk;

  edge_tracker tracker (
      .clk           (clk),
      .rst_n         (rst_n),
      .clear         (clear),
      .ends_are_edges(ends_are_edges),
      .sample        (sample),
      .code          (code),
      .last          (last),
      .open          (open),
      .best_start    (best_start),
      .best_length   (best_length),
      .any_start     (any_start),
      .any_length    (any_length),
      .period        (period),
      .period_settled(period_settled),
      .bounded_seen  (bounded_seen)
  );

  // OPEN CODES
  // Up to three open intervals, and closed codes punched into them.
  int open_first[3], open_last[3], closed_first, closed_last;

  function automatic bit is_open(input int c);
    bit listed = 1'b0;
    for (int i = 0; i < 3; i++) if (c >= open_first[i] && c <= open_last[i]) listed = 1'b1;
    return listed && !(c >= closed_first && c <= closed_last);
  endfunction

  task set_open(input int a0, input int a1, input int b0, input int b1, input int c0 = 200, input int c1 = 200);
    open_first = '{a0, b0, c0};
    open_last = '{a1, b1, c1};
    closed_first = 200;
    closed_last = 200;
  endtask

  // one sweep from first to final in steps, the final code always taken
  task sweep(input bit ladder, input int first = 0, input int final_code = 127, input int step = 1);
    int c;
    @(posedge clk);
    clear <= 1'b1;
    ends_are_edges <= ladder;
    @(posedge clk);
    clear <= 1'b0;
    c = first;
    forever begin
      sample <= 1'b1;
      code <= 7'(c);
      last <= (c == final_code);
      open <= is_open(c);
      @(posedge clk);
      if (c == final_code) break;
      c = (c + step > final_code) ? final_code : c + step;
    end
    sample <= 1'b0;
    last <= 1'b0;
    @(posedge clk);
  endtask

  task expect_runs(input string name, input int want_best_start, input int want_best_length, input int want_any_start,
                   input int want_any_length, input int want_period, input bit want_bounded, input bit want_settled);
    if ((want_best_length != 0 && best_start != 7'(want_best_start)) || best_length != 8'(want_best_length) ||
        any_start != 7'(want_any_start) || any_length != 8'(want_any_length) || period != 8'(want_period) ||
        bounded_seen != want_bounded || period_settled != want_settled) begin
      $display("FAIL %s: best %0d+%0d any %0d+%0d period %0d bounded %0d settled %0d", name, best_start, best_length,
               any_start, any_length, period, bounded_seen, period_settled);
      failures++;
    end
  endtask

  initial begin
    #5100 rst_n = 1'b1;

    // two whole eyes on the delay sweep, the wider one second; centres 25 and 89
    set_open(10, 40, 73, 105);
    sweep(1'b0);
    expect_runs("two eyes", 73, 33, 73, 33, 64, 1'b1, 1'b1);

    // eyes of unequal width about centres 20 and 85: rises 60 apart, falls 70, centres 65
    set_open(10, 30, 70, 100);
    sweep(1'b0);
    expect_runs("unequal eyes", 70, 31, 70, 31, 65, 1'b1, 1'b1);

    // eyes cut by both ends of the delay range have no edge there and no period
    set_open(0, 20, 83, 127);
    sweep(1'b0);
    expect_runs("cut by the ends", 0, 0, 83, 45, 0, 1'b0, 1'b0);

    // one whole eye: one rise and one fall, so no period
    set_open(30, 80, 200, 200);
    sweep(1'b0);
    expect_runs("one eye", 30, 51, 30, 51, 0, 1'b1, 1'b0);

    // falls give the period when only one whole eye is in range
    set_open(0, 20, 63, 83);
    sweep(1'b0);
    expect_runs("falls", 63, 21, 0, 21, 63, 1'b1, 1'b0);

    // rises give it when the second eye runs into the end
    set_open(20, 40, 84, 127);
    sweep(1'b0);
    expect_runs("rises", 20, 21, 84, 44, 64, 1'b1, 1'b0);

    // a closed stretch of three codes inside a run is taken as open, one of four ends it
    set_open(10, 60, 200, 200);
    closed_first = 30;
    closed_last = 32;
    sweep(1'b0);
    expect_runs("short gap", 10, 51, 10, 51, 0, 1'b1, 1'b0);
    set_open(10, 60, 200, 200);
    closed_first = 30;
    closed_last = 33;
    sweep(1'b0);
    expect_runs("long gap", 34, 27, 34, 27, 28, 1'b1, 1'b1);

    // a window that ends inside an eye: that eye has no far edge
    set_open(30, 45, 55, 90);
    sweep(1'b0, 20, 61);
    expect_runs("window", 30, 16, 30, 16, 25, 1'b1, 1'b0);

    // every fourth code: a run closes at the first closed code four past its last open one
    set_open(33, 60, 97, 120);
    sweep(1'b0, 0, 127, 4);
    expect_runs("coarse", 36, 25, 36, 25, 62, 1'b1, 1'b1);

    // on a ladder the ends count as edges
    set_open(0, 20, 100, 127);
    sweep(1'b1);
    expect_runs("ladder ends", 100, 28, 100, 28, 0, 1'b1, 1'b0);

    // a ladder eye open at one code
    set_open(64, 64, 200, 200);
    sweep(1'b1);
    expect_runs("single code", 64, 1, 64, 1, 0, 1'b1, 1'b0);

    if (failures == 0) $display("PASS tb_edge_tracker");
    $finish;
  end

endmodule
