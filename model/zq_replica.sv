// ZQ replica legs against the reference resistor, and their clocked comparator.
`timescale 1ps/1fs
module zq_replica (
  input  logic [6:0] zq_pu,
  input  logic [6:0] zq_pd,
  input  logic       step,
  input  logic       swap,
  input  logic       clk,
  output logic       cmp = 0
);
  import model_files::*;

  real vdd;
  real rzq_ohm;
  real offset_mv;
  real leg_ohm [];            // per ZQ code: pull-up, pull-down

  initial begin
    vdd = key("vdd_v");
    read_codes("legs.txt", 128, 3, leg_ohm);
    rzq_ohm = knob("rzq_ohm", key("rzq_ohm"));
    offset_mv = knob("zq_offset_mv", key("zq_offset_mv"));
  end

  // NODE
  // Step 0: four pull-up slices against rzq. Step 1: four pull-up slices against four pull-down slices.
  function automatic real node();
    bit [6:0] pu = zq_pu, pd = zq_pd;
    bit pull_down = step;
    real g_up = 4.0 / leg_ohm[2 * pu];
    real g_down = pull_down ? 4.0 / leg_ohm[2 * pd + 1] : 1.0 / rzq_ohm;
    return vdd * g_up / (g_up + g_down);
  endfunction

  // COMPARATOR
  always @(posedge clk) begin
    bit swapped;
    real plus, minus;
    swapped = swap;
    plus = swapped ? vdd / 2 : node();
    minus = swapped ? node() : vdd / 2;
    cmp <= plus - minus + offset_mv * 1e-3 > 0;
  end

endmodule
