# Slicers: trim range below 90 mV

The design target is a trim of at least +-90 mV with steps of 4 mV or less at every corner. With both trim signs compressing (slicer_upper-trim-sign) the step and the range trade against each other through the pair's width, and no width met both.

| Pair fins (upper, lower) | Unit gate switches | Upper step, range at tt | Lower step, range at tt | Lower step at ss |
|---|---|---|---|---|
| 8, 8 | 2 fins | 4.6 mV, +115 / -87 mV | 6.2 mV, +90 / -126 mV | 8.1 mV |
| 12, 16 | 2 fins | 3.4 mV, +93 / -75 mV | 3.7 mV, +64 / -81 mV | 4.8 mV |
| 12, 16 | 8 fins | 1.7 mV, +70 / -60 mV | 2.8 mV, +57 / -69 mV | 3.7 mV |

The last row is the design. The 8-fin gates were needed for the offset after trim (slicer_upper-calibration-against-data), and they also shrank the range, for a reason we have not separated yet. The steps meet 4 mV at every corner and the range does not. The offset bench prints the largest trim code that its 64 slicers used, which shows how much of the range the mismatch run needs.

Figures from the slicer bench (`signoff sim ... slicer`), 2026-12-20, schematic.

## Second round

The range at ff has to grow by 1.31 (upper, positive) to 1.64 (lower, positive) while the first step at ss may grow by only 1.06 on the lower slicer (3.78 mV now) and by 2.2 on the upper. Three more sizes, each in the slicer bench at ss, where the first steps are largest (scratch runs of the bench's deck, 2026-12-20, schematic):

| Variant | Upper step, range at ss | Lower step, range at ss |
|---|---|---|
| Present slicers | 1.46 mV, +76.0 / -65.7 mV | 3.78 mV, +72.1 / -85.3 mV |
| Units and their drain switches at 2 fins | 4.03 mV, +100.8 / -82.0 mV | 5.86 mV, +94.7 / -119.1 mV |
| Pairs of 8 fins (upper) and 12 fins (lower) | 2.69 mV, +107.7 / -85.2 mV | 5.00 mV, +87.5 / -108.0 mV |
| Upper pair of 6 fins | 4.27 mV, +139.2 / -100.8 mV | unchanged |

Every variant that reached 90 mV on either sign of the lower slicer at ss put its first step above 4 mV there (4.9 to 5.9 mV here, 4.15 mV with the 20-fin tail of the note Lower slicer resolve time), and the range at tt and ff is smaller than at ss. The lower slicer's positive range is about 20 first steps at tt for its 31 codes, so its trim compresses, and every width above moved the first step and the range together. We have not separated where the compression comes from. The range needs a trim that compresses less, for example steps weighted against the compression or a second, coarse trim, and the carries must then be checked in the offset bench, whose residual rests on the size of the step at the crossing. For the upper slicer a pair of 8 fins is the nearest size, and it was not kept alone, because its negative range at ss (-85.2 mV) is still short and smaller at tt and ff. None of these is in the slicers.

The lower slicer's clock inverter and output buffers grew for its resolve time (the note Lower slicer resolve time, section Clock inverter and output buffers), which moved its figures a little: +57.0 / -69.8 mV with 2.93 mV first steps at tt, +72.6 / -86.9 mV with +3.78 / -3.91 mV at ss, and +54.8 / -68.7 mV at ff (`signoff sim ... slicer`, 2026-12-20, schematic).

## Third round: coarse and fine banks

The binary trim gave way to a sign and two thermometer banks of equal units, 13 coarse and 8 fine,
each unit with its own drain switch and drain node on both sides. The register holds the sign and,
below it, nine times the coarse count plus the fine count, so 13 and 8 are the most that fit seven
bits with a fine bank larger than seven.

We first sized the banks on the first decision from rest, as the slicer bench then read them. The
units drew from clocked tails of their own, so that the pair's tail no longer compressed them.
Scratch threshold searches of one decision at tt, 2026-12-21, schematic, many slicers a deck:

| Units (coarse fins, switch fins, tail fins) | Fine unit | Coarse unit | Range |
|---|---|---|---|
| 8 coarse, 6 fine, pair's tail, upper (4, 4) | 1.6 mV | 12.6 mV | +71.8 / -60.9 mV |
| 8 coarse, 6 fine, own tail, upper (4, 4, 6) | 1.8 mV | 9.1 mV | +67.6 / -60.0 mV |
| 8 coarse, 6 fine, own tail, upper (4, 4, 16) | 4.3 mV | 22.6 mV | +169.0 / -95.2 mV |
| 12 coarse, 7 fine, own tail, upper (5, 4, 12) | 2.5 mV | 15.1 mV | +142.8 / -94.3 mV |
| 13 coarse, 8 fine, own tail, upper (4, 4, 12) | 2.8 mV | 14.0 mV | +144.2 / -93.9 mV |
| 12 coarse, 7 fine, own tail, lower (4, 4, 18) | 1.8 mV | 7.8 mV | +88.8 / -131.7 mV |
| 12 coarse, 7 fine, own tail, lower (5, 4, 22) | 1.9 mV | 8.9 mV | +94.5 / -148.3 mV |

On its own tail the compressive sign of each slicer (negative on the upper, positive on the lower)
gained range only with a stronger tail, and the fine unit grew with it. The fine bank on a tail of
its own (2 to 4 fins) either swamped the coarse step or left the fine bank short of it. With 13
coarse units of 4 fins (upper, 2-fin switches, 13-fin tail) and of 5 fins (lower, 22-fin tail) the
slicer bench read fine units of 1.2 to 2.9 mV at zero code at every corner and ranges of +129.4 / -90.2 mV (upper) and +96.2 /
-152.3 mV (lower) at tt, but the offset bench read 19.68 mV (attempt 1 of the note Slicers: the trim
found with cal set missed the data offset). Clocked, a unit on its own tail starts every decision at
full gate drive, and one fine unit moved the threshold by 18 mV. The first decision from rest had
read it at 2.4 mV.

The units are back on the pair's tail, and the slicer bench reads every trim code on the second
decision with its input held. The upper slicer has coarse units of 3 fins with 3-fin switches, the
lower one of 4 fins with 4-fin switches, and both have 1-fin fine units with 1-fin switches. Two
fine units stacked in series read 0.6 mV clocked (upper at tt), too little for the fine bank to span
a coarse step.

| Figure | tt | ss | ff |
|---|---|---|---|
| upper_fine_step_max_mv | 2.73 | 2.93 | 2.73 |
| upper_fine_cover | 1.77 | 1.68 | 1.90 |
| upper_coarse_step_pos_mv | 10.16 | 11.33 | 9.77 |
| upper_trim_range_pos_mv | 80.5 | 88.1 | 79.7 |
| upper_trim_range_neg_mv | -72.3 | -81.3 | -69.1 |
| lower_fine_step_max_mv | 2.93 | 3.71 | 2.73 |
| lower_fine_cover | 1.91 | 1.85 | 1.92 |
| lower_coarse_step_pos_mv | 10.94 | 14.26 | 10.16 |
| lower_trim_range_pos_mv | 83.6 | 106.4 | 79.1 |
| lower_trim_range_neg_mv | -101.6 | -120.1 | -99.8 |

Slicer bench (`signoff sim ... slicer --corner C`, 2026-12-21, schematic). The fine unit is largest
at zero code on every sign, and the fine step past nine coarse units is at most 1.6 mV. The fine bank
spans every coarse step with more than a third to spare, and the offset bench's row is met (4.78 mV,
attempt 2 of the same note).

