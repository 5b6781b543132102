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
  real reference_mv;
  real leg_ohm [];            // per ZQ code: pull-up, pull-down
  real copy_ohm [];           // per ZQ code: pull-up against rzq, pull-up copy, pull-down
  bit own_legs;
  real reference [];

  // Without a table of its own the replica's legs are the driver slice's, because it is built of
  // the same slices. A replica with mismatch brings its three legs, each scaled to one slice.
  // zq_reference.txt holds the part of the comparator's error that the input swap does not
  // cancel (one line: 0 and mV); without it the reference is exactly VDD/2.
  initial begin
    vdd = key("vdd_v");
    read_codes("legs.txt", 128, 3, leg_ohm);
    own_legs = present("zq_legs.txt");
    if (own_legs) read_codes("zq_legs.txt", 128, 4, copy_ohm);
    reference_mv = 0.0;
    if (present("zq_reference.txt")) begin
      read_codes("zq_reference.txt", 1, 2, reference);
      reference_mv = reference[0];
    end
    rzq_ohm = knob("rzq_ohm", key("rzq_ohm"));
    offset_mv = knob("zq_offset_mv", key("zq_offset_mv"));
  end

  // NODE
  // Step 0: four pull-up slices against rzq. Step 1: four pull-up slices against four pull-down slices.
  function automatic real node();
    bit [6:0] pu = zq_pu, pd = zq_pd;
    bit pull_down = step;
    real r_up, r_down, g_up, g_down;
    if (own_legs) begin
      r_up = pull_down ? copy_ohm[3 * pu + 1] : copy_ohm[3 * pu];
      r_down = copy_ohm[3 * pd + 2];
    end else begin
      r_up = leg_ohm[2 * pu];
      r_down = leg_ohm[2 * pd + 1];
    end
    g_up = 4.0 / r_up;
    g_down = pull_down ? 4.0 / r_down : 1.0 / rzq_ohm;
    return vdd * g_up / (g_up + g_down);
  endfunction

  // COMPARATOR
  always @(posedge clk) begin
    bit swapped;
    real plus, minus;
    swapped = swap;
    plus = swapped ? vdd / 2 + reference_mv * 1e-3 : node();
    minus = swapped ? node() : vdd / 2 + reference_mv * 1e-3;
    cmp <= plus - minus + offset_mv * 1e-3 > 0;
  end

endmodule
