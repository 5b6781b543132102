# Slicers: the trim found with cal set missed the data offset

The offset bench trims each slicer with `cal` set and then measures its threshold on data. In the first runs with both trim signs compressing, the trimmed offsets on data leaned to one side and a few slicers stopped several codes late:

| Variant, seeds 1 to 4 | Worst after trim | Mean after trim | Mean before trim |
|---|---|---|---|
| Pairs 12 and 16 fins, 2-fin switches | 7.5 mV | +3.2 mV | -8.2 mV |
| Upper pair 16 fins | 9.5 mV | +3.2 mV | -8.1 mV |
| Off copy of the short switch on the reference gate | 12.5 mV | -0.2 mV | -0.2 mV |
| 8-fin data, short and reference switches | 14.5 mV | +1.1 mV | -0.4 mV |
| 8-fin unit gate switches | 12.5 mV | -0.1 mV | -0.6 mV |
| Upper pair back to 12 fins | 4.6 mV | +0.2 mV | -0.6 mV |

The lower slicers read -16 mV on average before trim on data in the first row, and the first-decision slicer bench read +0.8 mV. The data gate carried two switches (data and short) and the reference gate one, so the kick met different loads on the two gates. An off copy of the short switch on the reference gate removed that mean.

With `cal` set both gates hang on the reference through their own switches, and on data the data gate hangs on the pad. The kick through a 2-fin switch alone gave 36 mV (slicer_upper-data-switch-kickback), so the mismatch of the switches themselves sets a difference between the offset that the search sees and the one on data. The switches now have 8 fins, which reduces both the kick and its spread.

With the upper pair at 16 fins two slicers (seed 1 uck, seed 3 ucb) still stopped three to four codes late, 12.5 mV and -10.4 mV after trim, although the lower slicers trimmed to within 3.7 mV. The 12-fin pair trimmed the same slicers to 4.5 mV and -3.4 mV. We have not found which node keeps the memory at 16 fins, so the pair stays at 12.

A search that keeps the first code past the change has a residual of up to one step in the direction of the trim even on an ideal slicer, because the decisions of a transistor slicer without noise give no count nearer half on either side.

Figures from the offset bench's code run on seeds 1 to 4 only (16 slicers), tt, 2026-12-20, schematic, with each slicer's threshold bisected on data before and after the search.

## Sixteen seeds (attempt 1)

The whole bench (`signoff sim ... offset --corner tt`, 2026-12-20, schematic) reads 8.59 mV at worst after trim against the 8 mV row, with 17.5 mV of untrimmed spread and 40.5 mV at worst before trim over 64 slicers. Seed 8 lck went from +19.5 mV to -8.6 mV at code -8, and seed 15 ucb from -10.5 mV to +8.5 mV at code 6. With the data, short and reference switches free of mismatch, and with the pad held at the lower reference during the search instead of mid supply, the same slicers stopped at the same codes.

## Attempt 2: the step at the crossing

We held each trim code for three clock periods on seeds 8 and 15, once with `cal` set and once with `cal` clear and the data input tied to the slicer's own reference, and bisected the data threshold at the codes next to those found. These were scratch decks built from the offset bench's code, at tt on 2026-12-20, schematic.

The search does not stop late. With `cal` set every slicer changed its decision between the same two codes going up and going down, and was settled one period after each code change. Six of the eight slicers ended on the first code past that change. The two lcb slicers ended one code away from it. Our decks held `cal` on the supply rather than behind the bench's 1 kohm, and we have not checked whether that accounts for the code. Eight settle words instead of one gave the same codes on all eight slicers, so the bench's one-decision words do not change the result.

The trim steps are uneven, and the residual is the offset at the first code past the crossing:

| Slicer | Offset on data at the codes around the crossing |
|---|---|
| seed 8 lck | -8.59 mV at -8, +1.35 mV at -7, +4.35 mV at -6 |
| seed 15 uck | -10.54 mV at -5, -7.53 mV at -4, +1.46 mV at -3 |
| seed 15 ucb | +1.46 mV at 4, +2.46 mV at 5, +8.47 mV at 6 |
| seed 15 lcb | -3.65 mV at 5, -1.65 mV at 6, +3.35 mV at 7 |

