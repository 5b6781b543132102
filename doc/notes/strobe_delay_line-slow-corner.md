# Strobe delay line: slow corner

At ss the coarse step is 41 ps, against 16 ps at ff and 25 ps at tt. Three problems were open at
ss: the strobe testbench read a 15.1 ps step from code 63 to 64, one-tap moves down lost a ck edge,
and nothing had yet run the code changes of the sequencer on the transistor line. The `delay` bench
now does that at every corner (figures near the end).

## Tree loading of the chain

The leaf pass gate of the selected tap connects its level-0 node, and through level 1 more
diffusion, to the tap. So the chain's delay up to a tap depended on the code. At tt the first ck
edge after a one-tap move sat 3 to 4 ps away from the steady delay, because the edge had travelled
part of the chain under the old selection, and at ss the step from tap 7 to tap 8 (all four select
bits change) was about 5 ps longer than the others.

We put an inverter on every tap, so the tree only loads the buffer, and added an inverter after the
tree to keep the polarity of pick. The coarse steps of taps 1 to 14 then agree within 0.3 ps:
25.2 ps at tt, 41.3 ps at ss and 16.2 ps at ff.

## Fine range against the coarse step

With the taps buffered, the switched loads on mid0 gave a fine range (code 0 to 7) of only 0.60 of
a coarse step at ss and 0.84 at ff, so the boundary step was 16.6 ps at ss. A load sits behind a
transmission gate, whose conductance falls faster with the supply than the chain's inverters do.
Larger switches did not give a size that works at every corner:

| Fine stage | Fine range / coarse step, ss | ff | Boundary step, ss | ff |
|---|---|---|---|---|
| loads behind switches of 1, 2 and 4 fins | 0.60 | 0.84 | 16.6 ps | 2.6 ps |
| switches of 3, 6 and 12 fins | 0.91 | 1.10 | 3.8 ps | -1.6 ps |
| the same, switch gates driven by static inverters | 1.02 | 1.35 | -0.8 ps | -5.7 ps |

The last two reverse the delay at every boundary at ff. The ratio has to hold within about 0.1
over the corners, and the loads spread it by 0.2 to 0.3.

We replaced the loads by an interpolating stage. tap_e and tap_l are two copies of ck_in one chain
stage apart, loaded like chain taps, so their spacing is the coarse step at every corner. Legs of
1, 2 and 4 units move from tap_e to tap_l with the fine code, and a leg of 1.5 units stays on
tap_e, so the code moves 7 of 8.5 units. The fine code passes a master while ck_in is high and a
slave while ck_in and tap_l are both low, so every leg pulls x the same way when the weights
change. The sizing took these attempts (fine steps at tap 8, ss):

| Interpolator | Fine range / coarse step, ss | Fine steps, ss | Seen |
|---|---|---|---|
| 1-fin units, 8 units, 8 fF on x | 0.95 | 4.1 to 6.9 ps | boundary step only 2.2 ps |
| 1-fin units, 12 fF | 0.96 | 2.4 to 8.8 ps | |
| 2-fin units, 8.5 units, 16 fF | 0.87 | 4.2 to 6.2 ps | ck high 106 ps against 128.5 ps out of the receiver |
| the same, pull-up legs 1.5 times the pull-down | 0.87 | 4.0 to 6.0 ps | a change from fine 7 to 0 merged two ck pulses (346 ps high) |
| the same, 16 fF, 6- and 16-fin buffers into the legs | 0.91 | 3.9 to 7.2 ps | merge remains |
| 2-fin buffers into the legs, 6 fF on x | 0.88 | 3.8 to 6.4 ps | final |

