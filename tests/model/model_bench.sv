// Slice model with the lane's bench clocks, a symbol source and a receive gearbox.
`timescale 1ps/1fs
module model_bench;

  localparam int LIMIT = 4096;

  logic ck0 = 0, ck90 = 0, ck180 = 0, ck270 = 0, wck = 0;
  logic [3:0] d_up = 4'b1111, d_dn = 4'b1111, d_up_post = 4'b1111, d_dn_post = 4'b1111;
  logic [3:0] seg_en = 0, pt_en = 0;
  logic [1:0] tap_en = 0;
  logic [6:0] zq_pu = 64, zq_pd = 64, dly = 64, code_h = 64, code_l = 64;
  logic [21:0] trim_uck = 0, trim_lck = 0, trim_ucb = 0, trim_lcb = 0;
  logic zq_step = 0, zq_swap = 0, clk_word = 0, cal = 0, div_reset = 1;
  logic zq_cmp, ck2_i, ck2_q;
  logic q_uck0, q_uck1, q_lck0, q_lck1, q_ucb0, q_ucb1, q_lcb0, q_lcb1;

  slice_model dut (
    .ck0_in(ck0), .ck90_in(ck90), .ck180_in(ck180), .ck270_in(ck270), .wck,
    .d_up, .d_dn, .d_up_post, .d_dn_post, .seg_en, .tap_en, .pt_en, .zq_pu, .zq_pd,
    .zq_step, .zq_swap, .zq_clk(clk_word), .zq_cmp, .dly({dly[6], dly[6:4] ^ dly[5:3], dly[2:0]}), .code_h, .code_l,
    .trim_uck, .trim_lck, .trim_ucb, .trim_lcb, .cal, .div_reset,
    .q_uck0, .q_uck1, .q_lck0, .q_lck1, .q_ucb0, .q_ucb1, .q_lcb0, .q_lcb1, .ck2_i, .ck2_q);

  // SWING DECODER
  task automatic swing(int code, int tap);
    int main, term;
    if (code == 8) begin
      if (tap > 3) tap = 3;
      main = 14 - tap;
      term = 0;
    end else begin
      if (tap > code / 2) tap = code / 2;
      main = 2 * code - tap;
      term = 15 - 2 * code;
    end
    seg_en = 4'(main);
    tap_en = 2'(tap);
    pt_en = 4'(term);
  endtask

  // BENCH CLOCKS
  initial begin
    #200;
    forever begin
      ck0 = 1; ck180 = 0; #125;
      ck90 = 1; ck270 = 0; #125;
      ck180 = 1; ck0 = 0; #125;
      ck270 = 1; ck90 = 0; #125;
    end
  end

  initial begin
    #285;
    forever begin
      wck = 1; #125;
      wck = 0; #125;
    end
  end

  // the word clock, for the ZQ comparator
  initial begin
    #200;
    forever begin
      clk_word = 1; #1000;
      clk_word = 0; #1000;
    end
  end

  // SYMBOL SOURCE
  // Symbol n is presented after the ck0 rising edge at 200 ps + (n / 4) * 500 ps.
  int symbol [LIMIT];
  int group = 0;

  initial foreach (symbol[n]) symbol[n] = 0;

  function automatic int sent(int n);
    return n < 0 ? 0 : symbol[n % LIMIT];
  endfunction

  always @(posedge ck0) begin
    for (int k = 0; k < 4; k++) begin
      int n;
      n = 4 * group + k;
      d_up[k] <= sent(n) >= 0;
      d_dn[k] <= sent(n) <= 0;
      d_up_post[k] <= sent(n - 1) >= 0;
      d_dn_post[k] <= sent(n - 1) <= 0;
    end
    group++;
  end

  function automatic real launch_ps(int n);
    return 250.0 + 125.0 * n + dut.driver.latency_ps[n % 4];
  endfunction

  // RECEIVE GEARBOX
  // Oldest first, as the demuxes hold them at ck2_i rising.
  int received [LIMIT];
  int count = 0;

  function automatic int decide(logic upper, logic lower);
    return upper && lower ? 1 : lower ? 0 : !upper ? -1 : 9;
  endfunction

  always @(posedge ck2_i) begin
    received[count % LIMIT] = decide(q_ucb0, q_lcb0);
    received[(count + 1) % LIMIT] = decide(q_uck0, q_lck0);
    received[(count + 2) % LIMIT] = decide(q_ucb1, q_lcb1);
    received[(count + 3) % LIMIT] = decide(q_uck1, q_lck1);
    count += 4;
  end

endmodule
