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
