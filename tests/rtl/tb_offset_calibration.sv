// Unit testbench of the slicer offset calibration with noisy slicers in cal mode.
`timescale 1ps / 1fs
module tb_offset_calibration;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        rx_valid = 1'b0;
  logic [15:0] rx_upper = 16'd0, rx_lower = 16'd0;
  logic        cal, busy, finished;
  logic [7:0]  trim[4];
  logic [21:0] lines[4];
  logic [3:0]  failed;
  int          failures = 0;

  always #1000 clk = ~clk;

  offset_calibration calibration (
      .clk      (clk),
      .rst_n    (rst_n),
      .start    (start),
      .abort    (1'b0),
      .rx_valid (rx_valid),
      .rx_upper (rx_upper),
      .rx_lower (rx_lower),
      .cal      (cal),
      .busy     (busy),
      .finished (finished),
      .trim_uck (trim[0]),
      .trim_lck (trim[1]),
      .trim_ucb (trim[2]),
      .trim_lcb (trim[3]),
      .lines_uck(lines[0]),
      .lines_lck(lines[1]),
      .lines_ucb(lines[2]),
      .lines_lcb(lines[3]),
      .failed   (failed)
  );

  // SLICERS
  // Output high iff offset + trim + noise < 0, with 12 mV a coarse unit, 3 mV a fine unit and noise
  // uniform within 2 mV. The slicers count their unit lines. Even symbols come from the ck slicers
  // and odd ones from the ckb slicers.
  real offset_mv[4];
  int  seed = 3;

  function automatic real trim_mv(input logic [21:0] unit_lines);
    real total;
    total = 0.0;
    for (int i = 1; i <= 13; i++) total += 12.0 * real'(unit_lines[i]);
    for (int i = 14; i <= 21; i++) total += 3.0 * real'(unit_lines[i]);
    return unit_lines[0] ? -total : total;
  endfunction

  function automatic logic slicer(input int n);
    real noise;
    int  draw;
    // through an int, because Verilator takes $random as unsigned in the remainder
    draw = $random(seed);
    noise = 2.0 * real'(draw % 10000) / 10000.0;
    return (offset_mv[n] + trim_mv(lines[n]) + noise) < 0.0;
  endfunction

  always @(posedge clk) begin
    rx_valid <= cal;
    for (int j = 0; j < 16; j++) begin
      rx_upper[j] <= (j % 2 == 0) ? slicer(0) : slicer(2);
      rx_lower[j] <= (j % 2 == 0) ? slicer(1) : slicer(3);
    end
  end

  // RUN
  task calibrate(input real uck, input real lck, input real ucb, input real lcb);
    offset_mv = '{uck, lck, ucb, lcb};
    @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    while (!finished) @(posedge clk);
    @(posedge clk);
    if (cal) begin
      $display("FAIL cal still set after the calibration");
      failures++;
    end
  endtask

  // Codes are as the trim register holds them, the sign in bit 7 above 9 times the coarse count plus
  // the fine count. The kept code is
  // the one whose count lies nearer half: -17.5 mV wants +1.2 (0.5 mV), 7 mV wants -0.2 (1 mV),
  // 22 mV wants -1.3 (1 mV) and -4 mV wants +0.1 (-1 mV).
  task expect_trims(input int want0, input int want1, input int want2, input int want3, input logic [3:0] want_failed);
    int want[4];
    want = '{want0, want1, want2, want3};
    for (int n = 0; n < 4; n++) begin
      if (int'(trim[n]) != want[n]) begin
        $display("FAIL slicer %0d at %0.1f mV: trim %0d, expected %0d", n, offset_mv[n], trim[n], want[n]);
        failures++;
      end
    end
    if (failed != want_failed) begin
      $display("FAIL failure bits %b, expected %b", failed, want_failed);
      failures++;
    end
  endtask

  initial begin
    #5100 rst_n = 1'b1;
    repeat (4) @(posedge clk);

    calibrate(-17.5, 7.0, 22.0, -4.0);
    expect_trims(11, 130, 140, 1, 4'b0000);

    // the same offsets with the other sign
    calibrate(17.5, -7.0, -22.0, 4.0);
    expect_trims(139, 2, 12, 129, 4'b0000);

    // beyond the trim range of 180 mV on two slicers
    calibrate(-200.0, 7.0, 190.0, -4.0);
    expect_trims(125, 130, 253, 1, 4'b0101);

    if (failures == 0) $display("PASS tb_offset_calibration");
    $finish;
  end

endmodule
