# Model: eye more open than the transistor lane

The first cut of the model launched every symbol from an ideal 26.67 ohm source with a ramp, at a latency per phase measured against that source, through one pulse response of the channel. On the lane at tt (code 8, tap 0, delay code 19) the transistors gave 93.3 mV and 0.392 UI at the slicer input, and the model 132 mV on the same symbols, so `model_height_error_pct` was 42% against the 20% row. The width agreed within 12.2%.

A comparison of the two waveforms at the slicer input showed the transistor output much slower than the ideal source (36 mV rms apart at tt, 53 mV at ss), and the model ringing where the transistors did not. Three things were missing.

- The output stage is not a resistor. The fingers' drain capacitance sits behind the legs' resistors, so the stage looks like its conductance with a capacitance at the pad and a series RC branch, and each switching half adds a current edge to that network.
- The two halves of the driver switch on their own rails, up and dn, with their own predriver delay.
- The serialiser's edge time depends on the rail's history. The latches and mux nodes keep charge from earlier symbols, so an edge moves with the rail's bits two and three symbols back, by up to 15.7 ps at tt and 24.6 ps at ss.

## Fix

The model bench now measures the serialisers alone over a pattern that gives every table code (phase, direction, bits two and three back) at least two edges, the whole transmitter once for the predriver's delay per half and direction and the gates' edges, the output stage's admittance (fitted as g0, c0 and r1 with c1, within 1.8% at tt), and each half's current edge with the pad held. The channel's response to a current step into that network, convolved with each current edge, gives the four step responses of the victim. The driver model hands the channel one edge per switching half at its table time (`doc/model.md`).

| Corner | Lane eye | Model eye, same symbols | Height error | Width error |
|---|---|---|---|---|
| tt, before | 93.3 mV, 0.392 UI | 132 mV | 42% | 12.2% |
| tt, after | 93.3 mV, 0.400 UI | 104.1 mV, 0.424 UI | 11.6% | 6.0% |

Both rows are from `signoff sim signoff/julswingslice.toml lane --corner tt` on the schematic with the codes of the bring-up at tap 0 (code 8; before: delay code 19, ladder codes 62/64; after: delay code 64, ladder codes 58/65). The block measurements now take 160 to 221 CPU s a corner (tt, ss, ff of `signoff sim ... model`), against about 100 s before, mostly in the serialiser and transmitter decks.
