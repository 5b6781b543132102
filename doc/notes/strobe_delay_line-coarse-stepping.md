# Strobe delay line: coarse stepping inside the line

The line now moves its own coarse tap. The tap tree sees only one-tap moves whatever the logic
writes, so the race between a far tap's rise and the old tap's fall (the 3 runts at tt on 127 to 0
and 0 to 127) cannot arise outside reset.

## Design

The coarse pins still carry a Gray code, because a one-tap write then changes one pin, which a
register takes whole. Four registers and some logic sit between the pins and the code register:

| Part | What it does |
|---|---|
| tick | late through two inverters. It rises after the tree has settled and is free of the tree's passing selections, because gated is |
| phase | toggles on every tick and is held low during reset, so the ticks that find it high (step ticks) come every second period |
| Gray register | takes the pins on step ticks and on every tick during reset, so the target holds still for two periods before each step |
| target | the Gray register decoded to binary by the XORs that were already there |
| coarse register | binary, on tick. On a step tick it moves one tap toward the target, during reset it takes the target |
| code register | unchanged, clocked by pick. It takes the coarse register on the next fall of pick and drives the selects |

The step is worked out from the target and the coarse register: a mux chain from the lowest bit
finds the target's bit at the highest difference (up or down), an AND chain gives the bits to
toggle, and phase and reset choose at the end between the step, the coarse register itself and the
target. Both inputs of the step change only on step ticks, so it has two periods to settle, and
phase and reset reach the coarse register's input through two muxes.

The coarse register counts in binary, not in Gray code. It is clocked from tick and read by the
code register half a period later, so no bit of it can be caught changing, and the tree takes
binary selects.

A write reaches the tree 2.5 to 4.5 periods after it lands (the Gray register waits for a step
tick, the coarse register steps on the next one, the tree follows at the next fall of pick), and a
far write then walks one tap every second period: 30 periods from code 127 to 0. During reset the
Gray register and the coarse register follow the pins on every tick, so a deck from rest and each
step of the sequencer, which holds the divider reset through every move, reach the tree within
three periods. The first tick after the release holds, so that a step never follows a load by a
single period.

The output gate now clears block on late alone and passes whatever the tree shows then. The tree
of the next taps, stage 16 and the choice that they fed (section Lost edges at ss) are gone, and a
dummy inverter on tap 15 stands in for stage 16. A new tap one step earlier falls at least a period
less a coarse step after the old one, so what is left of its pulse after late is long enough
(86 ps at ss with 0.3 fF, the worst seen).

The line has 777 devices against 547 before its own coarse stepping (a register is 20 devices:
two clocked inverters with clocked keepers, and two inverters after it).

## Attempts

