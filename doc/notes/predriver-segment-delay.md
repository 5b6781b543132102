# Predriver delay across segments

Scaling the 8-slice chains by one half and one quarter for the 4-slice and 2-slice segments left
the first stages at one fin, with the wire load unchanged. At ss the 2-slice pull-down chain of half
A then took 63 ps against 43 ps for the 8-slice chain, and several other small chains were 8 to 18 ps
off.

The first and second stages of segments 0 and 1 were then sized one by one against the 8-slice
chain. At ss every chain is now within about 5 ps of its 8-slice counterpart, and half A against half B
within 4.5 ps per segment (2.5 ps for segment 2).

Figures from scratch transient runs of the predriver with its slice loads at ss, on the schematic, before the `driver` bench was final.

## With TX_400 and the tap segments

The `driver` bench now prints the skews at the slice gates with every main and tap segment switching (`signoff sim signoff/julswingslice.toml driver`, each corner, 2026-12-20, schematic). The spread of a half's four main segments is 4.80 ps at tt, 4.89 ps at ss and 4.68 ps at ff, against the 3 ps target. In the predriver's own scratch run at ss, half A pulling up puts TX_400 at 44.8 ps and TX_100 at 49.9 ps after the rail, and half B pulling down puts TX_100 at 49.9 ps against 46.2 to 46.8 ps for the others. TX_100's chains are the ones from the sizing above, and TX_400 was matched to TX_200 (Predriver: one-slice segments). The tap segments sit within 0.7 ps of the main segments' mean in both directions at every corner. The resizing since is described below.

## Trim of the early stages

We sized the early stages again in a scratch transient of the whole predriver with its slice loads, 1 kohm rail sources and every segment enabled (schematic, ss and tt, 2026-12-20). A candidate chain was first tried on its own with its slice load, and the sizes were then checked in the whole predriver. The spread below is that of a half's four main segments in the worse direction, and the halves column is half A less half B for the half pulling up and pulling down.

| Step | Change | Spread ss | Spread tt | Halves ss, up / down |
|---|---|---|---|---|
| Start | as in the section above | 5.1 ps | 4.9 ps | -4.3 / -0.1 ps |
| 1 | segment 2 gates widened, TX_400 half A given trims, TX_200 half A pull-up drive 3/3 fins | 2.6 ps | 2.2 ps | -3.1 / 1.7 ps |
| 2 | larger trims on segment 2 and on TX_400 half A | 1.5 ps | 2.0 ps | -3.0 / 2.0 ps |
| 3 | final NMOS of half A and final PMOS of half B about a tenth narrower | 1.4 ps | 2.2 ps | -1.3 / 0.2 ps |
| 4 | as 3, but half A keeps its final stages except in TX_400's pull-up and TX_200's pull-down | 1.5 ps | 2.2 ps | -2.4 / 0.8 ps |
| 5 | trims as unloaded inverters instead of MOS capacitors, segment 2 trims one fin pair smaller | 1.7 ps | 2.2 ps | -2.1 / 1.1 ps |

