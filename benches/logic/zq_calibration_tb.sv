// ZQ calibration of the logic against the replica model alone, from reset to its finish.
`timescale 1ps/1fs
module zq_calibration_tb;

  localparam int LIMIT_WORDS = 4000;    // four searches over the whole code range take under 2000

  logic       clk = 0, rst_n = 0, start = 0;
  logic [6:0] zq_pu, zq_pd;
  logic       zq_step, zq_swap, zq_cmp;
  logic       busy, finished, failed_pull_up, failed_pull_down;

  always #1000 clk = ~clk;

  zq_calibration calibration (
    .clk, .rst_n, .start, .abort(1'b0), .zq_cmp, .zq_pu, .zq_pd, .zq_step, .zq_swap, .busy, .finished,
    .failed_pull_up, .failed_pull_down);

  zq_replica replica (.zq_pu, .zq_pd, .step(zq_step), .swap(zq_swap), .clk, .cmp(zq_cmp));

  // START AND WAIT
  // Inputs change and outputs are read on the falling edge, away from the flops.
  int words = 0;

  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1;
    @(negedge clk);
    start = 1;
    @(negedge clk);
    start = 0;
    while (!finished) begin
      if (words == LIMIT_WORDS) begin
        $display("zq_calibration_tb: time-out after %0d words", words);
        $fatal(1, "zq_calibration_tb: no finish");
      end
      @(negedge clk);
      words++;
    end
    $display("zq_pu = %0d", zq_pu);
    $display("zq_pd = %0d", zq_pd);
    $display("zq_failed_pull_up = %0d", failed_pull_up);
    $display("zq_failed_pull_down = %0d", failed_pull_down);
    $display("zq_words = %0d", words);
    $finish;
  end

endmodule
