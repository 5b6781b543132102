# Lane: run time of the lane, model and energy benches

The plan holds the whole sign-off run within 100 CPU minutes, and the lane, model and energy benches took about 78 of the 185.6 in the CI run of 2026-12-20 (commit e09418b, schematic, all eight cores loaded). The lane bench measures the blocks for the model, runs the bring-up on the model and then the lane deck with the mirror deck beside it. The model bench stops after the bring-up and the margin estimate, and the energy bench runs the lane deck alone at the interim codes.

| Part, CI run of 2026-12-20 | tt | ss | ff |
|---|---|---|---|
| Block measurements for the model, lane bench | 244 s | 241 s | 439 s |
| Block measurements for the model, model bench | 228 s | 209 s | 387 s |
| Lane deck, 14.85 ns | 9.06 min | 8.37 min | 9.15 min |
| Mirror deck, 14.85 ns | 5.23 min | 5.03 min | 5.16 min |
| Energy bench, lane deck of 9.35 ns | 6.03 min | | |

The serialiser, strobe and transmitter decks take 40 to 65 s each of the block measurements, and the slicer trim rounds 48 s at tt. At ff the serialiser deck's time step collapsed twice, so that deck alone took 110 s. The bring-up and the model's eye run in Verilator in a few CPU seconds. In the energy bench the ZQ sweep takes 25 s and the channel's pulse 5 s.

## Where the time goes

ngspice's statistics of the mirror deck at tt show 86% of the time in loading the matrix (277 of 323 s), that is in the BSIM-CMG models, with 3.4 Newton iterations a time point. So the time follows the number of iterations, and the number of devices. The lane deck holds about 1100 transistors in the transmitter (424 of them in the four serialisers) and about 740 in the receiver (351 in the delay line). Both decks take about 7350 time points for 14.85 ns, 2.0 ps on average against the 3 ps largest step. The bench sources put 724 breakpoints into that time, and ngspice cuts the step to a tenth after each.

## What was tried

We ran the lane and mirror decks of the CI run again outside signoff with other steps and tolerances (2026-12-20, schematic, same codes). The reference has half the step and a tighter relative tolerance.

| Deck at tt | Step, tolerance | Time points | CPU | Slicer eye, smaller | Strobe from the eye centre |
|---|---|---|---|---|---|
| lane, reference | 1.5 ps, reltol 5e-4 | 12103 | 926 s | 123.50 mV, 0.624 UI | -0.090 UI |
| lane, as in CI | 3 ps | 7353 | 544 s (loaded) | 123.80 mV, 0.624 UI | -0.081 UI |
| lane | 6 ps | 5944 | 497 s | 124.20 mV, 0.632 UI | -0.070 UI |

| Deck at tt | Step, tolerance | Time points | CPU | Upper and lower pad eye of the mirror image |
|---|---|---|---|---|
| mirror, as in CI | 3 ps | 7345 | 334 s | 126.30 and 126.01 mV, 0.672 and 0.648 UI |
| mirror | 3 ps, reltol 2e-3 | 7187 | 319 s | 126.27 and 125.96 mV, 0.672 and 0.648 UI |
| mirror | 6 ps | 5956 | not recorded, 295 s of wall time | 127.65 and 125.88 mV, 0.688 and 0.656 UI |

At ss the lane deck at 6 ps gave 115.87 mV and 0.640 UI against 115.07 mV and 0.632 UI at 3 ps, its lower eye 0.016 UI wider, the strobe 0.016 UI closer to the centre and 50 aggressor edges instead of 51 (461 s, 5791 points). We did not run a reference at ss.

- The 3 ps step lies within 0.3 mV and one search step (0.008 UI) of the reference at tt, so the lane keeps it.
- A 6 ps step saves a fifth of the time points but only about 13% of the mirror deck's CPU, because each point then takes more Newton iterations (4.4 in the lane deck at 6 ps, 3.4 in the mirror deck at 3 ps). It moves the strobe's distance from the eye centre by 0.020 UI at tt and the pad eye of the mirror deck by 1.4 mV and 0.016 UI, more than the 1 mV and 0.01 UI that we allow.
- A relative tolerance of 2e-3 saves 4.5% and moves the pad eye by less than 0.1 mV. We kept the default.

