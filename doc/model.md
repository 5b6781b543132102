# Slice model

The slice model (`model/slice_model.sv`) stands in for the analog slice when the logic calibrates and scans. It has the same pins as the transistor slice seen from the logic, runs in Verilator 5.046 with `--timing` and in Icarus 13, and takes every analog figure from parameter files that the lane measures on the blocks at one corner. It is event-driven. Analog values are computed only at the slicers' sampling instants, as sums of step responses over a short history of driver edges, and nothing runs on a fine time grid.

Each block of the plan has its own file, and the top wires them:

| File | Block | What it holds |
|---|---|---|
| `driver.sv` | serialiser timing and driver | open-circuit level and output resistance of every rail state, the edges of each symbol and their times |
| `channel.sv` | package, board, pads, aggressors | four victim step responses, two FEXT responses, the edge history, the bench aggressors |
| `strobe_line.sv` | strobe receiver and delay line | ck and ckb edges from wck and the delay table, coarse-move rule |
| `clock_divider.sv` | clock divider | master and slave latches, reset |
| `reference_ladder.sv` | reference ladder | vrefh and vrefl per code |
| `slicer.sv` | slicer_upper, slicer_lower | offset per trim sign, coarse count and fine count, sampling instant, time to the latch output |
| `sr_latch.sv`, `demux.sv` | SR latch, demux | decision hold and the demux edges |
| `zq_replica.sv` | ZQ replica | replica node and clocked comparator |
| `model_files.sv` | | reading of the parameter folder |

## Transmitter

The serialiser takes the group that the logic presents after a ck0_in rising edge at T on the following ck90_in rising edge, where it is stable. Symbol k of the group has its slot from T + 50 ps + k * 125 ps, and every edge of the symbol is timed from there.

### Levels

The driver counts slices per PAM3 half from the enables: main M = seg_en weighted 1, 2, 4, 8, tap T = tap_en weighted 1, 2, and termination P = pt_en weighted 1, 2, 4, 8 (both legs on). Half A's main slices pull up when up = 1 and half B's when dn = 0, and the tap slices follow the previous symbol inverted (half A up when up_post = 0, half B up when dn_post = 1). With u pull-up and d pull-down legs and the leg resistances at the ZQ codes:

- G_pu = 1 / r_pu(zq_pu), G_pd = 1 / r_pd(zq_pd)
- u = M (up + 1 - dn) + T (1 - up_post + dn_post) + P, d = M (1 - up + dn) + T (up_post + 1 - dn_post) + P
- V = VDD u G_pu / (u G_pu + d G_pd), R = 1 / (u G_pu + d G_pd)

The 16 levels, one per rail state {up, dn, up_post, dn_post}, are recomputed when an enable or ZQ code changes. A driver with every slice off leaves the line at VDD/2.

### Edges

The driver switches in four groups, each following one rail: half A (up), half B (dn), tap half A (up_post) and tap half B (dn_post). Every change of a group's rail at symbol n is one edge. It pulls its half up or down, which selects one of four step shapes:

| Shape | Step | Groups |
|---|---|---|
| 0 | half A up | half A on up rising, tap half A on up_post falling |
| 1 | half A down | half A on up falling, tap half A on up_post rising |
| 2 | half B up | half B on dn falling, tap half B on dn_post falling |
| 3 | half B down | half B on dn rising, tap half B on dn_post rising |

The edge time is kept per phase, direction and the rail's history, because the first serialiser, which had dynamic nodes, moved its edges with earlier bits. The static serialiser leaves the table nearly flat (note Serialiser: output timing depends on the phase and on the data). The table code of a change is

c = 8 (n mod 4) + 4 r[n] + 2 r[n - 2] + r[n - 3]

