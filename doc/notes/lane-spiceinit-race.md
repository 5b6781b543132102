# Lane: deck started without the device models

A lane run at tt stopped at once with `Unknown model type bsimcmg_va` and `Unable to find definition of model pmos_rvt` in `lane.log`, while the block measurements of the same run had loaded the models.

The lane script starts the lane deck and the mirror deck together in one folder, and each start wrote `.spiceinit` (which loads the BSIM-CMG OSDI library) in place. A write truncates the file first, so the ngspice process that was just starting on the other deck could read it empty and carry on with no device models.

## Fix

Each start writes the file under a name of its own and renames it over `.spiceinit`, so a reader sees either the old or the new file, both whole. Runs of `signoff sim signoff/julswingslice.toml lane --corner tt` after the fix loaded the models on every deck.
