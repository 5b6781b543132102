// Register block on the word clock.
module registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        reg_write,
    input  logic        reg_read,
    input  logic [ 7:0] reg_addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0] reg_wdata,  // not every bit of a write is a field
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0] reg_rdata,

    // control
    output logic        map_request,       // pulse
    output logic        map_pop,           // pulse
    output logic        code_errors_clear, // pulse
    output logic        user_mode,
    output logic        prbs15,
    output logic [ 1:0] ffe_tap,
    output logic [ 1:0] ffe_tap_retry,
    output logic [ 6:0] map_delay_step,
    output logic [ 6:0] map_threshold_step,

    // state
    input  logic [14:0] status,
    input  logic        done,
    input  logic        retry_ran,
    input  logic        scanning,
    input  logic        map_busy,
    input  logic        map_finished,
    input  logic        cleared,
    input  logic [ 3:0] swing_code,
    input  logic [ 1:0] tap,
    input  logic [ 6:0] zq_pu,
    input  logic [ 6:0] zq_pd,
    input  logic [ 6:0] dly,
    input  logic [ 6:0] code_h,
    input  logic [ 6:0] code_l,
    input  logic [ 3:0] user_slip,
    input  logic [ 3:0] lock_delay,
    input  logic [ 7:0] trim_uck,          // sign, coarse count, fine count
    input  logic [ 7:0] trim_lck,
    input  logic [ 7:0] trim_ucb,
    input  logic [ 7:0] trim_lcb,
    input  logic [31:0] bring_up_words,
    input  logic [15:0] code_errors,

    // error map point
    input  logic        map_valid,
    input  logic        map_eye,
    input  logic [ 6:0] map_delay,
    input  logic [ 6:0] map_threshold,
    input  logic [11:0] map_errors,

    // scan results, one record per swing code
    input  logic        result_write,
    input  logic [ 3:0] result_code,
    input  logic [27:0] result_eye,
    input  logic [30:0] result_width
);

  // ADDRESSES
  localparam logic [7:0] CTRL = 8'h00;
  localparam logic [7:0] STATUS = 8'h04;
  localparam logic [7:0] STATE = 8'h08;
  localparam logic [7:0] FFE_TAP = 8'h0C;
  localparam logic [7:0] FFE_TAP_RETRY = 8'h10;
  localparam logic [7:0] SELECTION = 8'h14;
  localparam logic [7:0] ZQ = 8'h18;
  localparam logic [7:0] RECEIVE = 8'h1C;
  localparam logic [7:0] TRIMS = 8'h20;
  localparam logic [7:0] BRING_UP_WORDS = 8'h24;
  localparam logic [7:0] CODE_ERRORS = 8'h28;
  localparam logic [7:0] MAP_STEP = 8'h2C;
  localparam logic [7:0] MAP_POINT = 8'h30;
  localparam logic [7:0] MAP_ERRORS = 8'h34;
  localparam logic [7:0] MAP_POP = 8'h38;
  localparam logic [7:0] RESULTS = 8'h40;      // eye at 0x40 + 8 (k - 1), width 4 above

  // RESULT TABLE
  logic [27:0] eye_table[8];
  logic [30:0] width_table[8];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 0; k < 8; k++) begin
        eye_table[k]   <= 28'd0;
        width_table[k] <= 31'd0;
      end
    end else if (result_write && result_code >= 4'd1 && result_code <= 4'd8) begin
      eye_table[result_code[2:0]-3'd1]   <= result_eye;
      width_table[result_code[2:0]-3'd1] <= result_width;
    end
  end

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      map_request        <= 1'b0;
      map_pop            <= 1'b0;
      code_errors_clear  <= 1'b0;
      user_mode          <= 1'b0;
      prbs15             <= 1'b0;
      ffe_tap            <= 2'd3;
      ffe_tap_retry      <= 2'd2;
      map_delay_step     <= 7'd4;
      map_threshold_step <= 7'd4;
    end else begin
      map_request       <= 1'b0;
      map_pop           <= 1'b0;
      code_errors_clear <= 1'b0;
      if (reg_write) begin
        case (reg_addr)
          CTRL: begin
            map_request <= reg_wdata[0];
            user_mode   <= reg_wdata[1];
            prbs15      <= reg_wdata[2];
          end
          FFE_TAP:       ffe_tap <= reg_wdata[1:0];
          FFE_TAP_RETRY: ffe_tap_retry <= reg_wdata[1:0];
          CODE_ERRORS:   code_errors_clear <= 1'b1;
          MAP_STEP: begin
            map_delay_step     <= reg_wdata[6:0];
            map_threshold_step <= reg_wdata[14:8];
          end
          MAP_POP:       map_pop <= 1'b1;
          default: ;
        endcase
      end
    end
  end

  // READS
  logic [31:0] value;
  logic [ 2:0] entry;

  assign entry = reg_addr[5:3];

  always @* begin
    value = 32'd0;
    case (reg_addr)
      CTRL:           value = {29'd0, prbs15, user_mode, 1'b0};
      STATUS:         value = {17'd0, status};
      STATE:          value = {20'd0, swing_code, 3'd0, map_finished, map_busy, scanning, retry_ran, done};
      FFE_TAP:        value = {30'd0, ffe_tap};
      FFE_TAP_RETRY:  value = {30'd0, ffe_tap_retry};
      SELECTION:      value = {23'd0, cleared, 2'd0, tap, swing_code};
      ZQ:             value = {17'd0, zq_pd, 1'b0, zq_pu};
      RECEIVE:        value = {lock_delay, user_slip, 1'b0, code_l, 1'b0, code_h, 1'b0, dly};
      TRIMS:          value = {trim_lcb, trim_ucb, trim_lck, trim_uck};
      BRING_UP_WORDS: value = bring_up_words;
      CODE_ERRORS:    value = {16'd0, code_errors};
      MAP_STEP:       value = {17'd0, map_threshold_step, 1'b0, map_delay_step};
      MAP_POINT:      value = {map_valid, map_finished, 13'd0, map_eye, 1'b0, map_threshold, 1'b0, map_delay};
      MAP_ERRORS:     value = {20'd0, map_errors};
      default: begin
        if (reg_addr[7:6] == RESULTS[7:6]) begin
          if (!reg_addr[2]) value = {4'd0, eye_table[entry]};
          else value = {1'b0, width_table[entry]};
        end
      end
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reg_rdata <= 32'd0;
    else if (reg_read) reg_rdata <= value;
  end

endmodule
