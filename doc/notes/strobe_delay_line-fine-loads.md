# Strobe delay line: fine loads

With the three fine loads on the tree output (1.4 fF in all), pick_b took about 110 ps to rise at
code 127 at tt, so the output gate saw a very slow edge. A single RC node cannot give a fine range of
one coarse step without an edge about three times that long.

We moved the loads to an extra buffer stage ahead of the chain (mid0, driven by 4 fins). The tree
output stays fast and every tap shifts by the same fine step. The fine code is taken while ck_in is
low, so a load changes only while mid0 is steady. With switches of 1, 1 and 2 fins the two larger
loads sat behind too much resistance: the steps read 3.0, 3.8 and 7.1 ps at tt and code 3 to 4 went
down by 0.16 ps. Switches of 1, 2 and 4 fins give 3.0, 6.0 and 11.7 ps. A fine change now reaches ck
only after the whole chain, about 1 ns after the code at ss for the last tap.

Figures from scratch code-stepping transients of the delay line at tt, on the schematic.

The loads were later replaced by an interpolating fine stage, because their share of the coarse
step moved from 0.60 at ss to 0.84 at ff (see the note Strobe delay line: slow corner).
