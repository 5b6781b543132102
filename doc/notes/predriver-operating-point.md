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

The trims of Predriver delay across segments and the inverters on the post-cursor rails drive no gate, and at first their outputs had no wire load either, unlike every other node of the predriver. The energy bench at tt then failed four times, each time with "Timestep too small" (trouble with node ck0_in) between 0.39 and 2.89 ns into the lane deck (`signoff sim signoff/julswingslice.toml energy --corner tt`, 2026-12-20, schematic). On the same deck cut to 3 ns, the predriver as it was failed at 1.27 ns, while with one wire load (`cwire`) on each of the 11 outputs, and also with the predriver from before the trims, the run reached 3 ns in 1.7 minutes. Those 11 outputs now carry a wire load.

## Still open

The predriver alone, with every segment off and every rail high, still fails its operating point at ss and 0 C with the final netlist (gmin and source stepping, singular matrix reported at internal nodes). Without the trims, or without the rail inverters, it converges in a few seconds, and with the earlier sizes, bleeds and inverters it converges in 2.6 s, so we found no node without a DC path in it. The driver deck, with the slices on the predriver's outputs, finds its operating points at tt, ss and ff and at the four crossings, and the lane, model and energy benches start from rest with `uic`. Scratch decks on the corner header, 2026-12-20, schematic.

## Withdrawn from the netlist

The lane and mirror decks at ff stopped with "Timestep too small" (trouble with node ck0_in) on the predriver with the bleeds, the rail inverters and the trimmed sizes. `signoff sim signoff/julswingslice.toml lane --corner ff` (2026-12-20, schematic) lost four attempts of the lane deck, at 1.63, 9.13, 0.38 and 0.50 ns, at 100%, 95%, 90% and 80% of the 3 ps step, and one of the mirror deck at 1.13 ns. The stops fall 1 to 1.5 ps after a multiple of one UI, about 50 ps after a clock source edge, at the same time with trapezoidal or Gear integration and with device bypass off. A copy of the mirror deck cut to 1.4 ns runs through with the predriver from before these changes, and also with the bleeds, the trims or the rail inverters left out one at a time, so no single part is the cause. With the ASAP7 model's GIDL model off in a scratch copy of the model card the mirror deck ran through, but the lane deck at 80% of the step still stopped at 0.50 ns, so GIDL is not the whole cause either. The cause is not found.

With the earlier predriver the lane and mirror decks ran through at every corner in two whole sign-off runs (2026-12-20), so the netlist keeps the predriver from before the bleeds and trims. The driver bench's missing operating point at slow and cold and at fast with R and C +20% (doc/notes/crossed-corners.md) and the segment skew of 4.7 to 4.9 ps are therefore open again. The fix above and the sizes of Predriver delay across segments, section Pass at ff, are the starting point once the time step collapse is understood.
