# Lane: pad eye ratio limited by the compared pattern

The first lane runs at tt gave `pad_eye_ratio` = 0.82 (upper eye 92 mV, lower 112 mV at the receiver pad) against the 0.92 row, although the driver bench shows pull-up and pull-down within 0.01% at the ZQ code in use.

The cause is the pattern, not the driver. A linear estimate that superposes the channel's pulse response (channel bench echo deck at tt, symmetric by construction) gives 130 mV and 162 mV for the 84 compared symbols of the lane's PRBS7 window, a ratio of 0.80. The same estimate over a whole PRBS7 period (254 symbols) gives 130 mV and 128 mV, a ratio of 0.99, and the 84-symbol window of the negated sequence swaps the two eyes. The short window holds the upper eye's worst ISI sequences but not the lower eye's, so the worst-case heights differ by 20% before any mismatch acts.

## Fix

We now take the ratio on the window and its mirror image as one pattern. A second deck runs beside the lane deck with the transmitter, the pads, the channel and the receiver's input network (pad and CDM resistor), at the same codes, settle and window. Every symbol is negated in it, the victim's and both aggressors', and the strobe is inverted, so that deck is the lane's mirror image about the middle level. At every sampling delay each eye keeps its lowest high sample and its highest low sample over both runs. Each eye therefore sees the worst sequences of both eyes, and a transmitter that is symmetric about the middle level gives a ratio of 1. The window alone is still printed as `pad_eye_ratio_window`.

| Pattern at the receiver pad, tt | Upper eye | Lower eye | Ratio |
|---|---|---|---|
| Window (lane deck) | 92.2 mV | 111.7 mV | 0.825 |
| Mirror image (mirror deck) | 108.8 mV | 95.1 mV | 0.874 |
| Both as one pattern (`pad_eye_ratio`) | 91.8 mV | 94.9 mV | 0.968 |

The window's upper eye and the mirror's lower eye see the same sequences. The 3 mV between them is the transmitter's own imbalance, which is what the row is meant to hold. At ss the two runs as one pattern give 0.995 (55.1 and 55.4 mV), where the window alone gives 0.766.

The mirror deck leaves out the slicer gates and the strobe receiver. To check that, the same deck was run once on the window itself (not mirrored), and its pad voltage stayed within 1.0 mV of the lane deck's (0.37 mV rms), with both pad eye heights within 0.4 mV. The mirror deck took 2.9 CPU minutes at tt and 3.1 at ss, against 6.8 and 6.1 for the lane deck. The two decks run at the same time as two ngspice processes, so the lane's wall-clock time is unchanged and its CPU time grows by about 3 minutes a corner.

Figures from `signoff sim signoff/julswingslice.toml lane --corner tt` and `--corner ss` on the schematic, with swing code 7, delay code 64, ZQ codes 64/64 (tt) and 83/81 (ss) and ladder codes 61/70 (tt) and 60/70 (ss). ff was not run with the mirror deck. The check of the reduced receiver is a run of the mirror deck's netlist outside signoff with the same header and cells.
