# Serialiser: output timing depends on the phase

The model bench measures the transmitter's latency per phase against an ideal source, with 24
transitions that give each phase every ordered pair of levels once. The odd phases come out early:

| Corner | Phase 0 | Phase 1 | Phase 2 | Phase 3 | Spread |
|---|---|---|---|---|---|
| tt | 293.2 ps | 283.1 ps | 293.0 ps | 285.4 ps | 10.1 ps |
| ss | 328.5 ps | 312.5 ps | 329.0 ps | 316.3 ps | 16.4 ps |
| ff | 274.3 ps | 266.2 ps | 273.9 ps | 267.9 ps | 8.2 ps |

At ss the spread is above the 10 ps design target for the transmitter's timing (the architecture,
section Budgets), and it comes on top of up to 12.6 ps between transition types within one phase.

The skew is already at the serialiser's output. In a run of the same deck at ss that also saved the
serialiser outputs and the buffered clocks, the four clock phases were within 1 ps of 125 ps apart,
while the up and dn rails moved 268 to 285 ps after their slot started on phases 1 and 3 and 281 to
293 ps on phases 0 and 2. Each mux pair drives its first symbol when the shared clock turns on and
its second when its branch clocks swap, and the two paths differ by about 15 ps at ss. The
serialiser bench does not see this, because it checks the clock phases, the retiming margins and a
single output edge, not the output timing of each phase.

## Fix

Not made yet. The two windows of each mux pair need to open through equal paths (for example one
clocked inverter per window, as the d2 input already has), and the serialiser bench needs a figure
for the spread of its output crossings over the four phases.

Figures from `signoff sim signoff/julswingslice.toml model` at tt, ss and ff on the schematic
(swing code 7, ZQ codes of the corner), and from one scratch run of the model bench's transmitter
deck at ss with the internal nodes saved.

The model bench has since dropped the ideal source. It now times each rail edge of the serialisers alone against the rail's history (`model.tx_serialiser_spread_ps`, the largest spread within one phase and direction: 15.7 ps at tt, 24.6 ps at ss and 11.2 ps at ff from `signoff sim signoff/julswingslice.toml model` at each corner on 2026-12-20), and the model carries that timing (`doc/notes/model-transmitter-edges.md`).
