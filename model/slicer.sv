// StrongARM slicer: trimmed offset, sampling instant and time to the latch output.
`timescale 1ps/1fs
module slicer #(
  parameter bit    UPPER = 1,
  parameter string NAME = "uck"
) (
  input logic [5:0] trim,
  input logic       cal
);
  import model_files::*;

  real offset_mv [64];        // input-referred, per trim code
  real added_mv;              // fault knob
  real sample_ps;             // clock rising edge to the sampling instant
  real resolve_ps;            // clock rising edge to the latch output

  initial begin
    string kind;
    real offsets [];
    kind = UPPER ? "upper" : "lower";
    read_codes({"trim_", kind, ".txt"}, 64, 2, offsets);
    foreach (offset_mv[code]) offset_mv[code] = offsets[code];
    sample_ps = key({kind, "_sample_ps"});
    resolve_ps = key({kind, "_resolve_ps"});
    added_mv = knob({"slicer_offset_mv_", NAME}, 0.0);
    if (resolve_ps <= 0 || resolve_ps >= 250)
      $fatal(1, "model: %s_resolve_ps %g is outside a strobe period", kind, resolve_ps);
  end

  // outp is high iff v(inp) - v(inm) > offset; cal shorts inp to inm
  function automatic bit decide(real v_in, real vref);
    bit [5:0] code = trim;
    bit shorted = cal;
    real offset = (offset_mv[code] + added_mv) * 1e-3;
    return shorted ? 0 > offset : v_in - vref > offset;
  endfunction

endmodule
