// Package, board and pads as step and pulse responses at the victim's slicer input, with both aggressors.
`timescale 1ps/1fs
module channel;
  import model_files::*;

  localparam real UI_PS = 125.0;
  localparam real AGGRESSOR_START_PS = 312.5;   // bench sources, half a UI after the victim
  localparam int AGGRESSOR_PERIOD = 254;        // PRBS7 symbols through 3b/2s
  localparam int RAW = 0, UPPER = 1, LOWER = 2;
  localparam int SAMPLES = 16384;               // longest response with its pads
  localparam int SHAPES = 4;                    // half A up, half A down, half B up, half B down
  localparam int KINDS = 272;                   // edge kinds of the driver, shape in the lowest two bits
  localparam real LONGEST_OFFSET_PS = 500.0;    // latest edge after its slot
  localparam int EDGES = 1024;                  // victim edges held
  localparam int RING = 256;                    // victim symbols held

  real vdd;
  real aperture_ps [3];
  real widest;

  // RESPONSES
  // Each response is held in three views (raw, and averaged over the upper and the lower slicer's
  // aperture) on a grid that starts pad samples before it. A step holds its last value after its
  // end, a pulse falls to zero.
  real step [SHAPES][3][SAMPLES];
  real step_end [SHAPES][3];
  real step_dt_ps, step_per_dt;
  int step_pad, step_size;
  real pulse [2][3][SAMPLES];
  real pulse_dt_ps [2], pulse_per_dt [2];
  int pulse_pad [2], pulse_size [2];
  real work [SAMPLES];        // raw response being averaged, and its running integral
  real area [SAMPLES];
  real reach_ps;              // age from which every step holds its end value
  real first_age_ps;          // earliest age at which a step reaches a slicer view
  real asked_ps = -1e30;      // latest instant a slicer has taken

  // victim edges as launched: time, driver kind, level change and level after (over vdd), symbol
  real edge_ps [EDGES];
  int edge_kind [EDGES];
  real edge_weight [EDGES];
  real edge_level [EDGES];
  int edge_symbol [EDGES];
  int edges = 0;
  real start_level = 0;
  real level_now = 0;

  // victim symbol slots and the first edge of each
  real slot_ps [RING];
  int first_edge [RING];
  int symbols = 0;
  int regular = 0;            // slots in a row exactly a UI after the one before
  real kind_offset [KINDS];
  bit kind_seen [KINDS];

  // aggressor levels over vdd, one PRBS7 period each
  real aggressor [2][AGGRESSOR_PERIOD];
  bit aggressors_on;

  // CURSOR CACHE
  // While the slots are regular, the ages of the held edges follow from the newest slot's age, the
  // edge's distance in symbols and its kind. The step values are kept per view and age of the
  // newest slot, filled as edges need them, so each term is one multiply-add.
  localparam int ENTRIES = 8;
  localparam int SPAN = 64;                     // most victim symbols a cached view covers
  real victim_cursor [3][ENTRIES][SPAN][KINDS];
  int victim_stamp [3][ENTRIES][SPAN][KINDS];
  int entry_stamp [3][ENTRIES];
  int victim_tag [3][ENTRIES];                  // age of the newest slot in fs
  bit victim_valid [3][ENTRIES];
  int victim_next [3];
  int stamps = 0;
  real aggressor_cursor [3][ENTRIES][2][SPAN];
  int aggressor_tag [3][ENTRIES];               // phase in fs
  bit aggressor_valid [3][ENTRIES];
  int aggressor_next [3];
  int aggressor_span [2];     // aggressor symbols that reach the slicers
  int span;                   // victim symbols that a cached sum takes

  // PARAMETERS
  initial begin
    vdd = key("vdd_v");
    aperture_ps[RAW] = 0;
    aperture_ps[UPPER] = key("upper_aperture_ps");
    aperture_ps[LOWER] = key("lower_aperture_ps");
    if (aperture_ps[UPPER] < 0 || aperture_ps[LOWER] < 0) $fatal(1, "model: negative slicer aperture");
    widest = aperture_ps[UPPER] > aperture_ps[LOWER] ? aperture_ps[UPPER] : aperture_ps[LOWER];
    void'(key("pulse_source_ohm"));
    void'(key("tx_edge_ps"));
    void'(key("agg_edge_ps"));

    load_steps(knob("pulse_scale", 1.0));
    for (int a = 0; a < 2; a++) begin
      load_pulse(a, $sformatf("fext%0d.txt", a + 1));
      pulse_views(a);
    end

    reach_ps = (step_size - 1 - step_pad) * step_dt_ps;
    first_age_ps = reach_ps;
    for (int s = 0; s < SHAPES; s++)
      for (int i = step_size - 1; i >= 0; i--)
        if (step[s][RAW][i] != 0 && (i - step_pad) * step_dt_ps - widest / 2 < first_age_ps)
          first_age_ps = (i - step_pad) * step_dt_ps - widest / 2;
    span = $rtoi((reach_ps + 2 * LONGEST_OFFSET_PS) / UI_PS) + 2;
    if (span > SPAN) $fatal(1, "model: the victim's responses are longer than %0d UI", SPAN - 10);
    if (span + 8 > RING) $fatal(1, "model: the victim's responses outlast the symbols held");
    for (int a = 0; a < 2; a++) begin
      aggressor_span[a] = $rtoi(pulse_size[a] * pulse_dt_ps[a] / UI_PS) + 2;
      if (aggressor_span[a] > SPAN) $fatal(1, "model: fext%0d.txt is longer than %0d UI", a + 1, SPAN - 2);
    end
    for (int view = 0; view < 3; view++)
      for (int e = 0; e < ENTRIES; e++) begin
        victim_valid[view][e] = 0;
        aggressor_valid[view][e] = 0;
      end
    foreach (kind_seen[k]) kind_seen[k] = 0;

    aggressors_on = !$test$plusargs("no_aggressors");
    if (!aggressors_on) $display("model: fault knob no_aggressors");
    prbs_levels(0, 7'h35);
    prbs_levels(1, 7'h4B);
  end

  // VICTIM STEPS
  // From steps.txt when the folder has it, otherwise every shape is the step that pulse.txt sums to.
  // pulse.txt is read either way.
  task automatic load_steps(input real scale);
    real dt, samples [], values [];
    real shape [];
    int count;
    read_response("pulse.txt", dt, samples);
    if (present("steps.txt")) begin
      read_columns("steps.txt", SHAPES, dt, count, values);
      for (int s = 0; s < SHAPES; s++) begin
        shape = new[count];
        foreach (shape[i]) shape[i] = values[i * SHAPES + s];
        if (scale != 1.0) begin
          real cursors [];
          difference(dt, shape, cursors);
          scale_post_cursors(dt, cursors, scale);
          accumulate(dt, cursors, shape);
        end
        place(s, dt, shape);
      end
    end else begin
      scale_post_cursors(dt, samples, scale);
      accumulate(dt, samples, shape);
      for (int s = 0; s < SHAPES; s++) place(s, dt, shape);
    end
    for (int s = 0; s < SHAPES; s++) step_views(s);

    // Edges that have aged out are counted at the first shape's end value, so all must end alike.
    for (int s = 1; s < SHAPES; s++)
      if (step_end[s][RAW] - step_end[0][RAW] > 1e-4 * step_end[0][RAW]
          || step_end[0][RAW] - step_end[s][RAW] > 1e-4 * step_end[0][RAW])
        $fatal(1, "model: steps.txt column %0d ends at %g, column 1 at %g", s + 1, step_end[s][RAW], step_end[0][RAW]);
  endtask

  // response to a one-UI pulse from a step response, and a step from a pulse
  task automatic difference(input real dt, input real shape [], output real cursors []);
    cursors = new[shape.size()];
    foreach (shape[i]) cursors[i] = shape[i] - sample(dt, shape, i * dt - UI_PS, 0);
  endtask

  task automatic accumulate(input real dt, input real cursors [], output real shape []);
    shape = new[cursors.size() + $rtoi(UI_PS / dt) + 1];
    foreach (shape[i]) begin
      shape[i] = 0;
      for (real age = i * dt; age >= 0; age -= UI_PS) shape[i] += sample(dt, cursors, age, 0);
    end
  endtask

  function automatic real sample(real dt, real values [], real age, real after);
    real x = age / dt;
    int i;
    if (x < 0) return 0;
    if (x >= values.size() - 1) return x > values.size() - 1 ? after : values[values.size() - 1];
    i = $rtoi(x);
    return values[i] + (x - i) * (values[i + 1] - values[i]);
  endfunction

  // PULSE SCALE KNOB
  // Cursors after the main one are scaled, blended in over the UI after the peak.
  task automatic scale_post_cursors(input real dt, inout real cursors [], input real scale);
    int peak = 0;
    if (scale == 1.0) return;
    foreach (cursors[i]) if (cursors[i] > cursors[peak]) peak = i;
    for (int i = peak + 1; i < cursors.size(); i++) begin
      real after = (i - peak) * dt / UI_PS;
      cursors[i] *= 1 + (scale - 1) * (after < 1 ? after : 1);
    end
  endtask

  function automatic void place(int s, real dt, real shape []);
    step_dt_ps = dt;
    step_per_dt = 1.0 / dt;
    step_pad = $rtoi(widest / 2 / dt) + 2;
    step_size = shape.size() + 2 * step_pad;
    if (step_size > SAMPLES) $fatal(1, "model: the victim's step has more than %0d samples", SAMPLES - 2 * step_pad);
    for (int i = 0; i < step_size; i++)
      step[s][RAW][i] = i < step_pad ? 0 : i < step_pad + shape.size() ? shape[i - step_pad] : shape[shape.size() - 1];
  endfunction

  // VIEWS
  // An averaged view is the exact mean of the linearly interpolated response over the aperture.
  function automatic void step_views(int s);
    for (int i = 0; i < step_size; i++) work[i] = step[s][RAW][i];
    integrate(step_size, step_dt_ps);
    for (int view = UPPER; view <= LOWER; view++)
      for (int i = 0; i < step_size; i++) begin
        real half = aperture_ps[view] / 2;
        real at = i * step_dt_ps;
        step[s][view][i] = half > 0 ? (integral(step_size, step_dt_ps, at + half)
                                       - integral(step_size, step_dt_ps, at - half)) / (2 * half) : work[i];
      end
    for (int view = RAW; view <= LOWER; view++) step_end[s][view] = step[s][RAW][step_size - 1];
  endfunction

  function automatic void pulse_views(int a);
    for (int i = 0; i < pulse_size[a]; i++) work[i] = pulse[a][RAW][i];
    integrate(pulse_size[a], pulse_dt_ps[a]);
    for (int view = UPPER; view <= LOWER; view++)
      for (int i = 0; i < pulse_size[a]; i++) begin
        real half = aperture_ps[view] / 2;
        real at = i * pulse_dt_ps[a];
        pulse[a][view][i] = half > 0 ? (integral(pulse_size[a], pulse_dt_ps[a], at + half)
                                        - integral(pulse_size[a], pulse_dt_ps[a], at - half)) / (2 * half) : work[i];
      end
  endfunction

  function automatic void integrate(int size, real dt);
    area[0] = 0;
    for (int i = 1; i < size; i++) area[i] = area[i - 1] + dt * (work[i - 1] + work[i]) / 2;
  endfunction

  // Past the grid a response keeps its last sample (a step's end value, a pulse's zero).
  function automatic real integral(int size, real dt, real at_ps);
    real x = at_ps / dt;
    int i;
    real f;
    if (x <= 0) return 0;
    if (x >= size - 1) return area[size - 1] + (at_ps - (size - 1) * dt) * work[size - 1];
    i = $rtoi(x);
    f = x - i;
    return area[i] + dt * f * (work[i] + f * (work[i + 1] - work[i]) / 2);
  endfunction

  task automatic load_pulse(input int a, input string name);
    real samples [];
    real dt;
    read_response(name, dt, samples);
    pulse_dt_ps[a] = dt;
    pulse_per_dt[a] = 1.0 / dt;
    pulse_pad[a] = $rtoi(widest / 2 / dt) + 2;
    pulse_size[a] = samples.size() + 2 * pulse_pad[a];
    if (pulse_size[a] > SAMPLES) $fatal(1, "model: %s has more than %0d samples", name, SAMPLES - 2 * pulse_pad[a]);
    for (int i = 0; i < pulse_size[a]; i++) pulse[a][RAW][i] = 0;
    foreach (samples[i]) pulse[a][RAW][pulse_pad[a] + i] = samples[i];
  endtask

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
  function automatic real step_at(int s, int view, real age_ps);
    real x = age_ps * step_per_dt + step_pad;
    int i;
    if (x <= 0) return 0;
    if (x >= step_size - 1) return step_end[s][view];
    i = $rtoi(x);
    return step[s][view][i] + (x - i) * (step[s][view][i + 1] - step[s][view][i]);
  endfunction

  function automatic real response(int a, int view, real age_ps);
    real x = age_ps * pulse_per_dt[a] + pulse_pad[a];
    int i;
    if (x <= 0 || x >= pulse_size[a] - 1) return 0;
    i = $rtoi(x);
    return pulse[a][view][i] + (x - i) * (pulse[a][view][i + 1] - pulse[a][view][i]);
  endfunction

  // VICTIM EDGES
  // The line rests at the given level until the first edge.
  function automatic void start(real volts);
    start_level = volts / vdd;
    level_now = start_level;
    edges = 0;
    symbols = 0;
    regular = 0;
  endfunction

  function automatic void symbol(real slot);
    if (symbols > 0 && slot - slot_ps[(symbols - 1) % RING] - UI_PS < 1e-6
        && slot - slot_ps[(symbols - 1) % RING] - UI_PS > -1e-6) regular++;
    else regular = 0;
    slot_ps[symbols % RING] = slot;
    first_edge[symbols % RING] = edges;
    symbols++;
  endfunction

  // An edge of the newest symbol: the driver's kind, its time after the slot, the level after it.
  function automatic void launch(int kind, real offset, real volts);
    real at = slot_ps[(symbols - 1) % RING] + offset;
    if (symbols == 0) $fatal(1, "model: an edge launched before any symbol");
    if (kind < 0 || kind >= KINDS) $fatal(1, "model: edge kind %0d", kind);
    if (offset < 0 || offset > LONGEST_OFFSET_PS)
      $fatal(1, "model: an edge %.1f ps after its slot, outside 0 to %.0f ps", offset, LONGEST_OFFSET_PS);
    if (at + first_age_ps <= asked_ps)
      $fatal(1, "model: an edge launched at %.1f ps reaches a slicer instant already taken (%.1f ps)",
             at, asked_ps);
    if (kind_seen[kind] && kind_offset[kind] != offset)
      for (int view = 0; view < 3; view++)
        for (int e = 0; e < ENTRIES; e++) victim_valid[view][e] = 0;
    kind_offset[kind] = offset;
    kind_seen[kind] = 1;
    edge_ps[edges % EDGES] = at;
    edge_kind[edges % EDGES] = kind;
    edge_weight[edges % EDGES] = volts / vdd - level_now;
    level_now = volts / vdd;
    edge_level[edges % EDGES] = level_now;
    edge_symbol[edges % EDGES] = symbols - 1;
    edges++;
  endfunction

  // SLICER INPUT
  // v(t) = sum_e dV_e s_e(t - t_e) / vdd + sum_a,j A_aj f_a(t - t_aj) / vdd, with the level before
  // the edges in reach times the steps' end value.
  function automatic real input_at(real t_ps, int view);
    real v = 0;
    if (symbols > 0)
      v = regular >= span && t_ps - slot_ps[(symbols - span) % RING] - LONGEST_OFFSET_PS > reach_ps + UI_PS
        ? victim_cached(t_ps, view) : victim(t_ps, view);
    else
      v = start_level * step_end[0][view];
    if (aggressors_on) v += aggressors(t_ps, view);
    return v;
  endfunction

  // Edges are held in launch order, and an edge of an earlier symbol can come up to
  // LONGEST_OFFSET_PS after one of a later symbol, so the walk back goes that far past the reach.
  function automatic real victim(real t_ps, int view);
    real v = 0;
    int e = edges - 1;
    while (e >= 0 && t_ps - edge_ps[e % EDGES] <= reach_ps + LONGEST_OFFSET_PS) begin
      if (e < edges - EDGES)
        $fatal(1, "model: slicer input at %.1f ps lies too far back for the edges held", t_ps);
      v += edge_weight[e % EDGES] * step_at(edge_kind[e % EDGES] % SHAPES, view, t_ps - edge_ps[e % EDGES]);
      e--;
    end
    if (e >= 0 && e < edges - EDGES)
      $fatal(1, "model: slicer input at %.1f ps lies too far back for the edges held", t_ps);
    return v + (e >= 0 ? edge_level[e % EDGES] : start_level) * step_end[0][view];
  endfunction

  function automatic real victim_cached(real t_ps, int view);
    real v = 0;
    int newest = symbols - 1;
    int oldest = symbols - span;
    real since = t_ps - slot_ps[newest % RING];
    int tag = $rtoi($floor(since * 1000 + 0.5));
    int entry = 0;
    int first = first_edge[oldest % RING];
    while (entry < ENTRIES && !(victim_valid[view][entry] && victim_tag[view][entry] == tag)) entry++;
    if (entry == ENTRIES) begin
      entry = victim_next[view];
      victim_next[view] = (entry + 1) % ENTRIES;
      victim_tag[view][entry] = tag;
      victim_valid[view][entry] = 1;
      entry_stamp[view][entry] = ++stamps;
    end
    for (int e = first; e < edges; e++) begin
      int i = newest - edge_symbol[e % EDGES];
      int k = edge_kind[e % EDGES];
      if (victim_stamp[view][entry][i][k] != entry_stamp[view][entry]) begin
        victim_cursor[view][entry][i][k] = step_at(k % SHAPES, view, since + i * UI_PS - kind_offset[k]);
        victim_stamp[view][entry][i][k] = entry_stamp[view][entry];
      end
      v += edge_weight[e % EDGES] * victim_cursor[view][entry][i][k];
    end
    return v + (first > 0 ? edge_level[(first - 1) % EDGES] : start_level) * step_end[0][view];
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
          aggressor_cursor[view][e][a][m] = response(a, view, since - (newest - m) * UI_PS);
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