Two design targets stay open. The range is short of 90 mV on both signs of the upper slicer at every
corner and on the lower slicer's positive sign at tt and ff (69.1 to 88.1 mV), and the lower slicer's
fine unit is 3.71 mV at ss against 3.3 mV. On the pair's tail the range and the fine unit still move
together with the unit size, as in the rounds above. The offsets of the 64 slicers of the offset
bench reach 51.5 mV, and the largest coarse count that its searches used was 6 of 13.

## Fourth round: a stronger tail under both pairs

On the pair's tail the range and the fine unit had moved together with every unit size. Scratch
threshold searches of the slicer bench's clocked reading (2026-12-21, schematic, one slicer a
deck, fine units at ss and ranges at ff) showed which sizes move them apart:

- A stronger tail holds the pair's common source where it is when units join it, so the compressive
  sign gains range. The upper slicer's negative range at ff grew from -69.1 mV (10-fin tail) to
  -89.4 mV (30 fins), with its fine unit at ss from 2.9 to 3.4 mV.
- A wider pair shrinks the fine unit and the range alike (upper, 40-fin tail: 13 fins gave 3.30 mV
  and -95.0 mV, 14 fins 2.93 mV and -91.2 mV).
- Sign and select transmission gates of 16 fins instead of 8 hold the unit gates through each
  decision's kick (upper, 30-fin tail: -89.4 to -90.2 mV, fine unit 3.42 to 3.17 mV). Larger unit
  gate capacitors move both up (10 to 20 fF: -90.2 to -95.9 mV, 3.17 to 3.54 mV).
