# Output impedance at swing code 8

The `impedance` bench (`signoff sim`, 2026-12-20, schematic) reads 49.9 to 52.6 ohm over the eight
swing codes and three levels at every corner, inside the 45 to 55 ohm row. Codes 1 to 7 stay within
49.1 and 50.7 ohm at every tap. Code 8 reads 51.8 to 52.1 ohm at tt, 52.1 to 52.6 ohm at ss and
52.0 to 52.2 ohm at ff, the highest at the middle level. At ss the middle level is 0.14 ohm above
the design target of 52.5 ohm.

Code 8 has no termination, so its 28 legs give 28.57 ohm on chip and 51.9 ohm with the ball
resistor before any error, which is the plan's own figure for this code. The rest is the small-signal
resistance of the legs at the middle level, where the transistors carry the most of each finger,
and the calibrated legs, which at ss sit 0.5% below 800 ohm on the pull-down side. We have not
changed the design for it, because a smaller ball resistor or more legs at code 8 would move the
other seven codes off 50 ohm.
