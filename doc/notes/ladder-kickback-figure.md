# reference_ladder: the 4.3 mV kickback at ff came from the slicer bench's reference

The blocks table listed a kickback of 2.666, 1.481 and 4.338 mV at tt, ss and ff. That row comes from the slicer bench, whose references sat behind 2 kohm and 200 fF, a sixth of the decoupling that the ladder holds at its outputs. The ladder bench itself, with its slicer kick model on the code 64 outputs, reads 1.626 mV at ff (ladder bench, 2026-12-20, schematic), inside the 2 mV target.

The slicer bench now puts its references behind the ladder's own output network, 1 kohm and 1.2 pF with the corner's spread, and reads 0.53, 0.40 and 0.82 mV at tt, ss and ff with the present slicers (slicer bench, 2026-12-20, schematic). The ladder is unchanged.
