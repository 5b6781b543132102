// Unit testbench of the receive FIFO's write enable after divider and gearbox resets.
`timescale 1ps / 1fs
module tb_rx_write_enable;

  logic        clk_word = 1'b0;
  logic        rst_n = 1'b1;
  logic        div_reset = 1'b1;
  logic        rx_reset = 1'b0;
  logic        read_clear = 1'b1;
  logic        gearbox_rst_n, word_enable;
  logic [15:0] word_upper, word_lower;
  logic [31:0] read_data;
  logic        read_valid;
  logic [ 3:0] occupancy;
  logic        overflow, underflow;
  int          failures = 0;

  // CLOCKS
  initial begin
    #200;
    forever begin
      clk_word = 1'b1;
      #1000 clk_word = 1'b0;
      #1000;
    end
  end

  // STROBE AND DIVIDER
  // The strobe delay is changed only while div_reset holds the divider.
  logic wck = 1'b0, ck = 1'b0, ck2_i = 1'b0;
  real  strobe_delay_ps = 0.0;

  initial begin
    #297.5;
    forever begin
      wck = 1'b1; #125;
      wck = 1'b0; #125;
    end
  end

  always @(wck) ck <= #(strobe_delay_ps) wck;

  always @(posedge ck or posedge div_reset) begin
    if (div_reset) ck2_i <= 1'b0;
    else ck2_i <= ~ck2_i;
  end

  // DEMUX BITS
  logic [7:0] demux = 8'd0;
  int         data_seed = 5;

  always @(ck2_i) demux <= #20 8'($random(data_seed));

  // DEVICE
  rx_gearbox gearbox (
      .ck2_i      (ck2_i),
      .arst_n     (rst_n && !rx_reset),
      .q_uck0     (demux[0]),
      .q_uck1     (demux[1]),
      .q_lck0     (demux[2]),
      .q_lck1     (demux[3]),
      .q_ucb0     (demux[4]),
      .q_ucb1     (demux[5]),
      .q_lcb0     (demux[6]),
      .q_lcb1     (demux[7]),
      .slip       (4'd0),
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

  // WRITE SIDE WATCH
  // Edges are counted from 0 at the first one after release. A clock divided from bit 1 of the
  // gearbox's count would rise on edges 4m+1, so the enable must be high before exactly those
  // edges, and the word must change only on edges 4m+3.
  int          edges = 0;        // ck2_i rising edges since the gearbox reset was released
  int          writes = 0;
  int          word_changes = 0;
  logic [31:0] last_word;
  logic [31:0] written[$];

  always @(posedge ck2_i) begin
    if (!gearbox_rst_n) begin
      if (word_enable !== 1'b0) begin
        $display("FAIL write enable %b while the gearbox is in reset at %0t ps", word_enable, $time);
        failures++;
      end
      edges = 0;
    end else begin
      if (word_enable !== (edges % 4 == 1)) begin
        $display("FAIL write enable %b on counted edge %0d at %0t ps", word_enable, edges, $time);
        failures++;
      end
      if (edges > 0 && {word_lower, word_upper} !== last_word) begin
        word_changes++;
        if ((edges - 1) % 4 != 3) begin
          $display("FAIL word changed on counted edge %0d at %0t ps", edges - 1, $time);
          failures++;
        end
      end
      if (word_enable) begin
        writes++;
        written.push_back({word_lower, word_upper});
      end
      last_word = {word_lower, word_upper};
      edges++;
    end
  end

  always @(negedge gearbox_rst_n) written.delete();

  // READ SIDE WATCH
  // Words read after the restart must be the words written since the gearbox's release, in order.
  bit collecting = 1'b0;
  int reads;
  int gaps;

  always @(posedge clk_word) begin
    if (collecting) begin
      if (read_valid) begin
        if (written.size() == 0) begin
          $display("FAIL word read at %0t ps with none written", $time);
          failures++;
        end else if (read_data !== written.pop_front()) begin
          $display("FAIL word read at %0t ps is not the next word written", $time);
          failures++;
        end
        reads++;
      end else if (reads > 0) begin
        gaps++;
      end
    end
  end

  // RESTARTS
  // Each restart asserts both resets a given time after the ck2_i edge that leaves the count at a
  // given phase, and releases them on word clock edges in the sequencer's order.
  int phase_seen[4];

  task restart(input int phase, input int offset_ps, input real delay_ps, input bit divider);
    collecting = 1'b0;
    do begin
      @(posedge ck2_i);
      #1;
    end while (!(gearbox_rst_n && edges % 4 == phase));
    if (gearbox.count !== 2'(phase)) begin
      $display("FAIL gearbox count %0d where the watch counts phase %0d", gearbox.count, phase);
      failures++;
    end
    phase_seen[phase]++;
    #(offset_ps);
    if (divider) div_reset = 1'b1;
    rx_reset = 1'b1;
    @(posedge clk_word);
    read_clear <= 1'b1;
    repeat (2) @(posedge clk_word);
    if (divider) strobe_delay_ps = delay_ps;
    repeat (2) @(posedge clk_word);
    div_reset <= 1'b0;
    @(posedge clk_word);
    rx_reset <= 1'b0;
    @(posedge clk_word);
    read_clear <= 1'b0;
  endtask

  task collect(input string name, input int words);
    int writes_before;
    writes_before = writes;
    reads = 0;
    gaps = 0;
    collecting = 1'b1;
    repeat (words) @(posedge clk_word);
    collecting = 1'b0;
    if (reads < words - 8 || gaps != 0) begin
      $display("FAIL %s: %0d words read in %0d word clock cycles, %0d gaps", name, reads, words, gaps);
      failures++;
    end
    if (writes - writes_before < words - 1) begin
      $display("FAIL %s: %0d words written in %0d word clock cycles", name, writes - writes_before, words);
      failures++;
    end
    if (overflow || underflow) begin
      $display("FAIL %s: overflow %0d underflow %0d", name, overflow, underflow);
      failures++;
    end
  endtask

  // TRIALS
  // phase of the count, time after its edge, strobe delay, divider reset or the gearbox's alone
  localparam int TRIALS = 8;
  int  trial_phase[TRIALS] = '{0, 1, 2, 3, 2, 0, 1, 3};
  int  trial_offset_ps[TRIALS] = '{40, 130, 260, 400, 10, 480, 300, 90};
  real trial_delay_ps[TRIALS] = '{15.0, 60.0, 125.0, 190.0, 250.0, 33.0, 0.0, 0.0};
  bit  trial_divider[TRIALS] = '{1, 1, 1, 1, 1, 1, 0, 0};

  // the resets are asserted after time 0, so that every flop sees the edge
  initial begin
    #1;
    rst_n = 1'b0;
    rx_reset = 1'b1;
    #3100 rst_n = 1'b1;
    repeat (2) @(posedge clk_word);
    div_reset <= 1'b0;
    @(posedge clk_word);
    rx_reset <= 1'b0;
    @(posedge clk_word);
    read_clear <= 1'b0;
    collect("first release", 30);

    for (int trial = 0; trial < TRIALS; trial++) begin
      restart(trial_phase[trial], trial_offset_ps[trial], trial_delay_ps[trial], trial_divider[trial]);
      collect($sformatf("restart %0d at count %0d", trial, trial_phase[trial]), 30);
    end

    for (int phase = 0; phase < 4; phase++)
      if (phase_seen[phase] == 0) begin
        $display("FAIL no restart at count %0d", phase);
        failures++;
      end
    if (word_changes < writes / 2) begin
      $display("FAIL only %0d word changes in %0d writes", word_changes, writes);
      failures++;
    end
    $display("restarts %0d, words written %0d", TRIALS, writes);
    if (failures == 0) $display("PASS tb_rx_write_enable");
    $finish;
  end

endmodule
