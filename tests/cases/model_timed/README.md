The files of `model_ideal` with the phase latencies moved to 210, 212, 214 and 216 ps, and two files written by hand: `steps.txt` holds linear ramps from 0 to 0.7 V over 8, 16, 24 and 32 ps (half A up, half A down, half B up, half B down) at 1 ps, and `tx_timing.txt` gives table code c its half A edge at 121 + 2c ps, its half B edge at 200 - 2c ps, and the tap halves' edges 1 ps after those of half A and half B.
