# Logic

The logic of julswingslice runs on the 500 MHz word clock (`clk_word`) and holds both ends of the write path. It maps 24-bit words to 16 PAM3 symbols and hands them to the serialisers at 2 GHz, takes the eight demux bits of the receiver back into 16-symbol words, calibrates the driver impedance and the slicer offsets, scans the eye of every swing code, picks the lowest code that clears the selection rule, and aligns the receive path for user data before it asserts `done`. It is synthesisable SystemVerilog in `rtl/`, one module a file, with `slice_logic` as its top.

## Blocks

| Module | Clock | Role |
|---|---|---|
| `slice_logic` | all | top, the pins of the analog slice plus clocks, reset, register port and user words |
| `tx_gearbox` | `clk_word` to `clk_2g` | 16 symbols a word to groups of four at 2 GHz, main rails and the same rails one symbol later |
| `rx_gearbox` | `ck2_i` | retiming of the eight demux bits, symbol order, a 16-symbol word every fourth cycle with its write enable, symbol slip |
| `rx_fifo` | `ck2_i` with an enable to `clk_word` | asynchronous FIFO of eight words, Gray pointers and two-flop synchronisers |
| `pam3_map`, `pam3_demap` | none | 3 bits to a symbol pair and back, the unused pair and the no-symbol pattern flagged |
| `prbs` | `clk_word` | PRBS7 and PRBS15 word generator and the checker with its alignment search |
| `zq_calibration` | `clk_word` | pull-up and pull-down searches, each with the comparator both ways round |
| `offset_calibration` | `clk_word` | coarse then fine trim search of the four slicers with `cal` set, and their registered unit lines |
| `sequencer` | `clk_word` | bring-up, scan, selection, user alignment, error map, time-outs and status |
| `edge_tracker` | `clk_word` | open runs and the period between like edges along one sweep, three instances in the sequencer |
| `swing_decoder` | none | `seg_en`, `tap_en` and `pt_en` from the swing code and the tap |
| `registers` | `clk_word` | register block, table below |
| `reset_sync` | each clock | asynchronous assertion, release on the second edge |

`rst_n` is asserted asynchronously and released on the second edge of each clock. Register writes are taken from the third `clk_word` edge after `rst_n` rises.

## Clocks

Every clock enters `slice_logic` as a port, so the flow builds a tree for each, and no clock is divided, gated or forwarded inside the logic.

| Clock | Frequency | Source | Clocks in the logic |
|---|---|---|---|
| `clk_word` | 500 MHz | ck0 / 4 from the slice's clock source | everything except the two 2 GHz sides below |
| `clk_2g` | 2 GHz | ck0 | the group registers of `tx_gearbox`, which drive the serialiser inputs |
| `ck2_i` | 2 GHz | the strobe's divider | `rx_gearbox` and the FIFO write side |

The ZQ comparator takes `clk_word` from the slice side, not through the logic. `ck2_q` clocks the demuxes of the ck slicers, and the logic does not use it.

`clk_word` and `clk_2g` come from one source, but their trees are not balanced against each other, so a word crosses into the 2 GHz side as a multicycle path (below). `ck2_i` moves with the strobe delay and has no fixed phase to the other two, so receive words cross into `clk_word` through the FIFO.

## Bring-up

Bring-up starts by itself when reset is released.

1. The receive path is started (divider, `rx_gearbox` and FIFO released as after a delay change) at the reset value of the delay (code 64).
2. `zq_calibration` trims the pull-up against `rzq` and then the pull-down against the trimmed pull-up copy. `rzq` is a 200 ohm resistor from the `rzq` pin to ground, off chip, the value that the calibration and the output impedance figures assume.
3. `offset_calibration` trims the four slicers.
4. The scan starts no earlier than 1024 words after reset release, so a register write in the first two microseconds still applies. `ffe_tap`, `ffe_tap_retry` and the PRBS order are latched at that moment.
5. For each swing code from 1 up, the delay is swept at the start thresholds of that code (below), and once more at the inner thresholds when that sweep finds no joint opening. The upper and then the lower threshold are swept and centred at the middle of the eye that this sweep found, and the delay is swept again at the centred thresholds over a window around that eye and centred. The scan stops at the first code that clears the selection rule.
6. When no code clears at `ffe_tap`, codes 6 to 8 are scanned again at `ffe_tap_retry`, unless the two taps are equal. When still none clears, `no_code_clears` is set and code 8 stays loaded with the settings that its own scan centred.
7. The receive path is aligned for user data and `done` is asserted. `done` is also asserted when a step failed, so that the link can be run for diagnosis.

The nominal thresholds are the ideal eye centres of each code, vrefh at VDD/2 + swing/4 and vrefl at VDD/2 - swing/4 with the swing at 4k/30 of VDD (all of VDD at code 8). The table holds them at tap 0. A tap takes its slices from the main segment, so the eyes close in towards the middle level, and vrefh sits 16 (2k - t) / 3 ladder codes above VDD/2 for codes 1 to 7 and 40 (14 - t) / 7 for code 8, with the tap clipped as the swing decoder clips it (code 5 at tap 3 uses 43 and 85).

| Code | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| `code_h` | 11 | 21 | 32 | 43 | 53 | 64 | 75 | 80 |
| `code_l` | 117 | 107 | 96 | 85 | 75 | 64 | 53 | 48 |
| inner `code_h` | 8 | 16 | 24 | 32 | 40 | 48 | 56 | 60 |
| inner `code_l` | 120 | 112 | 104 | 96 | 88 | 80 | 72 | 68 |

