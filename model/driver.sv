// Segmented voltage-mode driver: open-circuit level and output resistance of every rail state.
`timescale 1ps/1fs
module driver (
  input logic [3:0] seg_en,
  input logic [1:0] tap_en,
  input logic [3:0] pt_en,
  input logic [6:0] zq_pu,
  input logic [6:0] zq_pd
);
  import model_files::*;

  real vdd;
  real latency_ps [4];        // t_tx of each serialiser phase
  real leg_ohm [];            // per ZQ code: pull-up, pull-down
  real level_volts [16];      // by {up, dn, up_post, dn_post}
  real level_ohm [16];
  bit loaded = 0;

  // PARAMETERS
  initial begin
    vdd = key("vdd_v");
    for (int k = 0; k < 4; k++) latency_ps[k] = key($sformatf("tx_latency%0d_ps", k));
    read_codes("legs.txt", 128, 3, leg_ohm);
    loaded = 1;
    levels();
  end

  always @(seg_en, tap_en, pt_en, zq_pu, zq_pd) if (loaded) levels();

  // LEVELS
  // Main slices of half A pull up with up, those of half B with !dn. Tap slices follow the
  // previous symbol inverted, and termination slices hold both legs on.
  function automatic void levels();
    bit [3:0] main_bits = seg_en, term_bits = pt_en;
    bit [1:0] tap_bits = tap_en;
    bit [6:0] pu = zq_pu, pd = zq_pd;
    int main = main_bits[0] + 2 * main_bits[1] + 4 * main_bits[2] + 8 * main_bits[3];
    int tap = tap_bits[0] + 2 * tap_bits[1];
    int term = term_bits[0] + 2 * term_bits[1] + 4 * term_bits[2] + 8 * term_bits[3];
    real leg_up = 1.0 / leg_ohm[2 * pu];
    real leg_down = 1.0 / leg_ohm[2 * pd + 1];
    for (int up = 0; up < 2; up++)
      for (int dn = 0; dn < 2; dn++)
        for (int up_post = 0; up_post < 2; up_post++)
          for (int dn_post = 0; dn_post < 2; dn_post++) begin
            int rails = 8 * up + 4 * dn + 2 * up_post + dn_post;
            int pull_up = main * (up + 1 - dn) + tap * (1 - up_post + dn_post) + term;
            int pull_down = main * (1 - up + dn) + tap * (up_post + 1 - dn_post) + term;
            real g_up = pull_up * leg_up;
            real g_down = pull_down * leg_down;
            // a driver with every slice off leaves the line at the middle level
            level_volts[rails] = g_up + g_down > 0 ? vdd * g_up / (g_up + g_down) : vdd / 2;
            level_ohm[rails] = g_up + g_down > 0 ? 1.0 / (g_up + g_down) : 1e12;
          end
  endfunction

  function automatic real volts(bit up, bit dn, bit up_post, bit dn_post);
    return level_volts[{up, dn, up_post, dn_post}];
  endfunction

  function automatic real middle();
    return volts(1, 1, 1, 1);
  endfunction

endmodule