## What changed

- The energy bench takes the supply power over 24 symbols after the 20 settling ones and stops at the end of that window (5.85 ns instead of 9.35 ns). It no longer compares symbols, because its interim codes are not centred (13 of 40 symbols wrong in the CI run) and the lane bench compares them at the selected codes. Over the waveform of the earlier energy run, the 24-symbol window reads 0.3322 pJ/bit against 0.3330 pJ/bit over 40 symbols, and other windows of 24 symbols read 0.322 to 0.338 pJ/bit.
- The lane and model benches of one sign-off run share the block measurements. The first bench measures them into a folder beside the benches' own folders, keyed by the corner's header, the netlist without its comment lines, the slice's circuits, the modules that measure and the sources of the ZQ calibration. The other bench copies that folder and prints `params_shared = 1` without the CPU figures. A run of one bench alone measures as before. In one command for both benches (`signoff sim signoff/julswingslice.toml lane model --corner tt`, 2026-12-20) the model bench measured the blocks in 325 CPU s and the lane bench copied its folder. A whole sign-off run has not yet used it.
- A lane, mirror or energy deck whose time step collapses is started again at once with its largest step cut to 95%, then 90%, 80% and 60% (section Time step collapse below). The block decks keep their reruns at 80% and 60%.

## Runs after the changes

The lane ran at each corner, and the model and energy benches at tt, with `signoff sim signoff/julswingslice.toml BENCH --corner C` on 2026-12-20 (schematic, own folders, machine shared with other runs). Between the CI run and these runs the predriver and the delay line changed, so the figures move for that reason as well. At tt the lane ran together with the model bench in one command (`lane model --corner tt`), copied the model bench's block measurements and ran both decks at 3 ps. The lane at ff reran its decks at 1.8 ps after four collapses each, and the lane at ss ran at 3 ps throughout. An earlier lane run at tt, alone and with reruns at 2.4 ps after a collapse of both decks, took 25.0 CPU minutes (4.6 in the block measurements, 12.93 in the lane deck, 7.19 in the mirror deck) and read 124.1 mV, 0.624 UI, a pad eye ratio of 0.982 and model errors of 0.54% and 6.4%. The energy bench's second run went through at 3 ps, 2904 time points in 4.28 CPU minutes for its 5.85 ns, and read 0.3348 pJ/bit over 36 bits at the interim codes (ladder codes 44/84), against 0.3330 pJ/bit over 60 bits before.

| Figure that the limits read | tt, CI | tt, own | ss, CI | ss, own | ff, CI | ff, own |
|---|---|---|---|---|---|---|
| lane symbol errors, compared | 0, 84 | 0, 84 | 0, 84 | 0, 84 | 0, 84 | 0, 84 |
| lane aggressor edges | 51 | 51 | 51 | 51 | 51 | 51 |
| lane pad eye ratio | 0.982 | 0.979 | 0.995 | 0.989 | 0.980 | 0.984 |
| lane eye height | 123.8 mV | 123.7 mV | 115.1 mV | 114.7 mV | 129.4 mV | 130.0 mV |
| lane eye width | 0.624 UI | 0.616 UI | 0.632 UI | 0.632 UI | 0.632 UI | 0.632 UI |
| lane model height error | 0.46% | 0.57% | 0.21% | 0.46% | 2.70% | 3.24% |
| lane model width error | 6.4% | 6.5% | 3.8% | 3.8% | 7.6% | 8.9% |
| model bring-up time, failures | 177.6 us, 0 | 176.7 us, 0 | 161.8 us, 0 | 158.0 us, 0 (lane) | 181.9 us, 0 | 181.0 us, 0 (lane) |
| model margin at 1e-12 | 0.439 UI | 0.431 UI | 0.455 UI | not run | 0.471 UI | not run |
| energy | 0.333 pJ/bit | 0.335 pJ/bit | | | | |