ISI pulls both eyes towards VDD/2, and on a long channel at a small tap by more than half their height, so the eyes may lie inside the nominal thresholds and never open there together. A first delay sweep that finds no joint opening is therefore repeated once at the inner thresholds, three quarters of the nominal distance from VDD/2. vrefh's ladder starts at VDD/2 (code 0) and vrefl's ends one step below it (code 127, so that its code 128 would be VDD/2), so inner `code_h` is 3/4 of nominal `code_h` rounded to the nearer code (halves up) and inner `code_l` is 128 less inner `code_h`. A repeat that finds a joint run stands in for the first sweep, and the code goes on as if that sweep had found it.

- Until the eyes of some code have met, every code starts at its nominal thresholds.
- ISI moves the eye centres by the same fraction of the swing at every code, so once the eyes of a code have met, every later code of the bring-up starts at the thresholds where they met (nominal or inner) and is not repeated.
- A code whose nominal `code_h` is below 36 is not repeated, because an eye that lies between VDD/2 and a nominal threshold that near it is at most 34 ladder steps high and cannot clear. Codes 1 to 3 are never repeated.

The second pass keeps the start thresholds of the first although its tap differs. When the eyes met at the nominal thresholds in the first pass, a second-pass code whose eyes lie inside them is skipped and not repeated.

On the model at tt with both taps at 0, no code opened together at its nominal thresholds, and code 8 was loaded at delay 64 with its strobe untrained. With the repeat, code 4 met at its inner thresholds (32 and 96), codes 5 to 8 started there, and code 8 was loaded at delay 60 with `code_h` 58 and `code_l` 63. The bring-up took 106 577 words (213.2 us) instead of 57 827 (115.7 us). At ss code 8 was loaded at delay 33, where before it stayed at 64 and user alignment failed as well (bring-up testbench with `+trace`, model parameters measured at tt and ss).

## Scan points

Every point settles for 8 words and then dwells for 128 words. An eye is open at a point when its own error count over the dwell is zero.

- A delay point holds the divider, `rx_gearbox` and both FIFO sides in reset, moves the delay, releases them in order and counts the 8 settle words from the last delay step.
- The checker then realigns on the stream that the transmitter sent (below), skipping three words first, and counts upper-eye and lower-eye errors separately over the dwell.
- A point of a delay sweep aligns on both eyes, a point of the upper threshold sweep on the lower eye, and a point of the lower threshold sweep on the upper eye.

## Sweeps

A sweep walks up its range every fourth code and always ends on the last code of the range. Where two neighbouring coarse points differ on an eye that the sweep tracks, the codes between them are refined by halves before the sweep moves on. The middle code is measured first, and a code beside it only where an edge lies between the two. A code left out takes the result of the coarse point on its side, so an edge is found to one code with two points instead of three. A closed stretch shorter than four codes inside an open run is taken as open, because at an eye's edge the checker may align on one code and not on the next, and the model's eyes have notches one code wide. A ladder end counts as an edge, a delay end or the end of a window does not.

Each swing code gets up to four sweeps, and the first of them may be repeated once (above):

| Sweep | Thresholds | Range | Tracks | Gives |
|---|---|---|---|---|
| first delay sweep | start (nominal or inner) | delay 0 up, until two whole joint runs are seen | both eyes open together | the period, the joint run to centre on |
| upper threshold sweep | upper swept | ladder 0 to 127 | upper eye | height and centre of `code_h` |
| lower threshold sweep | lower swept, upper centred | ladder 0 to 127 | lower eye | height and centre of `code_l` |
| centred delay sweep | both centred | the joint run widened by 12 codes each side | each eye and both together | widths and the final delay |

A whole run lies between a rising and a falling edge. The first delay sweep refines only the edges of the joint opening, and it ends at the next coarse point once two whole joint runs are seen, because neither the period nor the eye to centre on needs more. Its joint run to centre on is the widest whole joint run, or without one the widest joint run that touches a delay end. Both threshold sweeps run with the delay at the middle of that run.

- Height is the widest open run of ladder codes less one, in ladder steps. The threshold is loaded at the centre of that run.
- The period is the distance between the centres of the two whole joint runs of the first delay sweep, rounded up to a whole code. Neighbouring eyes along the delay line are taken by the ck and ckb slicers on opposite symbol phases, so their widths differ a little about the same centre, and a distance between like edges would carry half that difference. With fewer than two whole joint runs in range, the distance between the first two rising edges is taken, or between the first two falling edges.
- Width is the widest open run of delay codes with an edge on both sides on the centred sweep, less one, over the period. It is measured for each eye separately, and both eyes carry the same period.
- The final delay is the centre of the widest run with edges on both sides where both eyes are open on the centred sweep, else of the widest such run that touches a window end. Without either it stays at the centre of the joint run of the first sweep, or at code 64 when the eyes never open together.

We measure widths at the centred thresholds because the nominal thresholds are the ideal eye centres of each code. Eyes pulled by ISI have their centres 10 to 40 mV away, and there a diamond-shaped eye is much narrower. On the model at tt, both eyes of code 5 at tap 3 were open together over 14 delay codes at the nominal thresholds (43 and 85) and over 19 codes at the centred ones (29 and 89), with a period of 39 codes (bring-up testbench with `+trace`, model parameters measured at tt when the model still launched its symbols from an ideal source).

