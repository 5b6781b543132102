# Wire loads doubled

`make wire-loads` on 2026-12-20 reran the model and the lane at every corner with `cwire` at
0.3 fF, against the sign-off run of `.ci/run` of the same commit at 0.15 fF (`doc/wire_loads.md`,
schematic for the lane, model for the bring-up and the margin).

## What moved

- At tt and ff the bring-up still selects code 5 at tap 3 with no failure, the lane has no symbol
  error, and the eyes move by less than 2.3 mV and 0.024 UI. The pad eye ratio and the model's
  agreement barely move.
- At tt the strobe sits -0.111 UI from the transistor eye's centre with doubled loads (-0.081 UI
  at 0.15 fF), past the 0.1 UI design target, and the delay code moves from 41 to 31.

## What failed

At ss with 0.3 fF neither the model bench nor the lane produced a figure. Both stopped in the
block measurements with "the run ends before code 8 reaches tap 15": the deck that measures the
strobe line for the model runs a fixed 1.2 ns (`STROBE_TAIL` in `lane/params.py`) after its last
strobe edge, which the line at ss already needs most of with the corners' own wire load (its range
is 655.5 ps there), and the doubled loads slow it past the end of the run. The run length must
follow the line's measured delay. Until then the doubled loads at ss are not measured, and the
design's own margin there is unknown.
