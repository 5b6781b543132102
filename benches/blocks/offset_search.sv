// The offset calibration between four transistor slicers' decisions and their trim and cal inputs.
`timescale 1ps / 1ps
module offset_search #(
    parameter int SETTLE_WORDS = 1,
    parameter int COUNT_WORDS  = 1,
    parameter int REST_PERIODS = 2,    // clock periods before the calibration starts
    localparam int LINES = 22
) (
    input  logic [      7:0] sense,    // tock, tick, decisions of lcb, ucb, lck, uck, then the ckb and ck read strobes
    // The cosimulation passes at most 32 bits of a port, so each slicer's unit lines have a port
    // of their own.
    output logic [      1:0] control,  // done, cal
    output logic [LINES-1:0] lines_uck,
    output logic [LINES-1:0] lines_lck,
    output logic [LINES-1:0] lines_ucb,
    output logic [LINES-1:0] lines_lcb
);

  // STROBES AND DECISIONS
  logic read_ck, read_ckb, tick, tock;
  logic [3:0] decision;                // uck, lck, ucb, lcb

  assign read_ck  = sense[0];
  assign read_ckb = sense[1];
  assign decision = sense[5:2];
  assign tick     = sense[6];          // rises after the ckb read strobe, then tock
  assign tock     = sense[7];

  // WORDS
  // A word carries one decision of each slicer in all eight of its places, one word a clock
  // period, so that every trim step costs only a few periods of the transistor slicers.
  logic [15:0] rx_upper, rx_lower;
  logic [1:0]  held;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        cal, busy, finished;
  logic [7:0]  trim_uck, trim_lck, trim_ucb, trim_lcb;
  logic [3:0]  failed;
  logic        done = 1'b0;
  int          period = 0;

  // LOGIC CLOCK
  // The logic takes each word at tick, 50 ps after the word is complete, and its step state, which
  // reads no word, takes the ck read strobe of the same period. The trim then changes at the ck
  // read strobe as it did with one edge a period, and the settle and count words hold the same
  // decisions after the change, but a trim step costs two periods instead of three.
  always @(posedge tick) clk <= 1'b1;

  always @(posedge tock) clk <= 1'b0;

  logic strobing = 1'b0;               // the ckb strobe starts high, which reads as a rising edge

  always @(posedge read_ck) begin
    strobing <= 1'b1;
    held     <= decision[1:0];
    if (calibration.phase == 2'd3) clk <= 1'b1;  // STEP
  end

  always @(posedge read_ckb) begin
    if (strobing) begin
      period   <= period + 1;
      clk      <= 1'b0;
      rx_upper <= {8{decision[2], held[0]}};
      rx_lower <= {8{decision[3], held[1]}};
      if (period == REST_PERIODS - 1) begin
        rst_n <= 1'b1;
        start <= 1'b1;
      end
      if (busy) start <= 1'b0;
    end
  end

  // SEARCH
  offset_calibration #(
      .SETTLE_WORDS(SETTLE_WORDS),
      .COUNT_WORDS (COUNT_WORDS)
  ) calibration (
      .clk      (clk),
      .rst_n    (rst_n),
      .start    (start),
      .abort    (1'b0),
      .rx_valid (1'b1),
      .rx_upper (rx_upper),
      .rx_lower (rx_lower),
      .cal      (cal),
      .busy     (busy),
      .finished (finished),
      .trim_uck (trim_uck),
      .trim_lck (trim_lck),
      .trim_ucb (trim_ucb),
      .trim_lcb (trim_lcb),
      .lines_uck(lines_uck),
      .lines_lck(lines_lck),
      .lines_ucb(lines_ucb),
      .lines_lcb(lines_lcb),
      .failed   (failed)
  );

  assign control = {done, cal};

  // RESULT
  // The codes go to a file in the run folder, because the simulator keeps no output of its own.
  integer result;
  string  name;

  always @(posedge read_ckb) begin
    if (finished && !done) begin
      done <= 1'b1;
      if (!$value$plusargs("out_%s", name)) name = "search.txt";
      result = $fopen(name, "w");
      $fdisplay(result, "end_ps = %0t", $time);
      $fdisplay(result, "trim_uck = %0d", trim_uck);
      $fdisplay(result, "trim_lck = %0d", trim_lck);
      $fdisplay(result, "trim_ucb = %0d", trim_ucb);
      $fdisplay(result, "trim_lcb = %0d", trim_lcb);
      $fdisplay(result, "failed = %0d", failed);
      $fclose(result);
    end
  end

endmodule


// A bisection of each of four slicers' thresholds through an input code per slicer.
module offset_measure #(
    parameter int REST_PERIODS = 2,
    parameter int BITS = 8,            // decisions of each slicer
    parameter int STEP = 1             // input codes a bisection step at its last decision
) (
    input  logic [5:0]  sense,         // as offset_search, without tick
    output logic [31:0] level          // input codes of lcb, ucb, lck, uck
);

  localparam int BASE = 128 - STEP * (1 << (BITS - 1));

  logic read_ck, read_ckb;
  logic [3:0] decision;

  assign read_ck  = sense[0];
  assign read_ckb = sense[1];
  assign decision = sense[5:2];

  function automatic logic [7:0] code(input logic [7:0] steps);
    return 8'(BASE + STEP * steps);
  endfunction

  // BISECTION
  // From mid code, one decision a bit. Deciding each bit on the second period at its level moved no
  // threshold of 16 trimmed slicers by more than 1 mV.
  logic [7:0] step_uck = 8'd1 << (BITS - 1), step_lck = 8'd1 << (BITS - 1);
  logic [7:0] step_ucb = 8'd1 << (BITS - 1), step_lcb = 8'd1 << (BITS - 1);
  logic       strobing = 1'b0;         // the ckb strobe starts high, which reads as a rising edge
  int         bit_ck = BITS - 1, bit_ckb = BITS - 1;
  int         period = 0;

  initial level = {4{8'd128}};

  always @(posedge read_ck) begin
    strobing <= 1'b1;
    if (period >= REST_PERIODS && bit_ck >= 0) begin
      if (decision[0]) step_uck[bit_ck] = 1'b0;
      if (decision[1]) step_lck[bit_ck] = 1'b0;
      if (bit_ck > 0) begin
        step_uck[bit_ck - 1] = 1'b1;
        step_lck[bit_ck - 1] = 1'b1;
      end
      bit_ck <= bit_ck - 1;
    end
    level <= {code(step_lcb), code(step_ucb), code(step_lck), code(step_uck)};
  end

  // The ckb slicers take their last decision half a period after the ck slicers, and the codes are
  // written at once.
  always @(posedge read_ckb) begin
    if (strobing) begin
      period <= period + 1;
      if (period >= REST_PERIODS && bit_ckb >= 0) begin
        if (decision[2]) step_ucb[bit_ckb] = 1'b0;
        if (decision[3]) step_lcb[bit_ckb] = 1'b0;
        if (bit_ckb > 0) begin
          step_ucb[bit_ckb - 1] = 1'b1;
          step_lcb[bit_ckb - 1] = 1'b1;
        end else begin
          write_result();
        end
        bit_ckb <= bit_ckb - 1;
      end
      level <= {code(step_lcb), code(step_ucb), code(step_lck), code(step_uck)};
    end
  end

  // RESULT
  task automatic write_result();
    integer result;
    string  name;
    if (!$value$plusargs("out_%s", name)) name = "measure.txt";
    result = $fopen(name, "w");
    $fdisplay(result, "end_ps = %0t", $time);
    $fdisplay(result, "code_uck = %0d", code(step_uck));
    $fdisplay(result, "code_lck = %0d", code(step_lck));
    $fdisplay(result, "code_ucb = %0d", code(step_ucb));
    $fdisplay(result, "code_lcb = %0d", code(step_lcb));
    $fclose(result);
  endtask

endmodule