A code clears when both eyes are at least 35 ladder steps high (72 mV at 0.4 x 0.665 V / 128 a step, counting one code fewer than was seen open) and both widths from the centred sweep are at least 0.48 UI (25 x numerator >= 12 x denominator).

- The threshold sweeps are skipped when the two eyes never open together on the first delay sweep or its repeat, except at code 8, whose centred settings are loaded when no code clears.
- The centred sweep is skipped when a height already fails or the first sweep found no period, again except at code 8. Its widths then read 0, and bit 27 of `eye_k` stays clear.
- An eye with no period in the delay range, or without an edge on both sides inside the window, keeps a width of 0. The code then fails the rule, and no status bit is set, because a narrow eye can legitimately look like that.

## Strobe delay moves

- Every delay move is one coarse tap at a time, the sweep restarts and the final load included, with two words between steps. The last step sets the fine code of the target tap in one go. The delay line switches a tap only while both taps are low, and at ff taps eight codes apart are never both low. The line therefore steps its own coarse tap one tap every second strobe period toward the written code, so a longer write would still reach the tree one tap at a time, 2 periods a tap. During the divider reset, which the sequencer holds through every move, the line takes the written coarse code at once, so each step of the sequencer reaches the tree within three strobe periods.
- The `dly` pins carry the code with its four coarse bits in Gray code, from a flop of their own that is loaded with the binary code (which the `receive` register shows). A one-tap move then changes one pin, and the line's Gray register, which is clocked from the line's own output, takes that pin on one tick or the next, wherever the write lands. With a binary code a write close to the register's clock edge could be taken by some bits a cycle after the others, and the line showed a third tap for a cycle.
- The divider, `rx_gearbox` and both FIFO sides are held in reset from two words before the first step until two words after the last one. The divider is released first, `rx_gearbox` with the FIFO write side one word later and the FIFO read side one word after that, all inside the 8 settle words.

## Transmit gearbox

`tx_gearbox` registers each word on `clk_word` together with a toggle that marks it. The first ck0 edge after the word edge catches the toggle (an edge at the same instant does not count), and the second loads group 0 of the word into the serialiser inputs and the whole word into a copy on the 2 GHz side, from which the next three edges load groups 1 to 3. The word register has therefore been stable for two ck0 periods (1 ns) when it is read. Its paths into the 2 GHz side are a multicycle of 2 for setup and 1 for hold, so hold is still checked on the launch edge. The toggle's path is an ordinary single ck0 cycle with no logic. Symbol 0 of a word is presented after the ck0 edge two periods after its word edge (`tb_tx_path`).

The post-cursor rails carry each symbol one slot later, with the last symbol of the previous group in slot 0.

## Receive path

All eight demux bits are retimed for `rx_gearbox`, and the four symbols of a group in time order are (uck0, lck0), (ucb1, lcb1), (uck1, lck1), (ucb0, lcb0). Six of the bits are taken on `ck2_i` rising. q_ucb0 and q_lcb0 change on `ck2_i` rising, so they are taken on its falling edge and join the other six on the next rising edge. A flop sampling them on the rising edge would race their own update and move one symbol out of place in every group.

A two-bit counter on `ck2_i` builds the words, and the word register changes every fourth cycle. The FIFO's write side runs on `ck2_i` as well and takes each word with an enable (`word_enable`) that is high for one cycle in four, two `ck2_i` periods after the word has changed. Counter and enable are cleared by the gearbox reset, so after every divider and gearbox reset the first word is written on the second `ck2_i` edge after release and then on every fourth edge. Every register of the write side moves only with the enable, its pointer synchroniser included, so the flow times the paths among them, the memory included, as a multicycle of four `ck2_i` periods. An assertion in `rx_fifo` reports enables less than four cycles apart. The unit testbench `tb_rx_write_enable` checks this over eight restarts, two asserted at each of the four counter values, six of them with the divider reset and a new strobe delay and two of the gearbox alone, and checks that the words read are the words written, in order.

The symbol slip (0 to 15) selects 16 symbols out of the last two words, ahead of `pam3_demap`. It comes from the word clock through a synchroniser and is taken only after two equal samples. It is held one-hot, so each word bit is an AND-OR of 16 window bits and the 2 GHz path from the slip to the word register holds no decoder.

The FIFO holds eight words. The read side starts once it sees two words and then reads every cycle, so the latency stays fixed when a pointer edge falls on a synchroniser edge. Overflow (write side) and underflow (read side) are flagged, reset with their side, and set the `fifo_fault` status bit. The steady occupancy seen by the write side is four or five words.

## PRBS checker

The transmitter sends PRBS7 (or PRBS15) from seed 0x7F, 24 bits a word with the first bit of each triple as the MSB of its pair index, bit for bit as `lane/pam3.py` generates it. The checker keeps the generator's state for the last 16 words and aligns each received word against the stream that was sent. For every candidate word delay it computes the errors of all 16 slips at once, and the alignment with the fewest errors on the eyes in use wins. Ties go to the last alignment that had no errors. A point first tries three word delays around the last good one and searches all 16 when none of them is clean.

The search over the slips of a word is a tree of pairwise minima. Each slip's key is its error count on the eyes in use, then whether it is the preferred slip of the last alignment without errors, and every minimum keeps the lower slip on a tie, so the tree picks the lowest slip with the smallest key. The checker is a pipeline on `clk_word`:

| Stage | Work |
|---|---|
| A | window of the received word with its predecessor, expected word from the kept state |
| B | errors of every slip on each eye |
| C | keys, and the first two levels of the tree down to four candidates |
| D | last two levels, and the comparison with the best alignment of the search so far |

