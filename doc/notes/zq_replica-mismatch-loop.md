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

## Output leg

Until now the loop read its result from the driver slice's legs without mismatch, so
`offset.zq_mismatch_pct` measured only how near balance the search stops on nominal legs (0.0014%
at tt) and did not move with the draws. Each seed now also draws an output leg of four slices, after
the replica's draws so that the replica and its comparator keep theirs, and the result is read from
that leg's pull-up and pull-down at the codes found. The worst mismatch is 0.53% at tt (seed 15,
codes 64 and 64), and 0.0014% on the nominal legs at the same codes (`signoff sim ... offset --corner
tt`, 2026-12-21, schematic). A leg of four slices is a choice. The driver's own legs hold more slices
in parallel at every swing code, so their draws average further.
