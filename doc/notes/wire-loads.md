# Wire loads doubled

`make wire-loads` on 2026-12-20 reran the model and the lane at every corner with `cwire` at
0.3 fF, against the sign-off run of `.ci/run` of the same commit at 0.15 fF (`doc/wire_loads.md`,
schematic for the lane, model for the bring-up and the margin).

## What moved

- At every corner the bring-up still selects code 5 at tap 3 with no failure, the lane has no
  symbol error, and the eyes move by less than 2.3 mV and 0.024 UI. At ss the smaller eye is
  116.2 mV and 0.624 UI (115.1 mV and 0.632 UI at 0.15 fF). The pad eye ratio and the model's
  agreement barely move.
- At tt the strobe sits -0.111 UI from the transistor eye's centre with doubled loads (-0.081 UI
  at 0.15 fF), past the 0.1 UI design target, and the delay code moves from 41 to 31.

## What failed first

At ss with 0.3 fF neither the model bench nor the lane first produced a figure. Both stopped in
the block measurements with "the run ends before code 8 reaches tap 15": the deck that measures
the strobe line for the model ran a fixed 1.2 ns after its last strobe edge (`STROBE_TAIL` in
`lane/params.py`), which the line at ss already needs most of with the corners' own wire load, and
the doubled loads slowed it past the end of the run. The tail is now 2 ns. The ss runs in the
table are the reruns with that change (`signoff sim signoff/julswingslice.toml model lane --corner
ss --at cwire=0.3e-15`, 2026-12-20), and the tt and ff runs at 0.3 fF are from before it, which
moves no figure because the tail only lengthens the run after the last edge.

## Rerun with the Gray register and the present predriver

`make wire-loads` on 2026-12-21 (0.3 fF in `build/wire_loads/cwire_0.3`, 0.15 fF from the sign-off
run of `.ci/run` on commit 586346f, schematic) ran at tt and ff. At tt the smaller eye moves from
123.1 to 124.7 mV and 0.624 to 0.616 UI, and the strobe sits -0.106 UI from the eye's centre
(-0.105 UI at 0.15 fF). At ff the bring-up selects code 5 instead of 6 with doubled loads, and the
eye moves from 130.9 to 131.7 mV and 0.656 to 0.624 UI. No symbol error at either corner.

At ss with 0.3 fF the model and lane benches stopped in the block measurements: the strobe table
that the model takes is not monotonic from code 15 to 16. Its coarse boundaries step by +13.7 and
-2.1 ps in turn, against +7.0 and +2.5 ps at 0.15 fF, so the odd coarse codes, which take the
tree's delay from the deck's read of code 8, sit about 8 ps late. The line before the Gray register
passed this run (section What moved). The Gray register passes a coarse code a period later, and
the deck holds code 8 a period longer to match, so a read that lands too close to the switch is one
candidate for the cause. It has not been checked, and the ss row of `doc/wire_loads.md` shows the
failed run.


## Cause of the step back at ss

Two things made the strobe table of the model bench step back with doubled loads at ss. Both were
seen in a scratch run of the bench's strobe deck on the line before its own coarse stepping (ss,
`cwire` 0.3 fF, schematic, 2026-12-21).

- The deck read code 8 on the fourth edge after writing it. With the Gray register's extra period
  that edge was among the first after the switch: ck less tap 1 read 148.4, 165.8 and 169.5 ps on
  the edges from the switch on, so every odd coarse code took a tree delay that had not settled.
  The deck now holds code 8 eleven periods and reads the edge that leaves ck_rcv five periods after
  the write, and it stops if that edge differs from the one before by more than 0.5 ps at any tap
  or through the tree (Strobe delay line: coarse stepping inside the line).
- late rose 108 ps after pick fell, against a low phase of pick of 124 ps, so block was still being
  cleared when the selected tap rose, and ck rose 60 to 62 ps after pick instead of about 35 ps.
  ck then followed the clear of block and not the tap. The late chain had fixed capacitors and no
  wire load on late_c and late_d; it now carries its wire loads, with a 3-fin driver for late and
  2 fins for late_b, and late rises 100 ps after pick falls there (block cleared at 112 ps).

On the line that steps its own coarse tap, a scratch run of the delay bench's deck at ss with 0.3 fF
(from rest at 127, to 0 and back) walked both ways one tap every second period with no runt and
one lost edge. On the final line the model bench runs through at ss with 0.3 fF (`signoff sim
signoff/julswingslice.toml model --corner ss --at cwire=0.3e-15`, 2026-12-21, schematic): its
strobe table has no reversal on ck or ckb, t_ck runs from 554.5 ps at code 0 to 1273.5 ps at code
127, the bring-up takes 137.04 us with no failure at delay code 29, and the margin at 1e-12 is
0.447 UI (Strobe delay line: coarse stepping inside the line, section Final runs).

## Rerun on the present slice

`doc/wire_loads.md` now holds all three corners: at 0.15 fF the sign-off run of `.ci/run` on a
clean clone of commit b740811, and at 0.3 fF `signoff sim ... model lane --at cwire=0.3e-15`
(2026-12-21, schematic for the lane, model for the bring-up). The first run at 0.3 fF stopped at
ff in the block measurements, because the receiver load deck found no operating point with the
present slicers; that deck failed the same way at 0.15 fF, and it now lets gmin stepping run first
(Receiver load deck: no operating point at ff). The ff column at 0.3 fF is from the rerun after
that change; tt and ss are from the first run, whose load deck converged there.

With the loads doubled no corner has a symbol error, the bring-up selects code 5 at tap 3 at every
corner, and the eye at the slicer moves by at most 2.6 mV and 0.016 UI. The strobe sits 0.122,
0.103 and 0.098 UI from the transistor eye's centre at tt, ss and ff, against 0.126, 0.134 and
0.086 UI at 0.15 fF, so at tt and ss it misses the 0.1 UI design target at both loads.
