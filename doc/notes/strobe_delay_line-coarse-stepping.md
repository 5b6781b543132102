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
| 7. the step restored by an inverter, the last two muxes of 2 fins, a faster phase register (final) | walks both ways, no runt | walks both ways one tap every second period, no runt, one lost edge (a 454 ps cycle on the step from tap 8 to 7 at fine code 0) |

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
  low in time and ck waited a period. It is left open (section Open).

## Delay bench

The bench makes two runs a corner, each from rest with the supply ramping and the divider reset
held for 1.5 ns, as in the lane, and counts runts, lost and added edges on ck and on ckb from a
period after the release.

- The tap run holds code 0, then fine codes 1 to 7 at tap 0, and probes every tap. It gives every
  tap's delay at every fine code, rising and falling, the tree's delay after tap 0 at every fine
  code, the lag from ck's fall to tick and which wck edges give step ticks.
- The move run starts the same way, so its step ticks fall on the same wck edges, and every write
  is placed before a step tick by a lead. It goes up the taps with three one-tap moves a tap (8t,
  8t - 1, 8t), so every boundary is crossed both ways and every tap is stepped up and down, with
  four late writes at 63/64 (leads of 0.1 and 0.3 of the lag from ck's fall to tick, before a step
  tick). From code 120 it makes four far jumps, the half-period jump (120 to 56 and back) and four
  taps down and back (120 to 88 and back), written 0.08, 0.58, 1.08 and 1.58 periods before a step
  tick, and ends on code 127. Every tap and the selects are probed.

The table is composed: each code's delay is its tap's delay at its fine code from the tap run, at
odd taps shifted by the parity shift read in the move run's hold of code 127, plus the tree's delay
at its tap from the move run's pulses whose tap was selected at the ck rise before. The bench
checks it against the codes that the move run holds and reads (0, 56, 120, 88, 120 and 127).
`max_step_ps` and `nonmonotonic_steps` are the worse of ck and ckb, and `lost_edges` counts lost
and added edges on both.

The end-to-end jumps are left out: the line walks them one tap every second period like the
half-period jump, and 30 periods of walking a way would cost about 2.5 CPU minutes a corner.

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

## Open

- At ss the line lost one edge on the way up at tap 11 (move run above), and at ss with 0.3 fF one on
  a step from tap 8 to 7 at fine code 0 (scratch run of line 7). On a step down the new tap rises
  before late, and its next tap must read as low when late rises; on the step up the cause has not
  been examined.
- The delay bench has not yet given a figure with the plan's two fixes, the model bench and the
  strobe bench have not run on this line, the lane has not run at tt, and the wire-load rerun at ss
  has not run.
- The end-to-end jump, a start from rest on a far code and the CPU time alone are not measured.
