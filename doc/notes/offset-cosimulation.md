# Offset bench: the search between Icarus and the transistor slicers

The offset bench runs `offset_calibration` in Icarus inside ngspice (d_cosim) on the four transistor slicers of each seed, and bisects each slicer's threshold on data before and after, again from Icarus, through an input code per slicer. Four things went wrong on the way, each cheap to repeat:

- The bridges' unknown state. With `in_low` below `in_high`, every edge of a read strobe passed through an unknown state, and Icarus counted 0 to x and x to 1 as two rising edges. The period counter then stepped by two and never completed a word. The bridges now take equal thresholds at half the supply.
- The output delay. d_cosim delays its outputs by 1 ns unless told otherwise, so the input code of the bisection arrived four periods late and the bisection read decisions of older codes (it ended at code 7 for all four slicers). The model now sets `delay=1e-12`.
- Two output vectors. One d_cosim with a 26-bit and a 32-bit output vector drove neither correctly. The search and the bisection are now two modules with one output vector each, in separate runs.
- Unpacked arrays. An output assigned continuously from an unpacked array of codes did not reach ngspice when an element changed; the outputs are registers now.

Each word carries one decision of each slicer in all eight of its places, one word a clock period, and the search runs with one settle and one count word, so a trim step costs three clock periods. A transistor slicer without noise decides the same way every period, so more decisions a word would add time and no information. Four settle words instead of one changed one of twelve trimmed slicers (seed 10 uck, -7.5 mV to -0.5 mV) and cost 60% more time.

Bisecting each bit on the second period at its level instead of the first moved no threshold of 16 trimmed slicers by more than 1 mV. A 1.2 pF input network in place of the pad's 200 fF moved none of 12 by more than 1 mV, and neither did removing the mismatch of the data, short and reference switches.

The bench took 15.7 CPU minutes for its slicers at tt (8.4 minutes on four processes with the ZQ part), about twice the 8 minutes planned.

## Cost

The cost is set by clock periods of four transistor slicers. The first run spent about 490 periods in its 16 searches and 384 in its 32 bisections of 12 periods. A bisection run costs 16 to 18 CPU seconds (4 s when stopped after 2 periods), and a search with eight settle words 1.2 to 1.3 s a period. Our decks of the same four slicers without the cosimulation took 0.8 to 1.3 s a period, so the bridges and Icarus are not the main cost. The time step stays at its 4 ps limit: at 6 ps and 8 ps the step collapsed at tt, also with the transient tolerance that ngspice lowers for XSPICE devices set back to 7 (`set xtrtol=7`), which at 4 ps did not change the CPU time of a bisection (16.1 s both ways). With 24-fin input switches on a loaded machine the bench took 19.8 CPU minutes for its slicers (7.7 minutes on four processes with the ZQ part).

Reaching 8 minutes therefore needs fewer periods. A binary search of the trim would take about 18 periods where the linear search takes about 30, which by our estimate saves 3.8 minutes. One deck a seed that bisects, searches and bisects again would save two operating points and six rest and spare periods a seed, about 2.4 minutes. Together that is still about 9.5 minutes.

Figures from scratch runs of the bench's code at tt, 2026-12-20, schematic, and from `signoff sim ... offset --corner tt` on the same day.
