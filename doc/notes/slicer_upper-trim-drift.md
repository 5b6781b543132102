# Slicers: the trim's weight drifts while the slicer is clocked

The trim units take their gates from the reference through 1-fin switches onto 10 fF (ga and gb).
Each decision kicks those nodes, and they settle over many clock periods, so a slicer's threshold at
a trim code depends on how long and how it has been clocked. At ss, with the input held constant
and the clock at 4 GHz, the threshold read on the fifth decision differs from the first decision
after the operating point:

| Code at ss | Upper, first decision | Upper, fifth decision | Lower, first decision | Lower, fifth decision |
|---|---|---|---|---|
| 0 | -0.2 mV | -0.6 mV | -0.2 mV | 0.2 mV |
| 1 | 3.7 mV | 6.5 mV | 8.0 mV | 10.0 mV |
| 8 | 49.8 mV | 57.6 mV | 78.7 mV | 93.6 mV |
| 31 | 115.0 mV | 130.7 mV | fixed | fixed |
| 33 | -4.5 mV | -8.4 mV | -8.0 mV | -8.8 mV |
| 39 | -75.6 mV | -158.8 mV | -46.7 mV | -53.3 mV |
| 63 | fixed | fixed | -143.6 mV | -152.9 mV |

(fixed: no input in the supply range changes the decision.) The threshold has not settled by the
fifth decision either: at code 31 of the upper slicer, 135 mV above the reference decided high on
the fourth to seventh decisions and low on the eighth. The first cut of the slicer showed the same
effect (the note First decision after the operating point); the 10 fF on the
unit gates made it smaller but did not remove it.

Calibration with cal set holds the input at the reference and decides the same way every period,
while data decides both ways at random, so the trim code that calibration finds is not the one that
cancels the offset for data, by up to a few mV near the zero code and by more towards the ends of
the range. The model's trim tables hold the first decision after the operating point, the same
threshold as the slicer bench, so the model does not show this.

## Fix

The unit gates now take 8-fin transmission gates from their inputs, still with 10 fF, and each sign
gates its units from the input of the device that they join (slicer_upper-trim-sign). The slicer
bench still reads the first decision only. The offset bench reads each threshold on data after
several clocked periods, and there the trimmed slicers keep a few millivolts of difference between
the code that calibration finds and the one that cancels the data offset
(slicer_upper-calibration-against-data).

Figures from scratch runs at ss on the schematic: bisections of the threshold over eleven runs, one
decision each, with the input behind the line, pad and CDM resistor and the reference behind 1 kohm
and 1.2 pF, first from the operating point and then after four periods at the same input, and one
run with inputs held for eight periods after three at another level.
