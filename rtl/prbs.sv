// PRBS7 and PRBS15 word generator, and a checker that aligns on the stream it sent.
module prbs #(
    parameter int          HISTORY     = 16,       // words of sent stream kept for the search
    parameter int          LOCAL_SPAN  = 3,        // word delays tried around the last good one
    parameter int          SKIP_WORDS  = 3,        // words passed before a search
    parameter int          DWELL_WORDS = 128,
    parameter int          QUIET_LIMIT = 64,       // cycles without a word before giving up
    parameter logic [14:0] SEED        = 15'h007F
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        order15,       // 0: PRBS7, 1: PRBS15
    output logic [23:0] tx_bits,       // bit 23 is sent first
    input  logic        rx_valid,
    input  logic [15:0] rx_upper,      // bit j = symbol j
    input  logic [15:0] rx_lower,
    input  logic        measure,       // pulse, taken while idle
    input  logic [ 1:0] align_eyes,    // bit 0 upper, bit 1 lower
    input  logic        full_search,
    input  logic        dwell,
    output logic        busy,
    output logic        finished,      // pulse
    output logic [11:0] upper_errors,
    output logic [11:0] lower_errors,
    output logic        locked,        // the chosen alignment had no errors on the aligned eyes
    output logic [ 3:0] lock_slip,
    output logic [ 3:0] lock_delay,
    output logic        no_data
);

  localparam int DELAY_BITS = $clog2(HISTORY);
  localparam logic [11:0] COUNT_MAX = 12'hFFF;

  typedef enum logic [2:0] {
    IDLE,
    SKIP,
    OFFER,
    DRAIN,
    DWELL,
    DWELL_DRAIN
  } state_t;

  typedef enum logic [1:0] {
    NONE,
    SEARCH,
    COUNT
  } kind_t;

  // LFSR
  // Fibonacci, new bit = s[order-1] ^ s[tap-1], shifted in at the bottom. After a word the state
  // is its last 15 (or 7) bits.
  function automatic logic [23:0] word_bits(input logic [14:0] state, input logic long);
    logic [14:0] s;
    logic        b;
    logic [23:0] bits;
    s = state;
    for (int i = 0; i < 24; i++) begin
      b = long ? (s[14] ^ s[13]) : (s[6] ^ s[5]);
      bits[23-i] = b;
      s = long ? {s[13:0], b} : {8'd0, s[5:0], b};
    end
    return bits;
  endfunction

  function automatic logic [14:0] state_after(input logic [14:0] last_bits, input logic long);
    return long ? last_bits : {8'd0, last_bits[6:0]};
  endfunction

  function automatic logic [4:0] ones16(input logic [15:0] value);
    logic [4:0] total;
    total = 5'd0;
    for (int i = 0; i < 16; i++) total = total + {4'd0, value[i]};
    return total;
  endfunction

  function automatic logic [11:0] add_saturating(input logic [11:0] total, input logic [4:0] more);
    logic [12:0] sum;
    sum = {1'b0, total} + {8'd0, more};
    return sum[12] ? COUNT_MAX : sum[11:0];
  endfunction

  // GENERATOR
  // history[0] is the state that made the word now in tx_bits.
  logic [14:0] lfsr;
  logic        order_used;
  logic        reseeded;
  logic [14:0] history[HISTORY];
  logic [23:0] next_bits;

  assign next_bits = word_bits(lfsr, order_used);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lfsr       <= SEED;
      order_used <= 1'b0;
      reseeded   <= 1'b0;
      tx_bits    <= 24'd0;
      for (int i = 0; i < HISTORY; i++) history[i] <= SEED;
    end else begin
      reseeded <= 1'b0;
      if (order15 != order_used) begin
        order_used <= order15;
        lfsr       <= order15 ? SEED : (SEED & 15'h007F);
        reseeded   <= 1'b1;
      end else begin
        tx_bits <= next_bits;
        lfsr    <= state_after(next_bits[14:0], order_used);
        history[0] <= lfsr;
        for (int i = 1; i < HISTORY; i++) history[i] <= history[i-1];
      end
    end
  end

  // CONTROL SIGNALS
  state_t                  phase;
  logic                    window;          // a word with its predecessor in the cycle before
  logic                    have_last;
  logic [15:0]             last_upper;
  logic [15:0]             last_lower;
  kind_t                   word_kind;
  logic [DELAY_BITS-1:0]   word_delay;
  logic [DELAY_BITS-1:0]   first_delay;
  logic [DELAY_BITS:0]     candidates;
  logic [7:0]              offered;
  logic [7:0]              results;
  logic                    search_full;
  logic                    search_dwell;
  logic [1:0]              eyes;
  logic [6:0]              quiet;
  logic                    good_valid;
  logic [DELAY_BITS-1:0]   good_delay;
  logic [3:0]              good_slip;
  logic [6:0]              best_key;
  logic [DELAY_BITS-1:0]   best_delay;
  logic [3:0]              best_slip;

  assign window = rx_valid && have_last;
  assign busy   = (phase != IDLE);

  // STAGE A: WINDOW AND EXPECTED WORD
  // Registers here and in stage B load only for a word in use, which also keeps the loops out of
  // the idle cycles of a simulation.
  kind_t                 a_kind;
  logic [DELAY_BITS-1:0] a_delay;
  logic [31:0]           a_window_upper;
  logic [31:0]           a_window_lower;
  logic [23:0]           a_expected_bits;
  logic [15:0]           expected_up;
  logic [15:0]           expected_dn;


  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      have_last       <= 1'b0;
      last_upper      <= 16'd0;
      last_lower      <= 16'd0;
      a_kind          <= NONE;
      a_delay         <= '0;
      a_window_upper  <= 32'd0;
      a_window_lower  <= 32'd0;
      a_expected_bits <= 24'd0;
    end else begin
      have_last <= rx_valid;
      if (rx_valid) begin
        last_upper <= rx_upper;
        last_lower <= rx_lower;
      end
      if (window) a_kind <= word_kind;
      else a_kind <= NONE;
      if (window && word_kind != NONE) begin
        a_delay         <= word_delay;
        a_window_upper  <= {rx_upper, last_upper};
        a_window_lower  <= {rx_lower, last_lower};
        a_expected_bits <= word_bits(history[word_delay], order_used);
      end
    end
  end

  for (genvar pair = 0; pair < 8; pair++) begin : expected_map
    pam3_map map (
        .bits(a_expected_bits[23-3*pair-:3]),
        .up  (expected_up[2*pair+:2]),
        .dn  (expected_dn[2*pair+:2])
    );
  end

  // STAGE B: ERRORS AT EVERY SLIP
  // Five bits per slip, slip s at [5s+4:5s]. While counting only the chosen slip is needed.
  kind_t                 b_kind;
  logic [DELAY_BITS-1:0] b_delay;
  logic [79:0]           b_upper;
  logic [79:0]           b_lower;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      b_kind  <= NONE;
      b_delay <= '0;
      b_upper <= 80'd0;
      b_lower <= 80'd0;
    end else begin
      b_kind  <= a_kind;
      b_delay <= a_delay;
      for (int s = 0; s < 16; s++) begin
        if (a_kind == SEARCH || (a_kind == COUNT && best_slip == 4'(s))) begin
          b_upper[5*s+:5] <= ones16(a_window_upper[s+:16] ^ ~expected_dn);
          b_lower[5*s+:5] <= ones16(a_window_lower[s+:16] ^ expected_up);
        end
      end
    end
  end

  // STAGE C: SLIP TREE TO FOUR
  // A slip's key is its errors on the aligned eyes, then 0 for the preferred slip of the last
  // alignment without errors. Each pairwise minimum keeps its lower slip on a tie, so the tree picks
  // the lowest slip of the smallest key. A pick is {key, slip}.
  function automatic logic [10:0] lower_pick(input logic [10:0] low_side, input logic [10:0] high_side);
    return (high_side[10:4] < low_side[10:4]) ? high_side : low_side;
  endfunction

  logic                  prefer;
  logic [5:0]            metric[16];
  logic [10:0]           slip_pick[16];
  logic [10:0]           pair_pick[8];
  logic [10:0]           quad_pick[4];
  logic                  c_search;
  logic                  c_first;         // first result of its search
  logic [DELAY_BITS-1:0] c_delay;
  logic [10:0]           c_pick[4];

  assign prefer = good_valid && b_delay == good_delay;

  always @* begin
    for (int s = 0; s < 16; s++) begin
      metric[s] = (eyes[0] ? {1'b0, b_upper[5*s+:5]} : 6'd0) + (eyes[1] ? {1'b0, b_lower[5*s+:5]} : 6'd0);
      slip_pick[s] = {metric[s], ~(prefer && good_slip == 4'(s)), 4'(s)};
    end
    for (int i = 0; i < 8; i++) pair_pick[i] = lower_pick(slip_pick[2*i], slip_pick[2*i+1]);
    for (int i = 0; i < 4; i++) quad_pick[i] = lower_pick(pair_pick[2*i], pair_pick[2*i+1]);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      c_search <= 1'b0;
      c_first  <= 1'b0;
      c_delay  <= '0;
      for (int i = 0; i < 4; i++) c_pick[i] <= 11'd0;
    end else begin
      c_search <= (b_kind == SEARCH);
      if (b_kind == SEARCH) begin
        c_first <= (results == 8'd0);
        c_delay <= b_delay;
        for (int i = 0; i < 4; i++) c_pick[i] <= quad_pick[i];
      end
    end
  end

  // STAGE D: BEST SLIP OF A WORD AND OF THE SEARCH
  // A search word is counted in results as it enters stage C, so the pipeline adds no cycle to a
  // scan point. The last word is then folded in on the edge where DRAIN acts, so DRAIN reads the
  // folded values below rather than the registers.
  logic [10:0]           word_best;
  logic                  take_best;
  logic [5:0]            final_errors;
  logic [DELAY_BITS-1:0] final_delay;
  logic [3:0]            final_slip;

  assign word_best    = lower_pick(lower_pick(c_pick[0], c_pick[1]), lower_pick(c_pick[2], c_pick[3]));
  assign take_best    = c_search && (c_first || word_best[10:4] < best_key);
  assign final_errors = take_best ? word_best[10:5] : best_key[6:1];
  assign final_delay  = take_best ? c_delay : best_delay;
  assign final_slip   = take_best ? word_best[3:0] : best_slip;

  // WORD KIND
  always @* begin
    word_kind  = NONE;
    word_delay = best_delay;
    case (phase)
      OFFER: begin
        word_kind  = SEARCH;
        word_delay = first_delay + offered[DELAY_BITS-1:0];
      end
      DWELL: word_kind = COUNT;
      default: ;
    endcase
  end

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= IDLE;
      finished     <= 1'b0;
      offered       <= 8'd0;
      results      <= 8'd0;
      first_delay  <= '0;
      candidates   <= '0;
      search_full  <= 1'b0;
      search_dwell <= 1'b0;
      eyes         <= 2'b11;
      quiet        <= 7'd0;
      good_valid   <= 1'b0;
      good_delay   <= '0;
      good_slip    <= 4'd0;
      best_key     <= 7'h7F;
      best_delay   <= '0;
      best_slip    <= 4'd0;
      upper_errors <= 12'd0;
      lower_errors <= 12'd0;
      locked       <= 1'b0;
      lock_slip    <= 4'd0;
      lock_delay   <= 4'd0;
      no_data      <= 1'b0;
    end else begin
      finished <= 1'b0;
      if (reseeded) good_valid <= 1'b0;

      // quiet watchdog
      if (phase == IDLE || window) quiet <= 7'd0;
      else if (quiet != 7'h7F) quiet <= quiet + 7'd1;

      // search results
      // The first COUNT word reaches stage B two cycles after DRAIN, so best_slip, which selects the
      // slip it counts, has taken the last search word by then.
      if (b_kind == SEARCH) results <= results + 8'd1;
      if (take_best) begin
        best_key   <= word_best[10:4];
        best_delay <= c_delay;
        best_slip  <= word_best[3:0];
      end

      // error counts
      if (b_kind == COUNT) begin
        results      <= results + 8'd1;
        upper_errors <= add_saturating(upper_errors, b_upper[5*best_slip+:5]);
        lower_errors <= add_saturating(lower_errors, b_lower[5*best_slip+:5]);
      end

      case (phase)
        IDLE: begin
          if (measure) begin
            phase        <= SKIP;
            offered       <= 8'd0;
            results      <= 8'd0;
            search_full  <= full_search || !good_valid;
            search_dwell <= dwell;
            eyes         <= (align_eyes == 2'b00) ? 2'b11 : align_eyes;
            upper_errors <= 12'd0;
            lower_errors <= 12'd0;
            no_data      <= 1'b0;
            if (full_search || !good_valid) begin
              first_delay <= '0;
              candidates  <= (DELAY_BITS + 1)'(HISTORY);
            end else begin
              if (good_delay == '0) first_delay <= '0;
              else if (good_delay > (DELAY_BITS)'(HISTORY - LOCAL_SPAN + 1))
                first_delay <= (DELAY_BITS)'(HISTORY - LOCAL_SPAN);
              else first_delay <= good_delay - 1'b1;
              candidates <= (DELAY_BITS + 1)'(LOCAL_SPAN);
            end
          end
        end

        SKIP: begin
          if (window) begin
            offered <= offered + 8'd1;
            if (offered == 8'(SKIP_WORDS - 1)) begin
              phase   <= OFFER;
              offered <= 8'd0;
            end
          end
        end

        OFFER: begin
          if (window) begin
            offered <= offered + 8'd1;
            if (offered == 8'(candidates - 1'b1)) phase <= DRAIN;
          end
        end

        DRAIN: begin
          if (results == 8'(candidates)) begin
            if (!search_full && final_errors != 6'd0) begin
              // nothing clean nearby, so try every word delay
              phase       <= OFFER;
              search_full <= 1'b1;
              first_delay <= '0;
              candidates  <= (DELAY_BITS + 1)'(HISTORY);
              offered      <= 8'd0;
              results     <= 8'd0;
            end else begin
              locked     <= (final_errors == 6'd0);
              lock_slip  <= final_slip;
              lock_delay <= 4'(final_delay);
              if (final_errors == 6'd0) begin
                good_valid <= 1'b1;
                good_delay <= final_delay;
                good_slip  <= final_slip;
              end
              offered  <= 8'd0;
              results <= 8'd0;
              if (search_dwell) begin
                phase <= DWELL;
              end else begin
                phase    <= IDLE;
                finished <= 1'b1;
              end
            end
          end
        end

        DWELL: begin
          if (window) begin
            offered <= offered + 8'd1;
            if (offered == 8'(DWELL_WORDS - 1)) phase <= DWELL_DRAIN;
          end
        end

        DWELL_DRAIN: begin
          if (results == 8'(DWELL_WORDS)) begin
            phase    <= IDLE;
            finished <= 1'b1;
          end
        end

        default: phase <= IDLE;
      endcase

      // no words: the point counts as closed on both eyes
      if (phase != IDLE && quiet == 7'(QUIET_LIMIT)) begin
        phase        <= IDLE;
        finished     <= 1'b1;
        no_data      <= 1'b1;
        locked       <= 1'b0;
        upper_errors <= COUNT_MAX;
        lower_errors <= COUNT_MAX;
      end
    end
  end

endmodule