A search word is counted as it enters stage C, and the last one is folded in on the edge where the search ends, which therefore reads the folded result rather than the registers. The pipeline thus adds no word to a scan point. While the point dwells, stage B counts only the chosen slip, selected by `best_slip`. The first counted word reaches stage B two cycles after the search ends, so it always sees the final slip.

We align on the sent stream rather than seeding from the received data for three reasons. The eyes are counted separately, and a threshold sweep drives one eye far into errors while the other stays clean, so the clean eye must carry the alignment. A checker that seeds itself needs a clean run of both eyes and multiplies each bit error by the taps of the polynomial. And a self-seeded PRBS locks at any bit offset, so it can never find the word boundary that user data needs.

## Alignment of user data

- After the final delay load the checker searches all word delays on both eyes. The slip it finds is added to the slip of `rx_gearbox`, and after 16 words a second search must find the words aligned as sent (slip 0) with no errors. Up to four attempts are made, each after a restart of the receive path, before `lock_failure` is set.
- The slip is then held, and `done` is asserted. With `user_mode` set, `tx_word` replaces the PRBS and `rx_word` carries the words received, one for every `rx_valid`, in the order sent.
- Invalid pairs in user words (the pair (0, 0) and the slicer pattern (1, 0)) are counted in `code_errors`.

## ZQ calibration

- Each search starts at code 64 and moves one code at a time towards the comparator's change. The comparator is read 8 settle words after each code change plus two words for its own latency. A search that reaches code 29 or 127 without a change sets its status bit (`zq_pull_up`, `zq_pull_down`) and keeps that end. A reference resistor outside the calibration range ends this way.
- Each search runs with the comparator inputs in both orders. The result of one search is the midpoint of the two codes around the change, in half codes, and the code kept is the geometric mean of the two results rounded to the nearer code, n = (isqrt(a b) + 1) / 2 with a and b in half codes. Leg conductance is proportional to the code, so a comparator offset scales one result by r and the other by 1/r, and only the geometric mean cancels r. With a 45 mV offset and `rzq` at 200 ohm the two searches end at 49.5 and 82.5 and the mean gives 64, where the arithmetic mean gives 66 (unit testbench `tb_zq_calibration`).
- With no offset both orders find the same pair of codes, and their common midpoint rounds up. The code kept is then within one code of balance but not always the nearer one.

## Offset calibration

With `cal` set each slicer compares its reference with itself. Each slicer's trim is a sign and two thermometer banks of equal units, 13 coarse and 8 fine, and a code is the sign, the number of coarse units and the number of fine units. All four slicers are trimmed at once from code 0: each counts its own 128 decisions over 16 words after 8 settle words, and a majority of ones means a negative offset, so the trim rises, otherwise it falls.

- The coarse count steps by one unit until the majority changes. The search then goes back one coarse unit and steps the fine count from there.
- At the first change of the majority in the fine bank, the code of the two around the change whose count of ones lies nearer half is kept (the changed one on a tie).
- A slicer whose fine bank reaches 8 units without a change keeps the coarse code past the change, one coarse unit up with no fine unit.
- A slicer that reaches 13 coarse and 8 fine units without a change sets its status bit and keeps that end.
- A code of no unit is always positive.

The logic bench's case `trim_mismatch` runs this search with the product's words on four model slicers that carry offsets of their own (+41.3, -57.8, -23.6 and +12.9 mV) on trim tables whose units shrink towards the ends of the range like the transistors'. The four ended at -4.2, +6.2, +2.1 and -1.1 (sign, coarse and fine count) with -1.17, +0.11, +1.29 and -2.36 mV left, each within the 2.6 mV fine unit at zero code (`signoff sim signoff/julswingslice.toml logic`, 2026-12-21).

Even symbols of a word come from the ck slicers and odd ones from the ckb slicers. The block registers the unit lines of each code in the same step as the code, so the slicers take their units with no decoder of their own.

| Port | Width | Lines |
|---|---|---|
| `trim_uck`, `trim_lck`, `trim_ucb`, `trim_lcb` | 22 | bit 0 the sign (set for a negative trim), bits 1 to 13 the coarse units, bits 14 to 21 the fine units, each bank filled from its lowest line |

## Time-outs and status

Every step has a time-out in words, and every failure has its own status bit. The status register holds only failure bits, so the count of failures is the number of bits set.

| Bit | Name | Set when |
|---|---|---|
| 0 | `zq_pull_up` | the pull-up search reached 29 or 127 without a change |
| 1 | `zq_pull_down` | the pull-down search reached 29 or 127 without a change |
| 2 to 5 | `trim_uck`, `trim_lck`, `trim_ucb`, `trim_lcb` | the slicer reached its last coarse and fine unit without a change |
| 6 | `zq_timeout` | ZQ calibration not finished in 16384 words |
| 7 | `offset_timeout` | offset calibration not finished in 8192 words |
| 8 | `delay_timeout` | a delay sweep ran over 32768 words |
| 9 | `threshold_timeout` | a threshold sweep ran over 32768 words |
| 10 | `receive_timeout` | a scan point saw no receive word for 64 cycles |
| 11 | `lock_failure` | user alignment failed four times or ran over 8192 words |
| 12 | `no_code_clears` | no code cleared the selection rule in either pass |
| 13 | `map_timeout` | an error-map point was not popped within 65536 words |
| 14 | `fifo_fault` | the receive FIFO overflowed or underflowed outside reset |