With 16 fF, x crossed 50% about 90 ps after tap_l at ss, so its transitions filled most of the
half period. A change from fine 7 to fine 0 then moved x's next rise forward while x was still
falling, and tap0 showed an 18 ps low pulse that the chain swallowed. With the small x the slow
edges of the 2-fin buffers into about 40 fins of legs do the mixing, and x settles within each
half period. The fine range is 0.87 of the coarse step at tt, 0.88 at ss and 0.86 at ff. Each
added unit moves x a little less than the one before, so the first fine steps are the largest
(6.4 ps at ss) and the step after fine code 6 the smallest.

Figures in this section and the next come from scratch transients of the delay bench's deck with
every tap probed (fine codes 0 to 7 at coarse code 0) or with the tree's internal nodes probed, on
the schematic, 2026-12-20.

## One-tap moves down

In a move from code 65 to 57 at ss, pick fell, the select lines switched 17 ps later, and the new
tap reached pick 63 ps after the old fall, 1 ps after late rose. The old single-inverter recent
node (1 fin into 1 fF) had reached only about 0.4 V, so the clear stack of block could not flip it
and the pulse was held back, a 459 ps ck cycle. Doubling its capacitor made recent slower and lost
the same edge. recent is now pick inverted through three small inverters, about 35 ps late at ss
with sharp edges, and the moves 73, 65, 57, 49, 41 keep every edge. The first edge after each of
these moves is about 14 ps late, because the new tap's edge is already inside the tree when the
selects change, and the next edge is steady. The tree of the next taps (section Switching between
two taps) has since taken the place of this recent.

## Late writes into the code register

The logic changes the code at a fixed time after a wck edge, which at ss and code 16 fell 26 ps
before pick fell. The master's 1-fin pass gate left hold3 and hold4 half written, sel4 switched
61 ps after pick fell, after late had cleared block, and sel3 switched a period later. The tree
passed tap 0 for a moment and ck showed a 5 ps pulse. Each master now has a keeper that turns on
when the master closes, so a half-written bit reaches a full level before the slave opens. The
same moves (8, 16, 15, 16, 15) then showed no ck pulse under 68 ps, and no boundary move of the
delay bench at ss leaves a runt.

The keepers do not remove the hazard itself. The masters are open while pick is high, and a code
that reaches them shortly before pick falls can be taken by some bits on that fall and by the others
a cycle later, so for a cycle the tree shows a code that is neither the old one nor the new one.
The logic changes the code at a fixed time after wck, so some codes meet this at every corner. The
delay bench therefore writes four codes late, after the boundary 63/64, where a one-tap move changes
all four coarse bits: 63 to 71 and 71 to 63 with the code's midpoint at its source 0.65 of the pick
to ck fall delay before the old code's pick falls, and 63 to 64 and 64 to 63 with 0.85 of it. These
moves count in the runts, lost edges and misses like every other move, and the `_late` figures give
their share. `signoff sim signoff/julswingslice.toml delay --corner C`, 2026-12-20, schematic:

| Late writes | tt | ss | ff |
|---|---|---|---|
| pick to ck fall at tap 0, tap run | 27.2 ps | 37.7 ps | 21.1 ps |
| leads on the run (late_lead_min_ps to late_lead_max_ps) | 17.5 to 24.0 ps | 24.4 to 33.8 ps | 13.6 to 19.3 ps |
| runts, lost edges, misses (runts_late, lost_edges_late, unsettled_moves_late) | 0, 2, 0 | 0, 0, 0 | 0, 0, 0 |

At tt both moves down lose an edge. After 71 to 63 ck stays low for 296 ps and the cycle is 428 ps,
and after 64 to 63 the cycle is 450 ps, against 1.7 periods (425 ps). At ss the move 64 to 63 makes
a 409 ps cycle, just inside that limit, and no write split the code, although 48 to 47 split at 32
ps on this line before (section Switching between two taps). At ff three of the four moves add a
ck pulse a cycle after the change, with low phases of 53.6 to 56.2 ps, 4 to 6 ps above the
runt limit.

A first placement put every late write 17 ps before pick fell at all three corners (the same bench,
2026-12-20, schematic):

