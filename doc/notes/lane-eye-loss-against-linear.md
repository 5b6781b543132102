# Lane: slicer eye at the slow corner against its linear estimate

At ss the lane's eye at the slicer input is 55.2 mV and 0.272 UI at code 7, against the rows of 60 mV and 0.40 UI. To see where it goes, the lane prints beside its eye the linear estimate of the same 84 symbols at the same corner, swing code and thresholds (`linear_eye_height_mv`, `linear_eye_width_ui`), and the differences as `eye_height_loss_mv` and `eye_width_loss_ui`. The estimate superposes the channel's response at the receiver pad to one UI pulse from an ideal 26.67 ohm source with 20 ps edges. Its aggressors are silent, so the loss contains the crosstalk of both aggressors as well as everything that the transistors add.

| Corner | Transistor eye (smaller of each) | Linear estimate, no aggressors | Loss |
|---|---|---|---|
| tt | 92.0 mV, 0.400 UI | 129.9 mV, 0.520 UI | 37.9 mV, 0.120 UI |
| ss | 55.2 mV, 0.272 UI | 119.7 mV, 0.512 UI | 64.5 mV, 0.240 UI |

In both runs the upper eye is the smaller one in height and in width, in the transistors and in the estimate. The loss arises ahead of the receiver. At ss the upper eye at the receiver pad of the same run is already 55.5 mV and 0.272 UI, so the receiver's input network adds nothing to it. The aggressors' share is not yet separated from the transmitter's, and the crosstalk bench that will separate them is not built yet.

No fix yet. The rows stay pending at ss.

Figures from `signoff sim signoff/julswingslice.toml lane --corner tt` and `--corner ss` on the schematic, with swing code 7, no tap, delay code 64, ZQ codes 64/64 (tt) and 83/81 (ss), ladder codes 61/70 (tt) and 60/70 (ss).
