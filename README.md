# julswingslice

julswingslice is the write path of one GDDR-style data bit for the memory controller of an inference accelerator. It carries single-ended PAM3 at 8 GBd (12 Gb/s, 3 bits on 2 symbols) on ASAP7 0.7 V FinFETs, from a quarter-rate transmitter through package and 30 mm of coupled board microstrip to an unterminated DRAM-side receiver that samples with a forwarded 4 GHz strobe.

The transmitter is a segmented voltage-mode push-pull driver with variable parallel termination, after the single-ended transmitter with variable parallel termination of Kim, Uh and Jang (Kumoh National Institute of Technology). Eight swing codes trade driver slices against termination slices so that 30 legs of 800 ohm are always in parallel, and the output stays at 26.67 ohm on chip plus 23.33 ohm off chip at every swing. The impedance calibration trims the legs against `rzq`, a 200 ohm resistor from the `rzq` pin to ground, off chip, the value that the calibration and the output impedance figures assume. The source match therefore absorbs the echo from the open receiver at every swing, which is what lets the logic pick the lowest swing that clears the eye with 20% to spare.

This is a pre-layout design on predictive models. Every circuit is hand-written ngspice SPICE under `circuits/`.

## Block diagram

```
 d_up0..3, d_dn0..3, d_up_post0..3, d_dn_post0..3 (2 GHz, from the RTL 16:4 stage)
     |                      ck0..ck270 (tx_clock_buffer)
     v                           |
 serialiser x4 --up/dn--> predriver --> driver_slice x51 --> pad --> channel --> pad (rx_pad)
 (quarter rate 4:1)                    (TX_400..50, FFE_400/200,      (23.33 ohm, 5 mm package,     |
                                        PT_800..100)                                               |
                                                                        30 mm coupled microstrip,  |
                                                                        two aggressors, strobe pair)|
                                                                                                   v
 wck_t, wck_c --> channel --> strobe_receiver --> strobe_delay_line --ck/ckb--> slicer_upper x2, slicer_lower x2
                                                        |                          ^ vrefh, vrefl (reference_ladder)
                                                        v                          |
                                                  clock_divider --ck2_i/ck2_q--> sr_latch x4 --> demux x4 --> 8 bits at 2 GHz
```

| Block | File | What it is |
|---|---|---|
| tx_clock_buffer | `circuits/tx_clock_buffer.sp` | two inverters per 2 GHz phase |
| serialiser | `circuits/serialiser.sp` | quarter-rate 4:1 with static retiming latches and a NAND tree, one per PAM3 rail |
| predriver | `circuits/predriver.sp` | segment enables and tapered chains for both halves and both tap halves |
| driver_slice | `circuits/driver_slice.sp` | 800 ohm pull-up and pull-down legs, seven binary fingers each with its own resistor |
| pad | `circuits/pad.sp` | 200 fF of pad and ESD |
| channel | `circuits/channel.sp` | RLGC ladder with skin and dielectric branches, three coupled lines and the strobe pair (`doc/channel.md`) |
| strobe_receiver | `circuits/strobe_receiver.sp` | differential strobe to CMOS |
| strobe_delay_line | `circuits/strobe_delay_line.sp` | 16 buffered coarse taps and 8 fine codes mixed from two copies of the strobe one stage apart; a Gray up/down register inside the line steps the selected tap one tap every second strobe period toward the written code, taps switch while both are low, and a `reset` from the divider reset loads the written code |
| clock_divider | `circuits/clock_divider.sp` | master-slave divide by 2 with quadrature outputs and reset |
| reference_ladder | `circuits/reference_ladder.sp` | two 7-bit resistor DACs, 0.5 to 0.9 and 0.1 to 0.5 VDD |
| slicer_upper, slicer_lower | `circuits/slicer_*.sp` | NMOS and PMOS input StrongARM slicers with `cal` and a trim of a sign and two banks of equal units on the pair's tail, 13 coarse and 8 fine, each unit with its own switch and drain |
| sr_latch | `circuits/sr_latch.sp` | NOR set/reset latch that holds through precharge |
| demux | `circuits/demux.sp` | two edge-triggered flops, 1:2 to 2 GHz |

The parents `tx_slice`, `rx_slice` and `slice` wire the leaves together and are included by the lane deck.

## Logic and model

The word-clock logic is synthesisable SystemVerilog in `rtl/` (`doc/logic.md`). It calibrates the driver impedance and the slicer offsets, scans the strobe delay and both thresholds at every swing code and picks the lowest code that clears the eye rows with 20% to spare. The real-number model in `model/` (`doc/model.md`) closes those loops. Its parameters are measured at each corner by short decks on the transistor netlist (`lane/params.py`), so the lane runs on the codes that the logic found on the model of the same corner.