- tt: 4 runts and 2 lost edges. On 63 to 71 and 63 to 64 ck showed a 43.9 and a 43.8 ps high pulse a cycle
  after the change, between pulses of 74 ps high and 77 ps low, because the tree showed a third
  code for a cycle. The moves down made cycles of 429 and 450 ps.
- ss: no runt or lost edge. On 63 to 71 the whole code was taken on the next pick fall.
- ff: no runt or lost edge, but 63 to 71 left a 54 ps low phase, 4 ps above the runt limit.

So the span in which a write splits moves with the corner, and at tt it is narrow (a lead of 18.7 ps
on 63 to 71 gave no runt where 17.9 ps gave two). The fix had to be in the code register, so that
every coarse bit is taken on the same pick fall whatever the phase of the write.

### Gray code on the pins

The logic now sends the coarse code in Gray code from a flop of its own, so a one-tap move changes
one pin, which a register can take only whole, on one pick fall or the next. Three ways of decoding
it in the line were run, each with `signoff sim signoff/julswingslice.toml delay --corner C` at tt,
ss and ff (2026-12-20, schematic):

| Decoding | tt | ss | ff |
|---|---|---|---|
| Leaves of the tree in Gray order | the bench stopped: late writes 5.7 ps off their plan | the same, 8 ps off | 0 runts, 0 lost edges, one boundary step of -0.01 ps |
| Gray register, then a ripple of three 1-fin XORs into the code register | 3 runts, 0 lost edges | 4 lost edges | 0, 0 |
| Gray register, then XORs of 2 fins at most two deep (kept) | 3 runts, 0 lost edges | 0, 0 | 0, 0 |

- **Gray leaves.** Each leaf of the tree took the tap whose Gray code is its path, so the tree
  decoded the pins itself. The tree's delay then depended on which taps its unselected branches
  carried: at ff the boundary steps spread from -0.01 to 6.3 ps (one step back), against 2.0 to 3.8
  ps before, and pick fell 5.7 ps later at tap 8 than at tap 0 at tt, so the late writes missed
  their plan. In binary order every branch carries taps at the same spacing from the selected one,
  and the steps stay even.
- **Ripple decoding.** A Gray register (master and keeper as in the code register, clocked from pick
  through two inverters) takes the pins on a pick fall, the bits are decoded, and the code register
  takes them on the next pick fall, so its input never changes near its clock. With three 1-fin
  XORs in a ripple the lowest bit settled 242 ps after pick fell at ss, 7 ps before the code
  register closed, so the moves 71 to 63 and 64 to 63 switched sel6 on one fall and sel3 a period
  later, and four 460 to 495 ps cycles lost an edge.
- **Two-deep decoding (kept).** bin5 is gs6 XOR gs5, bin4 is bin5 XOR gs4 and bin3 is bin5 XOR
  (gs4 XOR gs3), with 2-fin XORs and slaves. No late write and no other move loses an edge at any
  corner. A coarse move now reaches the tree a period later than before, which the bench's plan and
  the logic's model allow for.

The late writes lead pick by 17.9 to 23.4 ps at tt, 24.8 to 33.0 ps at ss and 13.9 to 18.8 ps at ff.
The line's other figures moved by less than 0.1 ps against the single register. The runts at tt are
those of the jumps that the sequencer never makes: two on 127 to 0 as before, and on 0 to 127 a
bump of ck to 0.197 V inside a low phase, above the 0.175 V limit, at 80 ps after ck fell, where
pick shows a 41 ps pulse that block holds back only in part. With the Gray register the fine code
reaches the line a period before the coarse code on this jump, which it did not before.

The model bench's strobe deck holds code 8 a period longer for the Gray register, and its run then
ended at 10047.0 ps where its reader needed 10047.5 ps: the deck wrote its stop time to four
digits, which had happened to be enough before. The first lane run at tt on this line stopped there
(`signoff sim signoff/julswingslice.toml lane --corner tt`, 2026-12-21). The stop time is now
written to seven digits, and a test holds the deck's stop at or after the reader's.

