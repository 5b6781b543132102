# Slicers: trim range below 90 mV

The design target is a trim of at least +-90 mV with steps of 4 mV or less at every corner. With both trim signs compressing (slicer_upper-trim-sign) the step and the range trade against each other through the pair's width, and no width met both.

| Pair fins (upper, lower) | Unit gate switches | Upper step, range at tt | Lower step, range at tt | Lower step at ss |
|---|---|---|---|---|
| 8, 8 | 2 fins | 4.6 mV, +115 / -87 mV | 6.2 mV, +90 / -126 mV | 8.1 mV |
| 12, 16 | 2 fins | 3.4 mV, +93 / -75 mV | 3.7 mV, +64 / -81 mV | 4.8 mV |
| 12, 16 | 8 fins | 1.7 mV, +70 / -60 mV | 2.8 mV, +57 / -69 mV | 3.7 mV |

The last row is the design. The 8-fin gates were needed for the offset after trim (slicer_upper-calibration-against-data), and they also shrank the range, for a reason we have not separated yet. The steps meet 4 mV at every corner and the range does not. The offset bench prints the largest trim code that its 64 slicers used, which shows how much of the range the mismatch run needs.

Figures from the slicer bench (`signoff sim ... slicer`), 2026-12-20, schematic.
