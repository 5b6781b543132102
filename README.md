# julswingslice

julswingslice is the write path of one GDDR-style data bit for the memory controller of an inference accelerator. It carries single-ended PAM3 at 8 GBd (12 Gb/s, 3 bits on 2 symbols) on ASAP7 0.7 V FinFETs, from a quarter-rate transmitter through package and 30 mm of coupled board microstrip to an unterminated DRAM-side receiver that samples with a forwarded 4 GHz strobe.

The transmitter is a segmented voltage-mode push-pull driver with variable parallel termination, after the single-ended transmitter with variable parallel termination of Kim, Uh and Jang (Kumoh National Institute of Technology). Eight swing codes trade driver slices against termination slices so that 30 legs of 800 ohm are always in parallel, and the output stays at 26.67 ohm on chip plus 23.33 ohm off chip at every swing. The source match therefore absorbs the echo from the open receiver at every swing, which is what lets the logic pick the lowest swing that clears the eye with 20% to spare.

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
| strobe_delay_line | `circuits/strobe_delay_line.sp` | 16 buffered coarse taps, 8 fine codes mixed from two copies of the strobe one stage apart, taps switch while both are low |
| clock_divider | `circuits/clock_divider.sp` | master-slave divide by 2 with quadrature outputs and reset |
| reference_ladder | `circuits/reference_ladder.sp` | two 7-bit resistor DACs, 0.5 to 0.9 and 0.1 to 0.5 VDD |
| slicer_upper, slicer_lower | `circuits/slicer_*.sp` | NMOS and PMOS input StrongARM slicers with signed trim and `cal` |
| sr_latch | `circuits/sr_latch.sp` | NOR set/reset latch that holds through precharge |
| demux | `circuits/demux.sp` | two edge-triggered flops, 1:2 to 2 GHz |

The parents `tx_slice`, `rx_slice` and `slice` wire the leaves together and are included by the lane deck.

## Logic and model

The word-clock logic is synthesisable SystemVerilog in `rtl/` (`doc/logic.md`). It calibrates the driver impedance and the slicer offsets, scans the strobe delay and both thresholds at every swing code and picks the lowest code that clears the eye rows with 20% to spare. The real-number model in `model/` (`doc/model.md`) closes those loops. Its parameters are measured at each corner by short decks on the transistor netlist (`lane/params.py`), so the lane runs on the codes that the logic found on the model of the same corner.

## Results

The figures below come from `signoff sim signoff/julswingslice.toml BENCH --corner CORNER` on 2026-12-20, one bench at one corner, unless a row names another run. Lane and energy figures are from the schematic (hand-written SPICE on the ASAP7 models, no layout). Bring-up figures are from the model with parameters measured on the schematic at that corner, and the logic bench runs the RTL around the model with synthetic parameters. Block-bench figures come from `make blocks` (`doc/blocks.md`). Rows marked tap 0 come from runs before the transmitter had its tap segments, when the lane's bring-up ran at tap 0. The lane now runs the bring-up at the register defaults, tap 3 with its retry at tap 2, as the model bench does.

| Row of the specification | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| PRBS7 symbol errors, 84 symbols (126 bits) after 20, both aggressors (lane) | 0 | 0 | 0 | 0 | met |
| Symbols compared (lane) | at least 84 | 84 | 84 | 84 | met |
| Edges of the quieter aggressor in the window (lane) | at least 40 | 51 | 50 | 51 | met |
| Upper over lower eye height at the pad, one PRBS7 period (lane) | at least 0.92 | 0.976 | 0.984 | 0.961 | met |
| Eye height at the slicer input, code 8 at tap 0 (lane) | at least 60 mV at ss | 93.2 mV | 53.5 mV | 114.6 mV | pending at ss |
| Eye width at the slicer input, code 8 at tap 0 (lane) | at least 0.40 UI at ss | 0.384 UI | 0.152 UI | 0.416 UI | pending at ss |
| Model against transistors, eye height (lane) | at most 20% | 11.6% | 22.5% | 10.6% | pending at ss |
| Model against transistors, eye width (lane) | at most 20% | 6.3% | 63.2% | 9.6% | pending at ss |
| Bring-up time on the model (model) | at most 500 us | 349.6 us | 320.1 us | 163.1 us | met |
| Bring-up failures on the model (model) | 0 | 1 | 1 | 0 | pending at tt and ss |
| Horizontal margin at an estimated 1e-12 symbol error rate, 1 ps rms jitter, 2 mV rms noise, stretch (model) | at least 0.25 UI | 0.303 UI | 0.263 UI | 0.319 UI | met |
| Logic bench failures, reference resistor outside the range reported, unknown outputs after reset (logic) | 0, 1, 0 | 0, 1, 0 | | | met |
| Energy at full swing (code 8), 60 bits | at most 2.0 pJ/bit at tt | 0.273 pJ/bit | | | met |
| Residual slicer offset after trim, worst of 64 slicers over 16 seeds (offset) | at most 8 mV at tt | 8.59 mV | | | missed |
| Slicers trimmed, 16 seeds of four (offset) | at least 64 at tt | 64 | | | met |
| Spread of the untrimmed offsets (offset) | at least 15 mV at tt | 17.5 mV | | | met |
| Strobe delay range, 128 codes (delay) | at least 125 ps | 400.3 ps | 655.5 ps | 256.4 ps | met |
| Largest strobe delay step (delay) | at most 8 ps | 4.23 ps | 6.58 ps | 3.31 ps | met |
| Strobe delay steps that do not increase the delay (delay) | 0 | 0 | 0 | 0 | met |
| Runt strobe pulses over the sequencer's moves, end to end and the half-period jump (delay) | 0 | 0 | 2 | 4 | missed at ss and ff |
| Strobe edges lost over the same moves (delay) | 0 | 0 | 0 | 0 | met |
| Output impedance and flow rows | | | | | pending: benches not built |