## Results

The figures below come from the sign-off run of `.ci/run` on a clean clone of commit b740811 on 2026-12-21 (`signoff run signoff/julswingslice.toml`, every bench at every corner of its rows), unless a row names another run. Lane, impedance, offset, delay and energy figures are from the schematic (hand-written SPICE on the ASAP7 models, no layout). Bring-up figures are from the model with parameters measured on the schematic at that corner, and the logic bench runs the RTL around the model with synthetic parameters. Block-bench figures come from `make blocks` (`doc/blocks.md`). The lane runs the bring-up at the register defaults, tap 3 with its retry at tap 2, and uses the codes that it loads.

| Row of the specification | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| PRBS7 symbol errors, 84 symbols (126 bits) after 20, both aggressors (lane) | 0 | 0 | 0 | 0 | met |
| Symbols compared (lane) | at least 84 | 84 | 84 | 84 | met |
| Edges of the quieter aggressor in the window (lane) | at least 40 | 51 | 50 | 51 | met |
| Output impedance after calibration, 8 codes at 3 levels, tap 3 (impedance) | 45 to 55 ohm | 49.90 to 52.10 | 50.23 to 52.64 | 50.08 to 52.22 | met |
| Upper over lower eye height at the pad, the window and its mirror image (lane) | at least 0.92 | 0.980 | 0.989 | 0.981 | met |
| Eye height at the slicer input, selected code (lane) | at least 60 mV at ss | 122.2 mV | 114.3 mV | 130.1 mV | met |
| Eye width at the slicer input, selected code (lane) | at least 0.40 UI at ss | 0.608 UI | 0.600 UI | 0.624 UI | met |
| Residual slicer offset after trim, worst of 64 slicers over 16 seeds (offset) | at most 8 mV at tt | 5.59 mV | | | met |
| Slicers trimmed, 16 seeds of four (offset) | at least 64 at tt | 64 | | | met |
| Spread of the untrimmed offsets (offset) | at least 15 mV at tt | 16.76 mV | | | met |
| Strobe delay range, 128 codes (delay) | at least 125 ps | 397.2 ps | 643.1 ps | 256.7 ps | met (`signoff sim` of the delay bench, 2026-12-22) |
| Largest strobe delay step of ck and ckb (delay) | at most 8 ps | 4.62 ps | 6.92 ps | 3.13 ps | met (`signoff sim` of the delay bench, 2026-12-22) |
| Strobe delay steps of ck and ckb that do not increase the delay (delay) | 0 | 0 | 0 | 0 | met (`signoff sim` of the delay bench, 2026-12-22) |
| Smallest strobe delay step of ck and ckb across the 15 coarse boundaries, held codes read from the strobe source and from the line input, the project's row (delay) | at least 0.3 ps | 1.51 ps | 2.75 ps | 0.29 ps | missed at ff by 0.01 ps, pending (`signoff sim` of the delay bench, 2026-12-22) |
| Runt pulses on ck and ckb over every move, the project's row (delay) | 0 | 0 | 0 | 0 | met (`signoff sim` of the delay bench, 2026-12-22) |
| Lost and added edges on ck and ckb over every move, the project's row (delay) | 0 | 0 | 0 | 0 | met (`signoff sim` of the delay bench, 2026-12-22) |
| Energy at full swing, code 8 at tap 3, 36 bits (energy) | at most 2.0 pJ/bit at tt | 0.337 pJ/bit | | | met |
| Bring-up time on the model (model) | at most 500 us | 175.9 us | 158.0 us | 180.8 us | met |
| Bring-up failures on the model (model) | 0 | 0 | 0 | 0 | met |
| Model against transistors, eye height (lane) | at most 20% | 0.34% | 0.29% | 3.31% | met |
| Model against transistors, eye width (lane) | at most 20% | 9.2% | 6.7% | 9.0% | met |
| Horizontal margin at an estimated 1e-12 symbol error rate, 1 ps rms jitter, 2 mV rms noise, stretch (model) | at least 0.25 UI | 0.447 UI | 0.439 UI | 0.463 UI | met |
| Logic bench failures, reference resistor outside the range reported, unknown outputs after reset (logic) | 0, 1, 0 | 0, 1, 0 | | | met |
| Pull-up to pull-down mismatch after ZQ calibration over 16 seeds, the project's row for case R5 (offset) | at most 2% at tt | 0.53% | | | met |
| Worst setup and hold slack of the routed logic at the slow and fast corners with a 5% derate, route violations (flow) | at least 0 ps, at least 0 ps, 0 | 18.19 ps, 25.94 ps, 0 | | | met (`make flow` on commit ffd95d1, `doc/logic.md`) |
| Crosstalk (stretch) | | | | | pending: not built |