with r the group's rail, and the edge comes t_tx(c, group) after the slot, from `tx_timing.txt`. Each tap half has a column of its own, because its rail comes from a serialiser of its own with a lighter load and its predriver follows the opposite stage pattern. Without that file every edge comes tx_latency[n mod 4] after the slot. The driver hands each edge to the channel as a kind, 4 c + shape for a main half and 144 + 4 c + shape for a tap half with the table, and 128 + 4 (n mod 4) + shape without it, together with the level after it.

The edges of a symbol are put in time order, ties in the group order above, and the level after each is V of the rail state with that edge and the earlier ones applied. So two halves that switch apart pass through the level between them. A change of an enable or ZQ code that moves the level while no rail changes gets an edge of its own at tx_latency[n mod 4], with shape 0 if the level rises and 1 if it falls.

### Where the timing and steps come from

The lane measures the serialisers with the predriver as their load and takes t_ser(c), the mean delay from the slot to the rail's VDD/2 crossing for each code, on both rails alike. A shorter run of the whole transmitter gives the predriver delay t_pre(half, direction) from the rail crossing to the mean of the six gate crossings of that half. Half A pulls up when its rail rises and half B when its rail falls, so

- t_tx(c, A) = t_ser(c) + t_pre(A, up if c has bit 2 set, else down)
- t_tx(c, B) = t_ser(c) + t_pre(B, down if c has bit 2 set, else up)

and tx_latency[k] is the mean of both columns over the eight codes of phase k.

The output stage is fitted, at the middle level, to the network g0 in parallel with c0 and with r1 in series with c1:

Y(s) = g0 + s c0 + s c1 / (1 + s r1 c1)

The channel's response h(t) to a current step into that network at the pad is taken at the slicer input. Each half's current edge i_k(t), rising from 0 to 1, is measured with the pad held half way between the two levels that the half moves between, and the step of shape k is the convolution

s_k(t) = VDD / h(inf) * integral of h(t - u) di_k(u)

with t = 0 at the edge's time, so that it ends at VDD. `pulse.txt` holds the one-UI pulse of the mean of the four steps, s(t) - s(t - 125 ps), whose cursors must sum to VDD within 1%.

## Channel

The slicer input is the superposition

v(t) = sum_e (V_e - V_e-1) s_k(e)(t - t_e) / VDD + sum_a sum_j A_aj f_a(t - t_aj) / VDD

over the victim's edges e, each at t_e with shape k(e) and the level V_e after it (V_-1 is the middle level at which the line rests before the first edge), and over the aggressor symbols. f_a is the response to a one-UI full-swing pulse on aggressor a. The aggressors are bench sources inside the model: PRBS7 with seeds 0x35 and 0x4B through the 3b/2s map, levels 0, VDD/2 and VDD, symbol j starting at t_aj = 312.5 ps + j * 125 ps, held at VDD/2 before their symbol 0. Steps keep their last sample after their end, pulses are zero outside their files, and both are interpolated linearly between samples.

Without `steps.txt` every shape is the step that `pulse.txt` sums to, s(t) = sum_m p(t - m * 125 ps). With regular slots and no table this gives v(t) = sum_n V_n p(t - t_n) / VDD, the pulse model, up to the pulse's tail beyond its file.

An edge must come 0 to 500 ps after its slot. Edges are held in the order the driver hands them over, and older ones are folded into the level once they are 500 ps past the steps' end, since an earlier symbol's edge can come up to 500 ps after a later one's. While the slots are regular (every symbol exactly 125 ps after the one before), we cache the step values at the ages of the held edges per sampling phase and edge kind, so a slicer decision costs one multiply-add per edge in reach and per aggressor symbol. A change of a kind's offset empties the cache. An edge launched after a slicer has taken an instant it would reach stops the run.

## Receiver

