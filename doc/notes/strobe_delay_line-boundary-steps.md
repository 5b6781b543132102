# Strobe delay line: steps across the coarse boundaries

## Fault

With each code loaded by the divider reset, as the sequencer loads it, and read directly from the
line input, ckb stepped back at tt by 0.65 ps from code 31 to 32 and by 0.37 ps from 95 to 96, where
the monotonic row allows no step back (the table below gives the runs). The same boundaries, where
three or four select bits change, were the thinnest at the other corners too: ckb stepped 0.22 ps at
31/32 at ss, and ck -0.02, 0.13 and 0.39 ps at 63/64, 95/96 and 31/32 at ff.

The delay bench did not see it. It composed ckb's table from the tap run and the tree's per-tap fall
reads, and compared the composed table with codes read directly on ck alone.

## What the bench reads now

The held run writes both codes of every coarse boundary (7 and 8 up to 119 and 120), each loaded by
the divider reset as the sequencer loads it (the reset rises a period before the write and falls
three after it) and held 14 strobe periods, long enough at ss for a new fine code to pass tap 15
(seven periods were not). It reads ck and ckb on their last rises a quarter period before the next
reset pulse, while the divider still runs: under the reset ckb's rise moved by up to 0.4 ps at ff.
The rises also move by 0.12 to 0.16 ps from one period to the next as the divider toggles, so every
code is read at the same phase of the divider, and a read must agree within 0.3 ps with the rise
four periods before it. The held run takes a 1 ps time step; the tap and move runs keep their 3 ps.

Each step is read two ways: from the strobe source (ck and ckb against the wck edge, as the slicers
see them) and from the line input (ck after `ck_rcv` rising, ckb after `ck_rcv` falling, the line
alone). The two differ because the receiver's delay moves with the code's load on `ck_rcv`, by 0.87,
0.94 and 1.15 ps over the held codes at ff, tt and ss. Every boundary changes the fine code from 7
to 0, and that change makes `ck_rcv` about 0.9 ps later at ff and 1.15 ps at ss, so the source
reading steps more at every boundary. The held steps from the source stand in for the composed
table's 15 boundary steps in the step and monotonic rows. `delay.held_boundary_step_min_ps`, the
smallest step of ck and ckb read either way, feeds the project's row `strobe_delay_boundary_step`
(at least 0.3 ps, three times the reading's error of about 0.1 ps), and `delay.held_nonmonotonic_steps`
counts the steps back in the worse reading. `delay.held_error_ps`, the largest distance of a direct
read from the composed table, is 2.2 to 3.1 ps, most of it the composed runs' 3 ps time step.
The figures of this section come from the runs of the mended line below (schematic), except the
0.4 ps under the reset, which an earlier version of the held run read at ff at a 3 ps step
(2026-12-22, schematic).

On the line of commit 6514d7f the held run read the fault as it was found (`signoff sim
signoff/julswingslice.toml delay --corner C`, 2026-12-22, schematic; the line-input figures were
taken afterwards from the same runs' held waves by the bench's own `line_phases`):

| Boundary | tt | ss | ff |
|---|---|---|---|
| 31/32, ck / ckb from the source | 2.66 / 0.11 ps | 4.74 / 1.19 ps | 1.25 / 1.58 ps |
| 31/32, ck / ckb from the line input | 1.72 / -0.65 ps | 3.59 / 0.22 ps | 0.39 / 0.84 ps |
| 63/64, ck / ckb from the line input | | | -0.02 / 0.14 ps |
| 95/96, ck / ckb from the line input | 1.78 / -0.37 ps | | 0.13 / 0.71 ps |

## Cause

The code register's slave node was itself the select line `sel{b}_b`: at bit 3 it drives 16
pass-gate gates in each tree, and while pick is high only a 1 fin keeper held it. The tree's edges
through the selected gates kicked it through their gate capacitance, and the kick, and so ckb's
delay, depended on which taps were selected. On the scratch decks below ckb trailed ck by 7.2 ps at
code 31 (tap 3) and 4.8 ps at code 32 (tap 4), and by 4.0 ps at code 95 against 1.7 ps at code 96,
so at those boundaries ckb lost more than ck's own step.

ck's thin steps at ff have a second cause: the tree's delay is longer on branch 1 than on branch 0 at
every level, on ck's rise by about 0.6, 0.3, 0.2 and 0.1 ps from the leaves to the root at tt (from
the move run's tree reads of `signoff sim` of the delay bench at tt on the mended selects, 2026-12-22,
schematic), so a boundary that turns three or four bits
from 1 to 0 steps about 1 ps less than the others. At ff, where the coarse step is smallest, that
leaves almost nothing.

## Fix

