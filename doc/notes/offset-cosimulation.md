# Offset bench: the search between Icarus and the transistor slicers

The offset bench runs `offset_calibration` in Icarus inside ngspice (d_cosim) on the four transistor slicers of each seed, and bisects each slicer's threshold on data before and after, again from Icarus, through an input code per slicer. Four things went wrong on the way, each cheap to repeat:

- The bridges' unknown state. With `in_low` below `in_high`, every edge of a read strobe passed through an unknown state, and Icarus counted 0 to x and x to 1 as two rising edges. The period counter then stepped by two and never completed a word. The bridges now take equal thresholds at half the supply.
- The output delay. d_cosim delays its outputs by 1 ns unless told otherwise, so the input code of the bisection arrived four periods late and the bisection read decisions of older codes (it ended at code 7 for all four slicers). The model now sets `delay=1e-12`.
- Two output vectors. One d_cosim with a 26-bit and a 32-bit output vector drove neither correctly. The search and the bisection are now two modules with one output vector each, in separate runs.
- Unpacked arrays. An output assigned continuously from an unpacked array of codes did not reach ngspice when an element changed; the outputs are registers now.

Each word carries one decision of each slicer in all eight of its places, one word a clock period, and the search runs with one settle and one count word, so a trim step costs two clock periods (three before the step state had its own edge, below). A transistor slicer without noise decides the same way every period, so more decisions a word would add time and no information. Four settle words instead of one changed one of twelve trimmed slicers (seed 10 uck, -7.5 mV to -0.5 mV) and cost 60% more time.

Bisecting each bit on the second period at its level instead of the first moved no threshold of 16 trimmed slicers by more than 1 mV. A 1.2 pF input network in place of the pad's 200 fF moved none of 12 by more than 1 mV, and neither did removing the mismatch of the data, short and reference switches.

## Cost

The cost is set by clock periods of four transistor slicers, about 106 time steps a period at the 4 ps limit, and about 60 of them around the corners of the clock and read pulses. Before the changes below, the bench took 15.5 CPU minutes for its slicers and 17.6 with the ZQ part in the sign-off run of 2026-12-20. A 12-period bisection deck took 11.3 CPU s, its operating point 1.1 s.

We kept three changes, each of which leaves the decisions that the bench counts where they were:

- The ladder's two DACs are static at the bench's codes, so each now stands in as its Thevenin equivalent, measured on its transistors at the corner in a deck of its own. The 28 DAC transistors, some with m up to 42, took 29% of a bisection deck (11.3 CPU s against 8.0 s, same codes).
- The search's step state reads no word, so the bench gives it a clock edge of its own at the ck read strobe of the same period, and the other states take their word at a delayed copy of ck 20 ps after the clock. A trim step costs two periods instead of three. The trim changes at the ck read strobe as before, the settle word holds the same decisions and the count word the decisions of the next period as before, only the code is held one period less. The mean search fell from 7.5 ns to 5.3 ns a seed.
- The bisection decks stop 40 ps after their result is written, 11.2 periods instead of 12.

