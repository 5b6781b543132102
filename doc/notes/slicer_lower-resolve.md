# Lower slicer resolve time

In a single-slicer testbench at ss, the first lower slicer with drain keepers resolved a 10 mV input in 78 ps (clk 50% to output 50%, 8-fin pair, 16-fin tail, 3-fin latch PMOS), against 74 ps in the slicer testbench. Removing the discharge of the internal nodes gave 74.7 ps. A 24-fin tail, 5-fin latch PMOS, a stronger internal clock inverter (8 and 5 fins) and 2-fin first buffer stages gave 63 ps. In the slicer testbench that variant's negative trim range fell to -52 mV at ss and its calibration check failed there, so it is not yet in the slicer.

The lower slicer then got a 16-fin pair (slicer_upper-trim-sign), and the 24-fin tail variant above is still not in it. The slicer bench read 69.9 ps at ss (49.3 ps at tt, 36.1 ps at ff), so the 60 ps target was missed by about 10 ps. The receive bench at ss read 79.4 ps from every latch edge to its demux sampling edge against the 50 ps it needs, with no demux errors. Slicer and receive benches, 2026-12-20, schematic.

## Clock inverter and output buffers

The trim of the lower slicer depends on its tail current and on how fast clkb falls, so we left the pair and the tail alone and sped up the stages around them. Each variant below is the slicer bench at ss (scratch runs of the bench's deck, 2026-12-20, schematic), with the first trim step, which must stay at 4 mV or less:

| Variant | lower_resolve_ps | First steps | Range |
|---|---|---|---|
| Present slicer | 69.9 | +3.66 / -3.78 mV | +72.1 / -85.3 mV |
| Clock inverter 6 and 6 fins, first buffers 2 fins, 20-fin tail | 61.6 | +3.91 / -4.15 mV | +75.4 / -91.7 mV |
| Clock inverter 6 and 6 fins, first buffers 2 fins | 63.1 | +3.78 / -3.91 mV | +72.9 / -87.2 mV |
| As before, output inverters 2 and 3 fins | 60.8 | +3.78 / -3.91 mV | +72.9 / -87.2 mV |
| As before, clock NMOS 8 fins | 59.5 | +3.78 / -4.03 mV | +73.0 / -87.6 mV |
| Clock inverter 6 and 6 fins, first buffers 3 fins, output inverters 2 and 4 fins | 59.3 | +3.78 / -3.91 mV | +72.6 / -86.9 mV |
| As before, clock NMOS 7 or 8 fins | 58.5, 58.0 | +3.78 / -4.03 mV | +72.6 / -87.3 mV |

A stronger clock NMOS makes clkb fall faster, which speeds the decision and also the trim's first step, so it stops at 6 fins. The slicer now has the sixth row. The slicer bench reads 59.3 ps at ss (42.2 ps at tt, 31.2 ps at ff), with kickback of 0.40 mV at ss and 0.82 mV at ff and the calibration check passing at every corner. The receive bench at ss reads 88.6 ps from every latch edge to its demux sampling edge, against 79.4 ps before, with no demux errors. Slicer bench at tt, ss and ff and receive bench at ss (`signoff sim`), 2026-12-20, schematic. The receive bench was not run at tt or ff.

With this slicer the model bench at tt met its rows (margin 0.439 UI at 1e-12, bring-up 176.6 us without failures), and the offset bench read 8.59 mV of residual offset after trim (`signoff sim ... model` and `... offset`, tt, 2026-12-20, schematic).