A one-fin stage is a coarse step. One more fin in the NOR pulldown of a segment 2 chain moved it by 8 to 9 ps at ss, against the 2 to 4 ps it was late. Those gates were widened (NOR pulldowns to two fins, half B's pull-down NAND to 2/3 fins), and extra gate load on the gate output (the trim) then took back the excess at about 1 ps per PMOS/NMOS fin pair. TX_400 half A, 2 to 3 ps early, got trims of one fin pair on the first node of both chains and on the second node of the pull-up chain. The widened gates raised the rails' input fins to 20/16 (up) and 19/17 (dn), and the tap rail capacitors were raised to match.

Step 2 in the driver bench at ss gave a segment skew of 1.46 ps, but half A less half B pulling down was 3.23 ps, over the 3 ps target, because half A had been slowed in both directions. Narrowing the final NMOS of half A delays its pull-up and speeds its pull-down, and narrowing the final PMOS of half B does the opposite, so step 3 brought the halves to -0.02 and 1.52 ps in the bench at ss. The 20-80% gate edge then reached 24.5 ps on the segment 3 gates and 25.2 ps worst, over the 25 ps limit at ss, from the slower falling edges of half A's large chains. Step 4 kept half B's narrower PMOS and restored half A's final stages where the edge was slow. Its trims were MOS capacitors with drain, source and bulk on a rail.

| Driver bench | Step 4, tt | Step 4, ss | Step 5, tt | Step 5, ss |
|---|---|---|---|---|
| segment_skew_ps | 2.032 | 1.555 | 1.921 | 1.647 |
| half_skew_up_ps | -0.035 | -1.264 | 0.162 | -1.007 |
| half_skew_down_ps | 2.099 | 2.107 | 2.352 | 2.460 |
| tap_skew_up_ps | 0.597 | 0.869 | 0.712 | 1.007 |
| tap_skew_down_ps | -0.070 | 0.184 | 0.057 | 0.348 |
| gate_edge_ps | 16.37 | 22.14 | 16.38 | 22.15 |
| gate_edge_worst_ps | 14.86 | 21.84 | 14.86 | 21.77 |

At ff both step 4 and step 5 stopped the driver bench with "Transient op failed, timestep too small" (trouble with node up), after gmin and source stepping, while the netlist of the section above found its operating point on the same ff deck and gave 4.68 ps. The netlist of the section above already had nodes without a DC path, in the gates' series pairs of disabled segments and in the MOS capacitors on the post-cursor rails, and the predriver alone, with every segment off, already failed its operating point at ff. Step 4's trims added MOS capacitors of the same kind, and step 5 failed in the same way (Predriver: no operating point with segments off). With bleeds on the pairs and inverters in place of the capacitors, step 5 ran at ff.

The bench figures for steps 4 and 5 come from `signoff sim signoff/julswingslice.toml driver` at each corner on 2026-12-20, schematic, with the step's netlist in place.

## Pass at ff

With the operating point mended, step 5 gave a segment skew of 2.96 ps at ff, from half B pulling down (TX_400 at 25.2 ps after the rail against 28.1 ps for TX_50). Its tap rails still had MOS capacitors of 14/10 and 13/11 fins. As inverters of the same fins, the tap segments came about 0.45 ps later in both directions, which put the tap skew pulling up at 1.09 ps. Three more steps followed, the first two run on a scratch copy of the driver bench's deck with the calibrated codes of that corner (2026-12-20, schematic).

- Step 6: the final PMOS of both TX_400 chains of half B one fin narrower (11 and 6 fins), and the same for tap half A's one-slice chains, which share that pattern. The tap rail inverters went down to 8/6 and 7/7 fins.
- Step 7: the final PMOS of the two pull-down gate chains of step 6 back at 7 fins, because their rising edge reached 24.6 ps at ss. The final PMOS of tap half B's four chains one or two fins narrower (23, 14, 15 and 8 fins), and the tap rail inverters at 4/3 and 4/4 fins.
- Step 8: the tap rail inverters back at 8/6 and 7/7 fins. At 4/3 and 4/4 fins the model bench at tt put the post-cursor rails 1.75 ps ahead of the main rails and the tap segments 2.73 ps ahead of the main segments (Predriver: tap segments early on their light rails).

| Driver bench | Step 5, ff | Step 6, tt | Step 6, ss | Step 6, ff | Step 7, ss | Step 7, ff |
|---|---|---|---|---|---|---|
| segment_skew_ps | 2.961 | 1.491 | 1.658 | 2.590 | 1.658 | 2.804 |
| half_skew_up_ps | 1.000 | 0.258 | -0.872 | 1.076 | -0.957 | 1.029 |
| half_skew_down_ps | 2.488 | 2.212 | 2.223 | 2.396 | 2.361 | 2.449 |
| tap_skew_up_ps | 1.094 | 0.902 | 1.143 | 0.841 | 0.660 | 0.499 |
| tap_skew_down_ps | 0.361 | 0.423 | 0.712 | 0.226 | 0.693 | 0.147 |
| gate_edge_worst_ps | 12.09 | 15.31 | 24.59 | 12.09 | 21.76 | 12.05 |

Step 5 in this table has the inverter loads of its own fins. One fin off a one-slice chain's final PMOS moved that segment by +0.37 ps pulling down and -0.31 ps pulling up at ff. At ss, narrowing the final PMOS of every tap chain as in step 7, with the rail inverters at 4/3 and 4/4 fins, moved the tap skew by -0.68 ps pulling up and +0.42 ps pulling down. Cutting the rail inverters to one fin each moved it by only -0.22 ps in both directions, because the bench drives its rails through 1 kohm. In tap half B the narrowing moved the segments by about -0.93 ps pulling up and +0.22 ps pulling down, against -0.43 and +0.61 ps in tap half A, so it was kept for tap half B alone.

Step 7 in the driver bench at tt gave 1.671 ps of segment skew and tap skews of 0.498 and 0.348 ps.

Step 8 is the netlist, with a wire load on the outputs of the trims and rail inverters, which the lane needs for its time step (Predriver: no operating point with segments off, section Wire on the unloaded outputs). In the driver bench, from `signoff sim signoff/julswingslice.toml driver` at each corner on 2026-12-20 (schematic):

| Driver bench | tt | ss | ff |
|---|---|---|---|
| segment_skew_ps | 1.702 | 1.758 | 2.807 |
| half_skew_up_ps | 0.166 | -0.999 | 1.008 |
| half_skew_down_ps | 2.271 | 2.323 | 2.437 |
| tap_skew_up_ps | 0.681 | 0.838 | 0.669 |
| tap_skew_down_ps | 0.512 | 0.855 | 0.293 |
| gate_edge_ps | 16.40 | 22.15 | 13.94 |
| gate_edge_worst_ps | 14.86 | 21.73 | 12.06 |

The segment skew is now within 3 ps at every corner, with the least margin at ff, where TX_400 of half B still pulls down first. Step 8 put the tap skews 0.15 to 0.18 ps later than step 7, 0.86 ps at most (ss, pulling down).

## Back in the netlist

The sizes of the section Pass at ff came with the bleeds and rail inverters of Predriver: no operating point with segments off, and with them the lane deck at ff lost its time step on four attempts in a row, so for a while the netlist went back to the sizes of the section With TX_400 and the tap segments (4.80, 4.89 and 4.68 ps at tt, ss and ff). The collapse came from the unloaded outputs of the trims and rail inverters (that note, section Time step collapse at ck0_in). Each of those outputs now carries a load capacitor of 0.35 fF per fin pair, and step 8 is back in the netlist with them.

A loaded trim output swings later in its input edge, so the trim adds less Miller charge and its chain gets a little faster, and the tap rails with their loaded inverters cross a little earlier. In the driver bench (`signoff sim signoff/julswingslice.toml driver` at each corner, 2026-12-20 for ff and 2026-12-21 for tt and ss, schematic):

| Driver bench | tt | ss | ff |
|---|---|---|---|
| segment_skew_ps | 1.940 | 2.247 | 2.812 |
| half_skew_up_ps | 0.136 | -1.031 | 0.984 |
| half_skew_down_ps | 2.222 | 2.215 | 2.410 |
| tap_skew_up_ps | 0.566 | 0.750 | 0.568 |
| tap_skew_down_ps | 0.363 | 0.722 | 0.156 |
| gate_edge_ps | 16.42 | 22.16 | 13.96 |
| gate_edge_worst_ps | 14.87 | 21.66 | 12.05 |

Against step 8 the segment skew rose by 0.24 ps at tt and 0.49 ps at ss and is unchanged at ff, and the tap skews fell by 0.09 to 0.15 ps. The segment skew is within 3 ps at every corner, with 0.19 ps to spare at ff, where TX_400 of half B still pulls down first.
