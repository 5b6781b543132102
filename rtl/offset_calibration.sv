// Coarse then fine trim search of the four slicers with their inputs shorted to their references.
module offset_calibration #(
    parameter int SETTLE_WORDS = 8,
    parameter int COUNT_WORDS  = 16,  // eight decisions of each slicer a word
    parameter int COARSE_UNITS = 13,
    parameter int FINE_UNITS   = 8,
    localparam int LINES = 1 + COARSE_UNITS + FINE_UNITS
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,       // pulse
    input  logic             abort,
    input  logic             rx_valid,
    input  logic [     15:0] rx_upper,    // even symbols from the ck slicers, odd from the ckb slicers
    input  logic [     15:0] rx_lower,
    output logic             cal,
    output logic             busy,
    output logic             finished,    // pulse
    output logic [      7:0] trim_uck,    // sign, then coarse count * (FINE_UNITS + 1) + fine count
    output logic [      7:0] trim_lck,
    output logic [      7:0] trim_ucb,
    output logic [      7:0] trim_lcb,
    output logic [LINES-1:0] lines_uck,   // fine lines, coarse lines, sign
    output logic [LINES-1:0] lines_lck,
    output logic [LINES-1:0] lines_ucb,
    output logic [LINES-1:0] lines_lcb,
    output logic [      3:0] failed       // uck, lck, ucb, lcb
);

  localparam int DECISIONS = 8 * COUNT_WORDS;
  localparam int HALF = DECISIONS / 2;
  localparam int COUNT_BITS = $clog2(DECISIONS + 1);

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    COUNT,
    STEP
  } state_t;

  function automatic logic [3:0] ones8(input logic [7:0] value);
    logic [3:0] total;
    total = 4'd0;
    for (int i = 0; i < 8; i++) total = total + {3'd0, value[i]};
    return total;
  endfunction

  function automatic logic [COUNT_BITS-1:0] distance_from_half(input logic [COUNT_BITS-1:0] ones);
    return (ones > COUNT_BITS'(HALF)) ? ones - COUNT_BITS'(HALF) : COUNT_BITS'(HALF) - ones;
  endfunction

  // A zero magnitude always reads as a positive code.
  function automatic logic [7:0] register_code(input logic sign, input logic [3:0] coarse, input logic [3:0] fine);
    return {sign && (coarse != 4'd0 || fine != 4'd0), 7'(int'(coarse) * (FINE_UNITS + 1) + int'(fine))};
  endfunction

  function automatic logic [LINES-1:0] unit_lines(input logic sign, input logic [3:0] coarse, input logic [3:0] fine);
    logic [LINES-1:0] value;
    value = '0;
    value[0] = sign && (coarse != 4'd0 || fine != 4'd0);
    for (int i = 0; i < COARSE_UNITS; i++) value[1+i] = (4'(i) < coarse);
    for (int i = 0; i < FINE_UNITS; i++) value[1+COARSE_UNITS+i] = (4'(i) < fine);
    return value;
  endfunction

  // DECISIONS PER SLICER
  logic [3:0] word_ones[4];

  always @* begin
    logic [7:0] upper_even, upper_odd, lower_even, lower_odd;
    for (int i = 0; i < 8; i++) begin
      upper_even[i] = rx_upper[2*i];
      upper_odd[i]  = rx_upper[2*i+1];
      lower_even[i] = rx_lower[2*i];
      lower_odd[i]  = rx_lower[2*i+1];
    end
    word_ones[0] = ones8(upper_even);
    word_ones[1] = ones8(lower_even);
    word_ones[2] = ones8(upper_odd);
    word_ones[3] = ones8(lower_odd);
  end

  // SEARCH
  state_t                 phase;
  logic [7:0]             words;
  logic                   sign[4];         // set for a negative trim
  logic [3:0]             coarse[4];
  logic [3:0]             fine[4];
  logic [LINES-1:0]       lines[4];
  logic                   rising[4];       // the first majority was 1, so the trim goes up
  logic                   fine_search[4];
  logic                   settled[4];
  logic [COUNT_BITS-1:0]  ones[4];
  logic [COUNT_BITS-1:0]  last_ones[4];
  logic                   first_step;

  assign busy = (phase != IDLE);
  assign trim_uck = register_code(sign[0], coarse[0], fine[0]);
  assign trim_lck = register_code(sign[1], coarse[1], fine[1]);
  assign trim_ucb = register_code(sign[2], coarse[2], fine[2]);
  assign trim_lcb = register_code(sign[3], coarse[3], fine[3]);
  assign lines_uck = lines[0];
  assign lines_lck = lines[1];
  assign lines_ucb = lines[2];
  assign lines_lcb = lines[3];

  // NEXT TRIM
  // The coarse units step until the decision changes. The search then goes back one coarse unit
  // and steps the fine units from there, and it keeps the nearer of the last two fine codes.
  logic             mostly_one[4];
  logic             next_sign[4];
  logic [3:0]       next_coarse[4];
  logic [3:0]       next_fine[4];
  logic [3:0]       next_fine_search;
  logic [3:0]       next_settled;
  logic [3:0]       next_failed;
  logic [3:0]       keep_last_ones;

  always @* begin
    for (int n = 0; n < 4; n++) begin
      mostly_one[n]       = (ones[n] > COUNT_BITS'(HALF));
      next_sign[n]        = sign[n];
      next_coarse[n]      = coarse[n];
      next_fine[n]        = fine[n];
      next_fine_search[n] = fine_search[n];
      next_settled[n]     = settled[n];
      next_failed[n]      = 1'b0;
      keep_last_ones[n]   = 1'b0;
      if (settled[n]) begin
        // a settled slicer keeps its code
      end else if (first_step) begin
        // mostly 1 means a negative offset, which a positive trim raises
        next_sign[n]   = !mostly_one[n];
        next_coarse[n] = 4'd1;
      end else if (!fine_search[n]) begin
        if (mostly_one[n] != rising[n]) begin
          // the code one coarse unit down was counted a step ago
          next_fine_search[n] = 1'b1;
          keep_last_ones[n]   = 1'b1;
          next_coarse[n]      = coarse[n] - 4'd1;
          next_fine[n]        = 4'd1;
        end else if (coarse[n] == 4'(COARSE_UNITS)) begin
          next_fine_search[n] = 1'b1;
          next_fine[n]        = 4'd1;
        end else begin
          next_coarse[n] = coarse[n] + 4'd1;
        end
      end else if (mostly_one[n] != rising[n]) begin
        next_settled[n] = 1'b1;
        if (distance_from_half(last_ones[n]) < distance_from_half(ones[n])) next_fine[n] = fine[n] - 4'd1;
      end else if (fine[n] == 4'(FINE_UNITS)) begin
        // The fine units fell short of the coarse step, so the search keeps the coarse code past
        // the change. At the last coarse unit the range has ended instead.
        next_settled[n] = 1'b1;
        if (coarse[n] == 4'(COARSE_UNITS)) begin
          next_failed[n] = 1'b1;
        end else begin
          next_coarse[n] = coarse[n] + 4'd1;
          next_fine[n]   = 4'd0;
        end
      end else begin
        next_fine[n] = fine[n] + 4'd1;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= IDLE;
      words      <= 8'd0;
      cal        <= 1'b0;
      finished   <= 1'b0;
      failed     <= 4'd0;
      first_step <= 1'b0;
      for (int n = 0; n < 4; n++) begin
        sign[n]        <= 1'b0;
        coarse[n]      <= 4'd0;
        fine[n]        <= 4'd0;
        lines[n]       <= '0;
        rising[n]      <= 1'b0;
        fine_search[n] <= 1'b0;
        settled[n]     <= 1'b0;
        ones[n]        <= '0;
        last_ones[n]   <= '0;
      end
    end else begin
      finished <= 1'b0;
      case (phase)
        IDLE: begin
          if (start) begin
            phase      <= SETTLE;
            words      <= 8'd0;
            cal        <= 1'b1;
            failed     <= 4'd0;
            first_step <= 1'b1;
            for (int n = 0; n < 4; n++) begin
              sign[n]        <= 1'b0;
              coarse[n]      <= 4'd0;
              fine[n]        <= 4'd0;
              lines[n]       <= '0;
              fine_search[n] <= 1'b0;
              settled[n]     <= 1'b0;
            end
          end
        end

        SETTLE: begin
          words <= words + 8'd1;
          if (words == 8'(SETTLE_WORDS - 1)) begin
            phase <= COUNT;
            words <= 8'd0;
            for (int n = 0; n < 4; n++) ones[n] <= '0;
          end
        end

        COUNT: begin
          if (rx_valid) begin
            words <= words + 8'd1;
            for (int n = 0; n < 4; n++) ones[n] <= ones[n] + COUNT_BITS'(word_ones[n]);
            if (words == 8'(COUNT_WORDS - 1)) phase <= STEP;
          end
        end

        STEP: begin
          first_step <= 1'b0;
          for (int n = 0; n < 4; n++) begin
            if (!keep_last_ones[n]) last_ones[n] <= ones[n];
            sign[n]        <= next_sign[n];
            coarse[n]      <= next_coarse[n];
            fine[n]        <= next_fine[n];
            lines[n]       <= unit_lines(next_sign[n], next_coarse[n], next_fine[n]);
            fine_search[n] <= next_fine_search[n];
            settled[n]     <= next_settled[n];
            if (first_step) rising[n] <= mostly_one[n];
          end
          failed <= failed | next_failed;
          phase  <= SETTLE;
          words  <= 8'd0;
          if (&next_settled) begin
            phase    <= IDLE;
            cal      <= 1'b0;
            finished <= 1'b1;
          end
        end

        default: phase <= IDLE;
      endcase

      if (abort && phase != IDLE) begin
        phase <= IDLE;
        cal   <= 1'b0;
      end
    end
  end

`ifndef SYNTHESIS
  // CHECKS
  logic checking;

  initial
    if ((COARSE_UNITS + 1) * (FINE_UNITS + 1) > 128 || COARSE_UNITS > 15 || FINE_UNITS > 15)
      $display("ASSERTION offset_calibration: %0d coarse and %0d fine units do not fit the code", COARSE_UNITS,
               FINE_UNITS);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) checking <= 1'b0;
    else checking <= 1'b1;
  end

  always @(posedge clk) begin
    if (checking) begin
      for (int n = 0; n < 4; n++) begin
        if (coarse[n] > 4'(COARSE_UNITS) || fine[n] > 4'(FINE_UNITS))
          $display("ASSERTION offset_calibration: trim %0d.%0d out of range", coarse[n], fine[n]);
        if (lines[n] != unit_lines(sign[n], coarse[n], fine[n]))
          $display("ASSERTION offset_calibration: unit lines %b do not match the code", lines[n]);
      end
      if (start && phase != IDLE) $display("ASSERTION offset_calibration: start while busy");
    end
  end
`endif

endmodule
