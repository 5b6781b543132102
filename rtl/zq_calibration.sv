// Pull-up and pull-down ZQ search against the reference, each with the comparator both ways round.
module zq_calibration #(
    parameter int         SETTLE_WORDS = 8,
    parameter logic [6:0] START_CODE   = 7'd64,
    parameter logic [6:0] LOW_CODE     = 7'd29,
    parameter logic [6:0] HIGH_CODE    = 7'd127
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,             // pulse
    input  logic       abort,
    input  logic       zq_cmp,
    output logic [6:0] zq_pu,
    output logic [6:0] zq_pd,
    output logic       zq_step,           // 0: pull-up against rzq, 1: pull-down against the pull-up copy
    output logic       zq_swap,
    output logic       busy,
    output logic       finished,          // pulse
    output logic       failed_pull_up,
    output logic       failed_pull_down
);

  typedef enum logic [2:0] {
    IDLE,
    WAIT,
    READ,
    PRODUCT,
    ROOT,
    KEEP,
    MEAN
  } state_t;

  state_t      phase;
  logic [6:0]  code;           // code under search
  logic [6:0]  kept_pu;
  logic [6:0]  kept_pd;
  logic [4:0]  words;
  logic        first_read;
  logic        raising;
  logic        search_failed;
  logic        any_failed;
  logic [7:0]  result_first;   // half codes: lower code of the bracket times two, plus one
  logic [7:0]  result;
  logic [15:0] remainder;
  logic [15:0] root;
  logic [15:0] bit_weight;
  logic [3:0]  rounds;
  logic        raise;
  logic [16:0] trial;

  assign busy  = (phase != IDLE);
  assign zq_pu = (phase != IDLE && !zq_step) ? code : kept_pu;
  assign zq_pd = (phase != IDLE && zq_step) ? code : kept_pd;

  // COMPARATOR SENSE
  // With swap = 0 a 1 means the pull-up beats rzq (step 0) or the pull-down is weaker than the
  // pull-up copy (step 1); swapping the inputs inverts it.
  assign raise = zq_cmp ^ zq_swap ^ ~zq_step;

  assign trial = {1'b0, root} + {1'b0, bit_weight};

  // MEAN
  logic [7:0] mean_code;

  assign mean_code = 8'((root + 16'd1) >> 1);

  function automatic logic [6:0] limit(input logic [7:0] value);
    if (value < {1'b0, LOW_CODE}) return LOW_CODE;
    else if (value > {1'b0, HIGH_CODE}) return HIGH_CODE;
    else return value[6:0];
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase            <= IDLE;
      code             <= START_CODE;
      kept_pu          <= START_CODE;
      kept_pd          <= START_CODE;
      words            <= 5'd0;
      first_read       <= 1'b0;
      raising          <= 1'b0;
      search_failed    <= 1'b0;
      any_failed       <= 1'b0;
      result_first     <= 8'd0;
      result           <= 8'd0;
      remainder        <= 16'd0;
      root             <= 16'd0;
      bit_weight       <= 16'd0;
      rounds           <= 4'd0;
      zq_step          <= 1'b0;
      zq_swap          <= 1'b0;
      finished         <= 1'b0;
      failed_pull_up   <= 1'b0;
      failed_pull_down <= 1'b0;
    end else begin
      finished <= 1'b0;
      case (phase)
        IDLE: begin
          if (start) begin
            phase            <= WAIT;
            zq_step          <= 1'b0;
            zq_swap          <= 1'b0;
            code             <= START_CODE;
            words            <= 5'd0;
            first_read       <= 1'b1;
            any_failed       <= 1'b0;
            failed_pull_up   <= 1'b0;
            failed_pull_down <= 1'b0;
          end
        end

        // settle, one edge to sample and one for the output
        WAIT: begin
          words <= words + 5'd1;
          if (words == 5'(SETTLE_WORDS + 1)) phase <= READ;
        end

        READ: begin
          words      <= 5'd0;
          first_read <= 1'b0;
          phase      <= WAIT;
          if (first_read) begin
            raising <= raise;
            code    <= raise ? code + 7'd1 : code - 7'd1;
          end else if (raise != raising) begin
            result        <= raising ? {code - 7'd1, 1'b1} : {code, 1'b1};
            search_failed <= 1'b0;
            phase         <= KEEP;
          end else if (code == (raising ? HIGH_CODE : LOW_CODE)) begin
            result        <= {code, 1'b0};
            search_failed <= 1'b1;
            phase         <= KEEP;
          end else begin
            code <= raising ? code + 7'd1 : code - 7'd1;
          end
        end

        // first search done: run again the other way round
        KEEP: begin
          any_failed <= any_failed | search_failed;
          if (!zq_swap) begin
            result_first <= result;
            zq_swap      <= 1'b1;
            code         <= START_CODE;
            words        <= 5'd0;
            first_read   <= 1'b1;
            phase        <= WAIT;
          end else begin
            phase <= PRODUCT;
          end
        end

        PRODUCT: begin
          remainder  <= 16'(result_first * result);
          root       <= 16'd0;
          bit_weight <= 16'h4000;
          rounds     <= 4'd0;
          phase      <= ROOT;
        end

        // integer square root, two bits a round
        ROOT: begin
          if ({1'b0, remainder} >= trial) begin
            remainder <= remainder - trial[15:0];
            root      <= (root >> 1) + bit_weight;
          end else begin
            root <= root >> 1;
          end
          bit_weight <= bit_weight >> 2;
          rounds     <= rounds + 4'd1;
          if (rounds == 4'd7) phase <= MEAN;
        end

        // geometric mean rounded to the nearer code, n = (isqrt(a * b) + 1) / 2 in half codes
        MEAN: begin
          if (!zq_step) begin
            kept_pu        <= limit(mean_code);
            failed_pull_up <= any_failed;
            zq_step        <= 1'b1;
            zq_swap        <= 1'b0;
            code           <= START_CODE;
            words          <= 5'd0;
            first_read     <= 1'b1;
            any_failed     <= 1'b0;
            phase          <= WAIT;
          end else begin
            kept_pd          <= limit(mean_code);
            failed_pull_down <= any_failed;
            finished         <= 1'b1;
            phase            <= IDLE;
          end
        end

        default: phase <= IDLE;
      endcase

      if (abort && phase != IDLE) phase <= IDLE;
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
      if (zq_pu < LOW_CODE || zq_pd < LOW_CODE)
        $display("ASSERTION zq_calibration: code below %0d (pu %0d, pd %0d)", LOW_CODE, zq_pu, zq_pd);
      if (start && phase != IDLE) $display("ASSERTION zq_calibration: start while busy");
    end
  end
`endif

endmodule
