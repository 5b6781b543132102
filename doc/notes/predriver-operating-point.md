# Predriver: no operating point with segments off

The driver bench stopped at two crossings of the specification's ranges, slow and cold (ss at 0 C) and fast with R and C +20% (`make crossed-corners`, 2026-12-20, schematic). At slow and cold the operating point of the transient failed after gmin stepping, source stepping and the transient start ("Transient op failed, timestep too small", trouble with node up, every node NaN). At fast with R and C +20% the transient ran, and the operating point of the closing capacitance analysis failed in the same way. The trimmed predriver of Predriver delay across segments (section Trim of the early stages, steps 4 and 5) failed that capacitance analysis at the locked ff corner too. The leg resistance sweep at the start of the deck converged in every one of these runs.

## Cause

Two parts of the predriver have nodes without a DC path once a segment is off, and BSIM-CMG adds no gmin of its own.

- The gates' series pairs. While its segment is off, a NOR's enable PMOS is off, and while its rail is high, so is the data PMOS. The node between them is then tied only to two off channels, as in the driver slice's fingers (Driver slice operating point). A NAND's NMOS pair is in the same state with a low rail.
- The MOS capacitors on the post-cursor rails (Predriver: tap segments early on their light rails), with drain, source and bulk on a rail. With the rail high, the PMOS is off, and ngspice reported a singular matrix at its internal drain node.

The deck meets these states twice. A `tran` without `uic` solves its operating point with the sources at their time-zero values, not their `dc` values, so segment 0 and both tap segments start disabled with every rail high. The capacitance analysis turns every segment off. The leg sweep uses the `dc` values, with every segment enabled. The off channels leak least when slow and cold, which is where the failures began.

Scratch runs at ss and 0 C (2026-12-20, schematic) separated the two:

| Deck, every segment off, every rail high | Operating point |
|---|---|
| predriver alone, as it was | failed after 56 s, every node NaN (also at ff, 53 s) |
| predriver alone, with bleeds | 2.6 s |
| predriver alone, inverter loads, no bleeds | failed after 68 s |
| driver deck with bleeds, MOS capacitors kept | failed (gmin and source stepping) |
| driver deck with bleeds, MOS capacitors removed | 8.4 s |
| driver deck with bleeds and inverter loads | 12.2 s |
| driver deck without bleeds, inverter loads | failed (gmin and source stepping) |
| driver deck with ideal levels in place of the predriver | 2.1 s |

## Fix

Each series pair in the predriver's gates has a 10 Mohm bleed across its data input device, from the pair's middle node to the gate output. A bleed carries at most 0.1 uA (ff, while its segment is enabled and the data device is off), 2.2 uA for all 24, and it sets no edge, because the node's capacitance is a few femtofarads.

The post-cursor rail loads are unloaded inverters instead of MOS capacitors. An inverter's output swings, so its input adds the Miller charge that the main rails also see from their gates' inputs. With the capacitor's fins it delayed the tap segments by about 0.45 ps in the driver bench at ff, and it now has 8/6 and 7/7 fins (Predriver: tap segments early on their light rails).

With both changes on the earlier sizes (Predriver delay across segments, section With TX_400 and the tap segments) and inverters of the capacitors' 13/9 fins, the driver bench found its operating points at the two crossings. At ss and 0 C the segment skew was 5.02 ps, the halves -2.76 / 0.97 ps and the tap skews 0.28 / 0.30 ps, with a worst gate edge of 18.6 ps. At ff with R and C +20% they were 4.12 ps, -0.74 / 1.07 ps and 0.22 / -0.12 ps. Figures from `signoff sim signoff/julswingslice.toml driver --corner ss --at temp=0` and `--corner ff --at rspread=1.2 --at cspread=1.2`, 2026-12-20, schematic.

## Wire on the unloaded outputs

The trims of Predriver delay across segments and the inverters on the post-cursor rails drive no gate, and at first their outputs had no wire load either, unlike every other node of the predriver. The energy bench at tt then failed four times, each time with "Timestep too small" (trouble with node ck0_in) between 0.39 and 2.89 ns into the lane deck (`signoff sim signoff/julswingslice.toml energy --corner tt`, 2026-12-20, schematic). On the same deck cut to 3 ns, the predriver as it was failed at 1.27 ns, while with one wire load (`cwire`) on each of the 11 outputs, and also with the predriver from before the trims, the run reached 3 ns in 1.7 minutes. Those 11 outputs now carry a wire load. The wire made the stops rarer without removing them, and the lane deck at ff still stopped on these outputs (section Time step collapse at ck0_in).

