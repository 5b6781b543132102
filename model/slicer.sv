// StrongARM slicer: trimmed offset, sampling instant and time to the latch output.
`timescale 1ps/1fs
module slicer #(
  parameter bit    UPPER = 1,
  parameter string NAME = "uck",
  localparam int   COARSE_UNITS = 13,
  localparam int   FINE_UNITS = 8,
  localparam int   ROWS = 2 * (COARSE_UNITS + 1) * (FINE_UNITS + 1)
) (
  input logic [COARSE_UNITS+FINE_UNITS:0] trim,   // unit lines: fine, coarse, sign
  input logic                             cal
);
  import model_files::*;

  real offset_mv [ROWS];      // input-referred, per sign, coarse count and fine count
  real added_mv;              // fault knob
  real sample_ps;             // clock rising edge to the sampling instant
  real resolve_ps;            // clock rising edge to the latch output

  initial begin
    string kind;
    real offsets [];
    kind = UPPER ? "upper" : "lower";
    read_codes({"trim_", kind, ".txt"}, ROWS, 2, offsets);
    foreach (offset_mv[code]) offset_mv[code] = offsets[code];
    sample_ps = key({kind, "_sample_ps"});
    resolve_ps = key({kind, "_resolve_ps"});
    added_mv = knob({"slicer_offset_mv_", NAME}, 0.0);
    if (resolve_ps <= 0 || resolve_ps >= 250)
      $fatal(1, "model: %s_resolve_ps %g is outside a strobe period", kind, resolve_ps);
  end

  // The slicer counts the lines that are on, as its units do, whatever their order.
  function automatic int row();
    int coarse = 0, fine = 0;
    for (int i = 0; i < COARSE_UNITS; i++) coarse += int'(trim[1 + i] === 1'b1);
    for (int i = 0; i < FINE_UNITS; i++) fine += int'(trim[1 + COARSE_UNITS + i] === 1'b1);
    return ((trim[0] === 1'b1 ? COARSE_UNITS + 1 : 0) + coarse) * (FINE_UNITS + 1) + fine;
  endfunction

  // outp is high iff v(inp) - v(inm) > offset; cal shorts inp to inm
  function automatic bit decide(real v_in, real vref);
    bit shorted = cal;
    real offset = (offset_mv[row()] + added_mv) * 1e-3;
    return shorted ? 0 > offset : v_in - vref > offset;
  endfunction

endmodule
