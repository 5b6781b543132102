# Receiver load deck: no operating point at ff

The block measurements' receiver load deck (four slicers with their SR latches and the clock
divider, which gives the model the clock and input loads of the receiver) found no operating
point at ff once the slicers had their present sizes (40-fin tails, 16-fin sign and select gates).
All three of its tries stopped with "Transient op failed, timestep too small" after "source
stepping failed", so the model and lane benches stopped at ff in the block measurements
(`signoff sim ... model lane --corner tt,ss,ff --at cwire=0.3e-15`, 2026-12-21). The same deck
at 0.15 fF failed the same way when run by hand, so the doubled load was not the cause; the
operating point ignores the wire capacitors.

## Cause

The deck took its options from the slicer decks, which skip gmin stepping
(`noopiter gminsteps=0`) because source stepping alone takes under 70 iterations on 36 slicers.
With the divider and the larger slicers in one deck, source stepping alone no longer converged
at ff.

## Fix

The load deck lets gmin stepping run before source stepping (`noopiter` without
`gminsteps=0`). By hand at ff, 0.15 fF: 5.9 CPU s, against three failed tries of about 10 s
each. The slicer decks keep source stepping alone.
