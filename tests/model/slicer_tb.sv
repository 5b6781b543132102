// Ladder volts, trimmed slicer offsets and the cal decision.
`timescale 1ps/1fs
module slicer_tb;

  model_bench bench ();

  // Upper slicers have 3 mV + 4 mV per signed fine unit, lower ones -5 mV + 6 mV per unit, and a
  // coarse unit is four fine ones.
  // With every symbol at 0 and equal legs the slicer input sits at 0.35 V.
  int failures = 0;
  bit knob;

  task automatic near(string what, real got, real want);
    if (got - want > 1e-9 || want - got > 1e-9) begin
      $display("FAIL %s: %.9f V, expected %.9f V", what, got, want);
      failures++;
    end
  endtask

  // The sign line and as many fine unit lines as the signed count, each set line in turn.
  function automatic logic [21:0] trim(int signed_count);
    logic [21:0] lines = '0;
    lines[0] = signed_count < 0;
    for (int i = 0; i < (signed_count < 0 ? -signed_count : signed_count); i++) lines[14 + i] = 1'b1;
    return lines;
  endfunction

  task automatic decisions(string what, int uck, int lck, int ucb, int lcb, logic [3:0] want);
    bench.trim_uck = trim(uck);
    bench.trim_lck = trim(lck);
    bench.trim_ucb = trim(ucb);
    bench.trim_lcb = trim(lcb);
    #3000;
    if ({bench.q_uck0, bench.q_lck0, bench.q_ucb0, bench.q_lcb0} !== want
        || {bench.q_uck1, bench.q_lck1, bench.q_ucb1, bench.q_lcb1} !== want) begin
      $display("FAIL %s: uck lck ucb lcb %b%b%b%b and %b%b%b%b, expected %b", what,
               bench.q_uck0, bench.q_lck0, bench.q_ucb0, bench.q_lcb0,
               bench.q_uck1, bench.q_lck1, bench.q_ucb1, bench.q_lcb1, want);
      failures++;
    end
  endtask

  initial begin
    knob = $test$plusargs("slicer_offset_mv_lcb");
    bench.swing(7, 0);
    bench.dly = 32;            // sampling in the middle of the symbols

    // LADDER
    #1500 bench.div_reset = 0;
    bench.code_h = 0;
    bench.code_l = 0;
    #1 near("vrefh at code 0", bench.dut.vrefh, 0.35);
    near("vrefl at code 0", bench.dut.vrefl, 0.07);
    bench.code_h = 64;
    bench.code_l = 127;
    #1 near("vrefh at code 64", bench.dut.vrefh, 0.49);
    near("vrefl at code 127", bench.dut.vrefl, 0.7 * (0.1 + 0.4 * 127 / 128));

    // CAL
    // The input is shorted to the reference, so outp is high iff the offset is negative.
    bench.cal = 1;
    if (!knob) begin
      decisions("cal, trims 0 0 -1 1", 0, 0, -1, 1, 4'b0110);
      decisions("cal, trims -1 1 2 -1", -1, 1, 2, -1, 4'b1001);
    end else begin
      // +slicer_offset_mv_lcb=10
      decisions("cal, trims 0 0 -1 0", 0, 0, -1, 0, 4'b0110);
      decisions("cal, trims -1 1 2 -2", -1, 1, 2, -2, 4'b1001);
    end

    // DATA
    // vrefh 0.352188 V is 2.19 mV above the input and vrefl 0.347813 V 2.19 mV below it.
    bench.cal = 0;
    bench.code_h = 1;
    bench.code_l = 127;
    if (!knob) begin
      decisions("data, trims -1 0 -2 2", -1, 0, -2, 2, 4'b0110);
      decisions("data, trims -2 1 0 1", -2, 1, 0, 1, 4'b1101);
    end else begin
      decisions("data, trims -1 0 -2 1", -1, 0, -2, 1, 4'b0110);
      decisions("data, trims -2 1 0 -1", -2, 1, 0, -1, 4'b1101);
    end

    if (failures > 0) $fatal(1, "slicer_tb: %0d failures", failures);
    $display("slicer_tb: PASS");
    $finish;
  end

endmodule
