# Serialiser operating point

The first run of the serialiser bench at tt stopped before the transient began. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and every node, the supply included, was left at NaN. Larger `gmin`, more gmin or source steps and the KLU solver did not help.

The cause is the dynamic storage in the serialiser. At time zero half of the retiming latches hold, so their outputs and several stack nodes in the mux connect only to transistors that are off. Removing any one of several latches or mux branches let the operating point converge, so the failure depends on how many such nodes there are and not on one bad node. A 1 Gohm resistor from each latch output to ground also fixed it, which confirmed the cause.

The bench now sets `.option rshunt=1e10`, which converges at tt, ss and ff. A 1e11 shunt still fails. At 10 Gohm the shunt leaks about 35 pA from a held node, which moves it by well under 0.1 mV in the 375 ps that a latch holds, so the circuit is unchanged. Any deck that contains the serialiser, the lane included, needs the same option.

The serialiser's latches are now static, but the stack nodes of its slot gates still connect only to
devices that are off while their bit or clocks are low. Without the shunt the new serialiser bench
found no operating point at ff (scratch run, 2026-12-20), so the bench keeps `.option rshunt=1e10`.