## Error map

Writing 1 to `ctrl.map_request` after `done` starts the map at the selected code (a request before `done` is dropped). Delay is the outer loop, from 0 in steps of `map_step.delay` codes. At each delay `code_h` is swept from 0 in steps of `map_step.threshold` with `code_l` at its centred value, and then `code_l` with `code_h` centred. Each point waits in `map_point` and `map_errors` until a write to `map_pop`. When the map ends the centred settings are loaded again and user alignment is repeated. While `state.map_busy` is set the transmitter sends PRBS and `rx_valid` stays low.

Before each sweep the other eye dwells for one point at its centred threshold, aligned on itself. When it has no error there, every point of the sweep aligns on the other eye, and otherwise on the swept eye. Near the tips of an eye the other eye is often closed at its centred threshold, and an alignment on it can land on a wrong word, which shows an open point with about half its symbols in error. An open point always aligns on its own eye without error, but a closed point aligned on itself can pick a wrong word and show more errors than it has, so we keep the other eye wherever it is clean. The two dwells of a delay, in place of one alignment, lengthen the map by about 3 %.

## Registers

All registers are 32 bits on `clk_word`. Read data is valid the cycle after `reg_read`. Reserved bits read as 0, and unlisted addresses read as 0.

| Address | Name | Access | Reset | Fields |
|---|---|---|---|---|
| 0x00 | `ctrl` | RW | 0x00000000 | [0] map_request (write 1 to start, reads 0), [1] user_mode, [2] prbs15 (latched when the scan or the map starts) |
| 0x04 | `status` | RO | 0x00000000 | [14:0] failure bits, table above |
| 0x08 | `state` | RO | 0x00000100 | [0] done, [1] second pass ran, [2] scanning, [3] map_busy, [4] map_finished, [11:8] swing code loaded (the one under scan while scanning) |
| 0x0C | `ffe_tap` | RW | 0x00000003 | [1:0] tap of the scan, read when the scan starts |
| 0x10 | `ffe_tap_retry` | RW | 0x00000002 | [1:0] tap of the second pass over codes 6 to 8, none when equal to `ffe_tap` |
| 0x14 | `selection` | RO | 0x00000001 | [3:0] swing code, [5:4] tap, [8] a code cleared (with `done`) |
| 0x18 | `zq` | RO | 0x00004040 | [6:0] zq_pu, [14:8] zq_pd |
| 0x1C | `receive` | RO | 0x00404040 | [6:0] delay code, [14:8] code_h, [22:16] code_l, [27:24] symbol slip of `rx_gearbox`, [31:28] word delay of the last alignment |
| 0x20 | `trims` | RO | 0x00000000 | [7:0] trim_uck, [15:8] trim_lck, [23:16] trim_ucb, [31:24] trim_lcb, each with the sign in bit 7 (set for negative) and in bits 6:0 the coarse count times 9 plus the fine count |
| 0x24 | `bring_up_words` | RO | 0x00000000 | [31:0] words from reset release to `done` |
| 0x28 | `code_errors` | RO, write clears | 0x00000000 | [15:0] invalid pairs in user words, saturating |
| 0x2C | `map_step` | RW | 0x00000404 | [6:0] delay step, [14:8] threshold step |
| 0x30 | `map_point` | RO | 0x00000000 | [6:0] delay code, [14:8] threshold code, [16] eye (0 upper, 1 lower), [30] map finished, [31] point valid |
| 0x34 | `map_errors` | RO | 0x00000000 | [11:0] errors of that eye over the dwell, 0xFFF when no words came |
| 0x38 | `map_pop` | WO | | any write releases the point |
| 0x40 + 8 (k - 1) | `eye_k` (k = 1..8) | RO | 0x00000000 | [6:0] upper height in ladder steps, [14:8] lower height, [17:16] tap of the scan, [24] scanned, [25] thresholds swept, [26] cleared, [27] widths measured at the centred thresholds |
| 0x44 + 8 (k - 1) | `width_k` (k = 1..8) | RO | 0x00000000 | [6:0] upper width numerator, [14:8] upper period, [22:16] lower width numerator, [30:24] lower period, in delay codes; the numerators are 0 unless `eye_k` [27] is set, and both periods come from the first delay sweep |

The bring-up time in microseconds is `bring_up_words` x 0.002. A code scanned in both passes keeps the record of the second.

## Assertions

Checks sit in `ifndef SYNTHESIS` blocks, so Icarus and Verilator run them and Yosys skips them. A failed check prints a line with `ASSERTION`. They cover the delay moving more than one coarse tap or moving with the divider running, swing codes outside 1..8, ZQ codes below 29, trims beyond 13 coarse or 8 fine units, unit lines that differ from their code, unknown slice settings, FIFO occupancy over its depth and writes into a full FIFO, and the handshakes (a calibration or a measurement started while busy, finished outside its step, a map point popped out of turn).

## Logic bench

The logic bench (`benches/logic/logic.py`, run by `signoff sim signoff/julswingslice.toml logic`) runs the bring-up testbench, the RTL around the slice model, on synthetic slices whose parameters are made from equations. For each slice the bench computes the eyes itself, from the same numbers that the model reads, and compares them with what the logic reports through its registers. Every case that finds a problem adds one to `logic.failures`.