A wck rising edge at W gives ck rising at W + t_ck(code) and ckb rising (ck falling) at W + t_ckb(code), from the strobe table. The delay line takes a new code while ck is low. The fine part of `dly` is taken at the ckb rising edge after it changes. The coarse part follows the line's own stepping. Each ckb rising edge is followed by a tick of the line. On a tick with the phase set, and on every tick while `reset` is high, the Gray register takes the pins. On the same tick the coarse register moves one tap toward the target that the Gray register held before it, or takes that target whole during reset, and the phase toggles (reset holds it clear, so the first tick after reset holds). The tree takes the coarse register at the next ckb rising edge. So a one-tap write reaches ck three to five ckb rising edges after it changes, and a far write walks one tap every second period. A coarse step is taken only if the low phases of the old and the new code overlap by switch_overlap_ps (modulo the 250 ps strobe period), which one tap always does, otherwise the line stays on its tap for that period. The line's output gate holds ck low from the old tap's fall until its late signal rises and then passes whatever the tree shows, so switch_overlap_ps is that late window plus a least pulse of 50 ps less the high time, from the strobe deck (-30.6, -4.5 and -43.6 ps at tt, ss and ff, and 16.8 ps at ss with 0.3 fF of wire load, `signoff sim signoff/julswingslice.toml model`, 2026-12-21, schematic). During reset the tree takes the coarse register whatever it holds. After a move the next ck edge is the first one of the new code that comes after the move, so a large move loses an edge and never makes a short pulse.

Each slicer samples at its clock's rising edge plus upper_sample_ps or lower_sample_ps, on the response averaged over its aperture (the exact mean of the interpolated response, built once per file). The upper output is 1 iff v - vrefh > offset(trim), the lower one iff v - vrefl > offset(trim). With cal set the input is the reference, so the output is 1 iff offset(trim) < 0. The slicer counts the coarse and the fine unit lines that are set, as its units do, and takes the row of its sign and those counts. The SR latch shows the decision from the clock edge plus upper_resolve_ps or lower_resolve_ps.

The divider follows the circuit. The master is open while ck is high and takes ck2_i = !ck2_q && !reset, the slave is open while ck is low and takes ck2_q = ck2_i. A reset edge while ck is high therefore reaches ck2_i at once, and a release while ck is low shows at the next ck rising edge. The ck-slicer demuxes run on ck2_q and the ckb-slicer demuxes on ck2_i, and each demux takes q0 on its clock's rising edge and q1 on the falling edge.

Number the ck rising edges c_j so that the ck slicers at c_j take symbol 2j + 1 and the ckb slicers half a period later symbol 2j + 2. At ck2_i rising on c_j the demux outputs hold:

| Output | Symbol |
|---|---|
| q_ucb0, q_lcb0 | 2j - 4, and 2j from just after this edge |
| q_uck0, q_lck0 | 2j - 3 |
| q_ucb1, q_lcb1 | 2j - 2 |
| q_uck1, q_lck1 | 2j - 1 |

So flops that take all eight bits on ck2_i rising see them oldest first as (ucb0, uck0, ucb1, uck1). The order (uck0, ucb1, uck1, ucb0) holds only when ucb0 and lcb0 are taken after they move, for example on ck2_i falling as `rx_gearbox` does. Which ck edge ck2_i starts on after a release rotates the stream by two symbols.

## ZQ replica

Step 0 puts four pull-up legs at zq_pu against rzq to ground, step 1 four pull-up legs at zq_pu against four pull-down legs at zq_pd:

- step 0: v = VDD 4 G_pu / (4 G_pu + 1 / rzq)
- step 1: v = VDD G_pu / (G_pu + G_pd)

The comparator compares v with VDD/2 (v on the plus input when swap = 0, on the minus input when swap = 1) and gives 1 iff v_plus - v_minus + offset > 0. It takes the codes at a zq_clk rising edge, and the logic reads the decision at the next edge.

## Parameter folder

The folder is given as `+params=DIR`. Files are plain text with decimal numbers, and a missing file or key, a short or long table, a code column out of order or an unparsed number stops the run with `$fatal`.