The bring-up selected swing code 5 at tap 3 at every corner, each on its first pass. It loaded delay code 39, 14 and 80, ladder codes 33/93 at every corner, and ZQ codes 65/65, 84/82 and 50/51 at tt, ss and ff. The strobe then sat -0.126, -0.134 and -0.086 UI from the transistor eye's centre, so at tt and ss it misses the 0.1 UI design target by 0.026 and 0.034 UI; the eye is 0.60 UI wide or more at every corner, and none of the 84 symbols is in error. Against the linear estimate of the same symbols with the tap, the transistors lose 0.064 UI of width at every corner and at most 0.4 mV of height. The serialiser's spread of edge times within a phase and direction is 0.25, 0.30 and 0.20 ps (`model.tx_serialiser_spread_ps`), against 15.7 and 24.6 ps at tt and ss before the serialiser became static (`doc/notes/serialiser-phase-skew.md`).

The delay bench composes the 128-code table of ck and ckb from a run that probes every tap, and reads both outputs directly at the two codes on each side of every coarse boundary, each loaded by the divider reset as the sequencer loads it and held 14 strobe periods. The direct reads from the strobe source stand in for the composed table's boundary steps, and the step and monotonic figures are the worse of the two outputs. Each boundary step is also read from the line input (`ck_rcv`), whose delay moves with the code by up to 1.15 ps, and the project's row on the smallest boundary step takes the worse reading; at ff ck steps 0.29 ps from code 63 to 64 there against the row's 0.3 ps. The composed table lies 2.2 to 3.1 ps from the direct reads, most of it its runs' 3 ps time step against the held run's 1 ps (`signoff sim` of the delay bench, 2026-12-22, schematic; `doc/notes/strobe_delay_line-boundary-steps.md`). The logic sends the coarse code in Gray code, and the line steps its own coarse tap one tap every second strobe period toward it; a `reset` input from the divider reset loads the written code and sets the phase of the stepping. The bench counts runts, lost edges (a cycle longer than 1.7 periods) and added edges (a cycle shorter than half a period) on ck and ckb over a start from rest, one-tap moves both ways at every fine code, every coarse boundary crossed both ways, far jumps from code 120 to 56, 72, 104 and 127 at four phases of the strobe (the half-period jump of case R1 among them) and four late writes at the boundary 63/64 (`doc/notes/strobe_delay_line-coarse-stepping.md`).

Each slicer trims its offset with a sign and two banks of equal units on the input pair's tail, 13 coarse and 8 fine, each unit with its own switch and drain node; the search steps coarse units until the decision turns, steps back one and then steps fine units, and the logic decodes the trim register into 22 registered unit lines a slicer. The slicer bench reads a range of at least 91.4 mV on both signs of both slicers at tt, ss and ff, and a largest fine unit of 3.13, 3.32 and 3.32 mV at tt, ss and ff, 0.02 mV over the 3.3 mV design target after three recorded attempts (`signoff sim` of the slicer bench, 2026-12-21, schematic; `doc/notes/slicer_lower-trim-range.md`). Over 64 mismatched slicers of 16 seeds at tt the offset bench reads 5.59 mV of residual after the logic's own search, from untrimmed offsets of up to 50.1 mV (spread 16.76 mV); it runs each search and bisection with words of one strobe period on the transistor slicers, and its Thevenin ladder reads within 0.0004 mV of the transistor ladder. With the product's 8 settle and 16 count words, `make offset-product-words` read 3.47 mV on seed 8 on the slicers before their present sizes (`doc/notes/offset-cosimulation.md`). All three faults are caught: `slicer_trim_weight` fails `slicer_offset` at 16.43 mV, `driver_finger_resistor` fails `output_impedance_min` at 40.5 ohm (tt) and `sequencer_selection_row` fails the logic bench with 3 failures. The rows not met are in `signoff/pending` with their reasons.

