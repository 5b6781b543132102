# Transmit slice: code inverters and the impedance bench at ff

We moved the inverters of the active-low lines into the slice: `tx_slice` and `zq_replica` took
`pt_en` and `zq_pu` active high and made `pt_en_n` and `zq_pu_n` with inverters of their own, and
the decks that hold bare driver slices (ZQ sweep, legs, admittance, Norton and the impedance
bench's stage deck) copied the same inverters in front of them. At tt the driver, impedance,
offset and lane benches gave the figures of the slice before the change (impedance 49.89 to
52.10 ohm, lane without a symbol error over 84 symbols at 122.27 mV and 0.600 UI, ZQ mismatch
0.53%, `signoff sim` at tt, 2026-12-21, schematic).

## Failure

In the `.ci/run` of commit 8ee2c1e on a clean clone (2026-12-21) the impedance bench's stage
deck at ff found no operating point. Source stepping failed, the transient operating point then
reported a singular matrix at the enable devices' drains inside the driver slices
(`xboth_k4t1low.npu_en3`) and ran for more than 30 minutes without an end, so the bench would
have reached its time-out. The same deck finished at tt and ss within a minute. Run by hand on a
copy of that deck, dynamic gmin stepping failed in the same way (`xdown_k7t2low.npu_en5`), and
`rshunt` of 1e12 ohm with or without gmin stepping did not help within 90 s.

## Status

Not fixed. The slice went back to active-low `pt_en_n` and `zq_pu_n` ports, which every deck
ties from the logic's codes in Python, because the sign-off run cannot hold an impedance bench
that hangs at ff. The cause of the singular matrix has not been found. We have not checked
whether the difference is the inverters' outputs near mid-rail during source stepping or the
copied inverters' supply in the stage deck.
