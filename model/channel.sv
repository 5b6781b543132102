// Package, board and pads as pulse responses at the victim's slicer input, with both aggressors.
`timescale 1ps/1fs
module channel;
  import model_files::*;

  localparam real UI_PS = 125.0;
  localparam real AGGRESSOR_START_PS = 312.5;   // bench sources, half a UI after the victim
  localparam int AGGRESSOR_PERIOD = 254;        // PRBS7 symbols through 3b/2s
  localparam int VICTIM = 0, FEXT1 = 1, FEXT2 = 2;
  localparam int RAW = 0, UPPER = 1, LOWER = 2;
  localparam int SAMPLES = 16384;               // longest response with its pads
  localparam int RING = 256;                    // victim symbols held

  real vdd;
  real aperture_ps [3];

  // Each response is held in three views (raw, and averaged over the upper and the lower
  // slicer's aperture), on a grid that starts pad samples before the response does.
  real grid [3][3][SAMPLES];
  real dt_ps [3];
  real per_dt [3];
  int pad [3];
  int size [3];
  real area [SAMPLES];

  // victim symbols as launched: ramp start and open-circuit level over vdd
  real launch_ps [RING];
  real weight [RING];
  int launched = 0;
  real oldest_ps;             // age beyond which a symbol no longer reaches the slicers
  real first_age_ps;          // earliest age at which a symbol reaches a slicer view
  real asked_ps = -1e30;      // latest instant a slicer has taken

  // aggressor levels over vdd, one PRBS7 period each
  real aggressor [2][AGGRESSOR_PERIOD];
  bit aggressors_on;

  // CURSOR CACHE
  // While every symbol lies exactly a group after its lane's previous one, the ages of the held
  // symbols follow from the newest one's age. The responses at those ages are then kept per view
  // and reused for as long as the strobe phase stays put, so each term is one multiply-add.
  localparam int ENTRIES = 8;
  localparam int SPAN = 96;                     // most victim symbols a cached view covers
  real victim_cursor [3][ENTRIES][SPAN];
  int victim_from [3][ENTRIES];               // nonzero cursors only
  int victim_to [3][ENTRIES];
  int victim_tag [3][ENTRIES];                // age of the newest symbol in fs, and its lane
  bit victim_valid [3][ENTRIES];
  int victim_next [3];
  real aggressor_cursor [3][ENTRIES][2][SPAN];
  int aggressor_tag [3][ENTRIES];             // phase in fs
  bit aggressor_valid [3][ENTRIES];
  int aggressor_next [3];
  int aggressor_span [2];     // aggressor symbols that reach the slicers
  int span;                   // victim symbols that reach the slicers, future ones included
  int regular = 0;            // launches in a row that are regular

  // PARAMETERS
  initial begin
    real widest;
    vdd = key("vdd_v");
    aperture_ps[RAW] = 0;
    aperture_ps[UPPER] = key("upper_aperture_ps");
    aperture_ps[LOWER] = key("lower_aperture_ps");
    if (aperture_ps[UPPER] < 0 || aperture_ps[LOWER] < 0) $fatal(1, "model: negative slicer aperture");
    widest = aperture_ps[UPPER] > aperture_ps[LOWER] ? aperture_ps[UPPER] : aperture_ps[LOWER];
    void'(key("pulse_source_ohm"));
    void'(key("tx_edge_ps"));
    void'(key("agg_edge_ps"));

    load(VICTIM, "pulse.txt", widest);
    load(FEXT1, "fext1.txt", widest);
    load(FEXT2, "fext2.txt", widest);
    scale_post_cursors(knob("pulse_scale", 1.0));
    for (int r = 0; r < 3; r++) build_views(r);

    oldest_ps = (size[VICTIM] - pad[VICTIM]) * dt_ps[VICTIM] + UI_PS;
    if (oldest_ps + 4 * UI_PS > RING * UI_PS) $fatal(1, "model: pulse.txt is longer than %0d UI", RING - 6);
    first_age_ps = oldest_ps;
    for (int i = size[VICTIM] - 1; i >= 0; i--)
      if (grid[VICTIM][RAW][i] != 0) first_age_ps = (i - pad[VICTIM]) * dt_ps[VICTIM] - widest / 2;

    span = $rtoi(oldest_ps / UI_PS) + 12;
    for (int a = 0; a < 2; a++) begin
      aggressor_span[a] = $rtoi(size[FEXT1 + a] * dt_ps[FEXT1 + a] / UI_PS) + 2;
      if (aggressor_span[a] > SPAN) $fatal(1, "model: fext%0d.txt is longer than %0d UI", a + 1, SPAN - 2);
    end
    for (int view = 0; view < 3; view++)
      for (int e = 0; e < ENTRIES; e++) begin
        victim_valid[view][e] = 0;
        aggressor_valid[view][e] = 0;
      end

    aggressors_on = !$test$plusargs("no_aggressors");
    if (!aggressors_on) $display("model: fault knob no_aggressors");
    prbs_levels(0, 7'h35);
    prbs_levels(1, 7'h4B);
  end

  task automatic load(input int r, input string name, input real widest);
    real samples [];
    real dt;
    read_response(name, dt, samples);
    dt_ps[r] = dt;
    per_dt[r] = 1.0 / dt;
    pad[r] = $rtoi(widest / 2 / dt_ps[r]) + 2;
    size[r] = samples.size() + 2 * pad[r];
    if (size[r] > SAMPLES) $fatal(1, "model: %s has more than %0d samples", name, SAMPLES - 2 * pad[r]);
    for (int i = 0; i < size[r]; i++) grid[r][RAW][i] = 0;
    foreach (samples[i]) grid[r][RAW][pad[r] + i] = samples[i];
  endtask

  // PULSE SCALE KNOB
  // Cursors after the main one are scaled, blended in over the UI after the peak.
  function automatic void scale_post_cursors(real scale);
    int peak = 0;
    if (scale == 1.0) return;
    for (int i = 0; i < size[VICTIM]; i++)
      if (grid[VICTIM][RAW][i] > grid[VICTIM][RAW][peak]) peak = i;
    for (int i = peak + 1; i < size[VICTIM]; i++) begin
      real after = (i - peak) * dt_ps[VICTIM] / UI_PS;
      grid[VICTIM][RAW][i] *= 1 + (scale - 1) * (after < 1 ? after : 1);
    end
  endfunction

  // VIEWS
  // An averaged view is the exact mean of the linearly interpolated response over the aperture.
  function automatic void build_views(int r);
    area[0] = 0;
    for (int i = 1; i < size[r]; i++)
      area[i] = area[i - 1] + dt_ps[r] * (grid[r][RAW][i - 1] + grid[r][RAW][i]) / 2;
    for (int view = UPPER; view <= LOWER; view++)
      for (int i = 0; i < size[r]; i++) begin
        real half = aperture_ps[view] / 2;
        real at = (i - pad[r]) * dt_ps[r];
        grid[r][view][i] = half > 0 ? (integral(r, at + half) - integral(r, at - half)) / (2 * half)
                                    : grid[r][RAW][i];
      end
  endfunction

  function automatic real integral(int r, real at_ps);
    real x = at_ps * per_dt[r] + pad[r];
    int i;
    real f, low, high;
    if (x <= 0) return 0;
    if (x >= size[r] - 1) return area[size[r] - 1];
    i = $rtoi(x);
    f = x - i;
    low = grid[r][RAW][i];
    high = grid[r][RAW][i + 1];
    return area[i] + dt_ps[r] * f * (low + f * (high - low) / 2);
  endfunction

  // AGGRESSOR PATTERNS
  function automatic void prbs_levels(int a, bit [6:0] seed);
    bit [6:0] state = seed;
    bit [2:0] bits;
    int value, pair;
    for (int j = 0; j < AGGRESSOR_PERIOD; j += 2) begin
      for (int b = 2; b >= 0; b--) begin
        bit next = state[6] ^ state[5];
        bits[b] = next;
        state = {state[5:0], next};
      end
      // pairs in ternary order with (0, 0) left out; level over vdd is (symbol + 1) / 2
      value = int'(bits);
      pair = value < 4 ? value : value + 1;
      aggressor[a][j] = (pair / 3) / 2.0;
      aggressor[a][j + 1] = (pair % 3) / 2.0;
    end
  endfunction

  // RESPONSE LOOKUP
  function automatic real response(int r, int view, real age_ps);
    real x = age_ps * per_dt[r] + pad[r];
    int i;
    if (x <= 0 || x >= size[r] - 1) return 0;
    i = $rtoi(x);
    return grid[r][view][i] + (x - i) * (grid[r][view][i + 1] - grid[r][view][i]);
  endfunction

  // VICTIM SYMBOLS
  // Symbols before the first launch are held at the middle level.
  function automatic void settle(real first_ps, real volts);
    for (int n = 0; n < RING; n++) begin
      launch_ps[n] = first_ps - (RING - n) * UI_PS;
      weight[n] = volts / vdd;
    end
    launched = RING;
  endfunction

  function automatic void launch(real at_ps, real volts);
    if (at_ps + first_age_ps <= asked_ps)
      $fatal(1, "model: a symbol launched at %.1f ps reaches a slicer instant already taken (%.1f ps)",
             at_ps, asked_ps);
    if (at_ps - launch_ps[(launched - 4) & (RING - 1)] - 4 * UI_PS < 1e-6
        && at_ps - launch_ps[(launched - 4) & (RING - 1)] - 4 * UI_PS > -1e-6) regular++;
    else regular = 0;
    launch_ps[launched & (RING - 1)] = at_ps;
    weight[launched & (RING - 1)] = volts / vdd;
    launched++;
  endfunction

  // SLICER INPUT
  // v(t) = sum_n V_n p(t - t_n) / vdd + sum_a,j A_aj f_a(t - t_aj) / vdd
  function automatic real input_at(real t_ps, int view);
    real v = 0;
    if (launched > 0)
      v = regular >= span && span <= SPAN && t_ps - launch_ps[(launched - span) & (RING - 1)] > oldest_ps
        ? victim_cached(t_ps, view) : victim(t_ps, view);
    if (aggressors_on) v += aggressors(t_ps, view);
    return v;
  endfunction

  function automatic real victim(real t_ps, int view);
    real v = 0;
    int n = launched - 1;
    while (t_ps - launch_ps[n & (RING - 1)] <= oldest_ps) begin
      if (n < launched - RING)
        $fatal(1, "model: slicer input at %.1f ps lies too far back for the symbols held", t_ps);
      v += weight[n & (RING - 1)] * response(VICTIM, view, t_ps - launch_ps[n & (RING - 1)]);
      n--;
    end
    return v;
  endfunction

  function automatic real victim_cached(real t_ps, int view);
    real v = 0;
    int newest = launched - 1;
    int tag = 4 * $rtoi($floor((t_ps - launch_ps[newest & (RING - 1)]) * 1000 + 0.5)) + (newest & 3);
    int e = 0;
    while (e < ENTRIES && !(victim_valid[view][e] && victim_tag[view][e] == tag)) e++;
    if (e == ENTRIES) begin
      e = victim_next[view];
      victim_next[view] = (e + 1) % ENTRIES;
      victim_tag[view][e] = tag;
      victim_valid[view][e] = 1;
      victim_from[view][e] = span;
      victim_to[view][e] = 0;
      for (int i = 0; i < span; i++) begin
        victim_cursor[view][e][i] = response(VICTIM, view, t_ps - launch_ps[(newest - i) & (RING - 1)]);
        if (victim_cursor[view][e][i] != 0 && i < victim_from[view][e]) victim_from[view][e] = i;
        if (victim_cursor[view][e][i] != 0) victim_to[view][e] = i + 1;
      end
    end
    for (int i = victim_from[view][e]; i < victim_to[view][e]; i++)
      v += weight[(newest - i) & (RING - 1)] * victim_cursor[view][e][i];
    return v;
  endfunction

  // Aggressor symbol j starts its ramp AGGRESSOR_START_PS + j UI after zero, and before symbol 0
  // both aggressors sit at the middle level. The symbols are exactly regular, so the cache serves
  // them always.
  function automatic real aggressors(real t_ps, int view);
    real v = 0;
    real since = t_ps - AGGRESSOR_START_PS;
    int newest = $rtoi($floor(since / UI_PS)) + 1;
    int tag = $rtoi($floor((since - newest * UI_PS) * 1000 + 0.5));
    int e = 0;
    while (e < ENTRIES && !(aggressor_valid[view][e] && aggressor_tag[view][e] == tag)) e++;
    if (e == ENTRIES) begin
      e = aggressor_next[view];
      aggressor_next[view] = (e + 1) % ENTRIES;
      aggressor_tag[view][e] = tag;
      aggressor_valid[view][e] = 1;
      for (int a = 0; a < 2; a++)
        for (int m = 0; m < aggressor_span[a]; m++)
          aggressor_cursor[view][e][a][m] = response(FEXT1 + a, view, since - (newest - m) * UI_PS);
    end
    for (int a = 0; a < 2; a++) begin
      int index = newest >= 0 ? newest % AGGRESSOR_PERIOD : 0;
      for (int m = 0; m < aggressor_span[a]; m++) begin
        v += (newest - m < 0 ? 0.5 : aggressor[a][index]) * aggressor_cursor[view][e][a][m];
        if (newest - m > 0) index = index == 0 ? AGGRESSOR_PERIOD - 1 : index - 1;
      end
    end
    return v;
  endfunction

  function automatic real at(real t_ps);
    return input_at(t_ps, RAW);
  endfunction

  function automatic real upper_at(real t_ps);
    if (t_ps > asked_ps) asked_ps = t_ps;
    return input_at(t_ps, UPPER);
  endfunction

  function automatic real lower_at(real t_ps);
    if (t_ps > asked_ps) asked_ps = t_ps;
    return input_at(t_ps, LOWER);
  endfunction

endmodule