- A coarse switch a fin larger than its unit (upper, 4 fins on 3) adds range (-91.2 to -92.8 mV)
  with the fine bank still 1.59 coarse steps at ss. Coarse units of 4 fins instead cut the fine
  bank to 1.29 steps.
- On the lower slicer, fine switches of 2 fins keep the fine bank 1.42 coarse steps wide with
  6-fin coarse units, where 1-fin switches left 1.33.

The slicers now have these sizes:

| Device | Upper | Lower |
|---|---|---|
| Tail | 40 fins (10 before) | 36 fins (16) |
| Input pair | 14 fins (12) | 20 fins (16) |
| Coarse unit, its switch | 3, 4 fins (3, 3) | 6, 6 fins (4, 4) |
| Fine unit, its switch | 1, 1 fin | 1, 2 fins (1, 1) |
| Sign and select gates | 16 fins (8) | 16 fins (8) |
| Unit gate capacitors | 16 fF (10) | 10 fF |
| Tail clock inverter | | 8 fins (6) |

| Figure | tt | ss | ff |
|---|---|---|---|
| upper_fine_step_max_mv | 3.13 | 2.93 | 3.32 |
| upper_fine_cover | 1.67 | 1.58 | 1.81 |
| upper_coarse_step_pos_mv | 13.48 | 13.87 | 13.48 |
| upper_trim_range_pos_mv | 125.2 | 121.3 | 127.0 |
| upper_trim_range_neg_mv | -91.4 | -98.6 | -92.8 |
| lower_fine_step_max_mv | 2.73 | 3.32 | 2.54 |
| lower_fine_cover | 1.44 | 1.42 | 1.43 |
| lower_coarse_step_pos_mv | 13.28 | 16.80 | 12.70 |
| lower_trim_range_pos_mv | 94.9 | 117.2 | 92.8 |
| lower_trim_range_neg_mv | -122.7 | -133.8 | -126.6 |
| upper_resolve_ps | 26.8 | 39.6 | 18.9 |
| lower_resolve_ps | 44.2 | 61.5 | 32.8 |

Slicer bench (`signoff sim ... slicer --corner C`, 2026-12-21, schematic). This is the third
attempt on the coarse and fine banks. The range is at least +-90 mV on both signs of both slicers
at every corner, and the fine bank spans every coarse step with more than a third to spare. The
largest fine unit misses 3.3 mV by 0.02 mV twice: the upper slicer's at ff and the lower slicer's at
ss read 3.32 mV, which is one step of the bench's bisection (0.2 mV) above the target. The range at
ff and the fine unit at ss or ff leave about 3% between them on each slicer, and every size that
shrank the fine unit by that much in the scratch searches took the range below 90 mV at ff.

With these slicers the receive bench at tt (no demux error, divider reset checked), the logic
bench, the model bench at tt (bring-up rows met) and the lane bench at tt (no symbol error, eye at
the slicer input 122.7 mV and 0.608 UI, lane deck 12.8 CPU minutes) pass (`signoff sim ... C
--corner tt`, 2026-12-21, schematic). The offset bench is in the note Slicers: the trim found with
cal set missed the data offset, attempt 3.
