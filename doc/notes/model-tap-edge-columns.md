# Model: tap edges from the main halves' columns

The model used to give each tap half the column of the edge table that belonged to the main half on the same rail, so tap half A's edges were timed as half A's. The transmitter with the tap segments does not behave that way:

- The post-cursor serialisers drive only the tap segments' predriver inputs, about a third of the main rails' gate load, so up_post and dn_post cross 2.4 ps and 3.1 ps earlier than up and dn at the same table code.
- A tap half pulls up on the opposite rail level from its main half, so its predriver follows the other stage pattern, with that pattern's rise and fall delays.

In the `model` bench at ss (`signoff sim signoff/julswingslice.toml model --corner ss`, 2026-12-20, schematic), the measured tap edges missed the columns that the model gave them by up to 4.1 ps, above the one or two picoseconds that the model can leave out.

## Fix

The transmitter run of the model bench now measures every group, main and tap, with all segments enabled. The tap halves' rails are compared with the serialiser table code by code, which gives the post-cursor serialisers' lead, and `tx_timing.txt` carries a column per group: half A, half B, tap half A and tap half B. The driver model gives tap edges kinds of their own (from 144), so the channel keeps one time per kind (`doc/model.md`).

With the tap rail load in the predriver (`doc/notes/predriver-tap-rail-load.md`), the post-cursor rails cross within 0.5 ps of the main rails, and the tap columns of `tx_timing.txt` lie up to 5.3 ps from the column of the main half on the same rail, but within 1.1 ps (tap half A) and 1.9 ps (tap half B) of the main half with the same stage pattern. These figures are from the lane's parameter run at ss on 2026-12-20 (schematic), `model.tx_tap_against_main_ps` and the table it wrote.