Each select line and its complement now come from an inverter: the slave drives a node of its own
(`slv{b}`), `sel{b}` is its inverter at the sizes that the select drivers had (8, 5, 3 and 3 fins),
and `sel{b}_b` is a second inverter of the same size after `sel{b}`. The keeper holds `slv{b}`.
ckb's skew to ck no longer depends on the tap.

The input device of the always-on pull-up leg from `tap_e` in the fine stage grew from 4 to 5 fins
(about 1.45 units against 1.3), so fine code 7 moves a little less of the coarse step and every
boundary step grows, by about 0.35 ps at ff and 0.7 ps at ss.

## Runs of the mended line

`signoff sim signoff/julswingslice.toml delay --corner C`, 2026-12-22, schematic, on the line of
commit 57e5bb6; the sign-off run of `.ci/run` on a clean clone of commit 95a0a9d (2026-12-22) gave
the same figures:

| Figure | tt | ss | ff |
|---|---|---|---|
| range_ps | 397.15 | 643.07 | 256.68 |
| max_step_ps, worse of ck and ckb | 4.62 | 6.92 | 3.13 |
| held_source_step_min_ps | 2.28 | 3.71 | 1.16 |
| held_line_step_min_ps | 1.51 | 2.75 | 0.29 |
| held_nonmonotonic_steps, nonmonotonic_steps | 0, 0 | 0, 0 | 0, 0 |
| held_spread_ps | 0.13 | 0.16 | 0.12 |
| runts, lost and added edges, move and held runs | 0 | 0 | 0 |

At ff the line input reads ck 0.29 ps at 63/64 and 0.49 ps at 31/32 and 95/96, and the source reads
1.16 ps there, so `strobe_delay_boundary_step` is met at tt and ss and missed at ff by 0.01 ps. The
largest step at ss grew from 6.49 to 6.92 ps, a fine step as before at 6.49 and now a boundary step;
the 8 ps row holds, and the plan's 6 ps is missed by more. The crossed corners were not run again.

The lane on the committed line (`signoff sim signoff/julswingslice.toml lane --corner C`, 2026-12-22,
schematic) met every row at tt, ss and ff: no symbol error in 84, slicer eye heights 122.0, 114.4
and 130.1 mV and widths 0.600, 0.608 and 0.624 UI.

## Attempts

1. The selects alone (fine leg at 4 fins): `held_line_step_min_ps` 1.03, 2.08 and -0.05 ps at tt, ss
   and ff (ck at 63/64), `held_source_step_min_ps` 1.80, 3.05 and 0.81 ps, largest step 4.12, 6.49
   and 2.75 ps (`signoff sim` of the delay bench, 2026-12-22, schematic). ck still stepped back at ff
   from the line input.
2. Both devices of the always-on pull-up leg at 5 fins (about 1.6 units): `held_line_step_min_ps`
   2.75 ps at ss, and on a scratch deck of the bench's surroundings at ff ck stepped 0.49 ps at 63/64
   from the line input; but ss's largest step grew to 7.42 ps (`signoff sim` at ss, 2026-12-22), 14%
   over the 6.49 ps before, so a figure already short of the plan's 6 ps got more than a tenth
   worse. Left out.
3. The input device alone at 5 fins (kept): 0.29 ps at ff, above.

Before the cause was found, a NAND3 gate at each leaf, so that only the selected leaf passed its tap,
was tried on scratch decks; it changed the boundary steps little, and its figures were not kept.

## Scratch decks

The surroundings where the fault was found were checked on scratch decks outside the repository
(ngspice on the schematic, 2026-12-22): `rx_slice` alone,
the strobe pair behind 50 ohm with 25 ps edges, `rx_pad` at VDD/2 behind 50 ohm, the `dly` pins and
`reset` from 3 fin inverters, ladder codes 64/64, trims and `cal` low, every demux output and
`ck2_i`/`ck2_q` into an inverter, codes held 14 periods and loaded by the divider reset, read from
`ck_rcv` at a 1 ps step. On the line of commit 6514d7f they gave ckb -0.64 ps at 31/32 and -0.47 ps at
95/96 at tt. With the selects mended they gave ckb 1.22, 1.03 and 1.13 ps and ck 1.31, 1.13 and 1.36
ps at 31/32, 63/64 and 95/96 at tt, and ck 0.14 to 0.28 ps at 31/32 and -0.02 ps at 63/64 at ff,
whether the `dly` pins came from inverters or from 2 kohm and whatever `rx_pad` held. With the
committed line they gave ck 0.64 and 0.31 ps and ckb 0.89 and 0.72 ps at 31/32 and 63/64 at ff. The
same reads on the bench's own surroundings (line, receiver and divider) agreed with these within
0.15 ps at ff, so the line-input reading hardly depends on the slicers.