With these the bench took 614 CPU s for its slicers and 735 s in all (`signoff sim ... offset --corner tt`, 2026-12-20, schematic, on a machine loaded to 7 or 8 of its 8 cores). All 64 trims are those of the sign-off run, every offset is within 0.01 mV of it (the mean reference now spans the bisection decks' shorter end), and the figures are residual_mv 8.59, untrimmed_sigma_mv 17.5 and zq_mismatch_pct 0.0014. A second run after the lower slicer's clock inverter and output buffers grew took 652 s and 782 s. That change moved five lower-slicer trims by one to four codes and left the figures at 8.59 mV and 17.5 mV. The bench prints slicer_cpu_s and cpu_s, the latter over every simulator and Icarus run of the bench.

The bench stays above the 8 CPU minutes it may take. These were tried and not kept, all in scratch runs of the bench's code at tt on 2026-12-20, schematic:

| Variant | Cost | Result |
|---|---|---|
| Output stages left out of the copies, decisions read at the latch nodes | a further 26% of a bisection deck | seeds 5 and 8: three of eight trims one code away |
| Output stages left out of the bisection decks only | slicers 434 CPU s for 16 seeds | every trim in place, but 18 of 64 untrimmed and 29 of 64 trimmed offsets 1 to 3 mV away, residual 8.47 mV |
| Read strobes as delayed copies of ck and ckb instead of pulse sources | 23% fewer time steps | one bisection code 1 mV away, seed 5 uck one trim code away |
| Both, with a step edge 20 ps after ckb | slicers 415 CPU s for 16 seeds | 13 of 64 trims one code away, residual 15.5 mV (seed 8 uck at -4) |
| Clocks as the tanh of a sine, no corners | 11% fewer time steps | codes up to 2 mV away |
| One deck a seed that bisects, searches and bisects again | | the cosimulation hung in its first time step, ngspice waiting on Icarus; cause not found |
| Time step of 8 ps | | collapsed in the first clock edge |
| reltol 5e-3, trapezoidal integration | no fewer time steps | |
| Operating point without the direct Newton attempt (`noopiter`) | 0.58 CPU s against 0.85 s on one deck, about 2% of the bench | the same operating point on that deck; not yet taken |

A read strobe or a latch load that moves by a picosecond or a femtofarad changes the decision of a slicer whose input lies a fraction of a millivolt from its threshold, and the search ends a code away when that happens at the code where it turns. The trim steps of up to 10 mV at the carries (the note Slicers: the trim found with cal set missed the data offset) turn one such code into a residual that moves by several millivolts, so we kept only changes that leave every trim in place.

## Unit lines and the Thevenin check

The search now drives 22 unit lines a slicer. The cosimulation passes only the first 32 bits of a
port (the VPI value it takes is one 32-bit word), so the search's module has one output port for
`done` and `cal` and one for each slicer's lines, each at most 32 bits.

The Thevenin ladder is checked in every run against the transistor ladder at the bench's codes, both
open and with 10 uA drawn from or fed into each output. The bench prints the largest difference as
`ladder_check_mv` and stops when it is over 0.1 mV or the check deck prints no output. It read
0.0004 mV (`signoff sim ... offset --corner tt`, 2026-12-21, schematic).

## Cost with the thermometer trim

The slicers hold 121 (upper) and 127 (lower) transistors against 58 and 64 with the binary trim,
so every deck of the bench costs about twice as much. The bench took 1183 CPU s for its slicers and
1301 CPU s in all (`signoff sim ... offset --corner tt`, 2026-12-21, schematic, with other runs on
the machine). A search took 17.3 clock periods a seed on average and 25 at most, and each bisection
deck 11.1 periods, so the two bisections are now the larger part of the bench. The bench stays above
the 10 CPU minutes it may take.

## The product's words on one seed

The offset bench runs its searches with words of one clock period, one settle and one count word a
step. `make offset-product-words` runs seed 8 with the product's 8 settle and 16 count words on
the transistor slicers, with the same bisections before and after and no ZQ part. The run of
2026-12-21 (tt, schematic, `build/offset_product_words`) took 362 CPU s and ended its search after
147 clock periods:

| Slicer | Untrimmed | Product's words | One-period words |
|---|---|---|---|
| uck | +5.54 mV | -0.3, -0.49 mV | -1.1, -2.49 mV |
| lck | -13.53 mV | +1.3, +3.47 mV | +1.3, +3.47 mV |
| ucb | +22.54 mV | -1.3, -0.49 mV | -1.3, -0.49 mV |
| lcb | -17.53 mV | +1.3, +0.47 mV | +1.3, +0.47 mV |

Trims are sign, coarse count and fine count, each followed by the offset on data after trim. The
one-period column is seed 8 of the bench's own run of the same day. Three slicers ended on the same
code. On uck the product's words saw the change at one coarse unit and the one-period words only at
two, so the two searches stepped their fine units from different coarse codes. Each ended within a
fine unit of its crossing (-0.49 and -2.49 mV).

## Cost, third round

We first split the bench's CPU time by group (the bench now prints `ladder_cpu_s`, `search_cpu_s`,
`untrimmed_cpu_s`, `trimmed_cpu_s` and `zq_cpu_s`). At 4 ps a clock period of four slicers takes
about 245 Newton iterations, and 64% of its time steps sit at the 4 ps limit. Each deck's operating
point took another 640 iterations, 15 to 20% of a bisection deck. These changes were kept:

