# ZQ replica: comparator error that the input swap does not cancel

The first replica had transmission gates of 2 fins in the step select, the reference path and the
input swap. The mismatch loop (16 seeds, 15 mV sigma on every transistor of the replica, tt, run of
the loop outside signoff with the tt corner header, schematic, 2026-12-20) measured a comparator
offset of 22 mV sigma, which the swap cancels, and a further error of up to 5.5 mV that stays the
same in both orders (seed 8). Once the replica model carried that error, the worst pull-up to
pull-down mismatch after calibration was 3.1% (seed 12) against the 2% target.

The swap switches sit near mid-rail, where the on-resistance of each device follows its threshold
closely, and the straight and swapped paths use different devices. The kickback of the input pair
at each decision flows through these unequal switches, and the voltage it leaves at the input is
an error that the swap moves with the node rather than with the comparator.

We widened all seven switch pairs to 8 fins and put 20 fF on each comparator input, which take the
kick before it reaches the switches. On the same three seeds (8, 2, 12) the error fell from 5.5,
3.4 and 3.8 mV to 0.1, 0.3 and 0.1 mV. Switches of 8 fins alone gave 2.3, 1.4 and 1.5 mV, and 16
fins alone 1.3, 0.9 and 0.8 mV. With the change the error is at most 0.78 mV over the 16 seeds at
every corner. In the loop of that time, which still gave the four devices of each leg line one
shift (see the note "ZQ replica: the mismatch loop"), the worst mismatch at tt fell to 1.58%
(seed 1), which is one code step.
