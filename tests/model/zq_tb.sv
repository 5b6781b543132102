// ZQ replica and comparator decisions against hand-worked node voltages.
`timescale 1ps/1fs
module zq_tb;

  model_bench bench ();

  // Legs of 51200 ohm / code and VDD = 0.7 V put the step-0 node at 0.7 c / (c + 12800 / rzq)
  // and the step-1 node at 0.7 pu / (pu + pd).
  int step [16], swap [16], pu [16], pd [16], want [16];
  int count = 0;
  logic seen = 0;
  int failures = 0;

  always @(posedge bench.clk_word) seen <= bench.zq_cmp;

  task automatic add(int step_in, int swap_in, int pu_in, int pd_in, int want_in);
    step[count] = step_in;
    swap[count] = swap_in;
    pu[count] = pu_in;
    pd[count] = pd_in;
    want[count] = want_in;
    count++;
  endtask

  initial begin
    string scenario;
    scenario = "nominal";
    void'($value$plusargs("scenario=%s", scenario));
    if (scenario == "nominal") begin
      // offset 0, rzq 200: step 0 balances at code 64
      add(0, 0, 65, 64, 1);
      add(0, 1, 65, 64, 0);
      add(0, 0, 63, 64, 0);
      add(0, 1, 63, 64, 1);
      add(0, 0, 64, 64, 0);
      add(0, 1, 64, 64, 0);
      add(1, 0, 64, 60, 1);
      add(1, 1, 64, 60, 0);
      add(1, 0, 64, 68, 0);
      add(1, 1, 64, 68, 1);
    end else if (scenario == "offset_plus") begin
      // +zq_offset_mv=5
      add(0, 0, 65, 64, 1);
      add(0, 1, 65, 64, 1);
      add(0, 0, 63, 64, 1);
      add(0, 1, 63, 64, 1);
      add(0, 0, 58, 64, 0);
      add(0, 1, 58, 64, 1);
      add(1, 0, 64, 66, 0);
      add(1, 1, 64, 66, 1);
      add(1, 0, 64, 65, 1);
      add(1, 1, 64, 65, 1);
    end else if (scenario == "offset_file") begin
      // zq_offset_mv -5 in model.txt
      add(0, 0, 65, 64, 0);
      add(0, 1, 65, 64, 0);
      add(0, 0, 70, 64, 1);
      add(0, 1, 58, 64, 1);
      add(0, 1, 63, 64, 0);
      add(1, 0, 64, 60, 1);
      add(1, 1, 64, 60, 0);
      add(1, 0, 64, 66, 0);
    end else if (scenario == "rzq_400") begin
      // +rzq_ohm=400: step 0 balances at code 32
      add(0, 0, 33, 64, 1);
      add(0, 1, 33, 64, 0);
      add(0, 0, 31, 64, 0);
      add(0, 1, 31, 64, 1);
      add(0, 0, 64, 64, 1);
      add(0, 1, 64, 64, 0);
      add(1, 0, 64, 60, 1);
    end else begin
      $fatal(1, "zq_tb: unknown scenario %s", scenario);
    end

    // Codes change between word clock edges. The comparator takes them at the next edge and the
    // logic sees the decision one edge later.
    #1200;
    for (int i = 0; i < count; i++) begin
      bench.zq_step = step[i] == 1;
      bench.zq_swap = swap[i] == 1;
      bench.zq_pu = 7'(pu[i]);
      bench.zq_pd = 7'(pd[i]);
      #2000;
      if (i > 0 && seen !== (want[i - 1] == 1)) begin
        $display("FAIL case %0d: the decision came early", i);
        failures++;
      end
      #2000;
      if (seen !== (want[i] == 1)) begin
        $display("FAIL case %0d: step %0d swap %0d pu %0d pd %0d gave %b", i, step[i], swap[i], pu[i], pd[i], seen);
        failures++;
      end
    end

    if (failures > 0) $fatal(1, "zq_tb: %0d failures", failures);
    $display("zq_tb: PASS %s", scenario);
    $finish;
  end

endmodule
