# Lane: blocks without supply under a top-level net named vdd

The first lane run at tt kept every node of the slice near 0 V while the supply source read 0.7 V and delivered 20 uA. The expanded netlist (`listing expand`) showed that each device four subcircuit levels down (for example `xslice.xtx.xclk.xb0`) had its supply terminal on a node written `{vdd}` instead of the net `vdd`. ngspice's parameter processing replaces a net whose name equals a global parameter (`.param vdd`, set by the corner header) when it is passed down through nested subcircuits, so those devices floated. Block benches, two or three levels deep, were not affected.

The lane deck now names its top-level supply net `vddq`, and every static code is tied to `vddq` or ground. The subcircuits keep their `vdd` ports.

## The slice's own net

With the trim's unit lines the receiver has 126 ports, and the first lane run at tt after that
change (2026-12-21, schematic) again found the receiver without supply: the strobe receiver's output
sat near 0.3 V, ck never switched and the ladder's outputs decayed from their starting values, while
the transmitter ran. A run with every trim line tied low failed alike, and the same deck with the
previous circuits ran. Small decks showed the cause: with `.param vdd` set, a subcircuit with a long
port line whose supply port is named `vdd`, instantiated inside another subcircuit that passes it a
net named `vdd`, lost that connection (110 ports inside 150 failed, 62 inside 179 did not), and
renaming the net in the outer subcircuit alone cured it. `slice` therefore names its supply net
`vddq`, and the receiver ran again in the same deck.
The lane bench then carried PRBS7 with no symbol error over its 84 symbols, with every row of the
bench met (`signoff sim ... lane --corner tt`, 2026-12-21, schematic).
