# Predriver: tap segments early on their light rails

The post-cursor serialisers drive only the tap segments' predriver inputs, 6 PMOS and 6 NMOS fins per rail against 19 and 15 fins on up (17 and 15 on dn). In the transmitter run of the model bench at ss (whole `tx_slice`, every segment enabled, ZQ codes 84/82), up_post and dn_post crossed 3.1 ps and 2.9 ps earlier than the main rails at the same serialiser table code, and the sharper rail edge also sped up the first predriver stage. The tap segments' mean 50% crossing at the slice gates came 5.7 ps before the main segments' mean, against the 3 ps design target, and single tap segments up to 7.4 ps before the main half with the same stage pattern.

We added a MOS capacitor pair to each post-cursor rail in the predriver (13 PMOS and 9 NMOS fins, the main rail's input fins less the tap chains'). In the same run with the load, the post-cursor rails cross 0.3 ps and 0.5 ps after the main rails, the tap segments' mean comes 0.5 ps before the main segments' mean, and every tap segment lies inside the spread of the main segments (326.0 to 333.9 ps after the slot start). The worst 20-80% gate edge is 24.1 ps.

Both runs are scratch transients of the model bench's transmitter deck at ss on 2026-12-20, schematic, with the serialiser of that date. The driver bench prints the same skews from ideal rail sources at every corner (Blocks, section driver).

The MOS capacitors have since given way to inverters of 8/6 fins on up_post and 7/7 fins on dn_post, because a MOS capacitor on a rail left a node without a DC path (Predriver: no operating point with segments off). Each inverter drives a 2.45 fF load capacitor, without which its output ran away in the lane deck's solver at ff (same note, section Time step collapse at ck0_in). In the driver bench at the locked corners the tap segments now sit 0.16 to 0.75 ps after the main segments' mean (2026-12-20 and 21, schematic).
