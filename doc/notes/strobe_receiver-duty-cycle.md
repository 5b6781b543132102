# Strobe receiver: duty-cycle distortion at the slow corner

The strobe bench read 2.5 ps of duty-cycle distortion at the receiver output at tt, 6.6 ps at ss and
0.9 ps at ff (`dcd_ps`, high time against low time of `ck_out`), against the 3 ps of the
architecture (section Blocks and ports). Those are the rows of the block bench table from
`make blocks` on 2026-12-19, on the schematic.

## Cause

The receiver had one self-biased complementary pair and a single-ended restore chain. Its output
rises through the pair's PMOS and falls through its NMOS, so the two edges have different shapes,
and the restoring inverter (1 fin against 2) moved its trip point to even out the high and low
times. That balance holds only where it was set. At ss the pair's output edges and the inverter's
trip point move apart, and the high time exceeded the low time by 6.6 ps.

## Fix

The receiver now has two copies of the pair with their inputs swapped. `amp` follows `wck_t` and
`amp_c` follows `wck_c` with the same edge shapes, so the two cross at the same delay after the
strobe's own crossing on both edges. Each is restored by a 2-fin inverter, and a cross-coupled pair
of 1-fin inverters between the two restored nodes pulls each toward that crossing. The restored pair
still crosses above VDD/2, so the output inverter has a 3-fin PMOS against a 2-fin NMOS.

We tried these restore stages in a scratch deck of the receiver and the delay line at code 0, with
the strobe bench's source (0.15 to 0.55 V), on 2026-12-20:

| Restore stage | tt | ss | ff |
|---|---|---|---|
| One pair, 1:2 inverter (before) | 2.5 ps | 6.6 ps | -0.9 ps |
| Two pairs, cross-coupled, 2:2 output inverter | -2.9 ps | -3.6 ps | -2.7 ps |
| Two pairs, cross-coupled, 3-fin NMOS in the restoring inverters | -1.0 ps | -0.9 ps | -1.2 ps |
| Two pairs, cross-coupled, 3:2 output inverter (kept) | 0.2 ps | 1.0 ps | -0.4 ps |
| The kept stage with 2-fin cross-coupled inverters | not run | 2.5 ps | not run |

The figures are signed (high time less low time). The strobe bench holds the input common mode at
0.35 V at every corner, and the receiver is sensitive to it. With the kept stage at ss, 0.30 V gave
-1.6 ps and 0.40 V gave 4.4 ps in the same scratch deck.

| Figure | Target | tt | ss | ff |
|---|---|---|---|---|
| dcd_ps | 3 | 0.72 | 1.58 | 0.15 |
| skew_ps | 3 | 2.05 | 2.58 | 2.14 |

Figures from `signoff sim signoff/julswingslice.toml strobe` at each corner on 2026-12-20, on the
schematic. `skew_ps` is the ck to ckb skew of the delay line, which the receiver does not set. The
delay line was being changed at the same time, and the ss run used a later version of it than the
tt and ff runs. In a first ss run the edges of the last code came after the end of the run, so the
bench now runs to 13.7 ns.