| CPU minutes | tt, CI | tt, own | ss, CI | ss, own | ff, CI | ff, own |
|---|---|---|---|---|---|---|
| lane bench | about 18.4 | 16.2 and the bring-up | about 17.4 | 19.6 | about 21.6 | 34.8 |
| block measurements in it | 4.1 | copied | 4.0 | 4.4 | 7.3 | 6.1 |
| lane deck | 9.06 | 10.36 | 8.37 | 9.36 | 9.15 | 19.33 |
| mirror deck | 5.23 | 5.82 | 5.03 | 5.35 | 5.16 | 9.08 |
| model bench | about 4.0 | 5.2 alone, 5.4 in its block measurements with the lane | about 3.7 | | about 6.7 | |
| energy bench | 6.6 | 4.8 | | | | |

The lane bench's CI figures are the sums of the three parts below them, and the model bench's add about 15 s of bring-up and margin to its block measurements. Where no deck collapsed, the lane's decks cost what they did or more (the predriver and the delay line grew), and the changes save CPU only in the energy bench and in the block measurements that the lane and model benches of one run share. At tt the two benches took 22.2 CPU minutes together in one command, against about 22.4 in the CI run. The targets of about 10 CPU minutes for the lane, 2 for the model and 2 for the energy bench are not met. The lane deck and the mirror deck cannot be shortened much, because the window's 84 symbols make up 71% of their 14.85 ns and the 20 settling symbols and the 1.6 ns of latency after the window another 29%. We did not shorten the settling time, because a later start of the pattern changes the compared symbols and their eye, and the model's aggressors start at symbol 0. Further savings must come from the collapse first, then from fewer devices in the serialisers or the delay line, which the lane deck holds in full.

## Time step collapse

The transient of a deck that holds the serialisers can stop with "timestep too small" and `ck0_in` named. It stops 30 to 50 ps after an edge of the transmit clocks, at an edge that moves with the exact sequence of steps. In the CI run only the serialiser deck of the block measurements at ff collapsed (at 3 ps and 2.4 ps, and it ran through at 1.8 ps). With the circuits of the runs above, which hold a newer predriver and delay line, it happens in most decks that hold the transmitter.

| Deck, own runs of 2026-12-20 | 3 ps | 2.85 ps | 2.7 ps | 2.4 ps | 1.8 ps |
|---|---|---|---|---|---|
| lane, tt, earlier run | 1.14 ns | | | ran through | |
| mirror, tt, earlier run | 1.14 ns | | | ran through | |
| lane and mirror, tt, with the model | ran through | | | | |
| lane and mirror, ss | ran through | | | | |
| lane, ff | 0.38 ns | 1.88 ns | 0.38 ns | 1.38 ns | ran through |
| mirror, ff | 1.38 ns | 0.50 ns | 0.38 ns | 2.13 ns | ran through |
| energy, tt (5.85 ns), first run | 1.27 ns | 0.39 ns | 2.26 ns | stopped by us | |
| energy, tt, second run | ran through | | | | |

The earlier run at tt was made while the reruns still went to 80% and 60%. A mirror deck at tt of 2 ns ran through 1.14 ns at 2.85 ps and at 2.7 ps (59 s and 42 s), while the collapsed attempt took 43 s to get there, so a collapse costs as much as the run up to it. The same 2 ns deck with the predriver of the CI run in its netlist ran through at 3 ps (52 s), so the predriver as changed since brings the collapse into the decks at tt. Without a rerun the lane bench at tt and ff stops. An earlier run at ff stopped on the fourth collapse of its mirror deck, and the fifth attempt at 60% was added after it.

The serialiser deck of ff of the CI run fails at 1.1475 ns at 3 ps and at 0.09 ns at 5 and 6 ps, at the same point whatever we set: gmin 1e-15 with rshunt 1e12, itl4 40, vntol 1e-5, abstol 1e-10, 0.15 or 5 fF on the clock inputs, a 1 ohm clock source, or no KLU. The clock buffer alone with its clocks runs through at 6 ps, and one serialiser alone with ideal clocks fails at 0.99 ns. The cause therefore lies in the serialiser cell on the ASAP7 BSIM-CMG models. The Newton iteration fails even as the step goes to zero, shortly after a clock edge, which points to a value that the model cannot evaluate, perhaps where a node settles at a rail. It is not found yet, and the reruns stay until it is.

The predriver that made the lane and mirror decks collapse at tt and ff (bleeds, rail inverters and trims) has been taken out of the netlist again (note Predriver: operating point, section Withdrawn from the netlist). The reruns stay, because the serialiser deck at ff still collapses on the earlier netlist.
