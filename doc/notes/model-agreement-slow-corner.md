# Model: eye agreement at the slow corner

The model must agree with the transistor lane within 20% on eye height and width at the slicer input. After the transmitter edges were added (`doc/notes/model-transmitter-edges.md`) it does at tt and ff, and not at ss.

| Attempt | Model | tt | ss | ff |
|---|---|---|---|---|
| 1 | ideal 26.67 ohm source, one latency per phase, one pulse response | 42% height, 12.2% width | | |
| 2 | serialiser edge table, predriver delay, output stage admittance with a current edge per half | 11.6%, 6.3% | 22.5%, 63.2% | 10.6%, 9.6% |

Attempt 1 at tt is from `signoff sim signoff/julswingslice.toml lane --corner tt` on the schematic at code 8, tap 0, delay code 19, ladder codes 62/64. Attempt 2 is from the same command at each corner, with the codes of the bring-up at tap 0: code 8 everywhere, delay codes 60 (tt), 33 (ss) and 43 (ff). At ss the lane's smaller eye is the upper one, 53.5 mV and 0.152 UI, against 65.6 mV and 0.248 UI on the model. The width error is large because both widths are small.

## What the ss run shows

The comparison below was made on the data of that ss lane run, outside CI.

- The waveforms line up best with no time shift, 9.6 mV rms apart.
- The mean levels of the three symbols at the eye centre agree within 2 mV, and so do the eye centres (2.3 mV). Code 8 has no termination slice on, so the outer levels sit at the rails and the legs' nonlinearity does not move them.
- The channel and receiver are linear and the same in both. With pad-side steps, the model's `tx_pad` matches the lane's main cursor within 1.9 mV and its echo within 0.5 mV.
- The edges at `tx_pad` differ from the model's by -1.1 ps on average with 3.6 ps rms, and a few by -15.5, -9.6 and +7.1 ps. Those few set the worst samples of the eye. Moving each model edge by its own error gives 14.6% height and 26.3% width error.

The outliers come from the serialiser. A run of the transistor transmitter alone on the lane's symbols repeats them at the gates, and an edge whose rail has the same nine bits of history as an edge of the serialiser deck crossed 13.6 ps earlier, because its next bit differed. Predicting each of 164 rail edges from the others with the same key gave these errors:

| Table key | rms | Worst |
|---|---|---|
| phase, direction, bits two and three back (the model's 32 codes) | 2.85 ps | 13.3 ps |
| the same and the next bit | 2.03 ps | 9.8 ps |
| the same, the next bit and the bit four back | 0.79 ps | 2.0 ps |

The mux pair shares internal nodes with the next input, and the dynamic latch of the same phase holds the bit four back.

Even with the transistor transmitter's own gate times, the model stays at 16.6% height and 57.9% width error. Edges where only half A switches reach the pad 2 to 4 ps earlier in the model, varying from edge to edge, and the transistors' tail 2 to 4 symbols after an edge is 1 to 2 mV larger. The current edges and the output network are taken at the middle level, while the stage switches between rail states. That is the likely cause, not yet shown.

## Next

- A timing table of 128 codes with the next bit and the bit four back. The driver model can take the next bit without breaking causality, because the next word reaches the serialiser about 100 ps before the last symbol's edge.
- Current edges taken at the level that each half leaves, not at the middle.
- The cleaner fix is in the serialiser itself. Its history dependence is also the width that the transistors lose at ss, so the mux paths need equal charge at every input (`doc/notes/serialiser-phase-skew.md`).

The serialiser has since been rebuilt without dynamic nodes, and its edge times now move with the data by about 1 ps at every corner (Serialiser: output timing depends on the phase and on the data, section Fix). The lane and model rows have not been rerun with it.

The rows stay pending at ss.
