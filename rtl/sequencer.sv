// Bring-up: calibration, the eye scan of every swing code, selection, user alignment and the error map.
module sequencer #(
    parameter int SETTLE_WORDS      = 8,
    parameter int MOVE_WORDS        = 2,       // words between coarse delay steps
    parameter int START_WORDS       = 1024,    // earliest scan start, so early register writes apply
    parameter int HEIGHT_MIN_STEPS  = 35,      // 72 mV at 0.4 * 0.665 V / 128 a step
    parameter int WIDTH_NUMERATOR   = 12,      // 0.48 UI = 12 / 25
    parameter int WIDTH_DENOMINATOR = 25,
    parameter int WINDOW_CODES      = 12,      // centred sweep beyond the first sweep's eye, each side
    parameter int SLIP_WORDS        = 16,      // slip change to the next search
    parameter int ALIGN_ATTEMPTS    = 4,
    parameter int ZQ_LIMIT          = 16384,   // time-outs in words
    parameter int OFFSET_LIMIT      = 8192,
    parameter int SWEEP_LIMIT       = 32768,
    parameter int ALIGN_LIMIT       = 8192,
    parameter int POP_LIMIT         = 65536
) (
    input  logic        clk,
    input  logic        rst_n,

    // registers
    input  logic [ 1:0] ffe_tap,
    input  logic [ 1:0] ffe_tap_retry,
    input  logic        prbs15,
    input  logic        map_request,        // pulse
    input  logic        map_pop,            // pulse
    input  logic [ 6:0] map_delay_step,
    input  logic [ 6:0] map_threshold_step,

    // calibration handshakes
    output logic        zq_start,
    output logic        zq_abort,
    input  logic        zq_busy,
    input  logic        zq_finished,
    input  logic        zq_failed_pull_up,
    input  logic        zq_failed_pull_down,
    output logic        offset_start,
    output logic        offset_abort,
    input  logic        offset_busy,
    input  logic        offset_finished,
    input  logic [ 3:0] offset_failed,

    // checker handshake
    output logic        order15,
    output logic        measure,
    output logic [ 1:0] align_eyes,
    output logic        full_search,
    output logic        dwell,
    input  logic        checker_busy,
    input  logic        checker_finished,
    input  logic [11:0] upper_errors,
    input  logic [11:0] lower_errors,
    input  logic        locked,
    input  logic [ 3:0] lock_slip,
    input  logic        no_data,
    input  logic        fifo_fault,

    // slice settings
    output logic [ 3:0] swing_code,
    output logic [ 1:0] tap,
    output logic [ 6:0] dly,
    output logic [ 6:0] dly_line,           // dly with the coarse bits in Gray code, for the delay line
    output logic [ 6:0] code_h,
    output logic [ 6:0] code_l,
    output logic        div_reset,
    output logic        rx_reset,           // rx_gearbox and the FIFO write side
    output logic        fifo_read_clear,
    output logic [ 3:0] user_slip,

    // state and results
    output logic        done,
    output logic        retry_ran,
    output logic        scanning,
    output logic        map_busy,
    output logic        map_finished,
    output logic [14:0] status,
    output logic [31:0] bring_up_words,
    output logic        result_write,       // pulse, one record per scanned code
    output logic [ 3:0] result_code,
    output logic [27:0] result_eye,
    output logic [30:0] result_width,

    // error map point
    output logic        map_valid,
    output logic        map_eye,            // 0 upper, 1 lower
    output logic [ 6:0] map_delay,
    output logic [ 6:0] map_threshold,
    output logic [11:0] map_errors
);

  typedef enum logic [5:0] {
    BOOT,
    ZQ_START,
    ZQ_WAIT,
    OFFSET_START,
    OFFSET_WAIT,
    HOLD,
    PASS_START,
    CODE_START,
    SWEEP_START,
    SWEEP_POINT,
    SWEEP_RESULT,
    SWEEP_FEED,
    SWEEP_PENDING,
    SWEEP_FLUSH,
    SWEEP_END,
    THRESHOLD_START,
    CENTRED_START,
    CODE_END,
    ALIGN_START,
    ALIGN_RESULT,
    SLIP_WAIT,
    VERIFY_RESULT,
    ALIGN_RETRY,
    ALIGN_END,
    IDLE_DONE,
    MAP_DELAY,
    MAP_OTHER,
    MAP_CHOOSE,
    MAP_THRESHOLD,
    MAP_PUSH,
    MAP_POP_WAIT,
    MAP_NEXT,
    MAP_END,
    POINT_BEGIN,
    POINT_MOVE,
    POINT_RELEASE_DIVIDER,
    POINT_RELEASE_RX,
    POINT_RELEASE_READ,
    POINT_SETTLE,
    POINT_WAIT
  } state_t;

  typedef enum logic [1:0] {
    DELAY_SWEEP,            // at the nominal or the inner thresholds, from delay 0 up
    UPPER_SWEEP,
    LOWER_SWEEP,
    CENTRED_SWEEP           // at the centred thresholds, over a window around the eye
  } sweep_t;

  // FAILURE BITS
  localparam int ZQ_PULL_UP = 0;
  localparam int ZQ_PULL_DOWN = 1;
  localparam int TRIM_UCK = 2;  // to TRIM_LCB = 5
  localparam int ZQ_TIMEOUT = 6;
  localparam int OFFSET_TIMEOUT = 7;
  localparam int DELAY_TIMEOUT = 8;
  localparam int THRESHOLD_TIMEOUT = 9;
  localparam int RECEIVE_TIMEOUT = 10;
  localparam int LOCK_FAILURE = 11;
  localparam int NO_CODE_CLEARS = 12;
  localparam int MAP_TIMEOUT = 13;
  localparam int FIFO_FAULT = 14;

  // NOMINAL THRESHOLDS
  // Ideal eye centres of each code at its tap, clipped as the swing decoder clips it. The tap
  // takes its slices from the main segment, so the eyes close in towards the middle level:
  // vrefh sits 16 (2k - t) / 3 ladder codes above VDD/2 for codes 1 to 7 and 40 (14 - t) / 7 for
  // code 8, and vrefl as far below.
  function automatic logic [6:0] nominal_h(input logic [3:0] code, input logic [1:0] slices);
    logic [1:0] used;
    used = (code != 4'd8 && slices > code[2:1]) ? code[2:1] : slices;
    case ({code, used})
      {4'd2, 2'd0}: return 7'd21;
      {4'd2, 2'd1}: return 7'd16;
      {4'd3, 2'd0}: return 7'd32;
      {4'd3, 2'd1}: return 7'd27;
      {4'd4, 2'd0}: return 7'd43;
      {4'd4, 2'd1}: return 7'd37;
      {4'd4, 2'd2}: return 7'd32;
      {4'd5, 2'd0}: return 7'd53;
      {4'd5, 2'd1}: return 7'd48;
      {4'd5, 2'd2}: return 7'd43;
      {4'd6, 2'd0}: return 7'd64;
      {4'd6, 2'd1}: return 7'd59;
      {4'd6, 2'd2}: return 7'd53;
      {4'd6, 2'd3}: return 7'd48;
      {4'd7, 2'd0}: return 7'd75;
      {4'd7, 2'd1}: return 7'd69;
      {4'd7, 2'd2}: return 7'd64;
      {4'd7, 2'd3}: return 7'd59;
      {4'd8, 2'd0}: return 7'd80;
      {4'd8, 2'd1}: return 7'd74;
      {4'd8, 2'd2}: return 7'd69;
      {4'd8, 2'd3}: return 7'd63;
      default:      return 7'd11;
    endcase
  endfunction

  function automatic logic [6:0] nominal_l(input logic [3:0] code, input logic [1:0] slices);
    return 7'(8'd128 - {1'b0, nominal_h(code, slices)});
  endfunction

  // INNER THRESHOLDS
  // Three quarters of the nominal distance from VDD/2, rounded to the nearer code. vrefl counts
  // up towards VDD/2, which would be its code 128.
  function automatic logic [6:0] inner_h(input logic [3:0] code, input logic [1:0] slices);
    return 7'((9'(nominal_h(code, slices)) * 9'd3 + 9'd2) >> 2);
  endfunction

  function automatic logic [6:0] inner_l(input logic [3:0] code, input logic [1:0] slices);
    return 7'(8'd128 - {1'b0, inner_h(code, slices)});
  endfunction

  // one coarse tap at a time, the fine code within the last tap in one step
  function automatic logic [6:0] toward(input logic [6:0] from, input logic [6:0] to);
    if (from[6:3] == to[6:3]) return to;
    else if (to[6:3] > from[6:3]) return {from[6:3] + 4'd1, from[2:0]};
    else return {from[6:3] - 4'd1, from[2:0]};
  endfunction

  // The delay line takes its coarse code in Gray code from a flop of its own. A one-tap move then
  // changes a single coarse bit, which the line's Gray register takes whole on one pick fall or
  // the next whenever the write lands.
  function automatic logic [6:0] line_code(input logic [6:0] code);
    return {code[6], code[6:4] ^ code[5:3], code[2:0]};
  endfunction

  function automatic logic [6:0] run_centre(input logic [6:0] start, input logic [7:0] length);
    logic [6:0] half;
    half = 7'((length - 8'd1) >> 1);
    return start + half;
  endfunction

  function automatic logic [6:0] steps_open(input logic [7:0] length);
    return (length == 8'd0) ? 7'd0 : 7'(length - 8'd1);
  endfunction

  function automatic logic width_clears(input logic [6:0] numerator, input logic [7:0] denominator);
    return (denominator != 8'd0) &&
           (32'(numerator) * 32'(WIDTH_DENOMINATOR) >= 32'(denominator) * 32'(WIDTH_NUMERATOR));
  endfunction

  // STATE
  state_t      state;
  state_t      point_return;
  sweep_t      sweep;
  logic [17:0] step_words;      // saturates
  logic [ 6:0] settle_words;
  logic [ 4:0] timer;
  logic [16:0] pop_words;
  logic [ 2:0] attempt;
  logic        pass;
  logic [ 1:0] tap_first;
  logic [ 1:0] tap_second;
  logic        order_latched;

  // point under measurement
  logic [ 6:0] point_delay;
  logic        point_restart;
  logic        point_measure;
  logic        point_dwell;
  logic        point_full;
  logic [ 1:0] point_eyes;
  logic [ 6:0] point_code;
  logic        open_upper;
  logic        open_lower;

  // sweep walk
  logic [ 6:0] sweep_first;
  logic [ 6:0] sweep_last;
  logic [ 6:0] coarse;
  logic        coarse_started;
  logic        refining;
  logic [ 6:0] refine_code;
  logic [ 6:0] gap_first;       // interior codes of a gap, one to three
  logic [ 1:0] gap_count;
  logic [ 1:0] gap_middle;      // slot measured first
  logic        gap_high_needed;
  logic [ 2:0] gap_upper;       // per slot, measured or inferred
  logic [ 2:0] gap_lower;
  logic [ 1:0] feed_slot;
  logic        before_upper;    // coarse point that opened the gap
  logic        before_lower;
  logic [ 6:0] previous_code;
  logic        previous_upper;
  logic        previous_lower;
  logic [ 6:0] pending_code;
  logic        pending_upper;
  logic        pending_lower;

  // results of the code under scan
  logic [ 6:0] centre_delay;
  logic [ 6:0] centre_h;
  logic [ 6:0] centre_l;
  logic [ 6:0] height_upper;
  logic [ 6:0] height_lower;
  logic [ 6:0] width_upper;
  logic [ 7:0] period_upper;
  logic [ 6:0] width_lower;
  logic [ 7:0] period_lower;
  logic        thresholds_swept;
  logic        widths_centred;
  logic        eyes_meet;         // both eyes open together somewhere on the first sweep
  logic        inner_swept;       // the first sweep of this code ran at the inner thresholds
  logic        start_known;       // the eyes of a code have met, so later codes start alike
  logic        start_inner;       // at the inner thresholds
  logic [ 6:0] window_first;
  logic [ 6:0] window_last;
  logic        map_other_open;    // the other eye is clean at its loaded threshold at this delay

  logic [14:0] failures;

  // TRACKERS
  // One module serves the three traces, and each sweep reads only the outputs it needs.
  logic       track_clear;
  logic       track_sample;
  logic [6:0] track_code;
  logic       track_last;
  logic       track_upper;
  logic       track_lower;
  logic       ladder_sweep;
  logic [6:0] upper_best_start, lower_best_start, both_best_start;
  logic [7:0] upper_best_length, lower_best_length, both_best_length;
  logic [6:0] both_any_start;
  logic [7:0] both_any_length;
  logic [7:0] both_period;
  logic       both_settled;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [6:0] upper_any_start, lower_any_start;
  logic [7:0] upper_any_length, lower_any_length;
  logic [7:0] upper_period, lower_period;
  logic       upper_settled, lower_settled;
  logic       upper_bounded, lower_bounded, both_bounded;
  /* verilator lint_on UNUSEDSIGNAL */

  assign ladder_sweep = (sweep == UPPER_SWEEP) || (sweep == LOWER_SWEEP);

  edge_tracker upper_tracker (
      .clk           (clk),
      .rst_n         (rst_n),
      .clear         (track_clear),
      .ends_are_edges(ladder_sweep),
      .sample        (track_sample),
      .code          (track_code),
      .last          (track_last),
      .open          (track_upper),
      .best_start    (upper_best_start),
      .best_length   (upper_best_length),
      .any_start     (upper_any_start),
      .any_length    (upper_any_length),
      .period        (upper_period),
      .period_settled(upper_settled),
      .bounded_seen  (upper_bounded)
  );

  edge_tracker lower_tracker (
      .clk           (clk),
      .rst_n         (rst_n),
      .clear         (track_clear),
      .ends_are_edges(ladder_sweep),
      .sample        (track_sample),
      .code          (track_code),
      .last          (track_last),
      .open          (track_lower),
      .best_start    (lower_best_start),
      .best_length   (lower_best_length),
      .any_start     (lower_any_start),
      .any_length    (lower_any_length),
      .period        (lower_period),
      .period_settled(lower_settled),
      .bounded_seen  (lower_bounded)
  );

  edge_tracker both_tracker (
      .clk           (clk),
      .rst_n         (rst_n),
      .clear         (track_clear),
      .ends_are_edges(ladder_sweep),
      .sample        (track_sample),
      .code          (track_code),
      .last          (track_last),
      .open          (track_upper && track_lower),
      .best_start    (both_best_start),
      .best_length   (both_best_length),
      .any_start     (both_any_start),
      .any_length    (both_any_length),
      .period        (both_period),
      .period_settled(both_settled),
      .bounded_seen  (both_bounded)
  );

  // SWEEP DECISIONS
  // The first delay sweep needs exact edges only for the period and an eye to centre on, so it
  // refines where the joint opening changes and ends once two whole joint runs are seen.
  logic       flags_differ;
  logic [6:0] sweep_code;
  logic [1:0] point_slot;
  logic       settled_end;
  logic [7:0] coarse_next;
  logic [6:0] eye_first;
  logic [7:0] eye_length;
  logic [6:0] eye_last;
  logic       widths_clear;
  logic       heights_clear;
  logic       code_clears;
  logic [6:0] start_h;
  logic [6:0] start_l;
  logic       inner_useful;

  function automatic logic differs(input sweep_t kind, input logic upper_a, input logic lower_a,
                                   input logic upper_b, input logic lower_b);
    case (kind)
      UPPER_SWEEP: return upper_a != upper_b;
      LOWER_SWEEP: return lower_a != lower_b;
      DELAY_SWEEP: return (upper_a && lower_a) != (upper_b && lower_b);
      default:     return (upper_a != upper_b) || (lower_a != lower_b);
    endcase
  endfunction

  assign flags_differ = differs(sweep, open_upper, open_lower, previous_upper, previous_lower) &&
                        !(sweep == DELAY_SWEEP && both_settled);

  assign sweep_code  = refining ? refine_code : coarse;
  assign settled_end = (sweep == DELAY_SWEEP) && both_settled;
  assign point_slot  = 2'(point_code - gap_first);
  assign coarse_next = {1'b0, coarse} + 8'd4;

  // joint run that centres the threshold sweeps, and the window of the centred sweep around it
  assign eye_first  = (both_best_length != 8'd0) ? both_best_start : both_any_start;
  assign eye_length = (both_best_length != 8'd0) ? both_best_length : both_any_length;
  assign eye_last   = 7'({1'b0, eye_first} + eye_length - 8'd1);

  assign widths_clear  = width_clears(width_upper, period_upper) && width_clears(width_lower, period_lower);
  assign heights_clear = (height_upper >= 7'(HEIGHT_MIN_STEPS)) && (height_lower >= 7'(HEIGHT_MIN_STEPS));
  assign code_clears   = widths_centred && widths_clear && thresholds_swept && heights_clear;

  // An eye inside a nominal threshold fewer than HEIGHT_MIN_STEPS + 1 codes from VDD/2 is too
  // low to clear, so the inner thresholds are tried only beyond that.
  assign start_h      = start_inner ? inner_h(swing_code, tap) : nominal_h(swing_code, tap);
  assign start_l      = start_inner ? inner_l(swing_code, tap) : nominal_l(swing_code, tap);
  assign inner_useful = nominal_h(swing_code, tap) > 7'(HEIGHT_MIN_STEPS);

  assign status = failures;
  assign order15 = order_latched;

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= BOOT;
      point_return     <= BOOT;
      sweep            <= DELAY_SWEEP;
      step_words       <= 18'd0;
      settle_words     <= 7'd0;
      timer            <= 5'd0;
      pop_words        <= 17'd0;
      attempt          <= 3'd0;
      pass             <= 1'b0;
      tap_first        <= 2'd3;
      tap_second       <= 2'd2;
      order_latched    <= 1'b0;
      point_delay      <= 7'd64;
      point_restart    <= 1'b0;
      point_measure    <= 1'b0;
      point_dwell      <= 1'b0;
      point_full       <= 1'b0;
      point_eyes       <= 2'b11;
      point_code       <= 7'd0;
      open_upper       <= 1'b0;
      open_lower       <= 1'b0;
      sweep_first      <= 7'd0;
      sweep_last       <= 7'd127;
      coarse           <= 7'd0;
      coarse_started   <= 1'b0;
      refining         <= 1'b0;
      refine_code      <= 7'd0;
      gap_first        <= 7'd0;
      gap_count        <= 2'd0;
      gap_middle       <= 2'd0;
      gap_high_needed  <= 1'b0;
      gap_upper        <= 3'd0;
      gap_lower        <= 3'd0;
      feed_slot        <= 2'd0;
      before_upper     <= 1'b0;
      before_lower     <= 1'b0;
      previous_code    <= 7'd0;
      previous_upper   <= 1'b0;
      previous_lower   <= 1'b0;
      pending_code     <= 7'd0;
      pending_upper    <= 1'b0;
      pending_lower    <= 1'b0;
      centre_delay     <= 7'd64;
      centre_h         <= 7'd64;
      centre_l         <= 7'd64;
      height_upper     <= 7'd0;
      height_lower     <= 7'd0;
      width_upper      <= 7'd0;
      period_upper     <= 8'd0;
      width_lower      <= 7'd0;
      period_lower     <= 8'd0;
      thresholds_swept <= 1'b0;
      widths_centred   <= 1'b0;
      eyes_meet        <= 1'b0;
      inner_swept      <= 1'b0;
      start_known      <= 1'b0;
      start_inner      <= 1'b0;
      window_first     <= 7'd0;
      window_last      <= 7'd127;
      failures         <= 15'd0;
      zq_start         <= 1'b0;
      zq_abort         <= 1'b0;
      offset_start     <= 1'b0;
      offset_abort     <= 1'b0;
      measure          <= 1'b0;
      align_eyes       <= 2'b11;
      full_search      <= 1'b0;
      dwell            <= 1'b0;
      swing_code       <= 4'd1;
      tap              <= 2'd0;
      dly              <= 7'd64;
      dly_line         <= line_code(7'd64);
      code_h           <= 7'd64;
      code_l           <= 7'd64;
      div_reset        <= 1'b1;
      rx_reset         <= 1'b1;
      fifo_read_clear  <= 1'b1;
      user_slip        <= 4'd0;
      done             <= 1'b0;
      retry_ran        <= 1'b0;
      scanning         <= 1'b0;
      map_busy         <= 1'b0;
      map_finished     <= 1'b0;
      bring_up_words   <= 32'd0;
      result_write     <= 1'b0;
      result_code      <= 4'd0;
      result_eye       <= 28'd0;
      result_width     <= 31'd0;
      map_valid        <= 1'b0;
      map_eye          <= 1'b0;
      map_delay        <= 7'd0;
      map_threshold    <= 7'd0;
      map_errors       <= 12'd0;
      map_other_open   <= 1'b0;
      track_clear      <= 1'b0;
      track_sample     <= 1'b0;
      track_code       <= 7'd0;
      track_last       <= 1'b0;
      track_upper      <= 1'b0;
      track_lower      <= 1'b0;
    end else begin
      zq_start     <= 1'b0;
      zq_abort     <= 1'b0;
      offset_start <= 1'b0;
      offset_abort <= 1'b0;
      measure      <= 1'b0;
      result_write <= 1'b0;
      track_clear  <= 1'b0;
      track_sample <= 1'b0;
      if (step_words != 18'h3FFFF) step_words <= step_words + 18'd1;
      if (settle_words != 7'h7F) settle_words <= settle_words + 7'd1;
      if (!done) bring_up_words <= bring_up_words + 32'd1;
      if (fifo_fault) failures[FIFO_FAULT] <= 1'b1;

      case (state)

        // CALIBRATION
        BOOT: begin
          point_delay   <= dly;
          point_restart <= 1'b1;
          point_measure <= 1'b0;
          point_return  <= ZQ_START;
          state         <= POINT_BEGIN;
        end

        ZQ_START: begin
          zq_start   <= 1'b1;
          step_words <= 18'd0;
          state      <= ZQ_WAIT;
        end

        ZQ_WAIT: begin
          if (zq_finished) begin
            failures[ZQ_PULL_UP]   <= zq_failed_pull_up;
            failures[ZQ_PULL_DOWN] <= zq_failed_pull_down;
            state                  <= OFFSET_START;
          end else if (step_words == 18'(ZQ_LIMIT)) begin
            failures[ZQ_TIMEOUT] <= 1'b1;
            zq_abort             <= 1'b1;
            state                <= OFFSET_START;
          end
        end

        OFFSET_START: begin
          offset_start <= 1'b1;
          step_words   <= 18'd0;
          state        <= OFFSET_WAIT;
        end

        OFFSET_WAIT: begin
          if (offset_finished) begin
            failures[TRIM_UCK+:4] <= offset_failed;
            state                 <= HOLD;
          end else if (step_words == 18'(OFFSET_LIMIT)) begin
            failures[OFFSET_TIMEOUT] <= 1'b1;
            offset_abort             <= 1'b1;
            state                    <= HOLD;
          end
        end

        HOLD: begin
          if (bring_up_words >= 32'(START_WORDS)) state <= PASS_START;
        end

        // SCAN
        PASS_START: begin
          tap_first     <= ffe_tap;
          tap_second    <= ffe_tap_retry;
          tap           <= ffe_tap;
          order_latched <= prbs15;
          pass          <= 1'b0;
          swing_code    <= 4'd1;
          scanning      <= 1'b1;
          state         <= CODE_START;
        end

        CODE_START: begin
          code_h           <= start_h;
          code_l           <= start_l;
          centre_h         <= start_h;
          centre_l         <= start_l;
          height_upper     <= 7'd0;
          height_lower     <= 7'd0;
          width_upper      <= 7'd0;
          period_upper     <= 8'd0;
          width_lower      <= 7'd0;
          period_lower     <= 8'd0;
          thresholds_swept <= 1'b0;
          widths_centred   <= 1'b0;
          eyes_meet        <= 1'b0;
          inner_swept      <= start_inner;
          sweep            <= DELAY_SWEEP;
          sweep_first      <= 7'd0;
          sweep_last       <= 7'd127;
          state            <= SWEEP_START;
        end

        SWEEP_START: begin
          track_clear    <= 1'b1;
          coarse         <= sweep_first;
          coarse_started <= 1'b0;
          refining       <= 1'b0;
          step_words     <= 18'd0;
          state          <= SWEEP_POINT;
        end

        SWEEP_POINT: begin
          point_code    <= sweep_code;
          point_restart <= 1'b0;
          point_measure <= 1'b1;
          point_dwell   <= 1'b1;
          point_full    <= 1'b0;
          point_return  <= SWEEP_RESULT;
          point_delay   <= dly;
          case (sweep)
            DELAY_SWEEP, CENTRED_SWEEP: begin
              point_delay <= sweep_code;
              point_eyes  <= 2'b11;
            end
            UPPER_SWEEP: begin
              code_h     <= sweep_code;
              point_eyes <= 2'b10;
            end
            default: begin
              code_l     <= sweep_code;
              point_eyes <= 2'b01;
            end
          endcase
          state <= POINT_BEGIN;
        end

        // Where coarse neighbours differ, the codes between them are refined by halves: the
        // middle one first, then a side only if an edge lies there. Codes left out take the flags
        // of the neighbour on their side, and all are fed to the trackers in order before the
        // coarse point that ended the gap.
        SWEEP_RESULT: begin
          if (refining) begin
            gap_upper[point_slot] <= open_upper;
            gap_lower[point_slot] <= open_lower;
            if (point_slot == gap_middle) begin
              // codes beside the middle take the flags of the neighbour on their side
              if (gap_middle == 2'd1) begin
                gap_upper[0] <= before_upper;
                gap_lower[0] <= before_lower;
              end
              if (gap_count > 2'(gap_middle) + 2'd1) begin
                gap_upper[gap_middle + 2'd1] <= pending_upper;
                gap_lower[gap_middle + 2'd1] <= pending_lower;
              end
              gap_high_needed <= (gap_count > 2'(gap_middle) + 2'd1) &&
                                 differs(sweep, open_upper, open_lower, pending_upper, pending_lower);
              if (gap_middle == 2'd1 && differs(sweep, open_upper, open_lower, before_upper, before_lower)) begin
                refine_code <= gap_first;
                state       <= SWEEP_POINT;
              end else if (gap_count > 2'(gap_middle) + 2'd1 &&
                           differs(sweep, open_upper, open_lower, pending_upper, pending_lower)) begin
                refine_code <= gap_first + 7'(gap_middle) + 7'd1;
                state       <= SWEEP_POINT;
              end else begin
                feed_slot <= 2'd0;
                state     <= SWEEP_FEED;
              end
            end else if (point_slot == 2'd0 && gap_high_needed) begin
              refine_code <= gap_first + 7'(gap_middle) + 7'd1;
              state       <= SWEEP_POINT;
            end else begin
              feed_slot <= 2'd0;
              state     <= SWEEP_FEED;
            end
          end else if (coarse_started && flags_differ && point_code > previous_code + 7'd1) begin
            pending_code   <= point_code;
            pending_upper  <= open_upper;
            pending_lower  <= open_lower;
            before_upper   <= previous_upper;
            before_lower   <= previous_lower;
            refining       <= 1'b1;
            gap_first      <= previous_code + 7'd1;
            gap_count      <= 2'(point_code - previous_code - 7'd1);
            gap_middle     <= (point_code - previous_code == 7'd4) ? 2'd1 : 2'd0;
            refine_code    <= previous_code + ((point_code - previous_code == 7'd4) ? 7'd2 : 7'd1);
            previous_code  <= point_code;
            previous_upper <= open_upper;
            previous_lower <= open_lower;
            state          <= SWEEP_POINT;
          end else begin
            track_sample   <= 1'b1;
            track_code     <= point_code;
            track_last     <= (point_code == sweep_last) || settled_end;
            track_upper    <= open_upper;
            track_lower    <= open_lower;
            previous_code  <= point_code;
            previous_upper <= open_upper;
            previous_lower <= open_lower;
            coarse_started <= 1'b1;
            if (point_code == sweep_last || settled_end) state <= SWEEP_FLUSH;
            else begin
              coarse <= (coarse_next >= {1'b0, sweep_last}) ? sweep_last : coarse_next[6:0];
              state  <= SWEEP_POINT;
            end
          end
          if (step_words >= 18'(SWEEP_LIMIT)) begin
            if (ladder_sweep) failures[THRESHOLD_TIMEOUT] <= 1'b1;
            else failures[DELAY_TIMEOUT] <= 1'b1;
            refining <= 1'b0;
            state    <= SWEEP_FLUSH;
          end
        end

        SWEEP_FEED: begin
          track_sample <= 1'b1;
          track_code   <= gap_first + 7'(feed_slot);
          track_last   <= 1'b0;
          track_upper  <= gap_upper[feed_slot];
          track_lower  <= gap_lower[feed_slot];
          feed_slot    <= feed_slot + 2'd1;
          if (feed_slot + 2'd1 == gap_count) state <= SWEEP_PENDING;
        end

        SWEEP_PENDING: begin
          track_sample <= 1'b1;
          track_code   <= pending_code;
          track_last   <= (pending_code == sweep_last) || settled_end;
          track_upper  <= pending_upper;
          track_lower  <= pending_lower;
          refining     <= 1'b0;
          if (pending_code == sweep_last || settled_end) state <= SWEEP_FLUSH;
          else begin
            coarse <= (coarse_next >= {1'b0, sweep_last}) ? sweep_last : coarse_next[6:0];
            state  <= SWEEP_POINT;
          end
        end

        // the trackers take the last sample on this edge
        SWEEP_FLUSH: state <= SWEEP_END;

        // The first delay sweep gives the period and the eye to centre on. Widths and the final
        // delay come from the centred sweep, because at the nominal thresholds an eye pulled by
        // ISI is cut well short of its width.
        SWEEP_END: begin
          case (sweep)
            DELAY_SWEEP: begin
              // ISI can pull both eyes inside the nominal thresholds, so a first sweep that never
              // sees them open together is repeated once at the inner thresholds. ISI moves the
              // eyes by the same fraction of the swing at every code, so once the eyes of a code
              // have met, later codes start at the same thresholds and are not repeated, which also
              // keeps the repeats out of the worst case for time.
              if (both_any_length == 8'd0 && !start_known && !inner_swept && inner_useful) begin
                inner_swept <= 1'b1;
                code_h      <= inner_h(swing_code, tap);
                code_l      <= inner_l(swing_code, tap);
                centre_h    <= inner_h(swing_code, tap);
                centre_l    <= inner_l(swing_code, tap);
                state       <= SWEEP_START;
              end else begin
                if (both_any_length != 8'd0 && !start_known) begin
                  start_known <= 1'b1;
                  start_inner <= inner_swept;
                end
                period_upper <= both_period;
                period_lower <= both_period;
                eyes_meet    <= (both_any_length != 8'd0);
                window_first <= (eye_first > 7'(WINDOW_CODES)) ? eye_first - 7'(WINDOW_CODES) : 7'd0;
                window_last  <= ({1'b0, eye_last} + 8'(WINDOW_CODES) > 8'd127) ? 7'd127 : eye_last + 7'(WINDOW_CODES);
                centre_delay <= (eye_length != 8'd0) ? run_centre(eye_first, eye_length) : 7'd64;
                state        <= THRESHOLD_START;
              end
            end
            UPPER_SWEEP: begin
              height_upper <= steps_open(upper_best_length);
              if (upper_best_length != 8'd0) begin
                centre_h <= run_centre(upper_best_start, upper_best_length);
                code_h   <= run_centre(upper_best_start, upper_best_length);
              end else begin
                code_h <= centre_h;
              end
              sweep <= LOWER_SWEEP;
              state <= SWEEP_START;
            end
            LOWER_SWEEP: begin
              height_lower     <= steps_open(lower_best_length);
              thresholds_swept <= 1'b1;
              if (lower_best_length != 8'd0) begin
                centre_l <= run_centre(lower_best_start, lower_best_length);
                code_l   <= run_centre(lower_best_start, lower_best_length);
              end else begin
                code_l <= centre_l;
              end
              state <= CENTRED_START;
            end
            default: begin
              // an eye with no period in the delay range keeps a width of 0
              width_upper    <= (period_upper != 8'd0) ? steps_open(upper_best_length) : 7'd0;
              width_lower    <= (period_lower != 8'd0) ? steps_open(lower_best_length) : 7'd0;
              widths_centred <= 1'b1;
              if (both_best_length != 8'd0) centre_delay <= run_centre(both_best_start, both_best_length);
              else if (both_any_length != 8'd0) centre_delay <= run_centre(both_any_start, both_any_length);
              state <= CODE_END;
            end
          endcase
        end

        // Thresholds are swept only where the eyes meet on the first sweep, and always at code 8,
        // whose centred settings are loaded when no code clears.
        THRESHOLD_START: begin
          if (eyes_meet || swing_code == 4'd8) begin
            point_delay   <= centre_delay;
            point_restart <= 1'b0;
            point_measure <= 1'b1;
            point_dwell   <= 1'b0;
            point_full    <= 1'b0;
            point_eyes    <= 2'b11;
            point_return  <= SWEEP_START;
            sweep         <= UPPER_SWEEP;
            sweep_first   <= 7'd0;
            sweep_last    <= 7'd127;
            state         <= POINT_BEGIN;
          end else begin
            state <= CODE_END;
          end
        end

        // The centred sweep is skipped when the heights already fail or no period was found,
        // except at code 8, whose delay is centred for the fallback all the same.
        CENTRED_START: begin
          if (eyes_meet && ((heights_clear && period_upper != 8'd0) || swing_code == 4'd8)) begin
            sweep       <= CENTRED_SWEEP;
            sweep_first <= window_first;
            sweep_last  <= window_last;
            state       <= SWEEP_START;
          end else begin
            state <= CODE_END;
          end
        end

        CODE_END: begin
          result_write <= 1'b1;
          result_code  <= swing_code;
          result_eye   <= {widths_centred, code_clears, thresholds_swept, 1'b1, 6'd0, tap, 1'b0, height_lower, 1'b0,
                           height_upper};
          result_width <= {period_lower[6:0], 1'b0, width_lower, 1'b0, period_upper[6:0], 1'b0, width_upper};
          if (code_clears) begin
            state <= ALIGN_START;
          end else if (swing_code != 4'd8) begin
            swing_code <= swing_code + 4'd1;
            state      <= CODE_START;
          end else if (!pass && tap_second != tap_first) begin
            pass       <= 1'b1;
            retry_ran  <= 1'b1;
            tap        <= tap_second;
            swing_code <= 4'd6;
            state      <= CODE_START;
          end else begin
            // code 8 stays loaded with its centred settings
            failures[NO_CODE_CLEARS] <= 1'b1;
            state                    <= ALIGN_START;
          end
        end

        // USER ALIGNMENT
        // The slip found on PRBS moves into rx_gearbox, and a second search must then find the
        // words aligned as sent.
        ALIGN_START: begin
          scanning      <= 1'b0;
          attempt       <= 3'd0;
          step_words    <= 18'd0;
          point_delay   <= centre_delay;
          point_restart <= 1'b0;
          point_measure <= 1'b1;
          point_dwell   <= 1'b0;
          point_full    <= 1'b1;
          point_eyes    <= 2'b11;
          point_return  <= ALIGN_RESULT;
          state         <= POINT_BEGIN;
        end

        ALIGN_RESULT: begin
          if (locked) begin
            user_slip <= user_slip + lock_slip;
            timer     <= 5'd0;
            state     <= SLIP_WAIT;
          end else begin
            state <= ALIGN_RETRY;
          end
        end

        SLIP_WAIT: begin
          timer <= timer + 5'd1;
          if (timer == 5'(SLIP_WORDS - 1)) begin
            point_delay   <= dly;
            point_restart <= 1'b0;
            point_return  <= VERIFY_RESULT;
            state         <= POINT_BEGIN;
          end
        end

        VERIFY_RESULT: begin
          if (locked && lock_slip == 4'd0) state <= ALIGN_END;
          else state <= ALIGN_RETRY;
        end

        ALIGN_RETRY: begin
          if (attempt == 3'(ALIGN_ATTEMPTS - 1) || step_words >= 18'(ALIGN_LIMIT)) begin
            failures[LOCK_FAILURE] <= 1'b1;
            state                  <= ALIGN_END;
          end else begin
            attempt       <= attempt + 3'd1;
            point_restart <= 1'b1;
            point_return  <= ALIGN_RESULT;
            state         <= POINT_BEGIN;
          end
        end

        ALIGN_END: begin
          done         <= 1'b1;
          map_finished <= map_busy;
          map_busy     <= 1'b0;
          state        <= IDLE_DONE;
        end

        IDLE_DONE: begin
          if (map_request) begin
            map_busy      <= 1'b1;
            map_finished  <= 1'b0;
            order_latched <= prbs15;
            map_delay     <= 7'd0;
            state         <= MAP_DELAY;
          end
        end

        // ERROR MAP
        // Delay is the outer loop, and each eye is swept with the other at its loaded threshold.
        MAP_DELAY: begin
          map_eye       <= 1'b0;
          map_threshold <= 7'd0;
          state         <= MAP_OTHER;
        end

        // The other eye dwells at its loaded threshold first, and the sweep aligns on it only if it
        // was clean. Near the tips of the swept eye the other eye is often closed, and an alignment
        // on it can land on a wrong word and show open points as closed, so the sweep then aligns on
        // its own eye. A closed point aligned on itself may pick a wrong word and overstate its
        // count, so a clean other eye still carries the alignment.
        MAP_OTHER: begin
          point_delay   <= map_delay;
          point_restart <= 1'b0;
          point_measure <= 1'b1;
          point_dwell   <= 1'b1;
          point_full    <= 1'b0;
          point_eyes    <= map_eye ? 2'b01 : 2'b10;
          point_return  <= MAP_CHOOSE;
          state         <= POINT_BEGIN;
        end

        MAP_CHOOSE: begin
          map_other_open <= map_eye ? open_upper : open_lower;
          state          <= MAP_THRESHOLD;
        end

        MAP_THRESHOLD: begin
          if (!map_eye) begin
            code_h     <= map_threshold;
            point_eyes <= map_other_open ? 2'b10 : 2'b01;
          end else begin
            code_l     <= map_threshold;
            point_eyes <= map_other_open ? 2'b01 : 2'b10;
          end
          point_delay  <= dly;
          point_dwell  <= 1'b1;
          point_return <= MAP_PUSH;
          state        <= POINT_BEGIN;
        end

        MAP_PUSH: begin
          map_valid  <= 1'b1;
          map_errors <= map_eye ? lower_errors : upper_errors;
          pop_words  <= 17'd0;
          state      <= MAP_POP_WAIT;
        end

        MAP_POP_WAIT: begin
          pop_words <= pop_words + 17'd1;
          if (map_pop) begin
            map_valid <= 1'b0;
            state     <= MAP_NEXT;
          end else if (pop_words == 17'(POP_LIMIT)) begin
            map_valid               <= 1'b0;
            failures[MAP_TIMEOUT]   <= 1'b1;
            state                   <= MAP_END;
          end
        end

        MAP_NEXT: begin
          if ({1'b0, map_threshold} + {1'b0, map_threshold_step} <= 8'd127 && map_threshold_step != 7'd0) begin
            map_threshold <= map_threshold + map_threshold_step;
            state         <= MAP_THRESHOLD;
          end else if (!map_eye) begin
            code_h        <= centre_h;
            map_eye       <= 1'b1;
            map_threshold <= 7'd0;
            state         <= MAP_OTHER;
          end else begin
            code_l <= centre_l;
            if ({1'b0, map_delay} + {1'b0, map_delay_step} <= 8'd127 && map_delay_step != 7'd0) begin
              map_delay <= map_delay + map_delay_step;
              state     <= MAP_DELAY;
            end else begin
              state <= MAP_END;
            end
          end
        end

        MAP_END: begin
          code_h        <= centre_h;
          code_l        <= centre_l;
          attempt       <= 3'd0;
          step_words    <= 18'd0;
          point_delay   <= centre_delay;
          point_restart <= 1'b1;
          point_measure <= 1'b1;
          point_dwell   <= 1'b0;
          point_full    <= 1'b1;
          point_eyes    <= 2'b11;
          point_return  <= ALIGN_RESULT;
          state         <= POINT_BEGIN;
        end

        // POINT
        // A delay change holds the divider, rx_gearbox and both FIFO sides in reset, moves one
        // coarse tap every MOVE_WORDS, and releases the divider, then the write side, then
        // the read side a word later.
        POINT_BEGIN: begin
          settle_words <= 7'd0;
          timer        <= 5'd0;
          if (point_delay != dly || point_restart) begin
            div_reset       <= 1'b1;
            rx_reset        <= 1'b1;
            fifo_read_clear <= 1'b1;
            state           <= POINT_MOVE;
          end else begin
            state <= POINT_SETTLE;
          end
        end

        POINT_MOVE: begin
          timer <= timer + 5'd1;
          if (timer == 5'(MOVE_WORDS - 1)) begin
            timer <= 5'd0;
            if (dly == point_delay) begin
              state <= POINT_RELEASE_DIVIDER;
            end else begin
              dly          <= toward(dly, point_delay);
              dly_line     <= line_code(toward(dly, point_delay));
              settle_words <= 7'd0;
            end
          end
        end

        POINT_RELEASE_DIVIDER: begin
          div_reset <= 1'b0;
          state     <= POINT_RELEASE_RX;
        end

        POINT_RELEASE_RX: begin
          rx_reset <= 1'b0;
          state    <= POINT_RELEASE_READ;
        end

        POINT_RELEASE_READ: begin
          fifo_read_clear <= 1'b0;
          state           <= POINT_SETTLE;
        end

        POINT_SETTLE: begin
          if (settle_words >= 7'(SETTLE_WORDS - 1)) begin
            if (point_measure) begin
              measure     <= 1'b1;
              align_eyes  <= point_eyes;
              full_search <= point_full;
              dwell       <= point_dwell;
              state       <= POINT_WAIT;
            end else begin
              state <= point_return;
            end
          end
        end

        POINT_WAIT: begin
          if (checker_finished) begin
            open_upper <= (upper_errors == 12'd0) && !no_data;
            open_lower <= (lower_errors == 12'd0) && !no_data;
            if (no_data) failures[RECEIVE_TIMEOUT] <= 1'b1;
            state <= point_return;
          end
        end

        default: state <= BOOT;
      endcase
    end
  end

`ifndef SYNTHESIS
  // CHECKS
  logic [6:0] dly_before;
  logic       checking;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      checking   <= 1'b0;
      dly_before <= 7'd64;
    end else begin
      checking   <= 1'b1;
      dly_before <= dly;
    end
  end

  always @(posedge clk) begin
    if (checking) begin
      if (int'(dly[6:3]) > int'(dly_before[6:3]) + 1 || int'(dly_before[6:3]) > int'(dly[6:3]) + 1)
        $display("ASSERTION sequencer: delay moved from %0d to %0d, more than one coarse tap", dly_before, dly);
      if (dly[6:3] != dly_before[6:3] && !div_reset)
        $display("ASSERTION sequencer: coarse delay move with the divider running");
      if (dly_line != line_code(dly))
        $display("ASSERTION sequencer: delay line code %0d does not match delay %0d", dly_line, dly);
      if (swing_code == 4'd0 || swing_code > 4'd8)
        $display("ASSERTION sequencer: swing code %0d outside 1..8", swing_code);
      if (measure && checker_busy)
        $display("ASSERTION sequencer: measurement started while the checker is busy");
      if (state == POINT_WAIT && (dly != point_delay || div_reset || rx_reset || fifo_read_clear))
        $display("ASSERTION sequencer: measuring with the receive path not settled");
      if ((^{dly, code_h, code_l, swing_code, tap, div_reset, rx_reset, fifo_read_clear}) === 1'bx)
        $display("ASSERTION sequencer: unknown slice setting");
      if ((zq_start && zq_busy) || (offset_start && offset_busy))
        $display("ASSERTION sequencer: calibration started while busy");
      if ((zq_finished && state != ZQ_WAIT) || (offset_finished && state != OFFSET_WAIT))
        $display("ASSERTION sequencer: calibration finished outside its step");
      if (checker_finished && state != POINT_WAIT)
        $display("ASSERTION sequencer: measurement finished outside a point");
      if (map_valid && map_pop && state != MAP_POP_WAIT)
        $display("ASSERTION sequencer: map point popped out of turn");
    end
  end
`endif

endmodule