`.ci/run` took 37.5 minutes on 8 cores and the sign-off run 179.6 CPU minutes, against a ceiling of 120 CPU minutes (the plan's is 50) and the 30-minute aim, all missed (`doc/notes/ci-run-time.md`). The spec check took 29.3 minutes and the faults 6.4. The lane and mirror decks took 20.0 to 22.6 CPU minutes a corner and the block measurements for the model 6.8 to 10.1, the delay bench 11.7 to 13.0 a corner and the offset bench 18.5, with as much again for its fault, each with every core busy. The 554 tests took 2.6 minutes beside the sign-off run.

The sign-off run now also takes the logic through the stock flow, once for the `flow` bench and once for its fault, about 67 CPU minutes each on every core of the machine. The last whole `.ci/run` on a clean clone (commit 8ee2c1e, 2026-12-21) met 27 of the 30 spec items, with the flow's rows at 18.19 ps of setup, 25.94 ps of hold and 0 route violations, and its spec check took 38.1 minutes. The three items that it missed were the impedance rows at ff, whose stage deck found no operating point with the code inverters that that commit had put inside the transmit slice. Those inverters were taken out again (`doc/notes/tx-code-inverters-impedance-ff.md`), and the impedance bench at ff then met its rows at up to 52.215 ohm over 24 points (`signoff sim`, 2026-12-21, schematic). No whole sign-off run of the present commit has ended yet.

With the wire loads doubled (`make wire-loads`, `doc/wire_loads.md`, 2026-12-21, schematic for the lane and model for the bring-up) every corner runs with no symbol error and selects code 5 at tap 3, and the eyes move by at most 2.6 mV and 0.016 UI (`doc/notes/wire-loads.md`). At the crossings of the specification's ranges (`make crossed-corners`, `doc/crossed_corners.md`, 2026-12-21, schematic) no row fails, and every block holds its targets except these: the slicers reach -79.3 mV (upper) and +84.0 mV (lower) of trim range slow and cold against 90 mV, and a fine unit of 3.52 mV slow with R and C -20% against 3.3 mV; the delay line's largest step slow and cold is 6.07 ps against the 6 ps target at ss (8 ps row), on the line before its fine leg grew, not run again since; and the driver's skews miss the 3 ps target by less than 0.1 ps at two crossings (a segment skew of 3.07 ps fast, hot and at low supply, and 3.05 ps between the halves' pull-down edges slow with R and C -20%) (`doc/notes/crossed-corners.md`). The predriver's outputs carry a load since its first version lost the lane deck's time step at ff (Predriver: operating point, section Time step collapse at ck0_in).

The eye at the slicer input at tt, from the lane bench (`make plots`, schematic):

![Eye at the slicer input, tt](doc/plots/lane_eye_tt.png)

The bring-up on the model at tt at the default taps, and the bathtub of the model's eye at the loaded codes (`make plots`, model with parameters measured on the schematic):

![Bring-up on the model, tt](doc/plots/training_tt.png)

![Bathtub of the model's eye, tt](doc/plots/bathtub_tt.png)

The channel's loss between 50 ohm ports, 3.99 dB at 4 GHz (`channel` bench at tt):

![Channel loss](doc/plots/channel_loss.png)

## Running it

The project needs `ngspice` (45, with OSDI), the ASAP7 kit under `$PDK_ROOT`, Verilator, Icarus Verilog, Yosys with `read_slang`, the OpenROAD flow scripts at `$FLOW_HOME` with the klayout module in `$PYTHON_EXE`, Python 3.11 with `venv`, and `signoff`, the sign-off tool of this workplace. `signoff` judges every figure against the locked limits in `signoff/julswingslice.limits.toml`, and its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

On a fresh machine two commands do all the set-up:

```
make lane      # the transistor lane at tt, with its eye plot in build/lane_eye_tt.png
make check     # the tests beside signoff run on signoff/julswingslice.toml, then the pending list
```

`make lane` prints every figure of the lane and the rows it can judge, and exits non-zero while a row of the lane bench is unmet or not measured. `make check` is the test command that CI runs (`.ci/run`). It prints the CPU minutes of the sign-off run. `make lane CORNER=ss` runs another corner, and `make plots` renews the plots in `doc/plots/`. Two longer targets are not part of CI: `make wire-loads` reruns the model and the lane at every corner with the wire loads doubled and writes `doc/wire_loads.md`, and `make crossed-corners` runs each block's shortest bench at the crossings of the specification's ranges that the locked corners leave out and writes `doc/crossed_corners.md` (`doc/notes/crossed-corners.md`). `make flow` takes the logic through the OpenROAD flow in `build/flow`, as the bench `flow` does, and `make layout-plot` draws its routed layout into `doc/plots/logic_layout.png`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | leaf blocks and the parents `tx_slice`, `rx_slice`, `slice` |
| `benches/blocks/` | block benches, one per block group |
| `lane/` | the lane and model benches: deck, symbol comparison, eye measurement, block parameters for the model, margin estimate |
| `rtl/` | the word-clock logic, one module a file |
| `flow/` | the script, configuration and SDC that take the logic through the stock OpenROAD flow on ASAP7 |
| `model/` | the real-number model of the slice and channel |
| `benches/logic/` | the bring-up testbench around the model, the reset test and the logic bench's cases |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the design review table, plots and `doc/notes/` for design failures |
| `tests/` | tests of the measurements that the project writes |
| `tools/` | the channel element generator and small helpers |