## Still open

The predriver alone, with every segment off and every rail high, still fails its operating point at ss and 0 C with the final netlist (gmin and source stepping, singular matrix reported at internal nodes). Without the trims, or without the rail inverters, it converges in a few seconds, and with the earlier sizes, bleeds and inverters it converges in 2.6 s, so we found no node without a DC path in it. The driver deck, with the slices on the predriver's outputs, finds its operating points at tt, ss and ff and at the four crossings, and the lane, model and energy benches start from rest with `uic`. Scratch decks on the corner header, 2026-12-20, schematic.

## Withdrawn from the netlist

The lane and mirror decks at ff stopped with "Timestep too small" (trouble with node ck0_in) on the predriver with the bleeds, the rail inverters and the trimmed sizes. `signoff sim signoff/julswingslice.toml lane --corner ff` (2026-12-20, schematic) lost four attempts of the lane deck, at 1.63, 9.13, 0.38 and 0.50 ns, at 100%, 95%, 90% and 80% of the 3 ps step, and one of the mirror deck at 1.13 ns. The stops fall 1 to 1.5 ps after a multiple of one UI, about 50 ps after a clock source edge, at the same time with trapezoidal or Gear integration and with device bypass off. A copy of the mirror deck cut to 1.4 ns runs through with the predriver from before these changes, and also with the bleeds, the trims or the rail inverters left out one at a time, so no single part looked like the cause. With the ASAP7 model's GIDL model off in a scratch copy of the model card the mirror deck ran through, but the lane deck at 80% of the step still stopped at 0.50 ns, so GIDL was not the cause either.

With the earlier predriver the lane and mirror decks ran through at every corner in two whole sign-off runs (2026-12-20), so the netlist went back to the predriver from before the bleeds and trims until the collapse was understood (section Time step collapse at ck0_in).

## Time step collapse at ck0_in

We cut the mirror deck of the lane bench at ff to 1.4 ns and ran it with the withdrawn predriver, rebuilt in its hand-written form. It stopped at 1.1265 ns with "Timestep too small" (trouble with node ck0_in), as the full decks had, and so did the flattened copy of the withdrawn netlist, at the same time point (scratch deck on the ff header, 2026-12-20, schematic).

- ck0_in takes no part in it. Between clock edges it sits at 0 V behind its 100 ohm source, and it is the first node of the matrix that no source holds. ngspice names the first node that fails its convergence test, and with `set ngdebug` (on the serialiser deck below) every node of the solution was NaN.
- We followed the solution through the Newton iterations of the first attempted step after 1.1265 ns, with ngspice under gdb reading the solution vector at each model evaluation. The first corrections went to the output of the dn_post rail inverter (dn_post_load), to -0.85, +2.49, -1.30, -1.53 and then -29.7 V, with dn_post itself at -6 V. The tap chains on dn_post and then the dn_post serialiser followed, and within the same attempt the solution reached 1e54 V. The first invalid operation in the model, trapped with the floating-point exception unmasked, came only then, and from there the solution was NaN. Every shorter step then failed at once, with NaN at every node, down to 3.75e-24 s.
- At the last accepted point dn_post_load carried 0.30 fF, the drains of its own 7/7 fins (0.19 fF, nearly all of it gate-drain capacitance back to dn_post) and the 0.12 fF wire at ff. Its NMOS had a gm of 0.75 mS, so the node settles in 0.4 ps, an eighth of the 3 ps step. A correction on dn_post came out several times larger on dn_post_load and coupled back onto dn_post through the same gate-drain capacitance. BSIM-CMG limits no terminal voltage between iterations, so once an iterate left the rails the next correction was larger still.
- The serialiser deck of the same bench (the four serialisers and the predriver, without the driver slices) stops in the same way. There the run-away starts on the predriver's final stages (pu_b3, pu_b1, pu_tap_a1), whose outputs carry only the 0.12 fF wire in that deck. It stopped at 1.1475 ns at ff with the predriver from before the bleeds as well, and the bench reruns it at 2.4 and 1.8 ps.

