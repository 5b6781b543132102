// Serialiser timing and segmented voltage-mode driver: levels of every rail state and the edges of each half.
`timescale 1ps/1fs
module driver (
  input logic [3:0] seg_en,
  input logic [1:0] tap_en,
  input logic [3:0] pt_en,
  input logic [6:0] zq_pu,
  input logic [6:0] zq_pd
);
  import model_files::*;

  localparam int A = 0, B = 1, TAP_A = 2, TAP_B = 3;
  localparam int TIMED = 128;       // first kind of an edge timed by the serialiser phase alone
  localparam int TAP_KINDS = 144;   // first kind of a tap half's edge timed by the table

  real vdd;
  real latency_ps [4];        // t_tx of each serialiser phase
  real leg_ohm [];            // per ZQ code: pull-up, pull-down
  real timing_ps [];          // per table code: half A, half B, tap half A, tap half B
  bit timed = 0;              // tx_timing.txt given
  real level_volts [16];      // by {up, dn, up_post, dn_post}
  real level_ohm [16];
  bit loaded = 0;

  // rails of the last three symbols, newest in bit 0, per group
  bit [2:0] history [4];
  bit [3:0] rails;
  real emitted;               // level after the last edge handed out
  int edge_count;             // edges of the last symbol, in time order
  int edge_kind [5];
  real edge_level [5];

  // PARAMETERS
  initial begin
    vdd = key("vdd_v");
    for (int k = 0; k < 4; k++) latency_ps[k] = key($sformatf("tx_latency%0d_ps", k));
    read_codes("legs.txt", 128, 3, leg_ohm);
    if (present("tx_timing.txt")) begin
      read_codes("tx_timing.txt", 32, 5, timing_ps);
      timed = 1;
    end
    loaded = 1;
    levels();
    start();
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

  // EDGES
  // Every symbol before the first is taken at the middle level.
  function automatic void start();
    for (int g = 0; g < 4; g++) history[g] = 3'b111;
    rails = 4'b1111;
    emitted = middle();
  endfunction

  // Group g's rail is bit 3 - g of {up, dn, up_post, dn_post}. Half A and tap half B pull up when
  // their rail rises, half B and tap half A when it falls.
  function automatic int shape(int g, bit rising);
    return 2 * (g == B || g == TAP_B) + (rising == (g == B || g == TAP_A));
  endfunction

  // Edge time after the slot start. With a table, by the rail's phase, direction and bits two and
  // three symbols back, in the column of the group (tap halves have their own, since their rails
  // come from serialisers of their own); otherwise by the phase alone.
  function automatic real offset_ps(int kind);
    if (kind >= TAP_KINDS) return timing_ps[4 * ((kind - TAP_KINDS) / 4) + 2 + (kind % 4) / 2];
    if (kind >= TIMED) return latency_ps[(kind - TIMED) / 4];
    return timing_ps[4 * (kind / 4) + (kind % 4) / 2];
  endfunction

  // The edges of symbol k of a group in time order, left in edge_count, edge_kind and edge_level:
  // kind (offset and step shape together) and the level after it. A change of the enables or ZQ codes with no edge to carry it gets an edge of
  // its own at the phase's latency.
  task automatic symbol(input int phase, input bit [3:0] new_rails);
    int order [4];
    real at [4];
    edge_count = 0;
    for (int g = 0; g < 4; g++) begin
      bit now = new_rails[3 - g];
      bit was = history[g][0];
      if (now != was) begin
        int code = 8 * phase + 4 * now + 2 * history[g][1] + history[g][2];
        int s = shape(g, now);
        edge_kind[edge_count] = timed ? (g >= TAP_A ? TAP_KINDS : 0) + 4 * code + s : TIMED + 4 * phase + s;
        at[edge_count] = offset_ps(edge_kind[edge_count]);
        order[edge_count] = g;
        edge_count++;
      end
      history[g] = {history[g][1:0], now};
    end
    for (int i = 1; i < edge_count; i++)
      for (int j = i; j > 0 && at[j] < at[j - 1]; j--) begin
        int swap_kind = edge_kind[j], swap_group = order[j];
        real swap_at = at[j];
        edge_kind[j] = edge_kind[j - 1]; order[j] = order[j - 1]; at[j] = at[j - 1];
        edge_kind[j - 1] = swap_kind; order[j - 1] = swap_group; at[j - 1] = swap_at;
      end
    for (int i = 0; i < edge_count; i++) begin
      rails[3 - order[i]] = new_rails[3 - order[i]];
      edge_level[i] = level_volts[rails];
    end
    if (edge_count > 0) emitted = edge_level[edge_count - 1];
    if (level_volts[rails] != emitted) begin
      edge_kind[edge_count] = TIMED + 4 * phase + (level_volts[rails] > emitted ? 0 : 1);
      edge_level[edge_count] = level_volts[rails];
      emitted = edge_level[edge_count];
      edge_count++;
    end
  endtask

endmodule
