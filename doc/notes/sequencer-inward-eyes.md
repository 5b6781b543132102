# Sequencer: eyes missed at the nominal thresholds

With the model carrying the transistor transmitter, the bring-up at tap 0 left the strobe delay at its reset code 64 at every corner. The first delay sweep of each code runs at the nominal thresholds, the ideal eye centres, and inter-symbol interference had pulled both eye centres towards VDD/2 by more than half the eye height. On the model at tt, code 8's first sweep at `code_h` 80 and `code_l` 48 saw the lower eye open at delay codes 20 to 24, while the upper eye's count never fell below 4 errors in 128 words. Its threshold sweeps later centred the eyes at 58 and 65. Since the eyes never opened together, no delay was centred, and the lane at ss sampled 0.15 UI from the eye centre with 15 symbol errors in 84 (`signoff sim signoff/julswingslice.toml lane --corner ss` on the schematic, code 8, tap 0).

## Fix

A first sweep that finds no joint opening is repeated once at thresholds a quarter of the way from nominal towards VDD/2, and after any code's eyes have met, later codes start at the thresholds that worked (`doc/logic.md`, Bring-up). The logic bench's case `inner_thresholds` covers it. In the next lane runs at tap 0 the bring-up loaded delay codes 60 (tt), 33 (ss) and 43 (ff), and the PRBS had no symbol error in 84 at any of the three corners (same command, each corner).
