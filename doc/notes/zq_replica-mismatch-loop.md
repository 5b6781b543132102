# ZQ replica: the mismatch loop

The loop gives every transistor of the replica its own threshold shift (15 mV sigma, seeds 1 to
16), measures each seed's comparator crossings and three legs on transistors, and runs the logic's
search on the replica model that they make. The result is the pull-up to pull-down mismatch of the
driver legs at the codes found. The transient search itself is not run against the transistors,
because 16 seeds of four searches at 10 words a code cost far more than the bench's 3 CPU minutes
(a running comparator alone costs about 0.35 CPU s a word).

In the first version each line of the slice with m={slices} got one shift, so the four devices of a
replica leg moved together. At ss this gave a worst mismatch of 2.05% (seeds 1, 4 and 13, codes 83
and 79), mostly from the two pull-up copies of the replica disagreeing, against the 2% target. A
line of m=4 is four transistors, so the loop now expands it into four devices, each with its own
shift. On the same seeds the worst mismatch at ss fell to 0.80% (seed 1). The runs were of the loop
outside signoff with each corner's header, on the schematic, on 2026-12-20.
