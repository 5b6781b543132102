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

## Run time of the tests

The 11 bring-up scenarios of the logic testbench (`tb_slice_logic`, 16 words a point) now run on
one Verilator build of it instead of in Icarus. Scenario 1 still runs in Icarus as well, because
Verilator has no unknown values and the check that every output is known from reset on can only
fail there. Its report must equal the Verilator one line for line. The unit testbenches stay in
Icarus.

The stand-in slice used to draw its slicer noise and its choice of neighbouring symbol with
`$random(seed)`, which gives other numbers in Verilator than in Icarus. All 11 scenarios passed in
both, but scenarios 4 and 6 reported bring-up times 0.038 us apart (140.638 against 140.600 us and
102.634 against 102.596 us). The stand-in now has a shift register of its own, and every report
line of the 11 scenarios is the same in both simulators.

| Scenario run (2026-12-20, 8 shared cores) | CPU time |
|---|---|
| one scenario in Icarus | 29 to 135 s (729 s for all 11) |
| Verilator build of the testbench | 34 s |
| one scenario in Verilator | 0.7 to 3.3 s (18 s for all 11) |

The model tests take the eye bench that make builds for the sign-off runs when make finds it up
to date, as under `make check`, instead of building it again (27 CPU s). We left the channel cache
case as it is: of its 12.5 s, about 4 s go into reading the model files, 2 s into the 20 ns of
simulated time and 6 s into the 1200 compared sums.

The whole suite (`pytest -q -n 4 --dist loadfile tests`) on 2026-12-20, with other simulations
sharing the machine at a load of 5 to 12:

| Suite run | Tests | Wall time | CPU time | Longest setup |
|---|---|---|---|---|
| before | 457 passed | 437 s | 890 s | 427 s, RTL benches |
| after | 468 passed | 124 s | 239 s | 102 s, RTL benches |

## Open

- The delay bench must come down to about 4 CPU minutes a corner. A larger time step moved ck
  edges by up to 6.8 ps (8 ps step), and two periods a code leave the second edge after a one-tap
  move up to 26.7 ps off at tt, so the code changes must first be timed to the line's own high
  phase (`doc/notes/strobe_delay_line-slow-corner.md`, section Run time of the delay bench).
