# Flow: detailed routing time

The first complete configuration (utilisation 50%, placement density 0.65, no cell padding) spent most of its time in the router. Pin access alone took 5 min 56 s of CPU in global routing and 7 min 18 s again in detailed routing, for 21 301 instances of 244 unique patterns. The first pass of detailed routing left 4491 violations after about 9 minutes on two threads, and the second pass was at 1327 after another 9. The run was stopped there, about 50 minutes in, before any figure.

Global routing was not congested (13% of the tracks used, no overflow), so the violations were local, at the pins on M1 and M2 between neighbouring cells. We lowered the utilisation to 40% and the density to 0.60, and gave every cell one site of padding on each side in global and detailed placement. Pin access then took 36 s of CPU in global routing and 43 s in detailed routing. The first pass of detailed routing still left 4026 violations, the second 288, and the fifth none, but the passes took 53 min 21 s of CPU (27 min 10 s on two threads). The whole flow took 41 minutes and 73 CPU minutes (`make flow`, 2026-12-21).

This is well over the 15 CPU minutes that the bench should cost, and it is the router's own passes over 21 653 cells. The bench's time-out is 90 minutes so that it finishes on a loaded machine. A shorter route needs fewer cells or fewer passes, and neither was tried.

The bench now gives the flow every core of the machine (`nproc --all`, or `FLOW_CORES`), because the bench and its fault each run the whole flow in a sign-off run. Plain `nproc` read the `OMP_NUM_THREADS=1` that signoff sets for the simulators, and the flow then ran on one thread. On five threads the routed run of commit ffd95d1 took 20.5 minutes and 66.5 CPU minutes.
