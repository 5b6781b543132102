// Outputs of the logic through reset and after its release, around a stand-in slice.
`timescale 1ps/1fs
module reset_tb;

  localparam int OUTPUTS = 24;   // every output of slice_logic

  // CLOCKS
  // The lane's timing: ck0 at 200 ps + m*500 ps, the word clock with every fourth ck0 rising edge
  // and the strobe at 297.5 ps + j*250 ps.
  logic clk_2g = 0, clk_word = 0, wck = 0;

  initial begin
    int m;
    m = 0;
    #200;
    forever begin
      clk_2g = 1;
      if (m % 4 == 0) clk_word = 1;
      if (m % 4 == 2) clk_word = 0;
      m++;
      #250 clk_2g = 0;
      #250;
    end
  end

  initial begin
    #297.5;
    forever begin
      wck = 1; #125;
      wck = 0; #125;
    end
  end

  // LOGIC
  // Reset is low from time zero, as at power-up.
  logic        rst_n = 0;
  logic        reg_write = 0, reg_read = 0;
  logic [ 7:0] reg_addr = 0;
  logic [31:0] reg_wdata = 0, reg_rdata;
  logic [23:0] tx_word = 24'h5A5A5A, rx_word;
  logic        rx_valid, done;
  logic [ 3:0] d_up, d_dn, d_up_post, d_dn_post, seg_en, pt_en;
  logic [ 1:0] tap_en;
  logic [ 6:0] zq_pu, zq_pd, dly, code_h, code_l;
  logic        zq_step, zq_swap, cal, div_reset;
  logic [21:0] trim_uck, trim_lck, trim_ucb, trim_lcb;
  logic        zq_cmp = 0, ck2_i = 0, ck2_q = 0;
  logic [ 7:0] demux = 8'b1011_0010;

  slice_logic dut (
    .clk_word, .clk_2g, .rst_n, .reg_write, .reg_read, .reg_addr, .reg_wdata, .reg_rdata,
    .tx_word, .rx_word, .rx_valid, .done,
    .d_up, .d_dn, .d_up_post, .d_dn_post, .seg_en, .tap_en, .pt_en,
    .zq_pu, .zq_pd, .zq_step, .zq_swap, .zq_cmp,
    .dly, .code_h, .code_l, .trim_uck, .trim_lck, .trim_ucb, .trim_lcb, .cal, .div_reset,
    .q_uck0(demux[0]), .q_uck1(demux[1]), .q_lck0(demux[2]), .q_lck1(demux[3]),
    .q_ucb0(demux[4]), .q_ucb1(demux[5]), .q_lcb0(demux[6]), .q_lcb1(demux[7]), .ck2_i, .ck2_q);

  // STAND-IN SLICE
  // A divider held low while div_reset is not low, demux bits from a rotating pattern and a
  // comparator that toggles on every word.
  always @(posedge wck) ck2_i <= div_reset !== 1'b0 ? 1'b0 : !ck2_i;
  always @(negedge wck) ck2_q <= div_reset !== 1'b0 ? 1'b0 : ck2_i;
  always @(posedge ck2_i) demux <= {demux[6:0], demux[7]};
  always @(posedge clk_word) zq_cmp <= !zq_cmp;

  // CHECKS
  string names [OUTPUTS] = '{"reg_rdata", "rx_word", "rx_valid", "done", "d_up", "d_dn", "d_up_post",
                             "d_dn_post", "seg_en", "tap_en", "pt_en", "zq_pu", "zq_pd", "zq_step",
                             "zq_swap", "dly", "code_h", "code_l", "trim_uck", "trim_lck",
                             "trim_ucb", "trim_lcb", "cal", "div_reset"};
  bit unknown [OUTPUTS];
  int points = 0;

  // a reduction gives x for any x or z bit
  function automatic bit known(input logic [31:0] value);
    return (^value) !== 1'bx;
  endfunction

  task automatic check(input string when);
    logic [31:0] value [OUTPUTS];
    value = '{reg_rdata, 32'(rx_word), 32'(rx_valid), 32'(done), 32'(d_up), 32'(d_dn), 32'(d_up_post),
              32'(d_dn_post), 32'(seg_en), 32'(tap_en), 32'(pt_en), 32'(zq_pu), 32'(zq_pd), 32'(zq_step),
              32'(zq_swap), 32'(dly), 32'(code_h), 32'(code_l), 32'(trim_uck), 32'(trim_lck),
              32'(trim_ucb), 32'(trim_lcb), 32'(cal), 32'(div_reset)};
    for (int i = 0; i < OUTPUTS; i++)
      if (!known(value[i])) begin
        if (!unknown[i]) $display("reset_tb: %s unknown %s (%0t ps)", names[i], when, $time);
        unknown[i] = 1;
      end
    points++;
  endtask

  // RUN
  initial begin
    int count;
    repeat (3) @(posedge clk_word);
    for (int n = 0; n < 4; n++) begin
      @(negedge clk_word);
      check("in reset");
      repeat (4) @(posedge clk_word);
    end

    @(negedge clk_word);
    rst_n = 1;
    for (int n = 0; n < 16; n++) begin
      repeat (100) @(posedge clk_word);
      @(negedge clk_word);
      check("after release");
    end

    // every register address reads back known
    for (int address = 0; address < 128; address += 4) begin
      @(negedge clk_word);
      reg_read = 1;
      reg_addr = 8'(address);
      @(negedge clk_word);
      reg_read = 0;
      check($sformatf("reading address 0x%02h", address));
    end

    count = 0;
    foreach (unknown[i]) count += unknown[i];
    $display("reset_check_points = %0d", points);
    $display("reset_unknown_outputs = %0d", count);
    $finish;
  end

endmodule