Each attempt ran from rest at code 127, jumped to 0 and back to 127 (scratch decks of the delay
bench's receiver, line and divider, `uic`, 3 ps steps, schematic, 2026-12-21), at tt, ff and at ss
with the wire loads doubled, the slowest case.

| Line | tt, ff | ss, 0.3 fF |
|---|---|---|
| 1. registers with a pass-gate master, as the Gray register had | walks both ways, no runt | the coarse register hunts between taps 14 and 15 and jumps 13 to 15, 6 runts on ckb |
| 2. masters as clocked inverters; late_c and late_d given wire loads with smaller capacitors | no runt | late 121.7 ps after pick falls against a low phase of 123 ps, so ck rises 87 ps after pick, ck high 49 to 97 ps, 20 runts |
| 3. late driven by 3 fins and late_b by 2 | | late at 100.3 ps, block cleared at 111.8 ps, ck high 124.5 ps; the coarse register still wrong |
| 4. two inverters after each register | | the first tick after the release steps one period after the last load and takes a step that has not settled (15 to 12) |
| 5. phase held low during reset | no runt | the step taken before its AND chain had settled, after a period shortened by a move down (15, 14, 15) |
| 6. phase and reset applied after the step by two muxes | walks both ways at tt, no runt | the coarse register took 15 where its input read 11, and the tree showed 12 while the register held 13 |
| 7. the step restored by an inverter, the last two muxes of 2 fins, a faster phase register | walks both ways, no runt | walks both ways one tap every second period, no runt, one lost edge (a 454 ps cycle on the step from tap 8 to 7 at fine code 0) |
| 8. block cleared on late alone, without the tree of the next taps (final) | walks both ways, no runt, lost or added edge | walks both ways, no runt, lost or added edge, longest ck cycle 415.1 ps |

- **1.** The master passed the next value through its n-channel device while tick_b was still high
  after tick rose, and the next value is one mux away from the register's own output, so the
  value raced round the loop at the slow corner's edges. Two clocked inverters cannot pass a value
  through both during an overlap of the clocks.
- **2.** The original late chain carried fixed capacitors and no wire load on late_c and late_d,
  so at 0.3 fF it was not slower, and its wire loads made it slow there. The original line at ss
  with 0.3 fF is close to the same edge: late 108 ps after pick falls, and ck rises 60 to 62 ps
  after pick (scratch run of the model bench's strobe deck on the line before this work). A late
  with a sharp edge clears block well before the selected tap rises, which the tree's one-tap
  moves allow (the selects settle 17, 22 and 48 ps after pick falls at ff, tt and ss with 0.3 fF).
- **3.** The register's output was held by a one-fin keeper while tick was low, and the code
  register's master, whose node drives 16 fins of gate, shared its charge through a pass gate each
  time pick rose, so coarse3 sat at 0.5 V.
- **4, 5.** Reset held phase high, so the first tick after the release stepped one period after the
  last load. With phase held low that tick holds, but phase still started the AND chain, and a move
  down shortens a period to 195 ps at ss with 0.3 fF, less than phase, the chain and the muxes
  need.
- **6, 7.** Three pass gates of one fin in a row (the step, phase and reset muxes) into the
  register's input fell over 90 ps at ss with 0.3 fF, and the nodes between them shared charge when
  phase switched. The step is now restored before the two muxes, which carry the inverted value.
  The lost edge of line 7 comes on a step down across a four-bit change of the selects, where the
  new tap rises 78 ps after the old one falls, before late (100 ps); its next tap did not read as
  low in time and ck waited a period.
- **8.** Section Lost edges at ss.

## Lost edges at ss

Both lost edges that line 7 left came from the choice that the output gate made when late rose,
not from the switch of the tree itself.

- Code 95 to 96 at ss, in the delay bench's move run. The fine code goes from 7 to 0 at once and the
  coarse tap from 11 to 12 two periods later, and here both reached tap 11 in the same period. Its
  low phase was 73 ps long instead of about 125 ps. The selects went from 1011 to 1100 with sel3
  first, so the tree showed tap 10 for a moment, which was high, and pick rose 59 ps after it fell.
  It was still high when late rose, and the tree of the next taps showed tap 11, high too, so the
  gate took the pulse for a stale one and ck waited a period (a 506.2 ps cycle, 487.0 ps on ckb).
- Code 8 to 7 at ss with 0.3 fF, on the walk from 127 to 0. All four selects change there, and the
  tree of the next taps, of 1-fin pass gates, had not settled when late rose.

The tree of the next taps was there to tell a tap that had been high for long from one that had
just risen, after a far jump. Outside reset the tree now sees one-tap moves only, and then a new
tap that is high when late rises leaves a pulse of about a period less a coarse step less the late
window (86 ps was the shortest seen, at ss with 0.3 fF). So line 8 clears block on late alone and passes whatever the tree
shows. The tree of the next taps, stage 16 and the latched choice (84 devices) are gone, and the
deck runs about a fifth faster. A far jump during reset, when the divider is held, can now leave a
short ck pulse, and the sequencer moves one tap at a time even there.

| Run (scratch, schematic, 2026-12-21) | line 7 | line 8 |
|---|---|---|
| the delay bench's writes 96, 95, 96, 104 from rest at code 88 (3.31 to 4.85 ns), ss | lost edge on ck and ckb, 506.2 and 487.0 ps cycles, as in the bench | no runt, lost or added edge, ck cycles 225.9 to 292.2 ps |
| 127 to 0 and back from rest, tt | no runt | no runt, lost or added edge, ck low at least 68.6 ps |
| the same, ff | no runt | no runt, lost or added edge, ck low at least 101.0 ps |
| the same, ss, 0.3 fF | one lost edge (454 ps cycle) | no runt, lost or added edge, ck high at least 86.0 ps |

The scratch deck of the first row reproduced the bench's lost edge to 0.1 ps and cost 78 CPU s on
line 7 and 61 CPU s on line 8. On the walk at ss with 0.3 fF the longest ck cycle is 415.1 ps, on
the first step down after 0 is written. The new fine code 0 reached the line while x was high and
cut a high phase of the taps to 80 ps, the step from tap 15 to 14 came on that pulse, the tree
showed tap 14 high for about 13 ps inside the block window, and ck waited for its next rise. The
cycle is inside 1.7 periods, so the bench would not count it, although a pulse is missing (section
Open).

## Fine range of ckb

ckb follows the falling edges of x, which the pull-down legs make, and the constant leg of the
interpolator pulled down with 1.5 units (3 fins) against 1.33 units of pull-up (4 fins). So ckb's
fine range was 2.3 ps shorter than ck's at ss and its boundary steps reached 8.0 ps. Tap runs of the
delay bench (scratch, tap 0 and every tap at fine codes 0 to 7, schematic, 2026-12-21), with the
boundary step estimated as tap t + 1 at fine code 0 less tap t at fine code 7, without the tree:

| Constant pull-down leg | ss, ck / ckb fine range | ss, ckb boundary estimate | largest fine step at ss, ck / ckb |
|---|---|---|---|
| 3 fins (line 8) | 35.90 / 33.49 ps | 6.40 to 6.93 ps | 6.37 / 5.73 ps |
| 2 fins (line 9) | 36.39 / 35.22 ps | 4.70 to 5.21 ps | 6.48 / 6.04 ps |
| 1 and 2 fins in series (line 10) | 36.39 / 36.32 ps | 3.60 to 4.12 ps | 6.48 / 6.23 ps |
| the same, stronger fine slaves (line 12, final) | 35.93 / 36.27 ps | 3.65 to 4.17 ps | 6.34 / 6.63 ps |

Line 9 passed the delay bench at every corner, but the composed table of ckb at ss stepped 6.40 ps
at the boundary 7/8 and 6.11 ps at 71/72, where the tree's delay after the tap is about 1 ps longer
than after tap 0 and tap 8. Line 10 puts about 0.7 units on the constant leg, and line 12 keeps
it (section Fine code changes at ss). On line 12 the fine range and the coarse step at every tap
from 1 to 15 were:

| Corner | ck fine range / coarse step | ckb fine range / coarse step |
|---|---|---|
| tt | 22.04 to 22.26 / 25.02 to 25.32 ps | 22.00 to 22.10 / 24.64 to 25.02 ps |
| ss | 35.93 to 36.02 / 41.04 to 41.36 ps | 36.27 to 36.32 / 39.93 to 40.46 ps |
| ff | 14.40 to 14.59 / 15.89 to 16.26 ps | 14.01 to 14.15 / 15.84 to 16.22 ps |

## Fine code changes at ss

On line 10 the delay bench stopped at ss: after the write 31 to 32 (fine code 7 to 0, tap 3 to 4)
a low phase of the chain was 45 ps at tap 12 and 23 ps at tap 14, and tap 15 never fell. The slave
of the fine code opens when tap_l falls, and at ss its 1-fin stacks turned the weights over 30 to
45 ps later, while x was still falling after tap_l. en falls one inverter before en_b rises, so for
a moment neither leg of a bit pulled x down, x stalled, and its fall came about 20 ps late, just
before the new code moved its rise about 36 ps early. The chain at ss shortens a low phase under
about 60 ps further at every stage and lengthens a longer one.

Scratch decks of the bench's receiver, line and divider at ss (schematic, 2026-12-21) ran two
patterns: A from rest at code 31 with 32 written at 3.0227 ns (the bench's write less 20 periods),
and B from rest at code 24 with 23, 24 and 32 written at 2.9862, 3.4822 and 3.9862 ns (the writes
where line 11 failed in the bench, less 12 periods). The figures are the shortest low phase after
the change at tap 0 and at tap 15:

| Line | A | B |
|---|---|---|
| 9 (constant pull-down of 2 fins) | 64, 72 ps | 61, 64 ps |
| 10 (1 and 2 fins) | 56 ps, lost at tap 14 | |
| 10, en and en_b of bits 1 and 2 with half their pull-down fins | 60, 62 ps | |
| 9, the same | 70, 81 ps | 59, 59 ps |
| 11: 10, en and en_b of bit 2 with 1 pull-down fin against 4 | 71, 82 ps (70 to 91 ps at tap 0 over six write times 42 ps apart) | 53 ps, lost at tap 9 |
| 10, slaves and the inverters that feed them of 2, 2 and 4 fins for bits 0, 1 and 2 | 69, 80 ps | 70, 80 ps |
| 12: 10, slaves and their inverters of 2 and 3 fins for bits 1 and 2, ctap_l 1.75 fF (final) | 68, 77 ps | 68, 78 ps |

Line 11 tried to make the handover overlap: en and en_b rose fast and fell slowly. But at ss the
slave had not even brought fs2 past 0.47 V when its window closed, so en2 fell slowly and en2_b,
which follows it, rose too late to overlap. The bench then stopped on pattern B's lost phase
(table below). A stronger slave turns the weights over before x falls, which the new code pulls
down at once from tap_e. Its clock gates load tap_l, and with 2, 2 and 4 fins the fine range grew
by 2.0 ps at tt and the boundary steps at ff fell to 0.4 to 0.9 ps. With a lighter ctap_l (1.6 fF)
the range came back, but the fine steps at tt ran unevenly from 1.8 to 4.2 ps, and the tap run at
ss read fine code 5 1.5 ps apart on two edges, which we took for the larger slaves' clock
feedthrough on fs. Line 12 stays with 2 and 3 fins and gives tap_l 0.2 fF less.

At ss with 0.3 fF, pattern B on line 12 still left a 58 ps low phase at tap 0, which the chain lost
by tap 7. A line 13 opened the slaves' window when tap_e falls instead of tap_l, 40 ps earlier. A
weight change then can only move x's fall, which comes after tap_l has fallen at every fine code,
and pattern B at ss with 0.3 fF gave 90 ps at tap 0 and 98 ps at tap 15. But the slaves' gates
moved from tap_l to tap_e, and the fine range at tt fell from 22.0 to 18.9 ps (boundary steps of
5.6 to 6.5 ps at tt), and the fall of the last edge of each fine code took a share of the next code
(1.2 to 5.1 ps), so the tap run failed its steadiness check at tt and ss. It needs the fine stage's
loads balanced again and the tap run's reads moved, and we have not done it (section Open).

A time step of 4 ps instead of 3 ps cut the tap run's CPU time by about a third at tt and ss and
moved its fine steps by up to 0.25 ps, but at ff the run collapsed its time step at 4.97 ns, and the
rerun at 3.2 ps read fine steps up to 0.6 ps away from the 3 ps run. The bench keeps 3 ps.

## Delay bench

The bench makes two runs a corner, each from rest with the supply ramping and the divider reset
held for 1.5 ns, as in the lane, and counts runts, lost and added edges on ck and on ckb from a
period after the release.

- The tap run holds code 0 for six periods, then fine codes 1 to 7 at tap 0 for four periods each
  (code 7 for seven), and probes every tap. Each fine code is read on its third edge, which must
  agree with its second within 1 ps at every tap, and the fourth keeps the read edge a period
  clear of the next change (section Crossed corners). It gives every tap's delay at every fine code,
  rising and falling, the tree's delay after tap 0 at every fine code, the lag from ck's fall to
  tick and which wck edges give step ticks.
- The move run starts the same way, so its step ticks fall on the same wck edges, and every write
  is placed before a step tick by a lead. It goes up the taps with three one-tap moves a tap (8t,
  8t - 1, 8t), so every boundary is crossed both ways and every tap is stepped up and down. At tap
  8 four late writes cross the boundary 63/64 instead (64 to 63, 63 to 71, 71 to 63, 63 to 64, with
  leads of 0.1 and 0.3 of the lag from ck's fall to tick). From code 120 it makes four far jumps,
  the half-period jump (120 to 56), then two, four and three taps up (56 to 72, 72 to 104, and 104
  to 127 with a new fine code), written 0.08, 0.58, 1.08 and 1.58 periods before a step tick.
  Every tap and the selects are probed.

The plan follows the line's registers step tick by step tick. The line shows a coarse move from
the step tick after its last step, and a new fine code from the second wck edge whose ck_in pulse
comes a period after the write, which at ss is later for the high taps, because each tick follows
an edge that has passed the whole line. A write within a quarter period of its step tick may be
taken a step cycle later. A late or far write is placed only once the line shows the code before
it, so its step tick can be predicted, and a read code is held a step cycle after the line shows
it. A late write must land within 5 ps of its plan on either side of the nearest step tick, a far
write within 25 ps of its own.

The table is composed: each code's delay is its tap's delay at its fine code from the tap run, at
odd taps shifted by the parity shift read in the move run's hold of code 127, plus the tree's delay
at its tap from the move run's pulses whose tap was selected at the ck rise before. A ck rise that
lags pick's rise by more than 3 ps over the usual lag gives no tree read, because block held it
back (below). The bench checks the table against the codes that the move run holds and reads (0,
56 and 127). `max_step_ps` and `nonmonotonic_steps` are the worse of ck and ckb.

A runt is a high or low pulse shorter than 50 ps (40% of the half period), one that stays more than
10% of VDD short of its rail, or one that dips more than a quarter of VDD from its rail between the
first and last times it is at the rail. A ck or ckb cycle longer than 1.7 periods has lost an edge,
and one shorter than half a period has gained one. `runts` counts runts on ck and ckb in both runs,
and `lost_edges` counts the edges lost and gained on both, which are also printed apart
(`lost_edges_ck`, `added_edges_ckb` and so on).

The end-to-end jumps are left out: the line walks them one tap every second period like the
half-period jump, and 30 periods of walking a way would cost about 2.5 CPU minutes a corner. The
half-period jump is made one way only (section Run time of the delay bench).

## First runs of the delay bench

`signoff sim signoff/julswingslice.toml delay --corner C --out build/runs/delay_C` on line 7
(2026-12-21, schematic) ran the tap run and the move run at tt, ss and ff, but the bench printed
no figure at any corner:

- tt: the late writes came 8.6, 33.5, 8.3 and 28.3 ps before their step ticks against a plan of
  2.6, 7.7, 7.7 and 2.6 ps. The plan took the tree's delay after tap 0 at the code's own fine code
  for every tap, and at fine code 0 that is about 20 ps off the tree's delay after a restored tap.
- ss: one ck cycle of 506 ps (a lost edge on ck and on ckb) at tap 11 on the way up, which moved
  the stepping phase by a period, so every later write landed a period off its plan.
- ff: the last hold, code 127 after a change of the fine code alone, ended before fine code 7 had
  passed the chain, so the read of the odd parity failed its steadiness check. At tt and ss the
  same read passed on edges that still carried fine code 0 and put every odd tap 21 to 36 ps early.

The plan now takes the tree's delay at fine code 7 for every tap from tap 1 on, and holds a fine
code that is read four periods longer. Composed from the saved decks of these runs with no parity
shift and the tree's delays of the move run (a scratch read outside the tool, schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| range, worse of ck and ckb | 395.6 ps | 640.4 ps | 255.4 ps |
| largest step, ck / ckb | 4.63 / 5.16 ps | 15.31 / 7.96 ps | 3.77 / 3.75 ps |
| steps back, ck / ckb | 0 / 0 | 1 / 0 | 0 / 0 |
| fine range less than the coarse step, least, ck / ckb | 21.4 / 20.5 ps | 35.8 / 33.5 ps | 13.3 / 12.8 ps |
| spread of the tree's reads at one tap | 0.9 ps | 31.0 ps | 0.9 ps |
| runts, lost edges, added edges (both runs) | 0, 0, 0 | 0, 2, 0 | 0, 0, 0 |
| CPU a corner, taps and moves, three corners and another project's runs at once | about 15 min | about 15 min | about 15 min |

At ss the tree's reads include the cycle that lost its edge, so its 15.3 ps step and its step back
on ck are not the line's. The boundary steps of ckb at ss are 5.6 to 8.0 ps against 8.39 to 8.69 ps
before, and its fine range now lies within the coarse step less 6 ps at tt and ff but not at ss
(the boundary steps reach 8.0 ps). The bench needs about 54 ns of transient a corner, and on the busy
machine it cost about twice the 8 CPU minutes that it may take alone.

## Plan of the move run

The plan of the first runs could not place the late writes. Six more rounds of the same command
on lines 9 to 11 (schematic, 2026-12-21) found the rest:

| Bench at | tt | ss | ff | Cause and fix |
|---|---|---|---|---|
| 930fa2e, line 9 | late writes 13.3, 33.6, 8.3 and 28.3 ps before their step ticks against a plan of 2.6, 7.8, 7.8 and 2.6 ps | code 127 not steady: its last two edges differ by 36.2 ps at a tap | late writes 502.3, 22.4, 6.1 and 19.0 ps before, against 1.8, 5.3, 5.3 and 1.8 ps | the plan took the code last written to be at the tree at the next write's step tick, where the tree still shows the old tap or the old fine code, 24 to 26 ps off at tt. A late write taken a step cycle later moved the next one by a tap, and the hold of 127 after its fine code alone ended before the new fine code had passed tap 15. Late and far writes now wait until the line shows the code before them, a late write's lead is taken to the nearest step tick, and the far jumps end on 127 |
| 12dc5f9, line 9 | every row met | far write 120 to 56 came 68.1 ps before its step tick against 20 ps | every row met | the write before, 119 to 120, changed the fine code, which at ss reaches tap 15 two step cycles after the coarse step. Late and far writes now also wait for a new fine code |
| e515b15, line 9 | not run | every row met but the step: 14.98 ps on ck and one step back, composed_error 39.0 ps, tree_spread 32.1 ps, 2 reads unsettled | not run | a new fine code 0 cut a low phase of tap 2 to 61 ps, block held ck until late, and ck rose 31 ps late. Such rises came once at six taps and moved their tree means by about 10 ps. The far write 120 to 56, 22.5 ps before its step tick, was taken a step cycle later, so its read ended a tap short. The tree reads now leave out rises that lag pick by more than 3 ps over the usual lag, a write within a quarter period of its step tick may be taken late, and a read is held a step cycle after the line shows it |
| 60dd0c9, line 9 | the run stopped: moves.data ends 0.5 ps before the plan's stop | the same, 0.1 ps | the same, 0.3 ps | the deck wrote its stop time to four digits; now eight. Read again from the saved decks with the stop cut to the whole picosecond (scratch, outside the tool), every row was met at every corner |
| 2ecb674, line 10 | every row met | the run stopped: no rise of tap 15 within 125 ps after 8996.1 ps | every row met | a low phase lost in the chain after a change of the fine code (section Fine code changes at ss) |
| 3ed744a, line 11 | every row met | the run stopped: no rise of tap 9 within 125 ps after 7247.6 ps | every row met | the same, on pattern B |

## Figures of the delay bench

`signoff sim signoff/julswingslice.toml delay --corner C --out build/runs/delay_C` on line 12
(commit e145d8e, schematic, 2026-12-21), the three corners at once:

| Figure | tt | ss | ff |
|---|---|---|---|
| range_ps, worse of ck and ckb | 397.67 | 643.92 | 256.95 |
| max_step_ps, worse of ck and ckb | 3.93 | 6.63 | 2.90 |
| largest fine step, ck / ckb | 3.87 / 3.87 ps | 6.34 / 6.63 ps | 2.54 / 2.90 ps |
| boundary steps, ck | 1.95 to 3.93 ps | 4.28 to 6.26 ps | 0.63 to 2.64 ps |
| boundary steps, ckb | 1.84 to 3.87 ps | 2.56 to 5.53 ps | 1.34 to 2.63 ps |
| nonmonotonic_steps, ck and ckb | 0 | 0 | 0 |
| least fine range, ck / ckb | 21.91 / 22.00 ps | 35.76 / 36.27 ps | 14.40 / 14.01 ps |
| ckb_skew_ps | 1.59 | 2.38 | 1.01 |
| composed_error_ps, tree_spread_ps, unsettled_reads | 0.09, 1.29, 0 | 0.09, 1.69, 0 | 0.31, 1.09, 0 |
| runts, lost edges, added edges, ck and ckb, both runs | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| moves (tap run and move run) | 58 | 58 | 58 |
| late writes' leads | 3.15 to 9.21 ps | 4.70 to 15.15 ps | 2.37 to 6.95 ps |
| far writes' leads | 22.2 to 396.3 ps | 22.6 to 397.0 ps | 21.6 to 396.2 ps |
| cpu_s, beside about six runs of other benches | 715 | 684 | 802 |

Every row of the delay bench is met at every corner. ckb's boundary steps at ss now lie within the 6
ps target. ck's do not quite: the boundaries into odd taps (7/8, 23/24, 39/40, 87/88, 103/104 and
119/120) step 6.02 to 6.26 ps at ss, because the tree's delay after an odd tap is about 0.6 ps
longer than after its even neighbours, so the alternate boundaries step 4.3 to 5.1 ps. A longer fine
range would also take ff's least step of 0.63 ps on ck toward zero, and we left it. The largest fine
steps at ss, 6.34 ps on ck and 6.63 ps on ckb, are the interpolator's second and third steps, as
before.

## Run time of the delay bench

The bench simulates 8.11 ns in the tap run and 45.9 to 46.2 ns in the move run, against 8.11 and
46.6 ns on line 7, at the 3 ps step.

- Without the tree of the next taps the line has 84 devices fewer. The same 6.5 ns scratch deck
  cost 61 CPU s on line 8 against 78 on line 7 (both beside other runs).
- The late writes now cross 63/64 themselves (two writes fewer), and the far jumps end on 127
  instead of a hold of 120 and a fine write, which shortened the move run by 2.5 ns. Waiting for
  the line to show the code before a late or far write, and holding a read a step cycle after the
  line shows it, lengthened it again by about 2 ns, because without it the plan was wrong.
- A 4 ps step is not safe at ff (section Fine range of ckb).

The move run takes nearly all of the cost and sits at its 3 ps step, so the cost follows the
simulated time and the number of time points. We tried two cuts, each at tt, ss and ff with
`signoff sim signoff/julswingslice.toml delay --corner C --out build/conf/NAME_C` (line 12,
schematic, 2026-12-21, the three corners at once beside other work on the machine, so the CPU
figures carry that load):

| Run | Change | Move run | Time points, taps and moves | cpu_s, tt / ss / ff |
|---|---|---|---|---|
| delay (9f5bb66) | none | 45.2 to 46.2 ns | 20 456 to 20 849 | 748.6 / 701.9 / 803.1 |
| delayA | half-period jump one way, and the move run at a 4 ps step | 42.2 to 43.2 ns | 16 140 and 16 250 at tt and ss | 499.7 / 478.0 / failed |
| delayB | half-period jump one way, 3 ps step | 42.2 to 43.2 ns | 19 331 to 19 720 | 524.5 / 525.6 / 596.8 |
| delayC (final, d65c996) | the same, and the tap run holds each fine code a period longer (section Crossed corners) | 42.2 to 43.2 ns | 19 895 to 20 294 | 616.9 / 757.3 / 841.0 |

- The far jumps were 120 to 56, back to 120, then 104 and 127 (21 taps walked). The half-period
  jump is now made one way, and the far writes go 120 to 56, 72, 104 and 127 (17 taps), still at
  the same four phases of the stepping cycle, with code 120 no longer read at the end. This cut
  3.0 ns of move run and 5.4% of the time points at every corner. Every figure stayed within 0.12
  ps of the run before (delay table, steps and leads), and every row was met at every corner.
- The move run at 4 ps cost about a third less at tt and ss, but its tree reads came 0.7 to 1.1 ps
  later against the tap run's 3 ps reads, which moved the composed table by up to 1.1 ps and its
  boundary steps by up to 0.87 ps (the largest step at tt went from 3.93 to 4.61 ps, the smallest
  from 1.95 to 1.50 ps), and composed_error_ps rose from 0.09 to 0.24 and 0.30 ps. At ff the run
  collapsed its time step at 5.005 ns ("timestep too small", at the code pins), as the tap run did
  at 4 ps, and the rerun at 3.2 ps would have cost more than the 3 ps run. A scratch run of the
  first 7 ns of that deck with `.options rshunt=1e12` collapsed at the same time. The bench keeps
  3 ps for both runs.

The CPU figures above differ between runs by more than the time points do, because the machine's
load changed (delayC ran beside a lane and two scratch decks of other work). From the time
points, the final bench should cost about 692 CPU s at ff on an idle machine (711.9 CPU s for the
bench of 9f5bb66, section Open), against the 8 CPU minutes it should take. Run once more at ff as
our only run (`--out build/conf/delayC_ff_alone`), with other work keeping the machine's load at 4
to 5, it cost 810.0 CPU s and gave the same figures.

## Strobe testbench

`signoff sim signoff/julswingslice.toml strobe --corner C --out build/runs/strobe_C` on line 12
(schematic, 2026-12-21), which reads ck's phase on the last edge of each held code:

| Figure | tt | ss | ff |
|---|---|---|---|
| range_ps | 401.79 | 657.16 | 257.63 |
| fine_step_ps | 3.69 | 6.45 | 2.32 |
| boundary_step_ps | 3.99 | 6.23 | 2.85 |
| max_step_ps | 3.99 | 6.45 | 2.85 |
| nonmonotonic_steps | 0 | 0 | 0 |
| skew_ps | 1.52 | 1.95 | 0.90 |
| dcd_ps | 0.05 | 0.89 | 0.52 |

Its boundary step at ss, 6.23 ps, agrees with the delay bench's ck step at 7/8 (6.26 ps).

## Model bench

The model bench's strobe deck read code 0 on the second strobe edge, which at ss reaches ck while
the divider reset still holds the line. On line 12 the line dropped that pulse while it loaded
its tap, and the bench stopped at ss with "no v(ck) rising edge after the selected tap for code 0"
(`signoff sim signoff/julswingslice.toml model --corner ss`, 2026-12-21). With code 0 held seven
periods and read on the last, and the stop time rounded up to the femtosecond, the bench ran at
tt, ss and ff (table below), but at ss with 0.3 fF it stopped on the change from code 7 to 8: "no
falling edge of v(xdly.tap9) within 100 ps after 9267.3 ps", the low phase of section Fine code
changes at ss. The deck now starts on code 8, which the divider reset loads from rest, then takes
code 0 and lets the fine code only rise, so it never changes the fine code from 7 to 0 outside
reset, which the sequencer never does either.

`signoff sim signoff/julswingslice.toml model --corner C --out build/runs/model_C` on line 12
with code 0 first (schematic, 2026-12-21, the three corners at once):

| Figure | tt | ss | ff |
|---|---|---|---|
| bring-up time | 176.93 us | 157.69 us | 181.18 us |
| bring-up failures | 0 | 0 | 0 |
| margin at 1e-12 | 0.431 UI | 0.447 UI | 0.471 UI |
| t_ck at codes 0, 64 and 127 | 416.7, 618.2, 818.6 ps | 498.9, 829.0, 1155.7 ps | 362.0, 491.3, 620.5 ps |
| reversals of t_ck and t_ckb | 0, 0 | 0, 0 | 0, 0 |
| switch_overlap_ps | -30.6 | -4.3 | -43.6 |
| delay code of the bring-up | 40 | 14 | 81 |

## Crossed corners

`make crossed-corners CROSSED_BENCHES="strobe delay" CROSSED_JOBS=3` (schematic, 2026-12-21, on
7fdfbf4) ran the strobe testbench at all four crossings and the delay bench at three. Slow and cold
(ss, 0 C) the delay bench stopped in its tap run: "fine code 3 is not steady: its last two edges
differ by 1.07 ps at a tap". Its second and first edges had agreed within 0.04 ps at every tap, and
the third, the read edge, differed at tap 15 on its fall. The fine code changed 100 ps after that
edge's wck edge, so its fall reached tap 15 more than three periods after the change, with an edge
of the new code in the chain behind it. We did not trace how that edge moved it. The tap run now
holds each fine code four periods and reads the third (d65c996), so the read edge is a period clear
of the change. That costs 1.5 ns of tap run (3 667 time points against 3 103) and moved the composed
tables of tt, ss and ff by up to 0.43 ps, mostly on ckb, whose fine steps at ss and ff were read on
edges that the change had moved (ckb's largest fine step at ss went from 6.63 to 6.17 ps).

| Delay bench at the crossing | slow_cold | fast_hot_low | fast_passives_high | slow_passives_low |
|---|---|---|---|---|
| bench at | d65c996 | 7fdfbf4 | 7fdfbf4 | d65c996 |
| range_ps | 601.87 | 320.95 | 332.22 | 484.62 |
| max_step_ps | 6.07 | 3.59 | 3.46 | 5.15 |
| nonmonotonic_steps | 0 | 0 | 0 | 0 |
| ckb_skew_ps | 2.58 | 1.41 | 1.02 | 2.21 |
| runts, lost edges, added edges | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| cpu_s | 785.4 | 675.4 | 708.2 | 575.3 |

The strobe testbench holds its targets at every crossing: duty-cycle distortion 0.58 to 1.26 ps,
skew 1.12 to 2.27 ps, largest step 3.39 to 5.97 ps, no step back, range 322.8 to 612.9 ps.

## Final runs

`signoff sim signoff/julswingslice.toml BENCH --corner C --out build/conf/NAME_C` on the final
line (line 12) and bench (d65c996), schematic, 2026-12-21, with other work on the machine. The
delay bench (runs delayC):

| Figure | tt | ss | ff |
|---|---|---|---|
| range_ps, worse of ck and ckb | 397.62 | 643.90 | 256.92 |
| max_step_ps, worse of ck and ckb | 3.93 | 6.49 | 2.63 |
| largest fine step, ck / ckb | 3.87 / 3.75 ps | 6.49 / 6.17 ps | 2.53 / 2.46 ps |
| boundary steps, ck | 1.95 to 3.93 ps | 4.28 to 6.26 ps | 0.63 to 2.61 ps |
| boundary steps, ckb | 1.84 to 3.78 ps | 2.56 to 5.53 ps | 1.34 to 2.63 ps |
| nonmonotonic_steps, ck and ckb | 0 | 0 | 0 |
| least fine range, ck / ckb | 21.91 / 22.00 ps | 35.76 / 36.27 ps | 14.40 / 14.01 ps |
| ckb_skew_ps | 1.59 | 2.38 | 1.01 |
| composed_error_ps, tree_spread_ps, unsettled_reads | 0.09, 1.29, 0 | 0.05, 1.69, 0 | 0.31, 1.09, 0 |
| runts, lost edges, added edges, ck and ckb, both runs | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| late writes' leads | 3.15 to 9.21 ps | 4.70 to 15.15 ps | 2.37 to 6.95 ps |
| far writes' leads | 22.2 to 396.2 ps | 22.6 to 396.8 ps | 21.6 to 396.2 ps |
| cpu_s | 616.9 | 757.3 | 841.0 |

Every row of the delay bench is met at every corner. The strobe testbench (runs strobe) gives
the figures of section Strobe testbench again at every corner, on the same line and deck.

The model bench (runs model):

| Figure | tt | ss | ff | ss, 0.3 fF |
|---|---|---|---|---|
| bring-up time | 177.29 us | 157.50 us | 181.30 us | 137.04 us |
| bring-up failures | 0 | 0 | 0 | 0 |
| margin at 1e-12 | 0.431 UI | 0.447 UI | 0.471 UI | 0.447 UI |
| t_ck at codes 0, 64 and 127 | 415.9, 617.4, 817.7 ps | 497.9, 828.0, 1154.8 ps | 361.1, 490.5, 619.6 ps | 554.5, 915.9, 1273.5 ps |
| reversals of t_ck and t_ckb | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| switch_overlap_ps | -30.6 | -4.5 | -43.6 | 16.8 |
| delay code of the bring-up | 40 | 14 | 81 | 29 |

At ss with 0.3 fF the bench runs through and its strobe table steps back nowhere. Its
switch_overlap_ps is positive there, because the late window and the 50 ps least pulse together
last longer than pick's high time, but a one-tap move, whose low phases overlap by the low time
less a coarse step, still passes it.

The lane at tt (`signoff sim signoff/julswingslice.toml lane --corner tt --out build/conf/lane_tt`,
same date and line) carries PRBS7 with no symbol error over its 84 compared symbols, with every
row met: bring-up delay code 40, slicer eye 123.2 mV and 0.624 UI, pad eye ratio 0.979, and the
model within 0.27% of the eye height and 5.1% of its width.

## Open

- ck's boundary steps at ss reach 6.26 ps at six boundaries into odd taps, and the largest fine
  steps at ss are 6.49 ps on ck and 6.17 ps on ckb, against the plan's 6 ps (the row allows 8 ps).
  The strobe testbench reads 6.45 ps there.
- At ss with 0.3 fF a change of the fine code from 7 to 0 outside reset can still leave a low
  phase that the chain loses (58 ps at tap 0 on pattern B, lost by tap 7), and on line 8 the walk
  from 127 to 0 left a 415.1 ps ck cycle there. The sequencer changes the code only while it holds
  the divider reset, the delay bench runs at 0.15 fF, and the model bench's strobe deck no longer
  makes that change, so no bench counts it. Line 13's window on tap_e mends it and is not finished.
- The delay bench cost 711.9 CPU s at ff on an otherwise idle machine (`signoff sim
  signoff/julswingslice.toml delay --corner ff --out build/runs/delay_ff_alone`, line 12,
  2026-12-21), against the 8 CPU minutes it should take. Its runs sit at the 3 ps step nearly all
  the time (17 353 points for 45.2 ns of move run at ff), so the cost follows the simulated time.
  The final bench should cost about 692 CPU s there, and cost 810.0 CPU s at ff as our only run
  on the loaded machine (section Run time of the delay bench). A larger
  step moves the table by about a picosecond, and we found no further hold that the plan can do
  without, so the 8 minutes are not met.
- The end-to-end jumps are not in the bench, and on line 12 they have not been walked.
