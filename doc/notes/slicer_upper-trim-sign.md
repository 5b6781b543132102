# Slicers: one trim sign ran away

Both slicers added their trim units at the reference input on both signs. On one sign the units sat beside the reference device and the threshold grew and flattened with the unit count. On the other they sat beside the data device but were still gated by the reference, so they took current away from the balance instead of adding to it, and past about half the pair's width the decision was fixed. In the slicer bench at tt the upper slicer read +114.7 mV and -249.3 mV at full code (the second figure is the end of the input range), and the lower slicer +249.6 mV and -124.6 mV. The trim drift note reports the steps of that sign at ss growing to more than 10 mV a code.

Each sign now gates its units from the input of the device that they join: reference-side units from the reference, data-side units from the pad side of the data switch through a copy of the calibration select, so that with `cal` set they see the reference like the data gate does. Both signs now compress alike.

Three first attempts failed:

- Unit gates on the gate nodes themselves (behind the data and reference switches) loaded one side: the slicer bench read a zero-code offset of -36.8 mV (upper) and -56.6 mV (lower) at tt.
- Without the 10 fF on the unit gates, the tail falling under the units pulled their gates down during the decision and the trim lost half its strength: full code read +48.7 mV and -26.4 mV on the upper slicer at tt.
- With 16 fins in the upper pair the four-seed offset run (below) left 12.5 mV after trim on two slicers whose calibration stopped several codes late; 12 fins left 4.6 mV at worst on the same seeds.

## Present sizes and figures

The pairs have 12 fins (upper) and 16 fins (lower), so one unit fin is a smaller share of the pair. The unit gates take 8-fin transmission gates with 10 fF, which hold them within a few millivolts of their input through the kick.

| Figure | tt | ss | ff |
|---|---|---|---|
| upper_trim_step1_pos_mv | 1.71 | 1.46 | 1.83 |
| upper_trim_step1_neg_mv | -1.46 | -1.34 | -1.71 |
| lower_trim_step1_pos_mv | 2.93 | 3.78 | 2.69 |
| lower_trim_step1_neg_mv | -2.93 | -3.91 | -2.81 |
| upper_trim_range_pos_mv | 69.7 | 76.0 | 68.5 |
| upper_trim_range_neg_mv | -59.6 | -65.7 | -58.7 |
| lower_trim_range_pos_mv | 57.0 | 72.6 | 54.8 |
| lower_trim_range_neg_mv | -69.8 | -86.9 | -68.7 |

The range is now short of the 90 mV design target at every corner (slicer_lower-trim-range). Slicer bench (`signoff sim ... slicer`) at each corner, 2026-12-20, schematic, with the lower slicer's larger clock inverter and output buffers (the note Lower slicer resolve time). The four-seed figures come from the offset bench's own code run on seeds 1 to 4 only, at tt, schematic.

The model's trim reading (`lane/params.py`, single-bit codes and full code on each sign, first decision) at ss with the present slicers reads +2.3, +6.1, +14.3, +28.5, +49.6 and +72.5 mV for 1, 2, 4, 8, 16 and 31 units on the upper slicer and -0.8 to -62.9 mV on its other sign, and +2.9 to +67.9 mV and -4.1 to -80.8 mV on the lower slicer. Its table of expected thresholds, which only places the first pair of each search, now holds these values (scratch run of that code at ss with a 20 ps clock edge, 2026-12-20, schematic).

The sizes and figures above belong to the binary trim. The coarse and fine banks that replaced it
keep the sign scheme, and their figures are in the note Slicers: trim range below 90 mV, section
Third round.
