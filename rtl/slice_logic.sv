// Word-clock logic of the write slice: transmit and receive gearboxes, PRBS, calibration and scan.
module slice_logic #(
    parameter int DWELL_WORDS = 128,   // words counted at each scan point
    parameter int START_WORDS = 1024   // earliest scan start after reset
) (
    // clocks, reset and host side
    input  logic        clk_word,
    input  logic        clk_2g,
    input  logic        rst_n,
    input  logic        reg_write,
    input  logic        reg_read,
    input  logic [ 7:0] reg_addr,
    input  logic [31:0] reg_wdata,
    output logic [31:0] reg_rdata,
    input  logic [23:0] tx_word,
    output logic [23:0] rx_word,
    output logic        rx_valid,
    output logic        done,

    // transmitter
    output logic [ 3:0] d_up,
    output logic [ 3:0] d_dn,
    output logic [ 3:0] d_up_post,
    output logic [ 3:0] d_dn_post,
    output logic [ 3:0] seg_en,
    output logic [ 1:0] tap_en,
    output logic [ 3:0] pt_en,

    // impedance calibration
    output logic [ 6:0] zq_pu,
    output logic [ 6:0] zq_pd,
    output logic        zq_step,
    output logic        zq_swap,
    input  logic        zq_cmp,

    // receiver
    output logic [ 6:0] dly,              // delay line code, coarse bits in Gray code
    output logic [ 6:0] code_h,
    output logic [ 6:0] code_l,
    output logic [21:0] trim_uck,         // trim unit lines: fine, coarse, sign
    output logic [21:0] trim_lck,
    output logic [21:0] trim_ucb,
    output logic [21:0] trim_lcb,
    output logic        cal,
    output logic        div_reset,
    input  logic        q_uck0,
    input  logic        q_uck1,
    input  logic        q_lck0,
    input  logic        q_lck1,
    input  logic        q_ucb0,
    input  logic        q_ucb1,
    input  logic        q_lcb0,
    input  logic        q_lcb1,
    input  logic        ck2_i,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic        ck2_q   // clocks the ck-slicer demuxes, the logic retimes on ck2_i only
    /* verilator lint_on UNUSEDSIGNAL */
);

  // RESETS
  logic rst_word_n;
  logic rst_2g_n;

  reset_sync word_reset (
      .clk   (clk_word),
      .arst_n(rst_n),
      .rst_n (rst_word_n)
  );

  reset_sync fast_reset (
      .clk   (clk_2g),
      .arst_n(rst_n),
      .rst_n (rst_2g_n)
  );

  // CONTROL WIRES
  logic        map_request, map_pop, code_errors_clear;
  logic        user_mode, prbs15;
  logic [ 1:0] ffe_tap, ffe_tap_retry;
  logic [ 6:0] map_delay_step, map_threshold_step;
  logic        zq_start, zq_abort, zq_busy, zq_finished, zq_failed_pull_up, zq_failed_pull_down;
  logic        offset_start, offset_abort, offset_busy, offset_finished;
  logic [ 3:0] offset_failed;
  logic [ 7:0] trim_code_uck, trim_code_lck, trim_code_ucb, trim_code_lcb;
  logic        order15, measure, full_search, dwell;
  logic [ 1:0] align_eyes;
  logic        checker_busy, checker_finished, locked, no_data;
  logic [11:0] upper_errors, lower_errors;
  logic [ 3:0] lock_slip, lock_delay;
  logic [ 3:0] swing_code;
  logic [ 1:0] tap;
  logic [ 6:0] delay_code;
  logic        rx_reset, fifo_read_clear;
  logic [ 3:0] user_slip;
  logic        retry_ran, scanning, map_busy, map_finished;
  logic [14:0] status;
  logic [31:0] bring_up_words;
  logic        result_write;
  logic [ 3:0] result_code;
  logic [27:0] result_eye;
  logic [30:0] result_width;
  logic        map_valid, map_eye;
  logic [ 6:0] map_delay, map_threshold;
  logic [11:0] map_errors;

  // TRANSMIT PATH
  logic [23:0] prbs_bits;
  logic        send_user;
  logic [23:0] send_bits;
  logic [15:0] send_up;
  logic [15:0] send_dn;

  assign send_user = user_mode && done && !map_busy;
  assign send_bits = send_user ? tx_word : prbs_bits;

  for (genvar pair = 0; pair < 8; pair++) begin : transmit_map
    pam3_map map (
        .bits(send_bits[23-3*pair-:3]),
        .up  (send_up[2*pair+:2]),
        .dn  (send_dn[2*pair+:2])
    );
  end

  tx_gearbox transmit (
      .clk_word  (clk_word),
      .rst_word_n(rst_word_n),
      .clk_2g    (clk_2g),
      .rst_2g_n  (rst_2g_n),
      .word_up   (send_up),
      .word_dn   (send_dn),
      .d_up      (d_up),
      .d_dn      (d_dn),
      .d_up_post (d_up_post),
      .d_dn_post (d_dn_post)
  );

  swing_decoder decoder (
      .swing_code(swing_code),
      .tap       (tap),
      .seg_en    (seg_en),
      .tap_en    (tap_en),
      .pt_en     (pt_en)
  );

  // RECEIVE PATH
  logic        gearbox_rst_n;
  logic        word_enable;
  logic [15:0] word_upper, word_lower;
  logic [31:0] fifo_data;
  logic        fifo_valid;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [ 3:0] fifo_occupancy;  // read by testbenches through the hierarchy
  /* verilator lint_on UNUSEDSIGNAL */
  logic        fifo_overflow, fifo_underflow;
  logic [15:0] rx_upper, rx_lower;

  rx_gearbox receive (
      .ck2_i      (ck2_i),
      .arst_n     (rst_n && !rx_reset),
      .q_uck0     (q_uck0),
      .q_uck1     (q_uck1),
      .q_lck0     (q_lck0),
      .q_lck1     (q_lck1),
      .q_ucb0     (q_ucb0),
      .q_ucb1     (q_ucb1),
      .q_lcb0     (q_lcb0),
      .q_lcb1     (q_lcb1),
      .slip       (user_slip),
      .rst_n      (gearbox_rst_n),
      .word_enable(word_enable),
      .word_upper (word_upper),
      .word_lower (word_lower)
  );

  rx_fifo fifo (
      .write_clock (ck2_i),
      .write_rst_n (gearbox_rst_n),
      .write_enable(word_enable),
      .write_data  ({word_lower, word_upper}),
      .read_clock  (clk_word),
      .read_rst_n  (rst_word_n),
      .read_clear  (fifo_read_clear),
      .read_data   (fifo_data),
      .read_valid  (fifo_valid),
      .occupancy   (fifo_occupancy),
      .overflow    (fifo_overflow),
      .underflow   (fifo_underflow)
  );

  assign {rx_lower, rx_upper} = fifo_data;

  // the overflow flag lives on ck2_i
  logic [1:0] overflow_sync;
  logic       fifo_overflow_word;

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) overflow_sync <= 2'b00;
    else overflow_sync <= {overflow_sync[0], fifo_overflow};
  end

  assign fifo_overflow_word = overflow_sync[1];

  // USER WORDS
  logic [23:0] demapped;
  logic [ 7:0] pair_errors;
  logic [15:0] code_errors;
  logic [ 3:0] error_count;

  for (genvar pair = 0; pair < 8; pair++) begin : receive_demap
    pam3_demap demap (
        .upper     (rx_upper[2*pair+:2]),
        .lower     (rx_lower[2*pair+:2]),
        .bits      (demapped[23-3*pair-:3]),
        .code_error(pair_errors[pair])
    );
  end

  always @* begin
    error_count = 4'd0;
    for (int i = 0; i < 8; i++) error_count = error_count + {3'd0, pair_errors[i]};
  end

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      rx_word     <= 24'd0;
      rx_valid    <= 1'b0;
      code_errors <= 16'd0;
    end else begin
      rx_word  <= demapped;
      rx_valid <= fifo_valid && done && !map_busy;
      if (code_errors_clear) code_errors <= 16'd0;
      else if (fifo_valid && send_user && code_errors < 16'hFFF8) code_errors <= code_errors + {12'd0, error_count};
    end
  end

  // CHECKER
  prbs #(
      .DWELL_WORDS(DWELL_WORDS)
  ) pattern (
      .clk         (clk_word),
      .rst_n       (rst_word_n),
      .order15     (order15),
      .tx_bits     (prbs_bits),
      .rx_valid    (fifo_valid),
      .rx_upper    (rx_upper),
      .rx_lower    (rx_lower),
      .measure     (measure),
      .align_eyes  (align_eyes),
      .full_search (full_search),
      .dwell       (dwell),
      .busy        (checker_busy),
      .finished    (checker_finished),
      .upper_errors(upper_errors),
      .lower_errors(lower_errors),
      .locked      (locked),
      .lock_slip   (lock_slip),
      .lock_delay  (lock_delay),
      .no_data     (no_data)
  );

  // CALIBRATION
  zq_calibration impedance (
      .clk             (clk_word),
      .rst_n           (rst_word_n),
      .start           (zq_start),
      .abort           (zq_abort),
      .zq_cmp          (zq_cmp),
      .zq_pu           (zq_pu),
      .zq_pd           (zq_pd),
      .zq_step         (zq_step),
      .zq_swap         (zq_swap),
      .busy            (zq_busy),
      .finished        (zq_finished),
      .failed_pull_up  (zq_failed_pull_up),
      .failed_pull_down(zq_failed_pull_down)
  );

  offset_calibration offsets (
      .clk      (clk_word),
      .rst_n    (rst_word_n),
      .start    (offset_start),
      .abort    (offset_abort),
      .rx_valid (fifo_valid),
      .rx_upper (rx_upper),
      .rx_lower (rx_lower),
      .cal      (cal),
      .busy     (offset_busy),
      .finished (offset_finished),
      .trim_uck (trim_code_uck),
      .trim_lck (trim_code_lck),
      .trim_ucb (trim_code_ucb),
      .trim_lcb (trim_code_lcb),
      .lines_uck(trim_uck),
      .lines_lck(trim_lck),
      .lines_ucb(trim_ucb),
      .lines_lcb(trim_lcb),
      .failed   (offset_failed)
  );

  // SEQUENCER
  sequencer #(
      .START_WORDS(START_WORDS)
  ) control (
      .clk                (clk_word),
      .rst_n              (rst_word_n),
      .ffe_tap            (ffe_tap),
      .ffe_tap_retry      (ffe_tap_retry),
      .prbs15             (prbs15),
      .map_request        (map_request),
      .map_pop            (map_pop),
      .map_delay_step     (map_delay_step),
      .map_threshold_step (map_threshold_step),
      .zq_start           (zq_start),
      .zq_abort           (zq_abort),
      .zq_busy            (zq_busy),
      .zq_finished        (zq_finished),
      .zq_failed_pull_up  (zq_failed_pull_up),
      .zq_failed_pull_down(zq_failed_pull_down),
      .offset_start       (offset_start),
      .offset_abort       (offset_abort),
      .offset_busy        (offset_busy),
      .offset_finished    (offset_finished),
      .offset_failed      (offset_failed),
      .order15            (order15),
      .measure            (measure),
      .align_eyes         (align_eyes),
      .full_search        (full_search),
      .dwell              (dwell),
      .checker_busy       (checker_busy),
      .checker_finished   (checker_finished),
      .upper_errors       (upper_errors),
      .lower_errors       (lower_errors),
      .locked             (locked),
      .lock_slip          (lock_slip),
      .no_data            (no_data),
      .fifo_fault         (fifo_overflow_word || fifo_underflow),
      .swing_code         (swing_code),
      .tap                (tap),
      .dly                (delay_code),
      .dly_line           (dly),
      .code_h             (code_h),
      .code_l             (code_l),
      .div_reset          (div_reset),
      .rx_reset           (rx_reset),
      .fifo_read_clear    (fifo_read_clear),
      .user_slip          (user_slip),
      .done               (done),
      .retry_ran          (retry_ran),
      .scanning           (scanning),
      .map_busy           (map_busy),
      .map_finished       (map_finished),
      .status             (status),
      .bring_up_words     (bring_up_words),
      .result_write       (result_write),
      .result_code        (result_code),
      .result_eye         (result_eye),
      .result_width       (result_width),
      .map_valid          (map_valid),
      .map_eye            (map_eye),
      .map_delay          (map_delay),
      .map_threshold      (map_threshold),
      .map_errors         (map_errors)
  );

  // REGISTERS
  registers host (
      .clk               (clk_word),
      .rst_n             (rst_word_n),
      .reg_write         (reg_write),
      .reg_read          (reg_read),
      .reg_addr          (reg_addr),
      .reg_wdata         (reg_wdata),
      .reg_rdata         (reg_rdata),
      .map_request       (map_request),
      .map_pop           (map_pop),
      .code_errors_clear (code_errors_clear),
      .user_mode         (user_mode),
      .prbs15            (prbs15),
      .ffe_tap           (ffe_tap),
      .ffe_tap_retry     (ffe_tap_retry),
      .map_delay_step    (map_delay_step),
      .map_threshold_step(map_threshold_step),
      .status            (status),
      .done              (done),
      .retry_ran         (retry_ran),
      .scanning          (scanning),
      .map_busy          (map_busy),
      .map_finished      (map_finished),
      .cleared           (done && !status[12]),
      .swing_code        (swing_code),
      .tap               (tap),
      .zq_pu             (zq_pu),
      .zq_pd             (zq_pd),
      .dly               (delay_code),
      .code_h            (code_h),
      .code_l            (code_l),
      .user_slip         (user_slip),
      .lock_delay        (lock_delay),
      .trim_uck          (trim_code_uck),
      .trim_lck          (trim_code_lck),
      .trim_ucb          (trim_code_ucb),
      .trim_lcb          (trim_code_lcb),
      .bring_up_words    (bring_up_words),
      .code_errors       (code_errors),
      .map_valid         (map_valid),
      .map_eye           (map_eye),
      .map_delay         (map_delay),
      .map_threshold     (map_threshold),
      .map_errors        (map_errors),
      .result_write      (result_write),
      .result_code       (result_code),
      .result_eye        (result_eye),
      .result_width      (result_width)
  );

endmodule
