// Unit testbench of rx_gearbox and rx_fifo: symbol order, slip, restarts and FIFO occupancy.
`timescale 1ps / 1fs
module tb_rx_path;

  logic        clk_word = 1'b0;
  logic        ck0 = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  d_up = 4'hF, d_dn = 4'hF;
  logic [6:0]  delay = 7'd64;
  logic        div_reset = 1'b1;
  logic        rx_reset = 1'b1;
  logic        read_clear = 1'b1;
  logic [3:0]  slip = 4'd0;
  logic        q_uck0, q_uck1, q_lck0, q_lck1, q_ucb0, q_ucb1, q_lcb0, q_lcb1, ck2_i, ck2_q;
  logic        gearbox_rst_n, word_enable;
  logic [15:0] word_upper, word_lower;
  logic [31:0] read_data;
  logic        read_valid;
  logic [3:0]  occupancy;
  logic        overflow, underflow;
  int          failures = 0;

  // CLOCKS
  initial begin
    #200;
    forever begin
      ck0 = 1'b1;
      #250 ck0 = 1'b0;
      #250;
    end
  end

  initial begin
    #200;
    forever begin
      clk_word = 1'b1;
      #1000 clk_word = 1'b0;
      #1000;
    end
  end

  // RANDOM SYMBOLS
  int sent_seed = 11;

  always @(posedge ck0) begin
    for (int k = 0; k < 4; k++) begin
      case ($unsigned($random(sent_seed)) % 3)
        0: {d_up[k], d_dn[k]} <= 2'b01;
        1: {d_up[k], d_dn[k]} <= 2'b11;
        default: {d_up[k], d_dn[k]} <= 2'b10;
      endcase
    end
  end

  // SLICE WITH OPEN EYES
  slice_standin standin (
      .ck0      (ck0),
      .d_up     (d_up),
      .d_dn     (d_dn),
      .d_up_post(4'hF),
      .d_dn_post(4'hF),
      .seg_en   (4'd4),
      .tap_en   (2'd0),
      .pt_en    (4'd11),
      .zq_pu    (7'd64),
      .zq_pd    (7'd64),
      .zq_step  (1'b0),
      .zq_swap  (1'b0),
      .zq_clk   (clk_word),
      .zq_cmp   (),
      .dly      ({delay[6], delay[6:4] ^ delay[5:3], delay[2:0]}),
      .code_h   (7'd43),
      .code_l   (7'd85),
      .trim_uck (22'd0),
      .trim_lck (22'd0),
      .trim_ucb (22'd0),
      .trim_lcb (22'd0),
      .cal      (1'b0),
      .div_reset(div_reset),
      .q_uck0   (q_uck0),
      .q_uck1   (q_uck1),
      .q_lck0   (q_lck0),
      .q_lck1   (q_lck1),
      .q_ucb0   (q_ucb0),
      .q_ucb1   (q_ucb1),
      .q_lcb0   (q_lcb0),
      .q_lcb1   (q_lcb1),
      .ck2_i    (ck2_i),
      .ck2_q    (ck2_q)
  );

  // after the stand-in's own defaults at time 0
  initial begin
    real demux;
    #1;
    if ($value$plusargs("demux_ps=%f", demux)) standin.demux_ps = demux;
    standin.upper_low[2][0] = 0;
    standin.upper_high[2][0] = 127;
    standin.lower_low[2][0] = 0;
    standin.lower_high[2][0] = 127;
    standin.upper_width_ps[2][0] = 130.0;
    standin.lower_width_ps[2][0] = 130.0;
  end

  // DEVICE
  rx_gearbox gearbox (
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
      .slip       (slip),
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
      .read_rst_n  (rst_n),
      .read_clear  (read_clear),
      .read_data   (read_data),
      .read_valid  (read_valid),
      .occupancy   (occupancy),
      .overflow    (overflow),
      .underflow   (underflow)
  );

  // WATCH
  int  received[$];
  int  word_gaps;
  bit  collecting = 1'b0;

  // the first words after a restart still hold the reset contents of the gearbox
  int skipped;

  always @(posedge clk_word) begin
    if (collecting) begin
      if (read_valid && skipped < 3) begin
        skipped++;
      end else if (read_valid) begin
        for (int j = 0; j < 16; j++)
          received.push_back(read_data[j] ? 1 : (read_data[16+j] ? 0 : -1));
      end else if (received.size() > 0) begin
        word_gaps++;
      end
    end
  end

  always @(posedge ck2_i) begin
    if (gearbox_rst_n && word_enable && occupancy > 4'd8) begin
      $display("FAIL occupancy %0d over the depth", occupancy);
      failures++;
    end
  end

  // RESTART AS THE SEQUENCER DOES IT
  task restart(input int code);
    @(posedge clk_word);
    div_reset <= 1'b1;
    rx_reset <= 1'b1;
    read_clear <= 1'b1;
    repeat (2) @(posedge clk_word);
    while (delay[6:3] != 7'(code) >> 3) begin
      delay <= (7'(code) >> 3 > delay[6:3]) ? {delay[6:3] + 4'd1, delay[2:0]} : {delay[6:3] - 4'd1, delay[2:0]};
      repeat (2) @(posedge clk_word);
    end
    delay <= 7'(code);
    repeat (2) @(posedge clk_word);
    div_reset <= 1'b0;
    @(posedge clk_word);
    rx_reset <= 1'b0;
    @(posedge clk_word);
    read_clear <= 1'b0;
  endtask

  // find the received stream among the symbols sent, and return the position of its first word
  int sent_position;
  bit same;

  task check_stream(input string name);
    sent_position = -1;
    for (int start = 0; start + received.size() <= standin.count && sent_position < 0; start++) begin
      same = 1'b1;
      for (int j = 0; j < received.size() && same; j++)
        if (received[j] != standin.symbols[(start+j)%4096]) same = 1'b0;
      if (same) sent_position = start;
    end
    if (sent_position < 0) begin
      $display("FAIL %s: %0d received symbols are not a run of the sent stream", name, received.size());
      failures++;
    end
    if (word_gaps != 0) begin
      $display("FAIL %s: %0d cycles without a word once words flowed", name, word_gaps);
      failures++;
    end
    if (overflow || underflow) begin
      $display("FAIL %s: overflow %0d underflow %0d", name, overflow, underflow);
      failures++;
    end
  endtask

  task collect(input int words);
    received.delete();
    word_gaps = 0;
    skipped = 0;
    collecting = 1'b1;
    repeat (words) @(posedge clk_word);
    collecting = 1'b0;
  endtask

  int positions[3];

  initial begin
    #3100 rst_n = 1'b1;

    for (int round = 0; round < 3; round++) begin
      int code;
      code = (round == 0) ? 0 : (round == 1) ? 127 : 60;
      restart(code);
      collect(60);
      check_stream($sformatf("delay %0d", code));
      positions[round] = sent_position;

      // a slip moves the word boundary later in the stream by that many symbols
      slip <= 4'd5;
      repeat (12) @(posedge clk_word);
      collect(40);
      check_stream($sformatf("delay %0d slip 5", code));
      if ((sent_position - positions[round]) % 16 != 5) begin
        $display("FAIL delay %0d: slip 5 moved the word boundary by %0d", code, (sent_position - positions[round]) % 16);
        failures++;
      end
      slip <= 4'd0;
      repeat (12) @(posedge clk_word);
    end

    if (failures == 0) $display("PASS tb_rx_path");
    $finish;
  end

endmodule