| Change | What it moved |
|---|---|
| Bisections of 6 decisions in 4 mV steps before trim and in 1 mV steps after, instead of 8 in 1 mV | 3 and 2 clock periods less a deck |
| One rest period before the search and the bisections instead of two | 1 period less a deck |
| The codes written at the ckb strobe of the last decision instead of a period later | 1 period less a bisection deck |
| Read strobes as delayed copies of the clock sources instead of pulse sources | 24% fewer time steps, 21% fewer iterations (seed 8, 9.2 periods: 983 to 751 steps) |
| Operating point straight into gmin stepping (`noopiter`) | 640 to 540 iterations |

The 4 mV steps before trim add about 1.2 mV rms to a spread of 16.8 mV. A bisection that ends at
the end of its range still fails the bench. The ckb read strobe starts high, and Icarus takes its
first value as a rising edge, so the search and the bisection ignore the ckb strobe until the first
ck strobe. In an earlier cut of the stepped bisection each slicer's code was a
continuous assignment, which the strobe's own block read before it changed, so a ck slicer's new
level reached its input only at the ckb strobe, 30 ps before its next decision. The codes are now
worked out in the strobe's block.

Seeds 5, 6, 8 and 12, bisected before trim with the delayed strobes, read within 1.5 mV of the
offsets in 1 mV steps of the bench's run of the same day on the slicers before their present sizes,
which the 4 mV steps allow.

Not kept, in scratch decks of the bench's code at tt (2026-12-21, schematic):

| Variant | Result |
|---|---|
| 5 ps time step | 4% fewer iterations, five of 16 thresholds 1 mV away in 1 mV steps |
| 6 ps time step | 17% fewer iterations with delayed strobes, but the step collapsed on seed 5 in a 1 mV bisection, and with pulse strobes on seed 8 |
| Operating point in ten spice3 gmin steps (`gminsteps=10`) | 350 iterations, but it failed on seed 2 before trim in the whole bench |

With these the bench took 1032 CPU s against 1301 s before, and read 4.93 mV, 64 slicers trimmed,
16.76 mV of spread and 0.53% (`signoff sim ... offset --corner tt`, 2026-12-21, schematic, with
another bench's three runs on the machine, run folder build/offset_runs/r3a):

| Group | CPU s |
|---|---|
| ladder DACs and check | 5.8 |
| searches | 470.5 |
| bisections before trim | 195.3 |
| bisections after trim | 226.8 |
| ZQ loop | 133.9 |
| all | 1032.4 |

With the slicers of the fourth round (the note Slicers: trim range below 90 mV) the searches are
shorter, and the bench took 868.8 CPU s: 4.7 for the ladder, 378.5 for the searches, 194.4 and 158.7
for the bisections before and after trim and 132.5 for the ZQ loop (same command and day, run folder
build/offset_runs/r3b).

It stays above the 10 CPU minutes it may take. A search took 16.0 clock periods a seed on average,
and each seed needs about 31 periods, so the slicers alone cost about 55 s a seed at the present
cost of a period. The next cuts would be one bisection deck a seed for both
bisections (about 65 CPU s of operating points and rest periods), fewer ZQ rounds (the loop reads
each crossing to 0.06 mV in 12 rounds), or a cheaper search, none of which has been tried.
