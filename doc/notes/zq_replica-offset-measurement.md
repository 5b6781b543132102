# ZQ replica: measuring the comparator offset

The first offset deck clocked the replica at the word rate with its rzq pin on a staircase, one
level a word, coarse and then fine, with the inputs straight and then swapped. It found the offset
correctly but took 186 CPU s at tt (156 words), because ASAP7 holds the step at 5 ps. A maximum step
of 10 ps or more collapsed the time step at the first clock edge, with or without an operating
point and with either integration method. The mismatch loop needs 32 such measurements.

The deck now lets each comparator decide once from rest, with the pin on an ideal source, and a
bisection of twelve decks finds each crossing to 0.06 mV. The legs are left out of these decks: with
the pin on an ideal source they only load that source, and the other node sits behind an open
switch. The operating point failed on the hold latch at some pin voltages, so the run starts from
rest with the reference and the inputs at their levels. The two crossings at tt were the same as
those of the staircase within its 0.4 mV step, and the whole measurement costs about 6 CPU s.
