# Strobe delay line: slow corner

At ss the coarse step is 41 ps, against 16 ps at ff and 25 ps at tt. Three problems were open at
ss: the strobe testbench read a 15.1 ps step from code 63 to 64, one-tap moves down lost a ck edge,
and nothing had yet run the code changes of the sequencer on the transistor line. The `delay` bench
now does that at every corner (table at the end).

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
selects change, and the next edge is steady.

## Late writes into the code register

The logic changes the code at a fixed time after a wck edge, which at ss and code 16 fell 26 ps
before pick fell. The master's 1-fin pass gate left hold3 and hold4 half written, sel4 switched
61 ps after pick fell, after late had cleared block, and sel3 switched a period later. The tree
passed tap 0 for a moment and ck showed a 5 ps pulse. Each master now has a keeper that turns on
when the master closes, so a half-written bit reaches a full level before the slave opens. The
same moves (8, 16, 15, 16, 15) then showed no ck pulse under 68 ps, and no boundary move of the
delay bench at ss leaves a runt.

## Strobe table of the model bench

Tap 0 now follows the fine stage, about 200 ps after ck_rcv at ss, and the model bench looked for
it within 100 ps, so its strobe table failed. Its search for tap 0 now spans 400 ps, and its run
ends with three periods at code 8 instead of two, because the coarse switch now reaches the edge
that it reads a period later. Scratch runs of that deck and table on the final line (2026-12-20,
schematic) give no reversal of t_ck or t_ckb at any corner, a range of 400 ps at tt, 655 ps at ss
and 256 ps at ff, and a largest step of 3.9, 6.5 and 2.8 ps.

## Figures of the delay bench

The bench measures every code's steady delay from wck to ck on two staircase runs (coarse taps up
and down at each fine code, three strobe periods a code). Two more runs cross every coarse
boundary both ways, with a one-tap move at fine code 7 between boundaries. The jumps that the
sequencer never makes run on their own: the half-period jump of case R1 (120 to 56 and back, half
a strobe period at ff), fine 0 to 7 at tap 15, and 127 to 0 and back. The runts, lost edges and
misses count every move, and the `_far` figures give the share of this last run. Runts are high
or low pulses under 50 ps (40% of the half period) or short of their rail, and a lost edge is a ck
cycle longer than 1.7 periods. Figures from `signoff sim signoff/julswingslice.toml delay --corner C`
on the final line, schematic, 2026-12-20:

| Figure | tt | ss | ff |
|---|---|---|---|
| range_ps | 400.3 | 655.5 | 256.4 |
| max_step_ps | 4.23 | 6.58 | 3.31 |
| nonmonotonic_steps | 0 | 0 | 0 |
| boundary steps | 2.7 to 4.2 ps | 4.2 to 5.7 ps | 2.1 to 3.3 ps |
| ckb_skew_ps | 1.53 | 2.29 | 1.01 |
| ckb_max_step_ps, ckb reversals | 5.60, 0 | 8.50, 0 | 4.05, 0 |
| moves, runts, lost edges, misses | 174, 0, 0, 0 | 174, 2, 0, 0 | 174, 4, 0, 0 |
| the same, far jumps only | 5, 0, 0, 0 | 5, 2, 0, 0 | 5, 4, 0, 0 |
| cpu_s | 995 | 1050 | 1079 |

The four boundary moves up that missed their delay at ss in the first runs now reach it, with a
period and a half allowed for the fine code's window. The two runts at ss are the 127 to 0 jump,
a 36.8 ps high pulse on ck and a 29.6 ps low pulse on ckb. The four at ff are the half-period
jump of case R1, which leaves ck low for 44.9 ps (120 to 56) and 46.7 ps (56 to 120), and ckb high
for 45.9 and 47.5 ps. The three runs printed the runts, lost edges and misses without the far
run, so their rows read 0 runts at ff. The totals in the table are read from the same runs' waves
with the bench's present count, which covers every move.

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

The model bench's strobe deck still reads its table on the final line:
`signoff sim signoff/julswingslice.toml model --corner tt` (2026-12-20, schematic) gives t_ck of
415.1, 616.7 and 815.4 ps at codes 0, 64 and 127, no reversal of t_ck or t_ckb, and meets its
three rows.

## Run time of the delay bench

CI runs the bench at three corners, so it should cost about 4 CPU minutes a corner. On the final
line it costs 16.6 CPU minutes at tt (cpu_s in the figures of the delay bench). Most of that is the
staircase: 128 codes at three strobe periods each, 52 ns of transient in two runs, about 10.8 CPU
minutes at tt. We looked at three ways to cut it.

- A larger time step. A 12 ns piece of the ss staircase deck took 87 CPU s at the 3 ps step (7.3 s
  per ns) and 47 s at 8 ps. At 8 ps every ck edge moved by 4.6 ps on average and by up to 6.8 ps,
  and the spread between codes (about 2 ps) is a third of a fine step, so we kept 3 ps. At 7.3 s
  per ns, 4 CPU minutes buy 33 ns of line, about one strobe period per code with nothing left for
  the moves. No run at a step finer than 3 ps has been made, so the error of the 3 ps step itself
  is not known.
- Two periods per code. In earlier staircase runs (2026-12-20, ss and ff on the final line, tt on
  the line before the 2-fin ckb pass gate), the third ck edge after a
  one-tap move lies within 0.3 ps of the steady delay at every corner. The second edge is
  still one coarse step off after moves down at tt (26.7 ps) and 19.7 ps off at ss, and 2.4 ps
  off after moves up at ss. This fits the code register, which takes a new coarse code while
  pick is high and passes it on when pick falls, so a code that arrives while pick is low waits
  a whole period.
  Two periods per code will only work with each change placed in pick's high phase, which needs
  the corner's delays before the run.
- Fewer jumps. The half-period jump of case R1 now runs once each way instead of twice. The
  bench's CPU at tt went from 1097 s (the run on the line before the 2-fin ckb pass gate) to 995 s.

The 4-minute figure is not met. The next step is the change placement above, which could cut the
staircase by a third.

## Open

- The end-to-end jump from 127 to 0 at ss leaves a 36.8 ps high pulse on ck. Tap 0 is already
  high when the selects change, it reaches pick about 46 ps later, just before late rises, so
  recent lets it through, and tap 0 falls soon after. recent only sees when pick rises, and after
  a switch that is about the same time whatever the new tap did before. A fix needs the loop from
  a tap's fall to the select change (about 95 ps at ss, against a window of 84 ps for a move down)
  short enough that one-tap moves switch while both taps are low, so that recent can go. No fix
  has been tried yet. The sequencer never makes this jump, and its runts are also given apart
  (runts_far).
- At ff the half-period jump of case R1 leaves pulses of 44.9 to 47.5 ps, just under the runt
  threshold of 50 ps, once on ck and once on ckb in each direction. The two taps are never both
  low, which is why the sequencer moves one coarse tap at a time. No fix has been tried yet.
- The largest step at ss is 6.6 ps, the second fine step, against the plan's 6 ps, because each
  added unit of the interpolator moves x less than the one before. The strobe testbench reads
  6.39 ps there.
- ckb's delay steps by up to 8.5 ps at ss, and ck's high time runs from 112.5 ps at tap 15 to
  129.3 ps at tap 0, because the chain stages lose about 1 ps of high time each at ss.
- The bench costs 16.6 to 18.0 CPU minutes a corner against about 4 (section above).