| File | Lines |
|---|---|
| `model.txt` | `key value`: vdd_v, tx_latency0_ps to tx_latency3_ps, tx_edge_ps, agg_edge_ps, pulse_source_ohm, rzq_ohm, zq_offset_mv, upper_sample_ps, lower_sample_ps, upper_aperture_ps, lower_aperture_ps, upper_resolve_ps, lower_resolve_ps, switch_overlap_ps, each once |
| `legs.txt` | 128 lines `code r_pu_ohm r_pd_ohm`, legs at VDD/2 |
| `pulse.txt`, `fext1.txt`, `fext2.txt` | `dt_ps n`, then n volts, the pulse's rising ramp starting at 0 |
| `steps.txt` (optional) | `dt_ps n`, then n lines of four volts: half A up, half A down, half B up, half B down, each from 0 at its edge |
| `tx_timing.txt` (optional) | 32 lines `code half_a_ps half_b_ps tap_a_ps tap_b_ps`, the edge time after the slot |
| `strobe.txt` | 128 lines `code t_ck_ps t_ckb_ps` from a wck edge, with t_ck < t_ckb < t_ck + 250 ps |
| `ladder.txt` | 128 lines `code vrefh_v vrefl_v` |
| `trim_upper.txt`, `trim_lower.txt` | 252 lines `row offset_mv`, row (14 sign + coarse) 9 + fine with sign 0 or 1, coarse 0 to 13 and fine 0 to 8 |

A response may hold up to 16384 samples with its aperture pads. A victim step that runs past about 54 UI or a FEXT response longer than 62 UI stops the run, because the cache holds 64 symbols and a victim edge may come 4 UI after its slot.

The model takes a ck0_in rising edge as the start of the lane's ck0 ramp, because t_tx counts from the slot after it, and a wck rising edge as the 50% point of the lane's strobe source, because the strobe table does. A bench that reproduces the lane's timing therefore has ck0_in rising at 200 ps + m * 500 ps and wck rising at 297.5 ps + j * 250 ps (the lane's strobe ramp starts at 285 ps and lasts 25 ps).

## Fault knobs

Bench settings for the logic's test cases, all off unless given. Each prints a `model: fault knob` line.

| Plusarg | Effect |
|---|---|
| `+slip_on_delay` | the divider misses the first ck pulse after each change of dly |
| `+zq_offset_mv=X` | comparator offset X instead of zq_offset_mv |
| `+rzq_ohm=X` | reference resistor X instead of rzq_ohm |
| `+slicer_offset_mv_uck=X` (`lck`, `ucb`, `lcb`) | X added to that slicer's offset |
| `+no_aggressors` | both aggressors quiet |
| `+pulse_scale=X` | victim cursors from one UI after the peak scaled by X, blended in over that UI, in each step |

Each step is turned into its one-UI pulse, scaled and summed back. Note that `+pulse_scale` also moves the middle level, because the pulse's sum changes with its tail.

## Eye bench

`benches/model/eye_tb.sv` drives the model with the lane's bench timing and writes the victim's slicer-input voltage (no aperture) on a 1 ps grid, so that `lane/eye.py` can measure the model's eye on the symbols of a transistor run. The stimulus file holds, one per line and in this order, `swing_code K`, `tap T`, `zq_pu N`, `zq_pd N`, `code_h N`, `code_l N` and `symbols N`, then N lines of -1, 0 or 1. Symbol n is presented after the ck0 rising edge at 200 ps + (n / 4) * 500 ps with the post-cursor rails one symbol behind, and after the last symbol each serialiser input holds its last value, as the lane's sources do. The swing decoder in the bench clips the tap to code / 2 (to 3 at code 8).

```
build/sim/model_eye/eye_tb +params=DIR +stimulus=FILE +wave=OUT +from_ps=A +to_ps=B
```

OUT starts with `time v` and then holds `time_s volts` from A to B ps. The bench also prints `vrefh_v` and `vrefl_v` from the ladder at the given codes.

## Speed