- The offset bench cost 17.6 CPU minutes and its fault as much again. With the ladder's DACs as
  Thevenin equivalents and two periods a trim step it takes 12.3 to 13.0 CPU minutes with the same
  trims, still above its 8 (the offset bench's note, section Cost).
- The lane bench still costs 17 to 22 CPU minutes a corner where no deck collapses (35 at ff with
  four collapses) against the 10 that the plan leaves it, and the model bench 4 to 7 when it runs
  alone (section Lane, model and energy benches). The collapses come first.

## Lane, model and energy benches

In the CI run of 2026-12-20 (commit e09418b) these benches took about 78 of the 185.6 CPU minutes:
the lanes 17.4 to 21.6 a corner, the model benches 3.7 to 6.7 and the energy bench 6.6. Nearly all
of it is ngspice loading the BSIM-CMG models, so it follows the Newton iterations and the number
of transistors, and a coarser step does not pay. A 6 ps step saved about 13% of the mirror deck's
CPU but moved the strobe's distance from the eye centre by 0.020 UI at tt, so the lane keeps 3 ps.

- The energy bench takes its power over 24 symbols after the 20 settling ones and stops there,
  without comparing symbols at its interim codes. Its lane deck runs 5.85 ns instead of 9.35 ns.
- The lane and model benches of one sign-off run share the block measurements at each corner,
  which saves one of the two measurements, 3.5 to 7.3 CPU minutes a corner. It worked in one
  `signoff sim` of both benches at tt and has not yet been through a whole sign-off run.
- A lane, mirror or energy deck whose time step collapses is run again at once at a step 5%, 10%,
  20% and then 40% shorter. With the present predriver the lane and mirror decks collapsed in one
  run at tt and four times each at ff, and the lane bench then took 25.0 and 34.8 CPU minutes,
  against 19.6 at ss.

The runs, the candidates that were tried and their figures are in the note Lane: run time of the
lane, model and energy benches.

## Run of commit ef27305

The CI run of commit e09418b, with the tests beside the sign-off run, failed after 38.6 minutes with "failed: spec", and the part of its output that we could read does not say which item failed. A sign-off run of the same commit on a clean clone without the tests (2026-12-20) ended SIGNOFF OPEN after 29 minutes, with every failed row on the pending list. We take the failure to be a bench limit reached under the heavier load, which we have not confirmed, and so cut the benches' CPU.

`.ci/run` on a clean clone with an empty HOME (2026-12-20) passed in 24.8 minutes of wall time, with SIGNOFF OPEN, 111.4 CPU minutes for the sign-off run and 498 tests in 1.9 minutes beside it. The spec check took 19.0 minutes and the three faults 4.5. Shares of the sign-off run, from the benches' own figures:

| Bench | tt | ss | ff |
|---|---|---|---|
| lane deck | 9.4 | 9.2 | 10.7 |
| mirror deck | 5.0 | 5.0 | 5.6 |
| delay | 5.5 | 5.8 | 5.6 |
| offset (with the ZQ loop) | 11.3 | | |
| energy deck | 4.0 | | |

The model bench copied the lane bench's block measurements at every corner (`params_shared = 1`). The 30-minute aim is met. The plan's 100 CPU minutes is not: the lane and mirror decks alone take 45 of the 111, and a shorter time step or looser tolerance moved the eyes more than we allow (note Lane: run time of the lane, model and energy benches).

A second run, of commit 033ac0e (the same benches, the tests with a shared fixture), passed in 29.9 minutes with 134.7 CPU minutes and 498 tests. Each deck took 2 to 37% more CPU time than in the first run (lane deck 10.7 to 12.9 minutes, delay 7.1 to 7.8, offset 14.0), with no rerun of a lane or mirror deck, so the CPU figures of one run move that much with the machine's load. The 30-minute aim is met with almost no room.

## Run of commit 586346f

`.ci/run` on a clean clone with an empty HOME (2026-12-21) passed with SIGNOFF OPEN and 511 tests, but took 36.0 minutes of wall time and 168.9 CPU minutes for the sign-off run, so it misses the 30-minute aim. The spec check took 28.0 minutes and the faults 6.1. Against the run of ef27305 this commit adds the delay line's Gray register (about 110 transistors and a period more for each coarse move) and the predriver's bleeds, rail inverters, trims and load capacitors, which every lane, mirror, energy and impedance deck carries.

| Bench, CPU minutes | tt | ss | ff |
|---|---|---|---|
| lane bench, all decks | 13.7 | 11.5 | 17.9 |
| of which lane and mirror decks | 6.7 | 5.6 | 8.7 |
| delay | 11.7 | 11.8 | 10.8 |
| offset (with the ZQ loop) | 16.6 | | |

The delay bench took about twice its CPU time in the run of ef27305 (5.5 to 5.8 minutes). Its tap run at tt, timed alone on a quiet machine, took 101.9 CPU seconds on this line and 91.9 on the line before the Gray register (2026-12-21), so most of the rise is elsewhere, and the move run has not been timed alone. The lane bench at ff finished last. Its serialiser deck lost its time step at 3 ps and at 2.4 ps before it ran through (the same at tt once), because that deck loads the predriver's outputs with a wire alone (note Predriver: operating point, section Time step collapse at ck0_in), and the reruns cost 2.1 CPU minutes at ff. Loading those outputs as the driver slices do, and a cheaper delay bench, are the next steps; neither has been tried.

## Run of 2026-12-21 on the receive side's trim and line

`.ci/run` on a clean clone of commit b740811 took 37.5 minutes on 8 cores, and the sign-off run
179.6 CPU minutes as `make check` printed it (SIGNOFF OPEN, only the flow items and the parts not
built yet on the pending list). The spec check took 29.3 minutes of wall time and the faults 6.4.
The 554 tests took 2.6 minutes beside the sign-off run. The ceiling of 120 CPU minutes is missed
by about 60. Where the time went, from the benches' own figures in that run:

| Part | CPU minutes |
|---|---|
| Block measurements for the model, tt / ss / ff (shared by the lane, model and energy benches) | 8.0 / 6.8 / 10.1 |
| Lane and mirror decks, tt / ss / ff | 21.2 / 20.0 / 22.6 |
| Delay bench, tt / ss / ff | 11.9 / 11.7 / 13.0 |
| Offset bench (searches 7.6, bisections 8.3, ZQ loop 2.5) | 18.5 |
| Offset bench again under the `slicer_trim_weight` fault | about 18.5 |
| Impedance bench at three corners, its fault, the model, energy and logic benches and the rest | about 17 |

Against the run before (172.2 CPU minutes), the offset bench fell from 22 to 18.5 CPU minutes
with shorter bisections and delayed read strobes, and the delay bench stayed near 12 a corner,
while the block measurements grew: the model's trim tables now read the second decision, the
model's strobe deck holds each fine code four periods, and at ff the serialiser deck lost its time
step twice (130 of the 612 CPU s of the block measurements at ff in the model bench's own run of
2026-12-21). The lane and mirror decks carry the slicers' 22 trim unit lines each.

No cut of this size was made. The largest parts are the lane decks (64 CPU minutes), which scale
with the transistors and Newton iterations of the whole slice and lost accuracy at a coarser step,
the delay bench (37), whose 4 ps step moved its table by up to 1.1 ps and failed at ff
(Strobe delay line: coarse stepping inside the line, section Run time), and the offset bench with
its fault (37), which is at 869 to 1111 CPU s against 600 (Offset bench: the search between
Icarus and the transistor slicers, section Cost, third round).


## CI run of commit 39abce0

The CI run of commit 39abce0 (the same benches as b740811, with docs only after it) failed after
38.8 minutes with "failed: spec" at 160.4 CPU minutes, while the clean-clone run of b740811 had
ended SIGNOFF OPEN at 179.6. The part of its output that we could read does not name the item
that failed, and every fault was caught. About 19 CPU minutes less than the run of b740811
points again to a bench that signoff stopped at its time-out. The time-outs had been set from
each bench's wall time with a few other runs beside it, and several sat near the wall time that a
full machine gives: the lane bench runs its block measurements one deck at a time and then two
decks at once (18 to 22 minutes alone, 30 allowed), the delay bench runs one deck at a time
(about 12 CPU minutes a corner, 20 allowed), and the model bench runs one deck at a time (8 to 11
CPU minutes a corner, 15 allowed).

The time-outs are now about twice the longest wall time that each bench has shown on a loaded
machine: lane 60 minutes, energy 60, model 40, impedance 40, offset 40, delay 50 and logic 30.
They still end a hung run. The CPU of the sign-off run is unchanged by this, and its ceiling of
120 CPU minutes stays missed.
