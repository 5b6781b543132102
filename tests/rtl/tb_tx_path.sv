// Unit testbench of the PRBS generator, the 3b/2s map and tx_gearbox against the reference symbols.
`timescale 1ps / 1fs
module tb_tx_path;

  localparam int COMPARED = 3000;

  logic        clk_word = 1'b0;
  logic        clk_2g = 1'b0;
  logic        rst_n = 1'b0;
  logic        order15 = 1'b0;
  logic [23:0] bits;
  logic [15:0] word_up, word_dn;
  logic [ 3:0] d_up, d_dn, d_up_post, d_dn_post;
  int          failures = 0;

  // CLOCKS
  // ck0 rises at 200 ps + k * 500 ps and the word clock with every fourth ck0 edge.
  initial begin
    #200;
    forever begin
      clk_2g = 1'b1;
      #250 clk_2g = 1'b0;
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

  // DEVICE
  prbs generator (
      .clk         (clk_word),
      .rst_n       (rst_n),
      .order15     (order15),
      .tx_bits     (bits),
      .rx_valid    (1'b0),
      .rx_upper    (16'd0),
      .rx_lower    (16'd0),
      .measure     (1'b0),
      .align_eyes  (2'b11),
      .full_search (1'b0),
      .dwell       (1'b0),
      .busy        (),
      .finished    (),
      .upper_errors(),
      .lower_errors(),
      .locked      (),
      .lock_slip   (),
      .lock_delay  (),
      .no_data     ()
  );

  for (genvar pair = 0; pair < 8; pair++) begin : map
    pam3_map pair_map (
        .bits(bits[23-3*pair-:3]),
        .up  (word_up[2*pair+:2]),
        .dn  (word_dn[2*pair+:2])
    );
  end

  tx_gearbox gearbox (
      .clk_word  (clk_word),
      .rst_word_n(rst_n),
      .clk_2g    (clk_2g),
      .rst_2g_n  (rst_n),
      .word_up   (word_up),
      .word_dn   (word_dn),
      .d_up      (d_up),
      .d_dn      (d_dn),
      .d_up_post (d_up_post),
      .d_dn_post (d_dn_post)
  );

  // CAPTURE
  // The serialisers take the group presented after each ck0 edge.
  int  sent[$];
  int  sent_post[$];
  real group_time[$];

  function automatic int symbol_of(input logic up_rail, input logic dn_rail);
    if (up_rail && !dn_rail) return 1;
    if (up_rail && dn_rail) return 0;
    if (!up_rail && dn_rail) return -1;
    return 99;
  endfunction

  always @(posedge clk_2g) begin
    #1;
    if (rst_n) begin
      group_time.push_back($realtime);
      for (int k = 0; k < 4; k++) begin
        sent.push_back(symbol_of(d_up[k], d_dn[k]));
        sent_post.push_back(symbol_of(d_up_post[k], d_dn_post[k]));
      end
    end
  end

  // CHECK
  int expected[$];
  int file, value, start;
  bit same;

  task compare(input string path, input string name);
    expected.delete();
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("FAIL cannot open %s", path);
      failures++;
      return;
    end
    while ($fscanf(file, "%d", value) == 1) expected.push_back(value);
    $fclose(file);
    if (expected.size() < COMPARED) begin
      $display("FAIL %s holds %0d symbols", path, expected.size());
      failures++;
      return;
    end

    // the reference starts at the seed, so find where it starts in the sent stream
    start = -1;
    for (int i = 0; i + COMPARED < sent.size() && start < 0; i++) begin
      same = 1'b1;
      for (int j = 0; j < 64 && same; j++) if (sent[i+j] != expected[j]) same = 1'b0;
      if (same) start = i;
    end
    if (start < 0) begin
      $display("FAIL %s: the reference never starts in the sent stream", name);
      failures++;
      return;
    end

    // word 0 goes out in the group after the ck0 edge two periods after a word edge
    if (start % 4 != 0 || (int'(group_time[start/4] - 1.0) - 1200) % 2000 != 0) begin
      $display("FAIL %s: first symbol at position %0d of a group presented at %0.0f ps", name, start % 4,
               group_time[start/4] - 1.0);
      failures++;
    end

    for (int j = 0; j < COMPARED; j++) begin
      if (sent[start+j] != expected[j]) begin
        $display("FAIL %s: symbol %0d sent %0d, reference %0d", name, j, sent[start+j], expected[j]);
        failures++;
        break;
      end
    end

    // post-cursor rails carry the symbol before
    for (int j = 1; j < COMPARED; j++) begin
      if (sent_post[start+j] != sent[start+j-1]) begin
        $display("FAIL %s: post-cursor rail of symbol %0d is %0d, the symbol before is %0d", name, j,
                 sent_post[start+j], sent[start+j-1]);
        failures++;
        break;
      end
    end
  endtask

  initial begin
    string path7, path15;
    if (!$value$plusargs("prbs7=%s", path7) || !$value$plusargs("prbs15=%s", path15)) begin
      $display("FAIL give +prbs7=FILE and +prbs15=FILE");
      $finish;
    end

    // PRBS7
    #3100 rst_n = 1'b1;
    #(COMPARED * 125 + 20000);
    compare(path7, "PRBS7");

    // PRBS15 restarts from the seed
    sent.delete();
    sent_post.delete();
    group_time.delete();
    @(negedge clk_word) order15 = 1'b1;
    #(COMPARED * 125 + 20000);
    compare(path15, "PRBS15");

    if (failures == 0) $display("PASS tb_tx_path");
    $finish;
  end

endmodule