The largest steps fall where a bit carries (8 units against 7, 4 against 3) and reach 9 to 10 mV, against a first step of 1.5 to 2.9 mV in the slicer bench. The earlier estimate for seed 8 lck assumed even steps, but code -7 already leaves +1.35 mV. Each binary group of units is one device line with `m` from 2 to 16, so it takes a single threshold draw and its current is off by a random share of its whole weight. With the draws of the units of seed 8 set to zero, the step of lck from -8 to -7 fell from 9.9 mV to 3.0 mV. With the draws of the drain switches set to zero it stayed at 9.0 mV. The step of seed 8 uck from -4 to -3 is still 5 mV with neither units nor switches mismatched, so part of the unevenness is not mismatch.

The input switches also move the offset on data away from the offset with `cal` set. On seed 15, ucb changed its decision between codes 5 and 6 with `cal` set and between 3 and 4 on data, and lcb between 5 and 6 against 6 and 7. With the draws of every switch set to zero, or with the data, short, reference and dummy switches at 24 fins, the two agreed on all four slicers. Zeroing the draws of those four switches alone moved the crossing of ucb on data to the one with `cal` set, by the offsets in the table a shift of roughly 2.5 mV or more. The check of attempt 1 compared only the codes found with `cal` set, which these switches do not move.

## Attempt 3: input switches at 24 fins

With the data, short, reference and dummy switches of both slicers at 24 fins, the whole bench read 13.53 mV at worst, with 17.9 mV of untrimmed spread (`signoff sim ... offset --corner tt`, 2026-12-20, schematic). The worst slicers were again those whose crossing fell on a large step: seed 8 uck ended at -4 instead of -3 (-13.53 mV), seed 6 lck at 8 instead of 7 (+10.47 mV), and seed 9 uck at 16 (+7.58 mV). A small move of the offset with `cal` set decides on which side of a large step the search ends, so the better agreement did not help the worst slicer. The switches went back to 8 fins.

## Attempt 4: one draw a unit

To see how much of the unevenness comes from the single draw of each group, we ran the bench's slicer loop (scratch run of its code, tt, 2026-12-20, schematic) with every unit written as its own device line, so that a group of 16 units takes 16 draws. This changes the draws of every seed. It read 10.43 mV at worst (seed 4 ucb, -10.43 mV at code -8), with 56 of 64 slicers within 5 mV against 58 of 64 in attempt 1, 20.8 mV of untrimmed spread, and 32.3 CPU minutes for the slicers. Separate draws do not remove the large steps, so this was not kept.

Without any mismatch at all, the offset bench's decks give the upper slicer 9.5 mV at code 3, 14.5 mV at 4, 22.5 mV at 7 and 27.5 mV at 8, and the same to within 1 mV on the negative sign, so its carries step 5 to 6 mV against about 2.7 mV a code between them. The lower slicer steps 2 to 3 mV from 3 to 4 and 1 to 2 mV from 7 to 8. The larger groups of the upper slicer give more than their binary share even at nominal, and mismatch adds to that. These figures use the offset bench's clock and inputs, and the slicer bench's first step of 1.7 mV covers only the first code.

Part of this is the wire load on each unit's drain node, which is the same for every group, so the small groups charge it through their 1-fin switches for a larger share of the decision. Without those loads the upper slicer read 12.5, 16.5, 26.5 and 29.5 mV at codes 3, 4, 7 and 8 (carries of 4 and 3 mV against 3.7 mV a code on average), and with 3-fin drain switches 12.5, 17.5, 26.5 and 30.5 mV (5 and 4 mV against 3.8 mV). Same decks, nominal, tt, 2026-12-20, schematic.

## Attempt 5: 3-fin drain switches

The bench's slicer loop with 3-fin drain switches in both slicers (scratch run of its code, tt, 2026-12-20, schematic) read 9.64 mV at worst, with 57 of 64 slicers within 5 mV, 17.6 mV of untrimmed spread and 15.6 CPU minutes for the slicers. The worst slicer was again seed 8 lck at code -8 (-9.64 mV), whose large step comes from the draws of its units. Four more ended between 4.5 and 5.6 mV at code 1 with an offset within 1.6 mV at code 0, so the first step from code 0 is also larger in this bench than the slicer bench's 1.7 mV. This was not kept, and the slicer and receive benches were not run with it.

## Open

The row stays unmet at 8.59 mV, the figure of attempt 1. The bench's cheaper decks (the offset bench's note, section Cost) kept every trim and read 8.59 mV, and after the lower slicer's clock inverter and output buffers grew the bench read 8.59 mV again, still at seed 8 lck (-8.59 mV at code -8), with 17.5 mV of untrimmed spread (`signoff sim ... offset --corner tt`, 2026-12-20, schematic, both). A residual well inside 8 mV needs steps of about 4 mV at every code, including the first code and the carries. The binary weights of the upper slicer's groups must first be evened out at nominal in the offset bench's conditions, and the lower slicer's carries then checked against the draws of its units.

