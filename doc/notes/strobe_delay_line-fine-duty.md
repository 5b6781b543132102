# Strobe delay line: the fine loads move ckb twice as far as ck

ck rises with the selected tap and ckb with its fall. The model bench reads every tap on both edges
at every fine code, and the fine loads on mid0 delay the falling tap edge about twice as much as the
rising one, so ck's high time grows with the fine code:

| Corner | ck high at fine 0 | ck high at fine 7 | Fine range of ck | Fine range of ckb | Coarse step |
|---|---|---|---|---|---|
| tt | 123.8 ps | 132.6 ps | 22.0 ps | 30.8 ps | 25.4 ps |
| ss | 123.1 ps | 141.8 ps | 30.8 ps | 49.4 ps | 41.1 ps |
| ff | 126.6 ps | 130.0 ps | 14.5 ps | 17.9 ps | 16.4 ps |

(Fine ranges from code 0 to 7, coarse step from code 0 to 8.) So the ckb slicers sample up to 19 ps
later against the ck slicers at ss than at fine code 0, and ckb's delay steps back at every coarse
boundary (all 15, by up to 11 ps at ss). ck itself stays monotonic; at ff its boundary steps are
only 1.4 to 2.1 ps against a fine step of 2.1 ps.

The loads hang on mid0 behind transmission gates. mid0 falls through the 4-fin NMOS of the first
inverter and rises through its 4-fin PMOS, which is the weaker of the two, so the same load costs the
rising edge of mid0 (the falling tap edge) more time. The strobe bench measures only ck, so it shows
neither the duty change nor ckb's reversals.

## Fix

The loads were replaced by an interpolating fine stage (see the note Strobe delay line: slow
corner), whose legs have 3 pull-up fins to 2 pull-down fins a unit, so x rises and falls alike. At
tt ck's high time now stays within 1.1 ps over the fine codes (131.6 to 132.7 ps, against 127.9 ps
out of the receiver, in a scratch run of the delay bench's deck), and the `delay` bench reads
ckb's delay at every code: it never steps back at tt, ss or ff, and its largest step is 5.6 ps at
tt, 8.5 ps at ss and 4.1 ps at ff. At ss ck's high time runs
from 112.5 ps at tap 15 to 129.3 ps at tap 0, because each chain stage loses about 1 ps of high
time there.

The model takes t_ck and t_ckb per code from the measured table as they are; the bench refuses a
t_ck that falls by more than 0.8 ps from one code to the next and counts ckb's reversals.

Figures from `signoff sim signoff/julswingslice.toml model` at tt, ss and ff on the schematic: one
transient with the fine code stepped through 0 to 7 at coarse code 0 and then code 8, every tap
probed, ck and ckb loaded by the measured charge of two slicer clock pins and the divider. Static
runs of codes 0, 64 and 127 with the slicers and the divider themselves on ck and ckb, at 1 ps
steps, agree with that table within 4.2 ps.