| Case | Run | Passes when |
|---|---|---|
| `normal` | lossy line, taps 3 and 2 | the lowest code that clears on the synthetic eyes is selected and loaded near the centre of its eye, with the ZQ codes and trims that the bench's own searches reach, no failure bit and no assertion |
| `zq_range` | `rzq` at 60 and 900 ohm | the pull-up ends at code 127 and 29 with its failure bit |
| `delay_one_tap` | eye centre half a strobe period from code 127 | the move from code 127 to the loaded code spans half a period |
| `user_alignment` | 300 user words | every word arrives once, in order, with no code error |
| `fifo_reset` | 300 user words | the FIFO never holds more than 8 words and sets no fault, over at least 100 delay changes |
| `zq_geometric_mean` | comparator offset of +40 and -40 mV | pull-up to pull-down mismatch within 2% |
| `selection_boundary` | code 2 at 35 and at 34 ladder steps | code 2 and code 3 are selected |
| `slip_on_delay` | divider misses a ck pulse after each delay change | as `user_alignment` |
| `start_inside_eye` | eye centre on delay code 0, wide and narrow eye | as `normal` |
| `second_pass` | flat post-cursor and slow tail | code 6 is selected in the second pass |
| `inner_thresholds` | eyes inside the nominal thresholds | code 6 is reached through the repeat at the inner thresholds |
| `trim_mismatch` | four slicers with offsets of their own | each residual within the fine unit at zero code |
| `error_map` | lossy line, taps 3 and 2, map of 4 delay and 4 ladder codes a step | below |
| `eye_records` | every run | no scanned code is recorded higher or wider than its synthetic eye |

### Error map case

After bring-up the testbench writes `map_step` and `ctrl.map_request`, reads `map_point` and `map_errors` for every point, writes `map_pop`, and stops when `map_point` shows the map finished. The run uses the lossy line of `normal`, whose eyes at code 5 close inside both the delay and the ladder range, so the map crosses both edges of both eyes in both directions. At 4 codes a step the map has 32 delays and 32 thresholds an eye, 2048 points.

The bench sorts every point by the synthetic eye of the selected code and tap:

- inside, when the swept eye is open over one delay code and one ladder code around the point. Such a point must have no error.
- outside, when the swept eye is closed over one code around the point. Such a point must have errors.
- at an edge, where nothing is required.

One code is enough, because the model has no noise, so a symbol is decided alike every time it comes, and a dwell of 128 words holds each symbol of the PRBS7 period eight times. The case also fails when a point asked for by `map_step` is missing, read twice or not asked for, when a map line is garbled, when the map sets a failure bit or leaves a delay or threshold other than the ones loaded before it, and when no delay or no threshold of the map crosses both edges of an eye. The worst disagreement is the one deepest inside or outside its eye, and the first in map order on a tie.

The figures below come from the run `map` of `make error-map` (`signoff sim signoff/julswingslice.toml logic --corner tt`) at commit 9ee6753 (RTL around the slice model with synthetic parameters, not the schematic).

| Figure | Upper eye | Lower eye |
|---|---|---|
| Points read | 1024 | 1024 |
| Inside, with no error | 192 of 192 | 179 of 179 |
| Outside, with errors | 788 of 788 (at least 24 errors) | 804 of 804 (at least 40 errors) |
| At an edge | 44 | 41 |

Code 5 at tap 3 was selected and loaded at delay 25 with `code_h` 29 and `code_l` 95, and the map left those settings in place. The map took 350 788 words (701.6 us) after a bring-up of 92 651 words, and the run took 42.3 CPU seconds (31.1 in an earlier run of the same logic). The 27 points inside an eye whose other eye is closed around its loaded threshold are all clean, among them the five at the tips of the eyes (upper eye at delay 48 and 112, lower eye at delay 4 and 68) that showed 872 to 1063 errors while every map point aligned on the other eye (design note "Sequencer: error map in error at the tips of an eye").

The count of a closed point depends on its alignment. We compared the map with the same run on commit 6e7a03d, where every point aligned on the other eye. Of the 1636 points in error in both, the median count moved by 2 errors, because each dwell starts on another word. The 211 counts that moved by more than 20 all lie at delays 0, 4, 44 to 68 and 108 to 124, between the eyes and at their tips, where one eye is closed at its centred threshold and no alignment is sure.

![Error map](plots/error_map.png)

The plot is drawn by `tools/plot_error_map.py` from the same run (`make error-map` runs the bench and draws it).

## Results

The figures in the table come from the RTL before the coarse and fine trim search, which has not been rerun at 128 words a point, in its own testbench around the behavioural stand-in `tests/rtl/slice_standin.sv` (rectangular eyes, no waveforms), not from the model and not from the schematic. The logic bench runs the bring-up on the model over synthetic slices.

| Run | Selected | Bring-up |
|---|---|---|
| `tb_slice_logic` scenario 1, 128 words a point, Verilator 5.046 | code 4 (codes 1 and 2 closed, code 3 too low) | 52 168 words, 104.3 us |
| scenario 3, 128 words a point, Verilator | code 6 in the second pass | 145 070 words, 290.1 us |
| scenario 8, 128 words a point, Verilator | none clears, all four sweeps of every code in both passes | 235 109 words, 470.2 us |
| scenario 9, 128 words a point, Verilator | code 6 at tap 0, eyes found only at the inner thresholds | 69 114 words, 138.2 us |
| scenario 10, 128 words a point, Verilator | none clears, codes 5 to 8 repeated in the first pass and code 6 in the second | 148 622 words, 297.2 us |

