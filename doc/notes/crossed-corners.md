# Crossed corners

The locked corners pair slow transistors with 110 C, 0.665 V and R and C +20%, and fast ones with
0 C, 0.735 V and R and C -20%. The specification's ranges allow other pairings, so `make
crossed-corners` runs each block's shortest bench, the delay bench and the impedance bench, once at four crossings
(slow at 0 C, fast at 110 C and 0.665 V, fast with R and C +20%, slow with R and C -20%). The table
is `doc/crossed_corners.md`, on the schematic. Every bench in it ran on 2026-12-21 on the slice
as it now stands: the slicers with thermometer trim banks and the line that steps its own coarse
tap. The strobe bench and the delay bench slow and cold ran on the same circuits in their own
tree; the other runs are `make crossed-corners` on the merged slice. These runs are not part of
CI, and the locked corners are unchanged.

## What the crossings showed

- Serialiser, channel, receive path and output impedance hold their targets and rows at every
  crossing. The impedance reads 50.02 to 53.61 ohm, the highest with slow transistors and R and C
  -20% (code 8 at the middle level), inside the 45 to 55 ohm row.
- The slicers with thermometer trim banks reach +/-90 mV at three crossings but not slow and
  cold (ss at 0 C), where the upper slicer reaches -79.3 mV and the lower one +84.0 mV: the
  colder, slower pair compresses the units' pull most on the sign whose unit gates follow the
  input down. The largest fine unit is 3.52 mV on the upper slicer slow with R and C -20% and
  3.32 mV fast, hot and at low supply, against the 3.3 mV target (2.34 to 3.13 mV elsewhere).
  Neither is a row of the specification: the offsets of the 64 mismatched slicers reach about
  50 mV, inside the range reached slow and cold, and a 3.5 mV unit leaves a residual of about
  1.5 x 3.5 + 2.5 = 7.8 mV against the 8 mV row, which is only held at tt. They are listed here.
  The lower slicer resolves 10 mV in 59.0 ps when slow and cold, inside the plan's 60 ps, and
  the receive bench meets its targets at every crossing (latch to demux at least 80.9 ps).
- The strobe receiver and delay line hold their targets at every crossing: duty-cycle distortion
  0.1 to 1.9 ps, ck to ckb skew 1.1 to 2.3 ps, largest step 3.9 to 6.3 ps, no step back, and a
  range of 321 to 611 ps. On the line that steps its own coarse tap (`make crossed-corners
  CROSSED_BENCHES="strobe delay" CROSSED_JOBS=3`, 2026-12-21, schematic) the strobe bench gives
  0.58 to 1.26 ps, 1.12 to 2.27 ps, 3.39 to 5.97 ps and 322.8 to 612.9 ps, and the `delay` bench,
  which the table now takes, meets its rows at every crossing: largest step of ck and ckb 3.46 to
  6.07 ps, no step back, no runt, lost or added edge, range 320.9 to 601.9 ps. Slow and cold its
  tap run first stopped on a read that the next fine code had moved by 1.07 ps, which the bench
  now avoids (Strobe delay line: coarse stepping inside the line, section Crossed corners). The
  delay bench's other three crossings were run again on the merged slice with that bench, and
  gave the figures above.
- The driver bench stopped at two crossings, slow and cold (ss, 0 C) and fast with R and C +20%,
  with "Transient op failed, timestep too small": its deck found no operating point for the
  predriver and output stage there. With the predriver's bleeds and rail inverters (Predriver: no
  operating point with segments off) it now runs at both. The segment skew is 2.38 ps slow and
  cold and 1.71 ps fast with R and C +20%, and the calibration's pull-up to pull-down mismatch is
  1.02% and 0.03% (`signoff sim` as `make crossed-corners` runs it, 2026-12-21, schematic). At the
  other two crossings the mismatch is 1.59% fast, hot and at low supply and 1.04% slow with R and
  C -20%, and the segment skew 3.07 ps and 2.45 ps. Both miss a 3 ps design target by less than
  0.1 ps: the segment skew fast, hot and low, and the skew between the halves' pull-down edges
  (3.05 ps) slow with R and C -20%. The output impedance at the crossings is 50.02 to 53.61 ohm
  with this predriver (all four crossings in `make crossed-corners`, 2026-12-21, schematic). The lane starts from rest with the
  supply ramping and was not run at the crossings. Because no row of the specification reads the
  driver bench, it is listed here rather than kept as a row.

## What the crossings could not set

`signoff sim --at` refuses a parameter that the deck's own text never uses. The serialiser bench
has no resistor at all, and the receive, strobe and ladder benches reach their resistors only
inside the cells, so these four ran the two passive crossings with `cspread` alone. For the serialiser this
changes nothing. The ladder's thresholds are ratios of its resistors and do not move with a common
`rspread`, and its settling was not checked at those two crossings.
