# Model: trim tables from the clocked reading

The model's trim tables were read on each slicer's first decision from rest, which put the trim
units 10 to 60% below the slicer bench's clocked reading at tt, because the unit drains and gates
carry charge from one decision to the next. The parameter code now reads every trim code on the
second decision with the input held, as the slicer bench does, at the same 13 codes of each slicer.

## Reading a threshold on the second decision

Each code is read on a pair of slicers at two input levels, and the latch difference of both,
while both are still linear, places the threshold between them. The first cut took a pair of up
to 40 mV as its answer. On pairs 7 to 34 mV wide that estimate was up to 8 mV off the reading of a
2 mV pair at the same code (upper slicer at tt: 1.5 to 8.1 mV on six codes, and two more pairs
with no linear point at all; lower slicer: up to 6.6 mV). A loop that followed every wide pair with
a narrow pair around its estimate, and moved a missed pair outwards, did not settle on five codes
of the fourth round's slicers within 14 rounds, because the next wide pair moved the estimate back.

Now only a pair at most 4 mV wide gives a threshold. Once a pair straddles, its span bounds the
threshold, every later reading shrinks that bracket, and the next pair sits 4 mV wide inside it.
The first pairs sit 4 mV wide around the readings stored for the nearest of the three corners'
supplies, so that at the corners themselves one round reads every code. A first pair that misses
moves outwards, twice as wide each round, so a changed slicer costs rounds and not accuracy.

## Cost

Scratch runs of the parameter code's trim reading on the slicers as stated, 2026-12-21, schematic,
one simulator at a time with other runs on the machine:

| Reading | Slicers | tt | ss |
|---|---|---|---|
| First decision, thirds of the bracket to 2 mV | before the fourth round | 109.0 CPU s (7 rounds) | |
| Second decision, pairs up to 40 mV taken | before the fourth round | 52.9 CPU s (1 round) | |
| Second decision, 2 mV pairs around each estimate, no bracket | before the fourth round | 133.4 CPU s (6 rounds) | |
| Second decision, bracket, wide first pairs | fourth round | 123.8 CPU s (4 rounds) | 124.7 CPU s (5 rounds) |
| Second decision, bracket, first pairs at the stored readings | fourth round | 45.0 CPU s (1 round) | 42.4 CPU s (1 round) |

Each figure includes the deck of the timing slicers (10 to 17 CPU s), which now has a deck of its
own because the trim decks run to the second decision.

At ff the trim decks of these scratch runs lost their time step at 4 ps in most rounds, with either
reading and either slicers, and the runner ran them again at 3.2 ps and 2.4 ps. These runs used a
header of our own for ff and the clock edge of tt:

| Reading at ff | Slicers | CPU s | Shortest step that ran |
|---|---|---|---|
| First decision, thirds of the bracket | before the fourth round | 557.8 (6 rounds) | 3.2 ps |
| First decision, thirds of the bracket | fourth round | 893.6 (7 rounds) | 2.4 ps |
| Second decision, bracket, wide first pairs | fourth round | 693.2 (4 rounds) | 2.4 ps |
| Second decision, bracket, first pairs at the stored readings | fourth round | 409.8 (3 rounds) | 2.4 ps |

The slicers of the fourth round lose the step more often there than those before. The lane and
model benches' own runs at ff have not been made with them.

The model bench's own run at tt (`signoff sim ... model --corner tt`, 2026-12-21, schematic, run
folder build/model_run) took 83.3 CPU s for the reading: 16.7 for the timing slicers, 50.8 for the
first round and 15.8 for three more rounds in which a few first pairs had missed. Its bring-up rows
were met. Against the slicer bench's figures at tt its tables give 12.4 mV for one positive coarse
unit on either slicer (slicer bench 13.5 and 13.3 mV) and +116.2 / -85.7 mV (upper) and +90.1 /
-111.8 mV (lower) at the ends of the range (slicer bench +125.2 / -91.4 and +94.9 / -122.7 mV). The
two read the slicers behind different input networks and clocks, and the scratch run at tt, with a
clock edge of its own, read the first coarse unit 1.2 mV larger than the model bench.
