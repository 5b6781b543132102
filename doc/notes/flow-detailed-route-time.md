# Flow: detailed routing time

The first complete configuration (utilisation 50%, placement density 0.65, no cell padding) spent most of its time in the router. Pin access alone took 5 min 56 s of CPU in global routing and 7 min 18 s again in detailed routing, for 21 301 instances of 244 unique patterns. The first pass of detailed routing left 4491 violations after about 9 minutes on two threads, and the second pass was at 1327 after another 9. The run was stopped there, about 50 minutes and well over 60 CPU minutes in, before any figure.

Global routing was not congested (13% of the tracks used, no overflow), so the violations were local, at the pins on M1 and M2 between neighbouring cells. We lowered the utilisation to 40% and the density to 0.60, and gave every cell one site of padding on each side in global and detailed placement.
