# Sequencer: error map in error at the tips of an eye

On the logic bench's lossy-line slice, code 5 at tap 3, the map reported 872 to 1063 errors in 128 words at five points where the synthetic eye is open by at least one delay code and one ladder code all round: the upper eye at delay 48 (`code_h` 24 and 28) and delay 112 (`code_h` 28), and the lower eye at delay 4 (`code_l` 96) and delay 68 (`code_l` 108). The other 344 points inside an eye had no error (run `map` of `signoff sim signoff/julswingslice.toml logic --corner tt` at commit 2fc46f2, RTL around the slice model).

## Cause

At a map point the checker aligns on the other eye at its loaded threshold, as it does in the threshold sweeps of bring-up. At these five delays the other eye is closed at that threshold (`code_l` 95 at delay 48 and 112, `code_h` 29 at delay 4 and 68), so the alignment can land on a wrong word, and about half the symbols then count as errors. In the known map of the bench's tests, taken at 8 codes a step, the same upper-eye point at delay 48 and `code_h` 24 had no error, so the outcome depends on the alignment that the point starts from.

## Fix

Before each sweep of the map, the other eye now dwells for one point at its loaded threshold, aligned on itself. When that point has no error, the sweep aligns on the other eye as before, and otherwise every point of the sweep aligns on the swept eye. An open point then always aligns on its own eye without error. A clean other eye still carries the alignment where it can, because a closed point aligned on itself can pick a wrong word and overstate its count. Bring-up is unchanged.

The case `error_map` now claims every point that is one code clear of an eye edge. In the run `map` of `make error-map` at commit 9ee6753, all 371 points inside an eye were clean, the five points above among them, and all 1592 points outside had errors. The map took 350 788 words instead of 340 822. The eleven bring-up scenarios, the reset test and the other 15 runs of the logic bench printed the same reports as before the change.
