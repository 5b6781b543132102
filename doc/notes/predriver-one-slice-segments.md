# Predriver: one-slice segments

TX_400 and FFE_400 each drive one slice per half, half the load of segment 1 (TX_200). We first scaled segment 1's chains by one half and kept minimum fins where that went below one. Each stage then drove the same wire load with half the drive, and at ss, with every segment enabled and slice loads on the gates, the one-slice chains missed segment 1 badly:

| Chain at ss | Segment 1 | One slice, first sizing |
|---|---|---|
| half B pull-up gate, half pulling up | 48.8 ps | 62.0 ps |
| half A pull-down gate, half pulling down | 45.1 ps | 57.4 ps |
| half A pull-up gate, half pulling up | 44.6 ps | 51.8 ps |

Times are from the rail's 50% crossing to the gate's, in a scratch transient of the predriver alone with 1 kohm rail sources.

The slow edges all start in a one-fin series stack (the NOR's PMOS pair or the NAND's NMOS pair) driving the next stage and its wire. We sized the one-slice chains one by one against segment 1's chains in a scratch deck that holds each candidate chain with its own slice load, at ss and tt. The two-fin stacks came back, and the final stages were then used to trim the rise against the fall: half A's pull-up inverter is 16/12 fins, wider than half of segment 1, so that the drive stage ahead of it slows to segment 1's delay. The chosen chains came within 2 ps of segment 1 in both directions at ss and tt, except the half A pull-up chain on a falling rail at 3.7 ps (ss) and 2.6 ps (tt).

The tap halves reuse these chains with the opposite pattern: tap half A takes half B's stages and tap half B takes half A's, because each tap half pulls up on the opposite rail level. Figures for the whole transmitter are in the `driver` bench (Blocks, section driver).

With every segment switching in the driver bench, TX_400 half A still comes about 2 ps before the other segments of its half pulling up at every corner. A trim of its chains met the skew at tt and ss but left the driver bench without an operating point at ff (Predriver delay across segments, section Trim of the early stages), so it is not in the netlist.