The stop needs one step whose iterations run away, so anything that moves the time points can avoid it. That is why leaving out the bleeds, the trims or the rail inverters one at a time let the cut mirror deck run through. The same cut deck with the withdrawn predriver also ran through at steps of 2.85, 2.7 and 2.4 ps and stopped only at 3 ps.

### Cause

The trims and the rail inverters drive no gate. Their outputs carry only their own drains and a wire, among the least capacitance for their drive of any node in the predriver, and at the lane deck's 3 ps step the solver's corrections on them can grow instead of settling.

### Fix

Each trim and rail inverter output now carries a load capacitor of 0.35 fF per PMOS/NMOS fin pair of its inverter, about the next stage of the gate pattern it stands for. That is 2.45 fF on the rail inverters and 0.35 to 1.05 fF on the trims, scaled with `cspread`. dn_post_load then settles in about 3 ps at ff, like the chain nodes around it. The bleeds, the rail inverters and the sizes of Predriver delay across segments (section Pass at ff) are back in the netlist.

| Run at ff, schematic | Withdrawn predriver | With the load capacitors |
|---|---|---|
| mirror deck cut to 1.4 ns, 3 ps step (2026-12-20) | stopped at 1.1265 ns | ran through |
| same deck, 2.85, 2.7 and 2.4 ps steps (2026-12-20 and 21) | ran through | ran through |
| `signoff sim signoff/julswingslice.toml lane --corner ff` | lane deck stopped at 100%, 95%, 90% and 80% of the step (2026-12-20) | lane and mirror decks ran through at the first step, no rerun (2026-12-21) |
| lane deck of that run, whole 14.85 ns, at 2.85 and 2.7 ps | stopped at 9.13 and 0.38 ns (2026-12-20) | ran through (scratch, 2026-12-21) |

The lane bench then met every row it reads at all three corners, and its lane and mirror decks ran at the first step every time (`signoff sim signoff/julswingslice.toml lane --corner C`, 2026-12-21, schematic). Its serialiser deck still stopped at 3 and 2.4 ps at ff and at 3 ps at tt, as described above, and the reruns ran through.

| Lane bench | tt | ss | ff |
|---|---|---|---|
| symbol errors / compared | 0 / 84 | 0 / 84 | 0 / 84 |
| slicer eye | 123.1 mV, 0.624 UI | 115.1 mV, 0.640 UI | 130.9 mV, 0.656 UI |
| pad eye ratio | 0.978 | 0.990 | 0.983 |
| model against transistors, height / width | 0.19% / 5.1% | 0.38% / 2.5% | 2.4% / 4.9% |
| lane and mirror deck reruns | 0 | 0 | 0 |

## Back in the netlist

The driver bench finds its operating points at the three locked corners and at both crossings where it stopped before. Figures from `signoff sim signoff/julswingslice.toml driver --corner C` and, for the crossings, `--corner ss --at temp=0` and `--corner ff --at rspread=1.2 --at cspread=1.2` (2026-12-20 for ff, 2026-12-21 for the others, schematic). The pad levels are those of tap setting 0.

| Driver bench | tt | ss | ff | ss, 0 C | ff, R and C +20% |
|---|---|---|---|---|---|
| segment_skew_ps | 1.940 | 2.247 | 2.812 | 2.379 | 1.706 |
| half_skew_up_ps | 0.136 | -1.031 | 0.984 | -1.194 | 0.309 |
| half_skew_down_ps | 2.222 | 2.215 | 2.410 | 2.049 | 1.822 |
| tap_skew_up_ps | 0.566 | 0.750 | 0.568 | 0.827 | 0.520 |
| tap_skew_down_ps | 0.363 | 0.722 | 0.156 | 0.882 | 0.227 |
| gate_edge_worst_ps | 14.87 | 21.66 | 12.05 | 17.78 | 13.01 |
| pad high / mid / low, V | 0.591 / 0.350 / 0.109 | 0.562 / 0.332 / 0.103 | 0.620 / 0.367 / 0.115 | 0.562 / 0.331 / 0.102 | 0.619 / 0.367 / 0.116 |
