.subckt strobe_receiver wck_t wck_c ck_out vdd vss

* SELF-BIASED INPUT PAIRS
* Two complementary pairs with their inputs swapped. amp follows wck_t and amp_c follows wck_c
* with the same edge shapes, so the two cross at the same delay on both edges of the strobe.
xt wck_t wck_c amp vdd vss strobe_receiver_pair
xc wck_c wck_t amp_c vdd vss strobe_receiver_pair

* RESTORE
* The cross-coupled inverters pull amp_b and amp_c_b toward that crossing, so neither switches
* at the trip point of its own inverter, which moves with the corner.
Nmp1 amp_b amp vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins: fanout 2 into the output stage and the cross pair
Nmn1 amp_b amp vss vss nmos_rvt l=20n nfin=2
Nmp1c amp_c_b amp_c vdd vdd pmos_rvt l=20n nfin=2 ; as amp_b
Nmn1c amp_c_b amp_c vss vss nmos_rvt l=20n nfin=2
Nmpx1 amp_b amp_c_b vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: half the restoring inverter, 2 fins gave more distortion
Nmnx1 amp_b amp_c_b vss vss nmos_rvt l=20n nfin=1
Nmpx2 amp_c_b amp_b vdd vdd pmos_rvt l=20n nfin=1
Nmnx2 amp_c_b amp_b vss vss nmos_rvt l=20n nfin=1
Nmp2 ck_out amp_b vdd vdd pmos_rvt l=20n nfin=3 ; 3 fins against 2: the crossing of the restored pair sits above VDD/2
Nmn2 ck_out amp_b vss vss nmos_rvt l=20n nfin=2 ; 2 fins: drives tap 0 and the first delay stage

* WIRE LOAD
cw_amp amp vss {cwire*cspread}
cw_amp_c amp_c vss {cwire*cspread}
cw_amp_b amp_b vss {cwire*cspread}
cw_amp_c_b amp_c_b vss {cwire*cspread}
.ends

* SELF-BIASED PAIR
* The tails are gated by the ref half, which settles at its own trip point, so no bias generator
* is needed and out crosses near the next inverter's threshold.
.subckt strobe_receiver_pair ref in out vdd vss
Nmpt sp bias vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins: tail, also chosen for a clean operating point
Nmnt sn bias vss vss nmos_rvt l=20n nfin=2 ; 2 fins: tail, matches Nmpt
Nmpb bias ref sp vdd pmos_rvt l=20n nfin=2 ; 2 fins: replica half, same as the output half
Nmnb bias ref sn vss nmos_rvt l=20n nfin=2
Nmpo out in sp vdd pmos_rvt l=20n nfin=2 ; 2 fins: output half
Nmno out in sn vss nmos_rvt l=20n nfin=2

* WIRE LOAD
cw_sp sp vss {cwire*cspread}
cw_sn sn vss {cwire*cspread}
cw_bias bias vss {cwire*cspread}
.ends
