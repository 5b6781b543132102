# CI: the delay bench's time-out and the run time of the sign-off

The sign-off run of `.ci/run` on a clean clone on 2026-12-20 ended in SIGNOFF FAIL after 37.6 minutes (167.4 CPU minutes for the sign-off run). Every
strobe delay row read "the command of bench delay had not finished after 15 minutes" at tt, ss
and ff, and the spec check took 27.3 minutes of wall time on 8 cores before the faults ran. Every
other row came out as listed in the README.

## Cause

The `delay` bench costs 17 to 18 CPU minutes a corner (995 to 1079 CPU s in its own runs), because
it holds each of the 128 codes three strobe periods at a 3 ps time step and gives every move with a
new fine code the whole line delay. Its limit of 15 minutes was set from a run on a quiet machine.
In CI it shared the 8 cores with three lanes of about 20 CPU minutes each, three model benches, the
energy bench, the offset bench (17.6 CPU minutes) and the tests, so it ran about half as fast.

The sum over the sign-off run is now about 190 CPU minutes (lanes 60, delay 53, offset and its
fault 35, model 15, energy 10, the rest under 20), which cannot fit in 30 minutes on 8 cores
beside the tests.

## Fix

- The tests now run beside the sign-off run instead of before it (`make check`), because each
  alone left cores idle for most of its time.
- The delay bench's limit is 45 minutes, so the rows are judged. CI then stays above its 30-minute
  aim until the bench is cheaper.

## Open

- The delay bench must come down to about 4 CPU minutes a corner. A larger time step moved ck
  edges by up to 6.8 ps (8 ps step), and two periods a code leave the second edge after a one-tap
  move up to 26.7 ps off at tt, so the code changes must first be timed to the line's own high
  phase (`doc/notes/strobe_delay_line-slow-corner.md`, section Run time of the delay bench).
- The offset bench costs 17.6 CPU minutes and its fault as much again. About 1.2 to 1.4 CPU s go
  into each clock period of the four slicers (`doc/notes/offset-cosimulation.md`).
- The lane deck grew from 7.4 to 9.3 to 10.5 CPU minutes and the mirror deck from 3.4 to 5.1 to
  5.9 with the 51 slices and four serialisers of the tap.