`tests/model/link_tb.sv` runs PRBS7 through the model with the lane's bench clocks and checks every received symbol. On the synthetic folder `tests/cases/model_link` (a 4 ns pulse and 1.5 ns FEXT responses, both aggressors), 330 us (2.64 million symbols, no errors) took 7.0 to 7.4 CPU s in Verilator with `-O2` and `--no-sched-zero-delay`, and 1 us took 6.5 to 8.3 CPU s in Icarus, 0.8 s of it for loading (two runs each on the shared machine). These are model figures on synthetic parameters, not on a corner's tables, and they were taken before the driver handed the channel separate edges for each half. On the parameter folders of the lane bench of 2026-12-20 (`signoff sim signoff/julswingslice.toml lane`, schematic), the bring-up testbench in Verilator runs 177 us of bring-up in 10.5 CPU s at tt and 158 us in 9.1 CPU s at ss, at the register defaults. The block measurements that write those folders take 4 to 7 CPU minutes a corner. The lane and model benches of one sign-off run make them once per corner, and the second bench copies the folder (note Lane: run time of the lane, model and energy benches).

## What the model leaves out

- The output resistance R is computed but not used. The steps are taken through the output network of the lane's swing code at the corner's ZQ codes, so another swing code or unequal legs give their echo at that network's match.
- The legs are linear at their VDD/2 resistance, so the levels carry no leg nonlinearity.
- Edge times depend on the phase, direction and the rail's bits two and three symbols back, not on older bits or on the other rail. Tap halves take their main half's timing and step shapes, and the current edges have the shape of the lane's swing code whatever the code.
- Slicers resolve in a fixed time whatever the overdrive, with no metastability, kickback, noise or jitter.
- The trim tables hold each slicer's second decision with its input held at 13 codes, as the slicer bench reads it, and interpolate the rest. The model has no mismatch between its four slicers unless a knob adds it.
- The divider, demux and latch outputs move with no delay of their own, and the replica node, comparator and ladder settle at once.
- The delay line switches cleanly when the coarse rule allows it; glitches within a move are not modelled.

## Tests

`tests/test_model.py` builds the unit benches in `tests/model/` and runs them on the synthetic folders in `tests/cases/model_*`. Icarus runs the unit benches, and Verilator the receive bench again, the PRBS link and the eye bench, whose waveform must agree between the two simulators. The model itself must pass Verilator's lint with no warning.

| Bench | Known answers |
|---|---|
| `driver_tb` | levels of codes 7 and 8 with and without tap, tap clipping, unequal legs and output resistance through a one-UI rectangular channel, the step between two levels at each phase's latency; kind, time and level after each edge of a driver of its own with and without the timing table, the order of halves that switch apart, the ZQ-change edge; the ramps of `model_timed` at the table's times through the slice |
| `zq_tb` | replica decisions in both steps and both swaps, with the offset from the file, from the knob and with the rzq knob |
| `strobe_tb` | ck and ckb edge times, slicer instants 5 ps either side of a symbol boundary, a one-tap move and its latency, walks of eight and fourteen taps one tap every second period, a far load during reset and a step after its release |
| `slicer_tb` | ladder volts, trim offsets with cal and on data 2.19 mV from the reference, the slicer offset knob |
| `latch_tb` | a decision shown after its resolve time and not before, demux edges |
| `receive_tb` | divider release in both ck phases, reset while ck is high, the symbols held at ck2_i rising and falling, the slip knob |
| `channel_tb` | both aggressor patterns against `lane/pam3.py`, cached against direct sums, the quiet and pulse-scale knobs, the step fallback against the sum of pulses, edges launched out of time order |
| `link_tb` | PRBS7 with no symbol error through the smooth synthetic channel |
| `eye_tb` | exact levels and the ideal eye through `lane/eye.py`, equal waveforms in Icarus and Verilator with and without the edge files, refusal of a garbled stimulus |

Every broken file in `tests/cases/model_broken` must stop the model, as must a missing file or a missing `+params`. `tests/cases/model_timed` holds hand-made `steps.txt` and `tx_timing.txt` files, described in its README.
