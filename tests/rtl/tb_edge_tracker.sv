// Unit testbench of the edge tracker: runs, ends and the period between like edges.
`timescale 1ps / 1fs
module tb_edge_tracker;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       clear = 1'b0;
  logic       ends_are_edges = 1'b0;
  logic       sample = 1'b0;
  logic [6:0] code = 7'd0;
  logic       open = 1'b0;
  logic [6:0] best_start, any_start;
  logic [7:0] best_length, any_length, period;
  logic       bounded_seen;
  int         failures = 0;

  always #1000 clk = ~clk;

  edge_tracker tracker (
      .clk           (clk),
      .rst_n         (rst_n),
      .clear         (clear),
      .ends_are_edges(ends_are_edges),
      .sample        (sample),
      .code          (code),
      .open          (open),
      .best_start    (best_start),
      .best_length   (best_length),
      .any_start     (any_start),
      .any_length    (any_length),
      .period        (period),
      .bounded_seen  (bounded_seen)
  );

  // one sweep over every code, open inside [first_a, last_a] and [first_b, last_b]
  task sweep(input bit ladder, input int first_a, input int last_a, input int first_b, input int last_b);
    @(posedge clk);
    clear <= 1'b1;
    ends_are_edges <= ladder;
    @(posedge clk);
    clear <= 1'b0;
    for (int c = 0; c < 128; c++) begin
      sample <= 1'b1;
      code <= 7'(c);
      open <= (c >= first_a && c <= last_a) || (c >= first_b && c <= last_b);
      @(posedge clk);
    end
    sample <= 1'b0;
    @(posedge clk);
  endtask

  task expect_runs(input string name, input int want_best_start, input int want_best_length, input int want_any_start,
                   input int want_any_length, input int want_period, input bit want_bounded);
    if ((want_best_length != 0 && best_start != 7'(want_best_start)) || best_length != 8'(want_best_length) ||
        any_start != 7'(want_any_start) || any_length != 8'(want_any_length) || period != 8'(want_period) ||
        bounded_seen != want_bounded) begin
      $display("FAIL %s: best %0d+%0d any %0d+%0d period %0d bounded %0d", name, best_start, best_length, any_start,
               any_length, period, bounded_seen);
      failures++;
    end
  endtask

  initial begin
    #5100 rst_n = 1'b1;

    // two whole eyes on the delay sweep, the wider one second
    sweep(1'b0, 10, 40, 73, 105);
    expect_runs("two eyes", 73, 33, 73, 33, 63, 1'b1);

    // eyes cut by both ends of the delay range have no edge there and no period
    sweep(1'b0, 0, 20, 83, 127);
    expect_runs("cut by the ends", 0, 0, 83, 45, 0, 1'b0);

    // one whole eye: one rise and one fall, so no period
    sweep(1'b0, 30, 80, 200, 200);
    expect_runs("one eye", 30, 51, 30, 51, 0, 1'b1);

    // falls give the period when only one rise is in range
    sweep(1'b0, 0, 20, 63, 83);
    expect_runs("falls", 63, 21, 0, 21, 63, 1'b1);

    // on a ladder the ends count as edges
    sweep(1'b1, 0, 20, 100, 127);
    expect_runs("ladder ends", 100, 28, 100, 28, 0, 1'b1);

    // a ladder eye open at one code
    sweep(1'b1, 64, 64, 200, 200);
    expect_runs("single code", 64, 1, 64, 1, 0, 1'b1);

    if (failures == 0) $display("PASS tb_edge_tracker");
    $finish;
  end

endmodule