## Switching between two taps

A switch leaves no runt if ck stays low from the old tap's fall until the new tap's next rise, or
if the new tap rose so lately that what is left of its high phase is still a full pulse. The
selects change about 110 ps after the old tap falls at ss, so the tree shows the new tap only when
it may already have risen, and pick alone cannot tell a tap that has just risen from one that was
high before the old tap fell (127 to 0 at ss gave a 36.8 ps high pulse) or one that rose as the old
tap fell (case R1 at ff left ck low for 45 to 47.5 ps).

A second tree on the same selects now shows the next tap down the chain (tap c + 1 for tap c, and a
stage 16 after tap 15 for this alone). recent is its output inverted. If pick is high when late
rises and recent is low, the selected tap rose more than about a coarse step ago, and ck waits for
its next rise, which comes at most 1.7 periods after the old tap's last rise. Otherwise the pulse
passes. The choice is latched when late rises, and block is cleared if pick is low or the latch
says pass. late rises about 90 ps after pick falls at ss and 59 ps at tt, after both trees have
settled for nearly every move and before the old tap's next rise.

The attempts, first on a scratch deck of 19 codes (the far jumps, one-tap moves at fine codes 1 and
7, the boundaries 7/8 and 63/64, with the logic's change time and holds for the slow corner), then
on the delay bench as described below (schematic, 2026-12-20):

| Line | Seen |
|---|---|
| next-tap tree, recent through three inverters, late two stages longer (scratch deck) | ff: no runt or lost edge. ss: no runt, lost edges at 119 to 111 (459 ps cycle) and 57 to 7 (489 ps), because recent settled about 100 ps after pick fell, after late |
| recent through one inverter (scratch deck) | ss: 9 lost edges (456 to 489 ps cycles, the one-tap moves down at fine code 1 and the boundaries): recent fell while block was being cleared and the clear stopped halfway |
| choice latched when late rises, 8-fin clear stack, 8- and 5-fin drivers for sel3 and sel4 (scratch deck) | ff: no runt or lost edge, shortest low phase 53.7 ps. ss: 2 runts at 119 to 111 (43.3 ps high). The latch's 1-fin keeper held it against the stacked pull-up of stale, so it passed every tap |
| the same on the delay bench, which then also made 15 one-tap moves up (71 moves) | tt: 4 runts, at 127 to 0 and 0 to 127. ss: no runt or lost edge |
| late 5 ps later (0.4 fF on late_c) | tt: the same 4 runts. ss: 3 runts, at 120 to 56 and 48 to 47 |
| late two capacitor-free stages longer | tt: the same. ss: 29 of 71 moves missed their delay and reads of one code spread by 5.4 ps, not examined further |
| latch without keeper, 4-fin pull-up for stale, late as in the first bench run | tt: 2 runts at 127 to 0. ss: 2 runts at 48 to 47, a change that reached the register 32 ps before pick fell |
| the same line, the bench keeping every change out of that span (final) | see the figures below |
| the choice latched, and a high tap passed, two 1-fin stages after late (late_f) | tt: no runt, lost edge or miss. ss: 18 misses and 1 lost edge, not examined further |
| the same with 2- and 3-fin stages | tt: no runt, lost edge or miss. ss: 10 misses and 1 lost edge |

The first three bench rows, like the scratch row before them, ran with the latch held by its
keeper. The last two ran the final bench
outside the sign-off tool on lines that were not kept, so the final line is the one before them.

The move 119 to 111 of the scratch deck shows the late write again: the code reached the register
21 ps before pick fell, sel4 switched 40 ps after pick fell and sel3 a period later, so the tree
showed tap 12 for a cycle and settled after late.

## Strobe table of the model bench

Tap 0 now follows the fine stage, about 200 ps after ck_rcv at ss, and the model bench looked for
it within 100 ps, so its strobe table failed. Its search for tap 0 now spans 400 ps, and its run
ends with three periods at code 8 instead of two, because the coarse switch now reaches the edge
that it reads a period later. Scratch runs of that deck and table on the line before the tree of
the next taps (2026-12-20, schematic) give no reversal of t_ck or t_ckb at any corner, a range of 400 ps at tt, 655 ps at ss
and 256 ps at ff, and a largest step of 3.9, 6.5 and 2.8 ps. The deck's recent probe now reads the
inverted next tap, so its switch_overlap_ps is the late window less the time in which a newly
selected tap still counts as fresh.

## Figures of the delay bench

The bench makes two runs a corner. The tap run probes every tap. It holds code 0 for six strobe
periods and then fine codes 1 to 7 at tap 0 for three periods each (the code changes 100 ps after a
wck edge, while ck_in is high at every corner), and code 7 for seven periods, so that its edges
reach tap 15 at ss. Each fine code is read on its third edge and must agree with its second within
1 ps at every tap, because the first edge after a change of all three fine bits comes 8.7 ps late
at ss. This gives the delay from wck to every tap at every fine code, rising and falling, and the
receiver's delay.

The move run starts at code 127, jumps end to end and back, and then walks down the taps. At each
tap t from 15 to 1 it moves one tap down at fine code 7 and crosses the boundary above it, up and
back (8t - 1, 8t, 8t - 1), and at code 120 it makes the half-period jump of case R1 and returns.
These 49 moves cross every boundary both ways, make every one-tap move down and the far jumps.
After the boundary 63/64 it adds four late writes (63 to 71, 71 to 63, 63 to 64, 64 to 63, section
Late writes into the code register), 53 moves in all. The
move up across a boundary switches the tree one tap up while the edges in flight still carry fine
code 7, and its fine code reaches ck a few periods later. Each change is placed from the tap run's
delays:

- A change of the coarse tap alone comes 10 ps before the old code's ck rises, so the tree
  switches when that pulse ends. It is read on the new tap's second edge after the switch, because
  the first can be 1 to 3 ps off at ss.
- A change of the fine code comes between just after ck_in falls and 25 ps after it rises, so the
  next wck edge carries it (at ss a change 55 ps after the rise waits a period). It is read on the
  second edge that carries it.
- No other change comes 25 to 95 ps before the old code's ck fall, where it would reach the
  register just before pick falls (section Late writes into the code register).
- A late write is placed so that the code's midpoint at its source comes a share of the pick to ck
  fall delay at tap 0 before the old code's pick falls, 0.65 of it for the one-tap pair and 0.85
  for the boundary pair. The run probes pick, and the bench fails if a late write lands more than
  5 ps off its plan. A late write is held a period longer than other moves.

Each code is held until its read edge, which may come up to 40 ps after the next change. The plan
takes a coarse change to reach the tree at the first ck fall at least 70 ps after it.

The table of 128 codes is composed. Each tap is read directly at fine code 7 (on its last visit in
the move run), and each other fine code adds that tap's own shift from fine code 7 in the tap run.
The bench checks this against the codes it also reads directly, fine code 0 at every tap in the
move run and every fine code at tap 0 in the tap run, and gives the largest difference as
composed_error_ps. repeat_spread_ps is the largest spread of a code read more than once. The
runts, lost edges and misses count every move of both runs, and the `_far` figures give the share
of the end-to-end and half-period jumps. Runts are high or low pulses under 50 ps (40% of the half
period) or short of their rail, and a lost edge is a ck cycle longer than 1.7 periods. Figures from
`signoff sim signoff/julswingslice.toml delay --corner C` on the line with the Gray register, with
the late writes, schematic, 2026-12-21:

| Figure | tt | ss | ff |
|---|---|---|---|
| range_ps | 401.6 | 655.3 | 257.5 |
| max_step_ps | 4.67 | 6.53 | 3.65 |
| nonmonotonic_steps | 0 | 0 | 0 |
| boundary steps | 2.3 to 4.7 ps | 3.9 to 6.4 ps | 2.1 to 3.7 ps |
| ckb_skew_ps | 1.50 | 2.27 | 0.95 |
| ckb_max_step_ps, ckb reversals | 5.93, 0 | 8.69, 0 | 4.05, 0 |
| composed_error_ps, repeat_spread_ps | 0.19, 0.16 | 0.97, 0.43 | 0.31, 0.15 |
| moves, runts, lost edges, misses | 60, 3, 0, 0 | 60, 0, 0, 0 | 60, 0, 0, 0 |
| the same, far jumps only | 4, 3, 0, 0 | 4, 0, 0, 0 | 4, 0, 0, 0 |
| the same, late writes only | 4, 0, 0, 0 | 4, 0, 0, 0 | 4, 0, 0, 0 |
| cpu_s | 601 | 653 | 591 |

The three corners ran at once, beside a lane run and two runs of other benches, so cpu_s is higher
than on a quiet machine. Every runt is on a jump that the sequencer never makes: two on 127 to 0,
where ck edges come 202 and 146 ps apart, and one on 0 to 127 (section Gray code on the pins).
Probe runs of 127 to 0 on the earlier lines show the cause: tap 0 rose 1 to 2 ps before tap 15
fell, the tree showed it at pick_b 54 ps after pick fell and stale followed about 8 ps later, while
late rises 59 ps after pick falls, so the latch takes the choice before stale has settled and a
pulse of under 50 ps goes through. On the single code register the same jump at ss waited, as it
should, for tap 0's next rise, but its fine code reached ck a period after the bench's plan and
the read was a miss. With the Gray register the coarse code comes a period later and ss has no
miss.

The same bench on the single code register (2026-12-20, schematic) read 2 runts and 2 lost edges
at tt, both edges on the late writes of the moves down, a miss at ss, and ranges, steps and skews
within 0.2 ps of the table above except ckb_max_step_ps (5.08, 8.25, 3.96 ps) and the boundary
steps at ff (1.9 to 3.8 ps).

## Holds of the strobe testbench

The strobe testbench held each fine code for about 600 ps, and at ss it read a boundary step of
74.5 ps and fine steps of 0.1 and 10.4 ps, because a new fine code waits up to a period and a half
for its window and then passes the whole line. Each code is now held for that and one more period
at the slow corner's delay, 4 periods at tap 0 up to 7 at tap 15, and the run is 19.55 ns instead of
13.7 ns. `signoff sim signoff/julswingslice.toml strobe` on 2026-12-20, schematic:

| Figure | tt | ss | ff |
|---|---|---|---|
| range_ps | 399.1 | 654.6 | 254.7 |
| fine_step_ps | 3.57 | 6.39 | 2.17 |
| boundary_step_ps | 3.98 | 5.23 | 2.97 |
| max_step_ps | 3.98 | 6.39 | 2.97 |
| nonmonotonic_steps | 0 | 0 | 0 |

On the line with the tree of the next taps and the Gray register the same testbench reads ranges
of 400.4, 654.1 and 255.8 ps, fine steps of 3.57, 6.17 and 2.16 ps, boundary steps of 4.63, 6.47
and 3.46 ps and no step back at tt, ss and ff (2026-12-21, schematic).

The model bench's strobe deck still reads its table on this line:
`signoff sim signoff/julswingslice.toml model --corner tt` (2026-12-20, schematic) gives t_ck of
417.3, 618.6 and 818.3 ps at codes 0, 64 and 127, no reversal of t_ck or t_ckb, a switch_overlap_ps
of 44.9 ps, and meets its three rows (bring-up 176.6 us, no failures, a margin of 0.439 UI).

## Run time of the delay bench

The bench before held each of the 128 codes three strobe periods on two staircase runs and gave
every move of its jump runs the whole line delay and a period and a half, 167 ns of transient a
corner at the 3 ps step, and took 995 to 1079 CPU s. The present bench keeps the 3 ps step and
simulates 51.7, 59.2 and 49.0 ns at tt, ss and ff (47, 54 and 44 ns before the late writes):

- The table comes from the tap run and 16 direct reads instead of 128 held codes.
- Every change is placed from the corner's own delays and held only until its read edge. Two
  periods a code were not enough before, because a change that came while pick was low waited a
  period, and the first edge after a switch is off.
- The fifteen one-tap moves up at fine code 7 were left out. The moves up across the boundaries
  make the same switch of the tree, with fine code 7 in flight.

Its runs before the late writes took 308, 314 and 307 CPU s at tt, ss and ff, on a machine that
other benches kept busy. The four late writes add about 4.5 ns to the move run (51.1 against 46.6
ns at ss), and the runs with them took 317, 410 and 367 CPU s. The tree of the next taps and its logic add 82 transistors to the line's 351, about a fifth of
the deck's transistors. Reading each fine code on its second edge and each coarse move on the
new tap's second edge costs about a period a move, and a boundary waits for the line's whole delay
before its fine code shows.

The composed codes agree with the direct reads within 0.24, 2.3 and 0.37 ps (composed_error_ps;
the 2.3 ps at ss is the unsettled read of code 0), and a code read more than once within 0.4 ps
(repeat_spread_ps). At tt the table lies 1.6 to 3.5 ps above the one of the bench before, which ran
on the line before the tree of the next taps: 2.2 ps at code 0, 2.6 ps at code 8, 2.1 ps at code 64
and 3.4 ps at code 127. The second tree loads every tap buffer and stage 16 loads tap 15, and the
steps differ by at most 1.5 ps, at the last boundary. In earlier staircase runs a 12 ns piece of the
ss deck took 87 CPU s at the 3 ps step and 47 s at 8 ps, where every ck edge moved by 4.6 ps on
average and by up to 6.8 ps. A reltol of 3e-3 instead of 1e-3 did not shorten a tt run of the
present line (58.6 against 54.4 CPU s for 8.6 ns on the busy machine).

## Open

The line now steps its own coarse tap, so the tree sees no far jump outside reset; the first two
items below and the figures of this note are of the line before that. The tree of the next taps
and the choice it fed have since been removed, and the fine stage's constant leg and slaves have
changed (Strobe delay line: coarse stepping inside the line).

- The jumps from 127 to 0 and from 0 to 127 leave 3 runts at tt (section Figures of the delay
  bench). On 127 to 0 the choice is latched before the tree has shown tap 0. Latching the choice and passing a high tap two
  stages after late clears tt but gives misses and a lost edge at ss, and making late itself later
  (with the latch still held by its keeper) did not clear tt (attempts above). A late that follows the tree's settling over the corners, or a block that is
  set only when the selects change, has not been tried. The sequencer never makes these jumps,
  and their runts are also given apart (runts_far).
- The first edge after a change of all three fine bits comes 8.7 ps late at ss, and the first edge
  after a coarse switch 1 to 3 ps early. Both are left out of the reads.
- The bench cost 5.3, 6.8 and 6.1 CPU minutes at tt, ss and ff on the single code register,
  against about 4, and the Gray register holds each coarse move a period longer.
- The largest step at ss is 6.5 ps, the second fine step, against the plan's 6 ps, because each
  added unit of the interpolator moves x less than the one before. The strobe testbench reads
  6.39 ps there.
- ckb's delay steps by up to 8.69 ps at ss (8.25 ps on the single code register, 7.8 ps before
  the late writes). Tap 8 is now read
  directly on the late write 63 to 71, its last visit, where ckb comes 1.6 ps earlier against ck
  than on the visit before, and the cause has not been examined.
- ck's high time runs from 112.5 ps at tap 15 to 129.3 ps at tap 0, because the chain stages lose
  about 1 ps of high time each at ss.
