// Signed trim search of the four slicers with their inputs shorted to their references.
module offset_calibration #(
    parameter int SETTLE_WORDS = 8,
    parameter int COUNT_WORDS  = 16   // eight decisions of each slicer a word
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,       // pulse
    input  logic        abort,
    input  logic        rx_valid,
    input  logic [15:0] rx_upper,    // even symbols from the ck slicers, odd from the ckb slicers
    input  logic [15:0] rx_lower,
    output logic        cal,
    output logic        busy,
    output logic        finished,    // pulse
    output logic [ 5:0] trim_uck,    // sign-magnitude, bit 5 set for negative
    output logic [ 5:0] trim_lck,
    output logic [ 5:0] trim_ucb,
    output logic [ 5:0] trim_lcb,
    output logic [ 3:0] failed       // uck, lck, ucb, lcb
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

  function automatic logic [5:0] sign_magnitude(input logic signed [6:0] value);
    return (value < 0) ? {1'b1, 5'(-value)} : {1'b0, 5'(value)};
  endfunction

  function automatic logic [COUNT_BITS-1:0] distance_from_half(input logic [COUNT_BITS-1:0] ones);
    return (ones > COUNT_BITS'(HALF)) ? ones - COUNT_BITS'(HALF) : COUNT_BITS'(HALF) - ones;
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
  logic signed [6:0]      trim[4];
  logic                   rising[4];       // the first majority was 1, so the trim goes up
  logic                   settled[4];
  logic [COUNT_BITS-1:0]  ones[4];
  logic [COUNT_BITS-1:0]  last_ones[4];
  logic                   first_step;

  assign busy = (phase != IDLE);
  assign trim_uck = sign_magnitude(trim[0]);
  assign trim_lck = sign_magnitude(trim[1]);
  assign trim_ucb = sign_magnitude(trim[2]);
  assign trim_lcb = sign_magnitude(trim[3]);

  // NEXT TRIM
  logic              mostly_one[4];
  logic signed [6:0] next_trim[4];
  logic [3:0]        next_settled;
  logic [3:0]        next_failed;

  always @* begin
    for (int n = 0; n < 4; n++) begin
      mostly_one[n]   = (ones[n] > COUNT_BITS'(HALF));
      next_trim[n]    = trim[n];
      next_settled[n] = settled[n];
      next_failed[n]  = 1'b0;
      if (settled[n]) begin
        next_trim[n] = trim[n];
      end else if (first_step) begin
        // mostly 1 means a negative offset, which a larger trim raises
        next_trim[n] = mostly_one[n] ? 7'sd1 : -7'sd1;
      end else if (mostly_one[n] != rising[n]) begin
        // decision changed: keep the nearer of the last two trims
        next_settled[n] = 1'b1;
        if (distance_from_half(last_ones[n]) < distance_from_half(ones[n]))
          next_trim[n] = rising[n] ? trim[n] - 7'sd1 : trim[n] + 7'sd1;
      end else if (trim[n] == 7'sd31 || trim[n] == -7'sd31) begin
        next_settled[n] = 1'b1;
        next_failed[n]  = 1'b1;
      end else begin
        next_trim[n] = rising[n] ? trim[n] + 7'sd1 : trim[n] - 7'sd1;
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
        trim[n]      <= 7'sd0;
        rising[n]    <= 1'b0;
        settled[n]   <= 1'b0;
        ones[n]      <= '0;
        last_ones[n] <= '0;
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
              trim[n]    <= 7'sd0;
              settled[n] <= 1'b0;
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
            last_ones[n] <= ones[n];
            trim[n]      <= next_trim[n];
            settled[n]   <= next_settled[n];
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

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) checking <= 1'b0;
    else checking <= 1'b1;
  end

  always @(posedge clk) begin
    if (checking) begin
      for (int n = 0; n < 4; n++)
        if (trim[n] > 7'sd31 || trim[n] < -7'sd31) $display("ASSERTION offset_calibration: trim %0d out of range", trim[n]);
      if (start && phase != IDLE) $display("ASSERTION offset_calibration: start while busy");
    end
  end
`endif

endmodule
