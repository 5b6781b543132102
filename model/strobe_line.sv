// Strobe receiver and delay line: ck and ckb at the slicers from the forwarded wck.
`timescale 1ps/1fs
module strobe_line (
  input  logic       wck,
  input  logic [6:0] dly,     // coarse bits in Gray code
  input  logic       reset,   // the divider reset
  output logic       ck = 0,
  output logic       ckb = 0
);
  import model_files::*;

  localparam real PERIOD_PS = 250.0;
  localparam int HISTORY = 16;

  real rise_ps [128];         // wck edge to ck rising, per code
  real fall_ps [128];         // wck edge to ckb rising
  real overlap_ps;            // least shared low phase for a coarse move
  bit [6:0] code;             // code in effect
  bit [3:0] target;           // coarse code in the Gray register, in binary
  bit [3:0] coarse;           // coarse register, one tap toward the target every second tick
  bit phase;                  // set on the ticks that step

  real source_ps [HISTORY];   // recent wck rising edges
  int sources = 0;
  int next = 0;               // wck edge of the next ck rising edge

  // PARAMETERS
  initial begin
    real delays [];
    read_codes("strobe.txt", 128, 3, delays);
    for (int c = 0; c < 128; c++) begin
      rise_ps[c] = delays[2 * c];
      fall_ps[c] = delays[2 * c + 1];
      if (rise_ps[c] < 0 || fall_ps[c] <= rise_ps[c] || fall_ps[c] >= rise_ps[c] + PERIOD_PS)
        $fatal(1, "model: strobe.txt code %0d: ckb must rise within a period after ck", c);
    end
    overlap_ps = key("switch_overlap_ps");
  end

  always @(posedge wck) begin
    source_ps[sources % HISTORY] = $realtime;
    sources++;
  end

  // COARSE MOVE RULE
  // The taps switch only while the old and the new tap are both low, so a coarse step is taken
  // only when their low phases share overlap_ps. Otherwise the line stays on the old tap for that
  // period. During reset the tree takes the coarse register whatever it holds.
  // ck of a code is low from fall_ps to rise_ps + PERIOD_PS, modulo the period
  function automatic real low_overlap(bit [6:0] from, bit [6:0] to);
    real best = 0;
    for (int shift = -3; shift <= 3; shift++) begin
      real fall = fall_ps[to] + shift * PERIOD_PS;
      real rise = rise_ps[to] + shift * PERIOD_PS;
      real start = fall_ps[from] > fall ? fall_ps[from] : fall;
      real stop = rise_ps[from] < rise ? rise_ps[from] : rise;
      if (stop + PERIOD_PS - start > best) best = stop + PERIOD_PS - start;
    end
    return best;
  endfunction

  function automatic bit [6:0] move(bit [6:0] from, bit [6:0] to);
    if (to[6:3] == from[6:3] || low_overlap(from, to) >= overlap_ps) return to;
    return {from[6:3], to[2:0]};
  endfunction

  function automatic bit [6:0] binary(logic [6:0] pins);
    bit [3:0] tap;
    tap[3] = pins[6];
    for (int b = 2; b >= 0; b--) tap[b] = tap[b + 1] ^ pins[b + 3];
    return {tap, pins[2:0]};
  endfunction

  // COARSE STEPPING
  // Each tick follows a ck fall. On a tick with phase set, and on every tick during reset, the Gray
  // register takes the pins. The coarse register moves one tap toward the target it held before the
  // tick, or takes that target whole during reset, and the tree takes the coarse register at the
  // next ck fall.
  task automatic tick();
    bit [3:0] held;
    bit [6:0] pins;
    held = target;
    pins = binary(dly);
    if (phase || reset) target = pins[6:3];
    if (reset) coarse = held;
    else if (phase && coarse < held) coarse++;
    else if (phase && coarse > held) coarse--;
    phase = !reset && !phase;
  endtask

  // EDGES
  // verilator lint_off ZERODLY
  initial begin
    real at;
    bit [6:0] moved;
    bit [6:0] pins;
    wait (sources > 0);
    code = binary(dly);
    target = code[6:3];
    coarse = code[6:3];
    phase = 0;
    forever begin
      if (sources <= next) wait (sources > next);
      if (next < sources - HISTORY) $fatal(1, "model: strobe delay longer than %0d periods", HISTORY);
      at = source_ps[next % HISTORY] + rise_ps[code];

      // an edge of the new tap that came before its move is never seen
      if (at > $realtime) begin
        #(at - $realtime);
        ck = 1;
        ckb = 0;
        at = source_ps[next % HISTORY] + fall_ps[code];
        #(at - $realtime);
        ck = 0;
        ckb = 1;

        // the new code reaches the tap tree while the selected tap is low, the fine part from the
        // pins and the coarse part from the coarse register
        pins = binary(dly);
        moved = reset ? {coarse, pins[2:0]} : move(code, {coarse, pins[2:0]});
        tick();
        if (moved != code) begin
          code = moved;
          next = sources > HISTORY ? sources - HISTORY : 0;
          while (next < sources && source_ps[next % HISTORY] + rise_ps[code] <= $realtime) next++;
          continue;
        end
      end
      next++;
    end
  end
  // verilator lint_on ZERODLY

endmodule