The strobe delay rows come from `signoff sim signoff/julswingslice.toml delay` at each corner on 2026-12-20, on the schematic. Those runs counted runts without the end-to-end and half-period jumps, so the runt figures above are read from the same runs' waves over every move (note Strobe delay line: slow corner, section Figures of the delay bench).

The lane's codes came from the bring-up on the model at tap 0. At tt it loaded delay code 60, ladder codes 58/63 and ZQ codes 64/65, at ss 33, 57/72 and 84/82, and at ff 43, 61/62 and 50/51. The strobe then sat -0.086 UI (tt), -0.088 UI (ss) and -0.063 UI (ff) from the transistor eye's centre. The energy figure is from `signoff run signoff/julswingslice.toml` on 2026-12-19 at the swing code of that time (code 8). The rows not met are in `signoff/pending` with their reasons, and the causes are in `doc/notes/`: at ss the transmitter's edge timing moves with the data by up to 24.6 ps (`model.tx_serialiser_spread_ps`), which costs the lane its width and leaves the model 22.5% and 63.2% off (`doc/notes/model-agreement-slow-corner.md`). With no tap, the ss eye's loss against the linear estimate of the same symbols is 74.8 mV and 0.416 UI.

`.ci/run` on a clean clone with an empty HOME on 2026-12-20 passed with SIGNOFF OPEN: 314 tests, and 55.8 CPU minutes for the sign-off run, in 20.9 minutes on 8 cores for the whole of CI. That is above the plan's ceiling of 50 CPU minutes. Each lane run costs about 14 CPU minutes (block measurements about 3, lane deck 7.4, mirror deck 3.4) and each model run about 3.5.

The eye at the slicer input at tt, from the lane bench (`make plots`, schematic):

![Eye at the slicer input, tt](doc/plots/lane_eye_tt.png)

The bring-up on the model at tt at the default taps, and the bathtub of the model's eye at the loaded codes (`make plots`, model with parameters measured on the schematic):

![Bring-up on the model, tt](doc/plots/training_tt.png)

![Bathtub of the model's eye, tt](doc/plots/bathtub_tt.png)

The channel's loss between 50 ohm ports, 3.99 dB at 4 GHz (`channel` bench at tt):

![Channel loss](doc/plots/channel_loss.png)

## Running it

The project needs `ngspice` (45, with OSDI), the ASAP7 kit under `$PDK_ROOT`, Verilator, Icarus Verilog, Yosys with `read_slang`, Python 3.11 with `venv`, and `signoff`, the sign-off tool of this workplace. `signoff` judges every figure against the locked limits in `signoff/julswingslice.limits.toml`, and its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

On a fresh machine two commands do all the set-up:

```
make lane      # the transistor lane at tt, with its eye plot in build/lane_eye_tt.png
make check     # the tests, then signoff run on signoff/julswingslice.toml, then the pending list
```

`make lane` prints every figure of the lane and the rows it can judge, and exits non-zero while a row of the lane bench is unmet or not measured. `make check` is the test command that CI runs (`.ci/run`). It prints the CPU minutes of the sign-off run. `make lane CORNER=ss` runs another corner, and `make plots` renews the plots in `doc/plots/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | leaf blocks and the parents `tx_slice`, `rx_slice`, `slice` |
| `benches/blocks/` | block benches, one per block group |
| `lane/` | the lane and model benches: deck, symbol comparison, eye measurement, block parameters for the model, margin estimate |
| `rtl/` | the word-clock logic, one module a file |
| `model/` | the real-number model of the slice and channel |
| `benches/logic/` | the bring-up testbench around the model, the reset test and the logic bench's cases |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the design review table, plots and `doc/notes/` for design failures |
| `tests/` | tests of the measurements that the project writes |
| `tools/` | the channel element generator and small helpers |
