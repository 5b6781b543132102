# Serialiser: output timing depends on the phase and on the data

The model bench measures each rail edge of the serialisers alone against the rail's history
(`model.tx_serialiser_spread_ps`, the largest spread within one phase and direction). With the first
serialiser it read 15.7 ps at tt, 24.6 ps at ss and 11.2 ps at ff, and the mean latency of phases 1
and 3 was up to 16.4 ps shorter than that of phases 0 and 2 at ss. Both come on top of the 10 ps
that the architecture (section Budgets) allows the whole transmitter at ss, and the history part is
also the width that the transistor lane loses against the model at ss (Model: eye agreement at the
slow corner, section What the ss run shows).

The serialiser bench did not see any of this, because it checked the clock phases, the retiming
margins and one output edge. It now times every change of four rails over 24 words and prints the
spread within one phase and direction (`edge_spread_ps`), the spread of the mean edge time over the
four phases (`phase_skew_ps`, the larger of rising and falling) and the mean rising edge time less
the mean falling one (`rise_fall_ps`). On the first serialiser, in a scratch run of that deck at ss
on 2026-12-20 (schematic), these were 29.7 ps, 26.9 ps and 9.2 ps.

## Cause

- Each mux pair was two clocked inverters onto the mux node that shared their rail-side devices
  (`shared_p`, `shared_n`). The stack nodes of the branch that is off stay connected to the shared
  nodes, so the charge that meets the mux node when a slot opens depends on the next bit and on
  earlier ones.
- The retiming latches were dynamic C2MOS latches. A held output floats, and the latch of the same
  phase holds the bit four back, so its charge and that of the mux stack below it showed in the edge.
- The first slot of a mux pair opened when the shared clock turned on and the second when the
  branch clocks swapped. The two paths differ by about 15 ps at ss, which is the phase skew.

## Fix

The serialiser is now static throughout, and every slot has its own gate.

- Retiming uses static latches (a clocked feedback inverter holds the latch node). d0 closes on ck0
  falling, d1 at the end of the overlap of ck0 and ck90, d2 and d3 at the end of the overlap of ck90
  and ck180, and d3 once more on ck270 falling. Each clock phase carries the same latch load, which
  keeps the clock spacing within 0.3 ps.
- Each slot is a NAND of its bit and the two clocks whose overlap is the slot. The bit device sits
  next to the output, so a low bit isolates the stack nodes from the output, and with a high bit
  those nodes have been discharged for a quarter period when the slot opens.
- The four slot outputs are combined by two NAND2 gates and a NOR2. Each two-high stack is split into
  two halves in opposite order, so every slot sees the same path.
- The clock buffer now drives four serialisers (up, dn and the two post-cursor rails), so its
  stages grew from 2 and 4 fins to 3 and 6 fins.

The bench now carries four serialisers as in the transmitter, the post-cursor pair on the main rails
one symbol later. Each input toggles into and out of the word that carries the setup and hold
measurements.

| Figure | Target | tt | ss | ff |
|---|---|---|---|---|
| edge_spread_ps | a few ps | 0.82 | 1.12 | 0.68 |
| phase_skew_ps | 3 | 0.13 | 0.16 | 0.10 |
| rise_fall_ps | | -1.44 | -1.40 | -1.41 |
| phase_error_ps (clock pins) | 3 | 0.24 | 0.27 | 0.22 |
| clock_edge_ps | 20 | 10.9 | 15.4 | 8.8 |
| setup_margin_ps | 20 | 180 | 174 | 184 |
| hold_margin_ps | 20 | 150 | 163 | 143 |
| out_edge_ps | 20 | 10.5 | 18.9 | 6.2 |
| bit_errors | 0 | 0 | 0 | 0 |

Figures from `signoff sim signoff/julswingslice.toml serialiser` at each corner on 2026-12-20
(schematic, 164 edges timed, 348 bits compared). With 2-fin NMOS in the NOR, rising outputs came
3.1 ps later than falling ones at ss in a scratch run of the same deck, so those devices are 3 fins.
In a scratch run at ss that saved the slot and OR nodes, a run of high bits moved the NOR output by
at most 31 mV where one slot hands over to the next, and the serialiser output not at all.

## In the model

The model bench's serialiser deck (four serialisers into the predriver, with the lane's sources) was
run alone at ss from a scratch script on 2026-12-20, on the schematic. Its table gives
`tx_serialiser_spread_ps` = 0.57 ps, against 24.6 ps before, the four phases' mean edge times within
0.1 ps of each other, and rising rail edges 1.9 ps ahead of falling ones. The whole model bench at ss
stopped on that day before it measured anything, because its netlist then held no `zq_replica`, so
the bring-up widths with this serialiser are not measured yet.