## Coarse and fine thermometer banks

The trim is now a sign and two banks of equal units, 13 coarse and 8 fine, each unit with its own
drain switch and drain node on both sides, as before. The logic decodes the code into unit lines,
and the search steps the coarse units until the majority changes, goes back one coarse unit and
steps the fine units. The search therefore ends on a fine unit, and no step has a carry. The sizes
and the slicer bench's figures are in the note Slicers: trim range below 90 mV, section Third round.

### Attempt 1 on the new trim: units on a tail of their own

The first banks took their current from a clocked tail of their own (13 fins upper, 22 lower, coarse
units of 4 and 5 fins), sized by the slicer bench's first decision from rest, which read fine units
of 1.6 to 2.9 mV. The offset bench read 19.68 mV at worst, with every slicer of 64 trimmed and 18.6 mV
of untrimmed spread (`signoff sim ... offset --corner tt`, 2026-12-21, schematic, run folder
build/offset_runs/a1). Most slicers ended on one fine unit and moved 12 to 20 mV with it.

A measurement deck of the bench on seed 3 with every draw set to zero read 0 mV at code 0 and 18 mV
with one fine unit. In clocked operation the tail node of the units starts each decision near ground,
because one unit recharges it little between decisions, so a single unit works at full gate drive
against a pair whose common source rises. From rest the node starts charged and the same unit reads
2.4 mV. The slicer bench now reads every trim code on the second decision with the input held, which
agrees with the sixth decision within 0.4 mV on the units below (scratch decks at tt, 2026-12-21).

### Attempt 2: units on the pair's tail

The units went back onto the pair's tail, where they work at the pair's own gate drive, with coarse
units of 3 fins (upper) and 4 fins (lower) and 1-fin fine units, all sized on clocked thresholds.

| Figure | Attempt 1 | Attempt 2 |
|---|---|---|
| residual_mv | 19.68 | 4.78 |
| slicers_trimmed | 64 | 64 |
| untrimmed_sigma_mv | 18.56 | 16.82 |
| untrimmed_worst_mv | 45.5 | 51.5 |
| largest_coarse | 2 | 6 |
| zq_mismatch_pct | 0.53 | 0.53 |
| cpu_s | 1271 | 1301 |

The worst slicers after trim were seed 12 lck (-4.78 mV at -1.1), seed 6 uck (-4.51 mV at -0.1) and
seed 15 uck (-4.51 mV at -1.1). Every row of the bench is met (`signoff sim ... offset --corner tt`,
2026-12-21, schematic, run folder build/offset_runs/a2).

### The trim weight fault

The planted fault (tests/faults/slicer_trim_weight.patch) draws the upper slicer's first fine unit as
a coarse unit, 3 fins with a 3-fin switch on both sides. With it 30 of the 32 upper slicers ended
on their first fine unit, and the offset bench read 16.49 mV at worst (seed 6 uck, -16.49 mV at -0.1), so the row
`slicer_offset` fails (`signoff sim ... offset --corner tt` on a scratch copy of the tree with the
patch applied, 2026-12-21, schematic). The other figures were as without the fault, and the bench
took 1306 CPU s.

### Attempt 3: the slicers of the fourth round

With the stronger tails and larger coarse units of the note Slicers: trim range below 90 mV,
section Fourth round, and the offset bench's cheaper decks (the offset bench's note, section Cost,
third round):

| Figure | Attempt 2 (same bench) | Attempt 3 |
|---|---|---|
| residual_mv | 4.93 | 5.59 |
| slicers_trimmed | 64 | 64 |
| untrimmed_sigma_mv | 16.76 | 16.76 |
| largest_coarse | 6 | 4 |
| zq_mismatch_pct | 0.53 | 0.53 |
| cpu_s | 1032 | 869 |

The worst slicer after trim was seed 1 uck (+5.59 mV at +1.4), then seed 9 ucb (-5.32 mV at -0.2),
and every row of the bench is met (`signoff sim ... offset --corner tt`, 2026-12-21, schematic, run
folders build/offset_runs/r3a and r3b). With the trim weight fault on a scratch copy of the tree the
bench read 16.43 mV (seed 11 ucb at +0.1), with 28 of the 32 upper slicers on their first fine unit,
so `slicer_offset` fails as it must.