Scenario 8 is the worst case for time. Every code is high enough and open over 30 delay codes in a period of 62, the widest eye that still fails, so every code runs all four sweeps in both passes. A code takes 21 416 words (42.8 us): 41 points on the first delay sweep (33 coarse and 8 refined), 38 and 37 on the threshold sweeps (one of them the short alignment at the centre of the eye) and 19 on the centred sweep, at 153 words for a threshold point and 155 to 175 words for a delay point (more where the point is closed, because its alignment falls back to the full search). Calibration ended inside the 1025 words before the scan, and the final alignment took 97 words. A normal bring-up that scans all eight codes in full and selects code 8 is therefore about 1025 + 8 x 21 416 + 97 = 172 450 words (345 us).

A repeat costs one more first sweep with no joint opening, 33 closed points or 5 607 words (11.2 us) in scenario 10. Repeating every code that finds no joint opening could add eleven repeats to scenario 8, about 61 700 words (123 us), and repeating only codes from nominal `code_h` 36 up could still add eight (codes 4 to 8 at tap 0 or 1 and codes 6 to 8 of the second pass), about 44 900 words (90 us). Either is well over the 500 us limit. Ending the repeats once the eyes of a code have met keeps them out of the worst case:

- Codes 1 to 3 are never repeated, and when one of them meets, no code is. A repeat therefore comes only after codes 1 to 3 of the first pass found no joint opening and ran a single sweep each, 5 610 words where scenario 8 spends 20 761 to 21 106, 45 833 words less in all.
- Before the eyes first meet, a code that is repeated and still finds nothing costs two closed sweeps (11 217 words), less than a code with four sweeps, except code 8, whose threshold sweeps follow (22 213 words, 797 more than its four sweeps in scenario 8). The repeat that finds the eyes adds 5 607 words to that code's four sweeps. Together that is at most 5 607 + 2 x 797 = 7 201 words.

A bring-up with a repeat therefore takes at most 235 109 - 45 833 + 7 201 = 196 477 words (393 us), and scenario 8 stays the worst case for time at 470.2 us.

The stand-in's delay line spans 2 UI, as the real line does at ff, so its first sweep runs to code 127. Its upper and lower eyes share their edges, and on the model they do not, which can add up to four refined points a code on the centred sweep, about 6 800 words (14 us) over both passes. ZQ searches far from code 64 or with a large comparator offset take up to 2842 words (`tb_zq_calibration`, `rzq` at 80 ohm), which would add about 4 us.

On the model at the default taps, the sign-off run of `.ci/run` on a clean clone of commit b740811 (2026-12-21), with the parameters that `signoff sim signoff/julswingslice.toml model` measured at each corner on the schematic, selected swing code 5 at tap 3 at every corner, each on its first pass, after 175.9, 158.0 and 180.8 us at tt, ss and ff. It loaded delay codes 39, 14 and 80 and ladder codes 33/93 at every corner. These are the figures of the README's results.

The checks that were run on the RTL:

- `iverilog -g2012` compiles `rtl/*.sv` with no message.
- `verilator --lint-only -Wall --timing --top-module slice_logic rtl/*.sv` passes. The waivers are marked in the source: `ck2_q` is a pin that the logic does not use, `fifo_occupancy` is read by testbenches through the hierarchy, the sequencer reads only the tracker outputs that each sweep needs, and not every bit of a register write is a field.
- `yosys -p "read_slang rtl/*.sv; hierarchy -top slice_logic; proc; check -assert"` passes with no latch.
- `synth -top slice_logic` gave about 14 700 cells, 2 406 of them flops, before the trim's unit lines, which add 88 flops and their decoding. Synthesis has not been run since. It gave one warning, "The network is combinational" from the `scorr` step of ABC, which Yosys hands only the logic between the flops, so there is nothing sequential for that step to merge.
- `tests/test_rtl.py` runs the unit testbenches and eleven bring-up scenarios in Icarus. The scenarios use 16 words a point to keep the run short.
- `yosys` `synth -top prbs -flatten` and `abc -g AND,NAND,OR,NOR,XOR,XNOR,MUX`, then `ltp -noff`, gave a longest path of 36 gates, from stage C's register through stage D into the scan state, where the search in one cycle gave 160 (2026-12-21, a count of gate levels and not a timing). With the register after three levels of the tree instead of two, the longest path was 38, through stage C.
- A scratch proof outside the repository (Yosys `miter -equiv` and `sat -verify -prove-asserts`, 2026-12-21) showed that the tree of stages C and D, copied into one combinational module, gives the same key and slip as the search in one cycle for every input. The same proof failed when ties went to the higher slip.
- With every clock a port, the FIFO's write enable, the second-edge load in `tx_gearbox` and the pipelined slip tree, the eleven scenarios at 16 words a point printed the same reports as the RTL of commit 39abce0, line for line (Verilator 5.046). So did 14 of the 15 runs of the logic bench (`signoff sim signoff/julswingslice.toml logic --corner tt`, 2026-12-21, model), with all 13 cases passed. In `start_wide` the transmit stream, which leaves one ck0 period later than in that commit, cost one more delay move (208) and 0.35 us more bring-up (84.232 us) with the same codes.
- With the map's alignment chosen by the dwell of the other eye (commit 9ee6753), the eleven scenarios at 16 words a point printed the same reports as commit 6e7a03d, line for line (Verilator 5.046), scenario 1's map included. So did the reset test and 15 of the 16 runs of the logic bench (`make error-map`, model), all but the run `map`, with all 14 cases passed.

