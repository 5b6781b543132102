# Lower slicer resolve time

In a single-slicer testbench at ss, the first lower slicer with drain keepers resolved a 10 mV input in 78 ps (clk 50% to output 50%, 8-fin pair, 16-fin tail, 3-fin latch PMOS), against 74 ps in the slicer testbench. Removing the discharge of the internal nodes gave 74.7 ps. A 24-fin tail, 5-fin latch PMOS, a stronger internal clock inverter (8 and 5 fins) and 2-fin first buffer stages gave 63 ps. In the slicer testbench that variant's negative trim range fell to -52 mV at ss and its calibration check failed there, so it is not yet in the slicer.

The lower slicer now has a 16-fin pair (slicer_upper-trim-sign), and the 24-fin tail variant above is still not in it. The slicer bench reads 69.9 ps at ss (49.3 ps at tt, 36.1 ps at ff), so the 60 ps target is still missed by about 10 ps. The receive bench at ss reads 79.4 ps from every latch edge to its demux sampling edge against the 50 ps it needs, with no demux errors. Slicer and receive benches, 2026-12-20, schematic.