## Layout

The logic goes through the kit's stock OpenROAD flow on ASAP7 by one script, `flow/run.sh`, which runs the flow at `$FLOW_HOME` with `flow/config.mk` and `flow/constraint.sdc` and then reads the flow's reports with `tools/flow_reports.py`. Its work folders go under `$SIGNOFF_DIR` when the bench `flow` runs it, and under `build/flow` for `make flow`. Synthesis reads the RTL through slang and maps at the slow corner. Placement, the clock trees, routing and every timing repair see both corners (`CORNERS = slow fast`, the kit's SS and FF libraries), and the final report times both after extraction. The SDC derates every cell and net by 5%, early and late.

### Clocks and exceptions

The SDC is in ps, as the kit's libraries are.

| Clock | Period | Group | Note |
|---|---|---|---|
| `clk_word` | 2000 ps | word | ck0 / 4, edges on `clk_2g` edges |
| `clk_2g` | 500 ps | word | ck0 |
| `ck2_i` | 500 ps | strobe | from the strobe's divider |
| `ck2_q` | 500 ps, rising at 125 ps | strobe | virtual, launches the ck-slicer demux outputs |

The two groups are asynchronous, because `ck2_i` moves with the strobe delay and its words reach the word clock through the FIFO. The exceptions and budgets are the following.

- The word registers of `tx_gearbox` (`held_up`, `held_dn`) reach `clk_2g` as a multicycle of 2 for setup and 1 for hold. The word is loaded on the second ck0 edge after the word clock's edge, because the two trees are not balanced, and hold stays on the launch edge. A setup multicycle alone would move hold to the next ck0 edge. The toggle that marks a new word keeps its single cycle.
- The receive word of `rx_gearbox` reaches the FIFO memory as a multicycle of 2 for setup and 1 for hold, because the word is loaded at count 3 and the FIFO writes it with its enable two `ck2_i` periods later.
- The FIFO's write-side registers (`write_binary`, `write_gray`, the read pointer's synchroniser, `overflow` and the memory) reach each other as a multicycle of 4 for setup and 3 for hold, because every one of them loads only with the write enable, one `ck2_i` edge in four.
- Each serialiser input (`d_up`, `d_dn`, `d_up_post`, `d_dn_post`) is launched on ck0 rising and must settle 20 ps before the latch closes on ck0 falling and hold 20 ps after it. The serialiser's d2 and d3 close later, on ck90 falling, so the same budget covers them.
- Each demux output moves 18 to 47 ps after its clock edge (`demux_ck_to_q_max_ps` at ff and ss in the receive bench), q0 after the rising and q1 after the falling edge. The ckb-slicer outputs count from `ck2_i` and the ck-slicer outputs from `ck2_q`, a quarter period later, and the logic takes each inside its valid window of one period.
- Host ports and the slice's codes and enables are held to 20% of the word clock (400 ps) on `clk_word`.

The flow's timing after routing is read in the flow's final report step, where a hook (`flow/corner_slack.tcl`) writes the worst setup and hold slack of each corner. Route violations are counted in the router's report and checked against the count that its log gives for the last pass.

### Results

These figures come from `make flow` (the bench's script, `sh flow/run.sh`, with `FLOW_CORES=5`) on the RTL and flow files of commit ffd95d1, 2026-12-21. The unpatched bench runs through `signoff sim` in every sign-off run, and the fault below was run through it once.

| Figure | Slow corner | Fast corner | Row |
|---|---|---|---|
| Worst setup slack | 18.19 ps | 112.09 ps | at least 0, met |
| Worst hold slack | 41.10 ps | 25.94 ps | at least 0, met |
| Route violations | 0 | | at most 0, met |

The die is 83.41 um square, and the core holds 21 637 cells (taps and ties included, fill left out) of 2711.94 um2, 43% of it after repair. The flow's own final report gives the same worst slacks over both corners. The run took 20.5 minutes on five threads and 66.5 CPU minutes, most of it in detailed routing, against the 15 CPU minutes that the bench should cost (`doc/notes/flow-detailed-route-time.md`).

The first routed run, on commit b23d635, missed setup by 13.41 ps at the slow corner on 56 `ck2_i` endpoints, and two RTL repairs and the FIFO's multicycle closed it (`doc/notes/flow-receive-word-setup.md`).

![Routed logic, M3 to M7](plots/logic_layout.png)

The plot shows M3 to M7 of the routed layout, drawn by `make layout-plot` from the flow's final GDS of the same run (commit ffd95d1). The power grid runs on M5 and M6.

### Layout fault

The planted fault `flow_handover_hold` (`tests/faults/flow_handover_hold.patch`) leaves out the hold multicycle of the word handover and keeps its setup multicycle, so hold on the word's paths is checked on the next ck0 edge. After the clock tree the flow's hold repair found 42 endpoints, inserted 578 buffers and stopped at -187.33 ps (`transmit.copy_up[9]`). After routing the bench read -220.08 ps of hold at the fast corner, 0 route violations and -7.41 ps of setup at the slow corner, so the hold row catches the fault (`signoff sim signoff/julswingslice.toml flow --corner tt` on a copy of commit b23d635 with the patch applied, 2026-12-21, 39 minutes and 71 CPU minutes). That run predates the receive side's repairs. In the `.ci/run` of commit 8ee2c1e on a clean clone (2026-12-21), whose RTL and flow files are those of the present commit, the fault read -215.03 ps of hold at the fast corner with 0 route violations.
