.subckt strobe_delay_line ck_in code0 code1 code2 code3 code4 code5 code6 ck ckb vdd vss

* FINE STAGE
* Two copies of ck_in one chain stage apart (tap_e and tap_l, each loaded like a tap) are mixed
* on x by the fine code, so the fine range follows the coarse step at every corner.
Nmcp0a mid0 ck_in vdd vdd pmos_rvt l=20n nfin=4 ; 4 fins: drives tap_e and clocks the fine code
Nmcn0a mid0 ck_in vss vss nmos_rvt l=20n nfin=4
Nmep tap_e mid0 vdd vdd pmos_rvt l=20n nfin=4 ; 4 fins and ctap_e: tap_e is loaded like a chain tap
Nmen tap_e mid0 vss vss nmos_rvt l=20n nfin=4
ctap_e tap_e vss {1.95f*cspread}
Nmlap mid_l tap_e vdd vdd pmos_rvt l=20n nfin=2 ; the same stage as the chain's, so tap_l trails tap_e by one coarse step
Nmlan mid_l tap_e vss vss nmos_rvt l=20n nfin=2
cmid_l mid_l vss {0.5f*cspread}
Nmlbp tap_l mid_l vdd vdd pmos_rvt l=20n nfin=4
Nmlbn tap_l mid_l vss vss nmos_rvt l=20n nfin=4
ctap_l tap_l vss {1.95f*cspread}
Nmldp dummy_l tap_l vdd vdd pmos_rvt l=20n nfin=2 ; stands in for the next stage, as on tap_e
Nmldn dummy_l tap_l vss vss nmos_rvt l=20n nfin=2
Nmebp tap_eb tap_e vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins, as on every tap: its slow edge into the legs keeps the mix linear
Nmebn tap_eb tap_e vss vss nmos_rvt l=20n nfin=2
Nmlcp tap_lb tap_l vdd vdd pmos_rvt l=20n nfin=2
Nmlcn tap_lb tap_l vss vss nmos_rvt l=20n nfin=2

* One leg from tap_e is always on. The two legs of each fine bit drive x from tap_e while the
* bit is 0 and from tap_l while it is 1.
Nmxepi xep tap_eb vdd vdd pmos_rvt l=20n nfin=4 ; 1.5 units against 1, 2 and 4: the code moves 7 of 8.5 units, about seven eighths of a coarse step
Nmxepe x vss xep vdd pmos_rvt l=20n nfin=4
Nmxene x vdd xen vss nmos_rvt l=20n nfin=3
Nmxeni xen tap_eb vss vss nmos_rvt l=20n nfin=3
Nmxe0pi xe0p tap_eb vdd vdd pmos_rvt l=20n nfin=3 ; a unit is 3 pull-up and 2 pull-down fins, so x rises and falls alike
Nmxe0pe x en0 xe0p vdd pmos_rvt l=20n nfin=3
Nmxe0ne x en0_b xe0n vss nmos_rvt l=20n nfin=2
Nmxe0ni xe0n tap_eb vss vss nmos_rvt l=20n nfin=2
Nmxl0pi xl0p tap_lb vdd vdd pmos_rvt l=20n nfin=3
Nmxl0pe x en0_b xl0p vdd pmos_rvt l=20n nfin=3
Nmxl0ne x en0 xl0n vss nmos_rvt l=20n nfin=2
Nmxl0ni xl0n tap_lb vss vss nmos_rvt l=20n nfin=2
Nmxe1pi xe1p tap_eb vdd vdd pmos_rvt l=20n nfin=6
Nmxe1pe x en1 xe1p vdd pmos_rvt l=20n nfin=6
Nmxe1ne x en1_b xe1n vss nmos_rvt l=20n nfin=4
Nmxe1ni xe1n tap_eb vss vss nmos_rvt l=20n nfin=4
Nmxl1pi xl1p tap_lb vdd vdd pmos_rvt l=20n nfin=6
Nmxl1pe x en1_b xl1p vdd pmos_rvt l=20n nfin=6
Nmxl1ne x en1 xl1n vss nmos_rvt l=20n nfin=4
Nmxl1ni xl1n tap_lb vss vss nmos_rvt l=20n nfin=4
Nmxe2pi xe2p tap_eb vdd vdd pmos_rvt l=20n nfin=12
Nmxe2pe x en2 xe2p vdd pmos_rvt l=20n nfin=12
Nmxe2ne x en2_b xe2n vss nmos_rvt l=20n nfin=8
Nmxe2ni xe2n tap_eb vss vss nmos_rvt l=20n nfin=8
Nmxl2pi xl2p tap_lb vdd vdd pmos_rvt l=20n nfin=12
Nmxl2pe x en2_b xl2p vdd pmos_rvt l=20n nfin=12
Nmxl2ne x en2 xl2n vss nmos_rvt l=20n nfin=8
Nmxl2ni xl2n tap_lb vss vss nmos_rvt l=20n nfin=8
cx x vss {6f*cspread} ; small, so x follows its legs and settles within each half period
Nmxp x_b x vdd vdd pmos_rvt l=20n nfin=5 ; 5 fins against 4: restores the slow edge of x with equal high and low time
Nmxn x_b x vss vss nmos_rvt l=20n nfin=4
Nmcp0b tap0 x_b vdd vdd pmos_rvt l=20n nfin=4
Nmcn0b tap0 x_b vss vss nmos_rvt l=20n nfin=4
ctap0 tap0 vss {1.95f*cspread}

* FINE CODE
* The master follows the code while ck_in is high. The slave passes it on only while ck_in and
* tap_l are both low, when tap_e and tap_l are low and every leg pulls x the same way.
Nmfm0n fm0 ck_in code0 vss nmos_rvt l=20n nfin=1 ; master, open while ck_in is high
Nmfm0p fm0 mid0 code0 vdd pmos_rvt l=20n nfin=1
Nmfi0p fm0_b fm0 vdd vdd pmos_rvt l=20n nfin=1
Nmfi0n fm0_b fm0 vss vss nmos_rvt l=20n nfin=1
Nmfs0n1 fs0 mid0 fsn0 vss nmos_rvt l=20n nfin=1 ; slave, open while ck_in and tap_l are low
Nmfs0n2 fsn0 tap_lb fm0_b vss nmos_rvt l=20n nfin=1
Nmfs0p1 fs0 ck_in fsp0 vdd pmos_rvt l=20n nfin=1
Nmfs0p2 fsp0 tap_l fm0_b vdd pmos_rvt l=20n nfin=1
cfs0 fs0 vss {0.3f*cspread} ; holds fs0 against the slave's clock edges
Nmfe0p en0 fs0 vdd vdd pmos_rvt l=20n nfin=1
Nmfe0n en0 fs0 vss vss nmos_rvt l=20n nfin=1
Nmfb0p en0_b en0 vdd vdd pmos_rvt l=20n nfin=1
Nmfb0n en0_b en0 vss vss nmos_rvt l=20n nfin=1
Nmfm1n fm1 ck_in code1 vss nmos_rvt l=20n nfin=1
Nmfm1p fm1 mid0 code1 vdd pmos_rvt l=20n nfin=1
Nmfi1p fm1_b fm1 vdd vdd pmos_rvt l=20n nfin=1
Nmfi1n fm1_b fm1 vss vss nmos_rvt l=20n nfin=1
Nmfs1n1 fs1 mid0 fsn1 vss nmos_rvt l=20n nfin=1
Nmfs1n2 fsn1 tap_lb fm1_b vss nmos_rvt l=20n nfin=1
Nmfs1p1 fs1 ck_in fsp1 vdd pmos_rvt l=20n nfin=1
Nmfs1p2 fsp1 tap_l fm1_b vdd pmos_rvt l=20n nfin=1
cfs1 fs1 vss {0.3f*cspread}
Nmfe1p en1 fs1 vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins: en1 and en1_b drive 4-fin legs
Nmfe1n en1 fs1 vss vss nmos_rvt l=20n nfin=2
Nmfb1p en1_b en1 vdd vdd pmos_rvt l=20n nfin=2
Nmfb1n en1_b en1 vss vss nmos_rvt l=20n nfin=2
Nmfm2n fm2 ck_in code2 vss nmos_rvt l=20n nfin=1
Nmfm2p fm2 mid0 code2 vdd pmos_rvt l=20n nfin=1
Nmfi2p fm2_b fm2 vdd vdd pmos_rvt l=20n nfin=1
Nmfi2n fm2_b fm2 vss vss nmos_rvt l=20n nfin=1
Nmfs2n1 fs2 mid0 fsn2 vss nmos_rvt l=20n nfin=1
Nmfs2n2 fsn2 tap_lb fm2_b vss nmos_rvt l=20n nfin=1
Nmfs2p1 fs2 ck_in fsp2 vdd pmos_rvt l=20n nfin=1
Nmfs2p2 fsp2 tap_l fm2_b vdd pmos_rvt l=20n nfin=1
cfs2 fs2 vss {0.3f*cspread}
Nmfe2p en2 fs2 vdd vdd pmos_rvt l=20n nfin=4 ; 4 fins: en2 and en2_b drive 8-fin legs
Nmfe2n en2 fs2 vss vss nmos_rvt l=20n nfin=4
Nmfb2p en2_b en2 vdd vdd pmos_rvt l=20n nfin=4
Nmfb2n en2_b en2 vss vss nmos_rvt l=20n nfin=4

* TAP CHAIN
* Each stage has equal delay in its two inverters, so rise and fall errors cancel.
Nmcp1a mid1 tap0 vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins against 4 with cmid and ctap: about 25 ps a stage at tt, 16 ps at ff
Nmcn1a mid1 tap0 vss vss nmos_rvt l=20n nfin=2
Nmcp1b tap1 mid1 vdd vdd pmos_rvt l=20n nfin=4
Nmcn1b tap1 mid1 vss vss nmos_rvt l=20n nfin=4
cmid1 mid1 vss {0.5f*cspread}
ctap1 tap1 vss {1.95f*cspread}

Nmcp2a mid2 tap1 vdd vdd pmos_rvt l=20n nfin=2
Nmcn2a mid2 tap1 vss vss nmos_rvt l=20n nfin=2
Nmcp2b tap2 mid2 vdd vdd pmos_rvt l=20n nfin=4
Nmcn2b tap2 mid2 vss vss nmos_rvt l=20n nfin=4
cmid2 mid2 vss {0.5f*cspread}
ctap2 tap2 vss {1.95f*cspread}

Nmcp3a mid3 tap2 vdd vdd pmos_rvt l=20n nfin=2
Nmcn3a mid3 tap2 vss vss nmos_rvt l=20n nfin=2
Nmcp3b tap3 mid3 vdd vdd pmos_rvt l=20n nfin=4
Nmcn3b tap3 mid3 vss vss nmos_rvt l=20n nfin=4
cmid3 mid3 vss {0.5f*cspread}
ctap3 tap3 vss {1.95f*cspread}

Nmcp4a mid4 tap3 vdd vdd pmos_rvt l=20n nfin=2
Nmcn4a mid4 tap3 vss vss nmos_rvt l=20n nfin=2
Nmcp4b tap4 mid4 vdd vdd pmos_rvt l=20n nfin=4
Nmcn4b tap4 mid4 vss vss nmos_rvt l=20n nfin=4
cmid4 mid4 vss {0.5f*cspread}
ctap4 tap4 vss {1.95f*cspread}

Nmcp5a mid5 tap4 vdd vdd pmos_rvt l=20n nfin=2
Nmcn5a mid5 tap4 vss vss nmos_rvt l=20n nfin=2
Nmcp5b tap5 mid5 vdd vdd pmos_rvt l=20n nfin=4
Nmcn5b tap5 mid5 vss vss nmos_rvt l=20n nfin=4
cmid5 mid5 vss {0.5f*cspread}
ctap5 tap5 vss {1.95f*cspread}

Nmcp6a mid6 tap5 vdd vdd pmos_rvt l=20n nfin=2
Nmcn6a mid6 tap5 vss vss nmos_rvt l=20n nfin=2
Nmcp6b tap6 mid6 vdd vdd pmos_rvt l=20n nfin=4
Nmcn6b tap6 mid6 vss vss nmos_rvt l=20n nfin=4
cmid6 mid6 vss {0.5f*cspread}
ctap6 tap6 vss {1.95f*cspread}

Nmcp7a mid7 tap6 vdd vdd pmos_rvt l=20n nfin=2
Nmcn7a mid7 tap6 vss vss nmos_rvt l=20n nfin=2
Nmcp7b tap7 mid7 vdd vdd pmos_rvt l=20n nfin=4
Nmcn7b tap7 mid7 vss vss nmos_rvt l=20n nfin=4
cmid7 mid7 vss {0.5f*cspread}
ctap7 tap7 vss {1.95f*cspread}

Nmcp8a mid8 tap7 vdd vdd pmos_rvt l=20n nfin=2
Nmcn8a mid8 tap7 vss vss nmos_rvt l=20n nfin=2
Nmcp8b tap8 mid8 vdd vdd pmos_rvt l=20n nfin=4
Nmcn8b tap8 mid8 vss vss nmos_rvt l=20n nfin=4
cmid8 mid8 vss {0.5f*cspread}
ctap8 tap8 vss {1.95f*cspread}

Nmcp9a mid9 tap8 vdd vdd pmos_rvt l=20n nfin=2
Nmcn9a mid9 tap8 vss vss nmos_rvt l=20n nfin=2
Nmcp9b tap9 mid9 vdd vdd pmos_rvt l=20n nfin=4
Nmcn9b tap9 mid9 vss vss nmos_rvt l=20n nfin=4
cmid9 mid9 vss {0.5f*cspread}
ctap9 tap9 vss {1.95f*cspread}

Nmcp10a mid10 tap9 vdd vdd pmos_rvt l=20n nfin=2
Nmcn10a mid10 tap9 vss vss nmos_rvt l=20n nfin=2
Nmcp10b tap10 mid10 vdd vdd pmos_rvt l=20n nfin=4
Nmcn10b tap10 mid10 vss vss nmos_rvt l=20n nfin=4
cmid10 mid10 vss {0.5f*cspread}
ctap10 tap10 vss {1.95f*cspread}

Nmcp11a mid11 tap10 vdd vdd pmos_rvt l=20n nfin=2
Nmcn11a mid11 tap10 vss vss nmos_rvt l=20n nfin=2
Nmcp11b tap11 mid11 vdd vdd pmos_rvt l=20n nfin=4
Nmcn11b tap11 mid11 vss vss nmos_rvt l=20n nfin=4
cmid11 mid11 vss {0.5f*cspread}
ctap11 tap11 vss {1.95f*cspread}

Nmcp12a mid12 tap11 vdd vdd pmos_rvt l=20n nfin=2
Nmcn12a mid12 tap11 vss vss nmos_rvt l=20n nfin=2
Nmcp12b tap12 mid12 vdd vdd pmos_rvt l=20n nfin=4
Nmcn12b tap12 mid12 vss vss nmos_rvt l=20n nfin=4
cmid12 mid12 vss {0.5f*cspread}
ctap12 tap12 vss {1.95f*cspread}

Nmcp13a mid13 tap12 vdd vdd pmos_rvt l=20n nfin=2
Nmcn13a mid13 tap12 vss vss nmos_rvt l=20n nfin=2
Nmcp13b tap13 mid13 vdd vdd pmos_rvt l=20n nfin=4
Nmcn13b tap13 mid13 vss vss nmos_rvt l=20n nfin=4
cmid13 mid13 vss {0.5f*cspread}
ctap13 tap13 vss {1.95f*cspread}

Nmcp14a mid14 tap13 vdd vdd pmos_rvt l=20n nfin=2
Nmcn14a mid14 tap13 vss vss nmos_rvt l=20n nfin=2
Nmcp14b tap14 mid14 vdd vdd pmos_rvt l=20n nfin=4
Nmcn14b tap14 mid14 vss vss nmos_rvt l=20n nfin=4
cmid14 mid14 vss {0.5f*cspread}
ctap14 tap14 vss {1.95f*cspread}

Nmcp15a mid15 tap14 vdd vdd pmos_rvt l=20n nfin=2
Nmcn15a mid15 tap14 vss vss nmos_rvt l=20n nfin=2
Nmcp15b tap15 mid15 vdd vdd pmos_rvt l=20n nfin=4
Nmcn15b tap15 mid15 vss vss nmos_rvt l=20n nfin=4
cmid15 mid15 vss {0.5f*cspread}
ctap15 tap15 vss {1.95f*cspread}

Nmcp16a mid16 tap15 vdd vdd pmos_rvt l=20n nfin=2 ; stage 16 only gives tap 15 a next tap for the tree of the next taps
Nmcn16a mid16 tap15 vss vss nmos_rvt l=20n nfin=2
Nmcp16b tap16 mid16 vdd vdd pmos_rvt l=20n nfin=4
Nmcn16b tap16 mid16 vss vss nmos_rvt l=20n nfin=4
cmid16 mid16 vss {0.5f*cspread}
ctap16 tap16 vss {1.95f*cspread}

* TAP BUFFERS
* Each tap drives only an inverter, so the tree's selection never loads the chain and every
* coarse step is the same whatever the code.
Nmbp0 tapb0 tap0 vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins: drives one leaf and, when selected, the tree
Nmbn0 tapb0 tap0 vss vss nmos_rvt l=20n nfin=2
Nmbp1 tapb1 tap1 vdd vdd pmos_rvt l=20n nfin=2
Nmbn1 tapb1 tap1 vss vss nmos_rvt l=20n nfin=2
Nmbp2 tapb2 tap2 vdd vdd pmos_rvt l=20n nfin=2
Nmbn2 tapb2 tap2 vss vss nmos_rvt l=20n nfin=2
Nmbp3 tapb3 tap3 vdd vdd pmos_rvt l=20n nfin=2
Nmbn3 tapb3 tap3 vss vss nmos_rvt l=20n nfin=2
Nmbp4 tapb4 tap4 vdd vdd pmos_rvt l=20n nfin=2
Nmbn4 tapb4 tap4 vss vss nmos_rvt l=20n nfin=2
Nmbp5 tapb5 tap5 vdd vdd pmos_rvt l=20n nfin=2
Nmbn5 tapb5 tap5 vss vss nmos_rvt l=20n nfin=2
Nmbp6 tapb6 tap6 vdd vdd pmos_rvt l=20n nfin=2
Nmbn6 tapb6 tap6 vss vss nmos_rvt l=20n nfin=2
Nmbp7 tapb7 tap7 vdd vdd pmos_rvt l=20n nfin=2
Nmbn7 tapb7 tap7 vss vss nmos_rvt l=20n nfin=2
Nmbp8 tapb8 tap8 vdd vdd pmos_rvt l=20n nfin=2
Nmbn8 tapb8 tap8 vss vss nmos_rvt l=20n nfin=2
Nmbp9 tapb9 tap9 vdd vdd pmos_rvt l=20n nfin=2
Nmbn9 tapb9 tap9 vss vss nmos_rvt l=20n nfin=2
Nmbp10 tapb10 tap10 vdd vdd pmos_rvt l=20n nfin=2
Nmbn10 tapb10 tap10 vss vss nmos_rvt l=20n nfin=2
Nmbp11 tapb11 tap11 vdd vdd pmos_rvt l=20n nfin=2
Nmbn11 tapb11 tap11 vss vss nmos_rvt l=20n nfin=2
Nmbp12 tapb12 tap12 vdd vdd pmos_rvt l=20n nfin=2
Nmbn12 tapb12 tap12 vss vss nmos_rvt l=20n nfin=2
Nmbp13 tapb13 tap13 vdd vdd pmos_rvt l=20n nfin=2
Nmbn13 tapb13 tap13 vss vss nmos_rvt l=20n nfin=2
Nmbp14 tapb14 tap14 vdd vdd pmos_rvt l=20n nfin=2
Nmbn14 tapb14 tap14 vss vss nmos_rvt l=20n nfin=2
Nmbp15 tapb15 tap15 vdd vdd pmos_rvt l=20n nfin=2
Nmbn15 tapb15 tap15 vss vss nmos_rvt l=20n nfin=2
Nmbp16 tapb16 tap16 vdd vdd pmos_rvt l=20n nfin=2
Nmbn16 tapb16 tap16 vss vss nmos_rvt l=20n nfin=2

* TAP TREE
Nmt00n0 lv0_0 sel3_b tapb0 vss nmos_rvt l=20n nfin=2 ; 2 fins: fast path from the tap to pick_t
Nmt00p0 lv0_0 sel3 tapb0 vdd pmos_rvt l=20n nfin=2
Nmt00n1 lv0_0 sel3 tapb1 vss nmos_rvt l=20n nfin=2
Nmt00p1 lv0_0 sel3_b tapb1 vdd pmos_rvt l=20n nfin=2
Nmt01n0 lv0_1 sel3_b tapb2 vss nmos_rvt l=20n nfin=2
Nmt01p0 lv0_1 sel3 tapb2 vdd pmos_rvt l=20n nfin=2
Nmt01n1 lv0_1 sel3 tapb3 vss nmos_rvt l=20n nfin=2
Nmt01p1 lv0_1 sel3_b tapb3 vdd pmos_rvt l=20n nfin=2
Nmt02n0 lv0_2 sel3_b tapb4 vss nmos_rvt l=20n nfin=2
Nmt02p0 lv0_2 sel3 tapb4 vdd pmos_rvt l=20n nfin=2
Nmt02n1 lv0_2 sel3 tapb5 vss nmos_rvt l=20n nfin=2
Nmt02p1 lv0_2 sel3_b tapb5 vdd pmos_rvt l=20n nfin=2
Nmt03n0 lv0_3 sel3_b tapb6 vss nmos_rvt l=20n nfin=2
Nmt03p0 lv0_3 sel3 tapb6 vdd pmos_rvt l=20n nfin=2
Nmt03n1 lv0_3 sel3 tapb7 vss nmos_rvt l=20n nfin=2
Nmt03p1 lv0_3 sel3_b tapb7 vdd pmos_rvt l=20n nfin=2
Nmt04n0 lv0_4 sel3_b tapb8 vss nmos_rvt l=20n nfin=2
Nmt04p0 lv0_4 sel3 tapb8 vdd pmos_rvt l=20n nfin=2
Nmt04n1 lv0_4 sel3 tapb9 vss nmos_rvt l=20n nfin=2
Nmt04p1 lv0_4 sel3_b tapb9 vdd pmos_rvt l=20n nfin=2
Nmt05n0 lv0_5 sel3_b tapb10 vss nmos_rvt l=20n nfin=2
Nmt05p0 lv0_5 sel3 tapb10 vdd pmos_rvt l=20n nfin=2
Nmt05n1 lv0_5 sel3 tapb11 vss nmos_rvt l=20n nfin=2
Nmt05p1 lv0_5 sel3_b tapb11 vdd pmos_rvt l=20n nfin=2
Nmt06n0 lv0_6 sel3_b tapb12 vss nmos_rvt l=20n nfin=2
Nmt06p0 lv0_6 sel3 tapb12 vdd pmos_rvt l=20n nfin=2
Nmt06n1 lv0_6 sel3 tapb13 vss nmos_rvt l=20n nfin=2
Nmt06p1 lv0_6 sel3_b tapb13 vdd pmos_rvt l=20n nfin=2
Nmt07n0 lv0_7 sel3_b tapb14 vss nmos_rvt l=20n nfin=2
Nmt07p0 lv0_7 sel3 tapb14 vdd pmos_rvt l=20n nfin=2
Nmt07n1 lv0_7 sel3 tapb15 vss nmos_rvt l=20n nfin=2
Nmt07p1 lv0_7 sel3_b tapb15 vdd pmos_rvt l=20n nfin=2
Nmt10n0 lv1_0 sel4_b lv0_0 vss nmos_rvt l=20n nfin=2
Nmt10p0 lv1_0 sel4 lv0_0 vdd pmos_rvt l=20n nfin=2
Nmt10n1 lv1_0 sel4 lv0_1 vss nmos_rvt l=20n nfin=2
Nmt10p1 lv1_0 sel4_b lv0_1 vdd pmos_rvt l=20n nfin=2
Nmt11n0 lv1_1 sel4_b lv0_2 vss nmos_rvt l=20n nfin=2
Nmt11p0 lv1_1 sel4 lv0_2 vdd pmos_rvt l=20n nfin=2
Nmt11n1 lv1_1 sel4 lv0_3 vss nmos_rvt l=20n nfin=2
Nmt11p1 lv1_1 sel4_b lv0_3 vdd pmos_rvt l=20n nfin=2
Nmt12n0 lv1_2 sel4_b lv0_4 vss nmos_rvt l=20n nfin=2
Nmt12p0 lv1_2 sel4 lv0_4 vdd pmos_rvt l=20n nfin=2
Nmt12n1 lv1_2 sel4 lv0_5 vss nmos_rvt l=20n nfin=2
Nmt12p1 lv1_2 sel4_b lv0_5 vdd pmos_rvt l=20n nfin=2
Nmt13n0 lv1_3 sel4_b lv0_6 vss nmos_rvt l=20n nfin=2
Nmt13p0 lv1_3 sel4 lv0_6 vdd pmos_rvt l=20n nfin=2
Nmt13n1 lv1_3 sel4 lv0_7 vss nmos_rvt l=20n nfin=2
Nmt13p1 lv1_3 sel4_b lv0_7 vdd pmos_rvt l=20n nfin=2
* Tree restored halfway, so both halves are two pass gates deep.
Nmtr0p lvb0 lv1_0 vdd vdd pmos_rvt l=20n nfin=4 ; 4 fins: restores the edge after two pass gates
Nmtr0n lvb0 lv1_0 vss vss nmos_rvt l=20n nfin=4
Nmtr1p lvb1 lv1_1 vdd vdd pmos_rvt l=20n nfin=4
Nmtr1n lvb1 lv1_1 vss vss nmos_rvt l=20n nfin=4
Nmtr2p lvb2 lv1_2 vdd vdd pmos_rvt l=20n nfin=4
Nmtr2n lvb2 lv1_2 vss vss nmos_rvt l=20n nfin=4
Nmtr3p lvb3 lv1_3 vdd vdd pmos_rvt l=20n nfin=4
Nmtr3n lvb3 lv1_3 vss vss nmos_rvt l=20n nfin=4
Nmt20n0 lv2_0 sel5_b lvb0 vss nmos_rvt l=20n nfin=3
Nmt20p0 lv2_0 sel5 lvb0 vdd pmos_rvt l=20n nfin=3
Nmt20n1 lv2_0 sel5 lvb1 vss nmos_rvt l=20n nfin=3
Nmt20p1 lv2_0 sel5_b lvb1 vdd pmos_rvt l=20n nfin=3
Nmt21n0 lv2_1 sel5_b lvb2 vss nmos_rvt l=20n nfin=3
Nmt21p0 lv2_1 sel5 lvb2 vdd pmos_rvt l=20n nfin=3
Nmt21n1 lv2_1 sel5 lvb3 vss nmos_rvt l=20n nfin=3
Nmt21p1 lv2_1 sel5_b lvb3 vdd pmos_rvt l=20n nfin=3
Nmt30n0 pick_t sel6_b lv2_0 vss nmos_rvt l=20n nfin=3
Nmt30p0 pick_t sel6 lv2_0 vdd pmos_rvt l=20n nfin=3
Nmt30n1 pick_t sel6 lv2_1 vss nmos_rvt l=20n nfin=3
Nmt30p1 pick_t sel6_b lv2_1 vdd pmos_rvt l=20n nfin=3

* TREE OF THE NEXT TAPS
* The same selection one tap further down the chain, on the same selects. A newly selected tap
* that is high while its next tap is still low rose within about a coarse step.
Nmn00n0 nv0_0 sel3_b tapb1 vss nmos_rvt l=20n nfin=1
Nmn00p0 nv0_0 sel3 tapb1 vdd pmos_rvt l=20n nfin=1
Nmn00n1 nv0_0 sel3 tapb2 vss nmos_rvt l=20n nfin=1
Nmn00p1 nv0_0 sel3_b tapb2 vdd pmos_rvt l=20n nfin=1
Nmn01n0 nv0_1 sel3_b tapb3 vss nmos_rvt l=20n nfin=1
Nmn01p0 nv0_1 sel3 tapb3 vdd pmos_rvt l=20n nfin=1
Nmn01n1 nv0_1 sel3 tapb4 vss nmos_rvt l=20n nfin=1
Nmn01p1 nv0_1 sel3_b tapb4 vdd pmos_rvt l=20n nfin=1
Nmn02n0 nv0_2 sel3_b tapb5 vss nmos_rvt l=20n nfin=1
Nmn02p0 nv0_2 sel3 tapb5 vdd pmos_rvt l=20n nfin=1
Nmn02n1 nv0_2 sel3 tapb6 vss nmos_rvt l=20n nfin=1
Nmn02p1 nv0_2 sel3_b tapb6 vdd pmos_rvt l=20n nfin=1
Nmn03n0 nv0_3 sel3_b tapb7 vss nmos_rvt l=20n nfin=1
Nmn03p0 nv0_3 sel3 tapb7 vdd pmos_rvt l=20n nfin=1
Nmn03n1 nv0_3 sel3 tapb8 vss nmos_rvt l=20n nfin=1
Nmn03p1 nv0_3 sel3_b tapb8 vdd pmos_rvt l=20n nfin=1
Nmn04n0 nv0_4 sel3_b tapb9 vss nmos_rvt l=20n nfin=1
Nmn04p0 nv0_4 sel3 tapb9 vdd pmos_rvt l=20n nfin=1
Nmn04n1 nv0_4 sel3 tapb10 vss nmos_rvt l=20n nfin=1
Nmn04p1 nv0_4 sel3_b tapb10 vdd pmos_rvt l=20n nfin=1
Nmn05n0 nv0_5 sel3_b tapb11 vss nmos_rvt l=20n nfin=1
Nmn05p0 nv0_5 sel3 tapb11 vdd pmos_rvt l=20n nfin=1
Nmn05n1 nv0_5 sel3 tapb12 vss nmos_rvt l=20n nfin=1
Nmn05p1 nv0_5 sel3_b tapb12 vdd pmos_rvt l=20n nfin=1
Nmn06n0 nv0_6 sel3_b tapb13 vss nmos_rvt l=20n nfin=1
Nmn06p0 nv0_6 sel3 tapb13 vdd pmos_rvt l=20n nfin=1
Nmn06n1 nv0_6 sel3 tapb14 vss nmos_rvt l=20n nfin=1
Nmn06p1 nv0_6 sel3_b tapb14 vdd pmos_rvt l=20n nfin=1
Nmn07n0 nv0_7 sel3_b tapb15 vss nmos_rvt l=20n nfin=1
Nmn07p0 nv0_7 sel3 tapb15 vdd pmos_rvt l=20n nfin=1
Nmn07n1 nv0_7 sel3 tapb16 vss nmos_rvt l=20n nfin=1
Nmn07p1 nv0_7 sel3_b tapb16 vdd pmos_rvt l=20n nfin=1
Nmn10n0 nv1_0 sel4_b nv0_0 vss nmos_rvt l=20n nfin=1
Nmn10p0 nv1_0 sel4 nv0_0 vdd pmos_rvt l=20n nfin=1
Nmn10n1 nv1_0 sel4 nv0_1 vss nmos_rvt l=20n nfin=1
Nmn10p1 nv1_0 sel4_b nv0_1 vdd pmos_rvt l=20n nfin=1
Nmn11n0 nv1_1 sel4_b nv0_2 vss nmos_rvt l=20n nfin=1
Nmn11p0 nv1_1 sel4 nv0_2 vdd pmos_rvt l=20n nfin=1
Nmn11n1 nv1_1 sel4 nv0_3 vss nmos_rvt l=20n nfin=1
Nmn11p1 nv1_1 sel4_b nv0_3 vdd pmos_rvt l=20n nfin=1
Nmn12n0 nv1_2 sel4_b nv0_4 vss nmos_rvt l=20n nfin=1
Nmn12p0 nv1_2 sel4 nv0_4 vdd pmos_rvt l=20n nfin=1
Nmn12n1 nv1_2 sel4 nv0_5 vss nmos_rvt l=20n nfin=1
Nmn12p1 nv1_2 sel4_b nv0_5 vdd pmos_rvt l=20n nfin=1
Nmn13n0 nv1_3 sel4_b nv0_6 vss nmos_rvt l=20n nfin=1
Nmn13p0 nv1_3 sel4 nv0_6 vdd pmos_rvt l=20n nfin=1
Nmn13n1 nv1_3 sel4 nv0_7 vss nmos_rvt l=20n nfin=1
Nmn13p1 nv1_3 sel4_b nv0_7 vdd pmos_rvt l=20n nfin=1
Nmnr0p nvb0 nv1_0 vdd vdd pmos_rvt l=20n nfin=2
Nmnr0n nvb0 nv1_0 vss vss nmos_rvt l=20n nfin=2
Nmnr1p nvb1 nv1_1 vdd vdd pmos_rvt l=20n nfin=2
Nmnr1n nvb1 nv1_1 vss vss nmos_rvt l=20n nfin=2
Nmnr2p nvb2 nv1_2 vdd vdd pmos_rvt l=20n nfin=2
Nmnr2n nvb2 nv1_2 vss vss nmos_rvt l=20n nfin=2
Nmnr3p nvb3 nv1_3 vdd vdd pmos_rvt l=20n nfin=2
Nmnr3n nvb3 nv1_3 vss vss nmos_rvt l=20n nfin=2
Nmn20n0 nv2_0 sel5_b nvb0 vss nmos_rvt l=20n nfin=1
Nmn20p0 nv2_0 sel5 nvb0 vdd pmos_rvt l=20n nfin=1
Nmn20n1 nv2_0 sel5 nvb1 vss nmos_rvt l=20n nfin=1
Nmn20p1 nv2_0 sel5_b nvb1 vdd pmos_rvt l=20n nfin=1
Nmn21n0 nv2_1 sel5_b nvb2 vss nmos_rvt l=20n nfin=1
Nmn21p0 nv2_1 sel5 nvb2 vdd pmos_rvt l=20n nfin=1
Nmn21n1 nv2_1 sel5 nvb3 vss nmos_rvt l=20n nfin=1
Nmn21p1 nv2_1 sel5_b nvb3 vdd pmos_rvt l=20n nfin=1
Nmn30n0 next_t sel6_b nv2_0 vss nmos_rvt l=20n nfin=1
Nmn30p0 next_t sel6 nv2_0 vdd pmos_rvt l=20n nfin=1
Nmn30n1 next_t sel6 nv2_1 vss nmos_rvt l=20n nfin=1
Nmn30p1 next_t sel6_b nv2_1 vdd pmos_rvt l=20n nfin=1

* GRAY REGISTER
* The coarse pins carry a Gray code, and a one-tap move changes one of them. A write that lands
* just before pick falls can leave one master half written, so each master has a keeper, and the
* decoded code is taken by the code register only on the next pick fall, a period later. The code
* register therefore never sees a code that changes near its clock.
Nmgdp pick1_d pick_b vdd vdd pmos_rvt l=20n nfin=2 ; own clock pair, so the 16 gates of this register do not slow pick
Nmgdn pick1_d pick_b vss vss nmos_rvt l=20n nfin=2
Nmgbp pick1_b pick1_d vdd vdd pmos_rvt l=20n nfin=3 ; pick1 trails pick by two inverters: the code register closes before this slave passes a new code
Nmgbn pick1_b pick1_d vss vss nmos_rvt l=20n nfin=3
Nmgcp pick1 pick1_b vdd vdd pmos_rvt l=20n nfin=3
Nmgcn pick1 pick1_b vss vss nmos_rvt l=20n nfin=3
Nmgm3n gm3 pick1 code3 vss nmos_rvt l=20n nfin=1 ; master, open while pick is high
Nmgm3p gm3 pick1_b code3 vdd pmos_rvt l=20n nfin=1
Nmgh3p gm3_b gm3 vdd vdd pmos_rvt l=20n nfin=1
Nmgh3n gm3_b gm3 vss vss nmos_rvt l=20n nfin=1
Nmgq3p1 gqp3 gm3_b vdd vdd pmos_rvt l=20n nfin=1 ; keeper, on once the master closes
Nmgq3p2 gm3 pick1 gqp3 vdd pmos_rvt l=20n nfin=1
Nmgq3n2 gm3 pick1_b gqn3 vss nmos_rvt l=20n nfin=1
Nmgq3n1 gqn3 gm3_b vss vss nmos_rvt l=20n nfin=1
Nmgs3p1 gsp3 gm3 vdd vdd pmos_rvt l=20n nfin=2 ; slave, open while pick is low, 2 fins to drive the XORs
Nmgs3p2 gs3_b pick1 gsp3 vdd pmos_rvt l=20n nfin=2
Nmgs3n2 gs3_b pick1_b gsn3 vss nmos_rvt l=20n nfin=2
Nmgs3n1 gsn3 gm3 vss vss nmos_rvt l=20n nfin=2
Nmgi3p gs3 gs3_b vdd vdd pmos_rvt l=20n nfin=2
Nmgi3n gs3 gs3_b vss vss nmos_rvt l=20n nfin=2
Nmgk3p1 gkp3 gs3 vdd vdd pmos_rvt l=20n nfin=1
Nmgk3p2 gs3_b pick1_b gkp3 vdd pmos_rvt l=20n nfin=1
Nmgk3n2 gs3_b pick1 gkn3 vss nmos_rvt l=20n nfin=1
Nmgk3n1 gkn3 gs3 vss vss nmos_rvt l=20n nfin=1
Nmgm4n gm4 pick1 code4 vss nmos_rvt l=20n nfin=1
Nmgm4p gm4 pick1_b code4 vdd pmos_rvt l=20n nfin=1
Nmgh4p gm4_b gm4 vdd vdd pmos_rvt l=20n nfin=1
Nmgh4n gm4_b gm4 vss vss nmos_rvt l=20n nfin=1
Nmgq4p1 gqp4 gm4_b vdd vdd pmos_rvt l=20n nfin=1
Nmgq4p2 gm4 pick1 gqp4 vdd pmos_rvt l=20n nfin=1
Nmgq4n2 gm4 pick1_b gqn4 vss nmos_rvt l=20n nfin=1
Nmgq4n1 gqn4 gm4_b vss vss nmos_rvt l=20n nfin=1
Nmgs4p1 gsp4 gm4 vdd vdd pmos_rvt l=20n nfin=2
Nmgs4p2 gs4_b pick1 gsp4 vdd pmos_rvt l=20n nfin=2
Nmgs4n2 gs4_b pick1_b gsn4 vss nmos_rvt l=20n nfin=2
Nmgs4n1 gsn4 gm4 vss vss nmos_rvt l=20n nfin=2
Nmgi4p gs4 gs4_b vdd vdd pmos_rvt l=20n nfin=2
Nmgi4n gs4 gs4_b vss vss nmos_rvt l=20n nfin=2
Nmgk4p1 gkp4 gs4 vdd vdd pmos_rvt l=20n nfin=1
Nmgk4p2 gs4_b pick1_b gkp4 vdd pmos_rvt l=20n nfin=1
Nmgk4n2 gs4_b pick1 gkn4 vss nmos_rvt l=20n nfin=1
Nmgk4n1 gkn4 gs4 vss vss nmos_rvt l=20n nfin=1
Nmgm5n gm5 pick1 code5 vss nmos_rvt l=20n nfin=1
Nmgm5p gm5 pick1_b code5 vdd pmos_rvt l=20n nfin=1
Nmgh5p gm5_b gm5 vdd vdd pmos_rvt l=20n nfin=1
Nmgh5n gm5_b gm5 vss vss nmos_rvt l=20n nfin=1
Nmgq5p1 gqp5 gm5_b vdd vdd pmos_rvt l=20n nfin=1
Nmgq5p2 gm5 pick1 gqp5 vdd pmos_rvt l=20n nfin=1
Nmgq5n2 gm5 pick1_b gqn5 vss nmos_rvt l=20n nfin=1
Nmgq5n1 gqn5 gm5_b vss vss nmos_rvt l=20n nfin=1
Nmgs5p1 gsp5 gm5 vdd vdd pmos_rvt l=20n nfin=2
Nmgs5p2 gs5_b pick1 gsp5 vdd pmos_rvt l=20n nfin=2
Nmgs5n2 gs5_b pick1_b gsn5 vss nmos_rvt l=20n nfin=2
Nmgs5n1 gsn5 gm5 vss vss nmos_rvt l=20n nfin=2
Nmgi5p gs5 gs5_b vdd vdd pmos_rvt l=20n nfin=2
Nmgi5n gs5 gs5_b vss vss nmos_rvt l=20n nfin=2
Nmgk5p1 gkp5 gs5 vdd vdd pmos_rvt l=20n nfin=1
Nmgk5p2 gs5_b pick1_b gkp5 vdd pmos_rvt l=20n nfin=1
Nmgk5n2 gs5_b pick1 gkn5 vss nmos_rvt l=20n nfin=1
Nmgk5n1 gkn5 gs5 vss vss nmos_rvt l=20n nfin=1
Nmgm6n gm6 pick1 code6 vss nmos_rvt l=20n nfin=1
Nmgm6p gm6 pick1_b code6 vdd pmos_rvt l=20n nfin=1
Nmgh6p gm6_b gm6 vdd vdd pmos_rvt l=20n nfin=1
Nmgh6n gm6_b gm6 vss vss nmos_rvt l=20n nfin=1
Nmgq6p1 gqp6 gm6_b vdd vdd pmos_rvt l=20n nfin=1
Nmgq6p2 gm6 pick1 gqp6 vdd pmos_rvt l=20n nfin=1
Nmgq6n2 gm6 pick1_b gqn6 vss nmos_rvt l=20n nfin=1
Nmgq6n1 gqn6 gm6_b vss vss nmos_rvt l=20n nfin=1
Nmgs6p1 gsp6 gm6 vdd vdd pmos_rvt l=20n nfin=2
Nmgs6p2 gs6_b pick1 gsp6 vdd pmos_rvt l=20n nfin=2
Nmgs6n2 gs6_b pick1_b gsn6 vss nmos_rvt l=20n nfin=2
Nmgs6n1 gsn6 gm6 vss vss nmos_rvt l=20n nfin=2
Nmgi6p gs6 gs6_b vdd vdd pmos_rvt l=20n nfin=2
Nmgi6n gs6 gs6_b vss vss nmos_rvt l=20n nfin=2
Nmgk6p1 gkp6 gs6 vdd vdd pmos_rvt l=20n nfin=1
Nmgk6p2 gs6_b pick1_b gkp6 vdd pmos_rvt l=20n nfin=1
Nmgk6n2 gs6_b pick1 gkn6 vss nmos_rvt l=20n nfin=1
Nmgk6n1 gkn6 gs6 vss vss nmos_rvt l=20n nfin=1

* GRAY TO BINARY
* bin6 is gs6, bin5 is gs6 XOR gs5, bin4 is bin5 XOR gs4, and bin3 is bin5 XOR (gs4 XOR gs3), so
* no bit is more than two gates deep and the code is settled well before pick rises again.
Nmx5p1 xpa5 gs6 vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins: static XOR, high for a low with b high or a high with b low
Nmx5p2 bin5 gs5_b xpa5 vdd pmos_rvt l=20n nfin=2
Nmx5p3 xpb5 gs6_b vdd vdd pmos_rvt l=20n nfin=2
Nmx5p4 bin5 gs5 xpb5 vdd pmos_rvt l=20n nfin=2
Nmx5n1 xna5 gs6 vss vss nmos_rvt l=20n nfin=2
Nmx5n2 bin5 gs5 xna5 vss nmos_rvt l=20n nfin=2
Nmx5n3 xnb5 gs6_b vss vss nmos_rvt l=20n nfin=2
Nmx5n4 bin5 gs5_b xnb5 vss nmos_rvt l=20n nfin=2
Nmxi5p bin5_b bin5 vdd vdd pmos_rvt l=20n nfin=2
Nmxi5n bin5_b bin5 vss vss nmos_rvt l=20n nfin=2
Nmx34p1 xpa34 gs4 vdd vdd pmos_rvt l=20n nfin=2
Nmx34p2 par34 gs3_b xpa34 vdd pmos_rvt l=20n nfin=2
Nmx34p3 xpb34 gs4_b vdd vdd pmos_rvt l=20n nfin=2
Nmx34p4 par34 gs3 xpb34 vdd pmos_rvt l=20n nfin=2
Nmx34n1 xna34 gs4 vss vss nmos_rvt l=20n nfin=2
Nmx34n2 par34 gs3 xna34 vss nmos_rvt l=20n nfin=2
Nmx34n3 xnb34 gs4_b vss vss nmos_rvt l=20n nfin=2
Nmx34n4 par34 gs3_b xnb34 vss nmos_rvt l=20n nfin=2
Nmxi34p par34_b par34 vdd vdd pmos_rvt l=20n nfin=2
Nmxi34n par34_b par34 vss vss nmos_rvt l=20n nfin=2
Nmx4p1 xpa4 bin5 vdd vdd pmos_rvt l=20n nfin=2
Nmx4p2 bin4 gs4_b xpa4 vdd pmos_rvt l=20n nfin=2
Nmx4p3 xpb4 bin5_b vdd vdd pmos_rvt l=20n nfin=2
Nmx4p4 bin4 gs4 xpb4 vdd pmos_rvt l=20n nfin=2
Nmx4n1 xna4 bin5 vss vss nmos_rvt l=20n nfin=2
Nmx4n2 bin4 gs4 xna4 vss nmos_rvt l=20n nfin=2
Nmx4n3 xnb4 bin5_b vss vss nmos_rvt l=20n nfin=2
Nmx4n4 bin4 gs4_b xnb4 vss nmos_rvt l=20n nfin=2
Nmx3p1 xpa3 bin5 vdd vdd pmos_rvt l=20n nfin=2
Nmx3p2 bin3 par34_b xpa3 vdd pmos_rvt l=20n nfin=2
Nmx3p3 xpb3 bin5_b vdd vdd pmos_rvt l=20n nfin=2
Nmx3p4 bin3 par34 xpb3 vdd pmos_rvt l=20n nfin=2
Nmx3n1 xna3 bin5 vss vss nmos_rvt l=20n nfin=2
Nmx3n2 bin3 par34 xna3 vss nmos_rvt l=20n nfin=2
Nmx3n3 xnb3 bin5_b vss vss nmos_rvt l=20n nfin=2
Nmx3n4 bin3 par34_b xnb3 vss nmos_rvt l=20n nfin=2

* CODE REGISTER
* Master open while pick is high, slave open while pick is low. A new coarse code reaches the
* tree just after the selected tap falls, while the old and the new tap are both low.
Nmrm3n hold3 pick bin3 vss nmos_rvt l=20n nfin=1 ; master, open while pick is high
Nmrm3p hold3 pick_b bin3 vdd pmos_rvt l=20n nfin=1
Nmrh3p hold3_b hold3 vdd vdd pmos_rvt l=20n nfin=1
Nmrh3n hold3_b hold3 vss vss nmos_rvt l=20n nfin=1
Nmrq3p1 rqp3 hold3_b vdd vdd pmos_rvt l=20n nfin=1 ; keeper, off while the master is open
Nmrq3p2 hold3 pick rqp3 vdd pmos_rvt l=20n nfin=1
Nmrq3n2 hold3 pick_b rqn3 vss nmos_rvt l=20n nfin=1
Nmrq3n1 rqn3 hold3_b vss vss nmos_rvt l=20n nfin=1
Nmrs3p1 rsp3 hold3 vdd vdd pmos_rvt l=20n nfin=8 ; 8 fins: sel3_b drives 16 gates in each tree
Nmrs3p2 sel3_b pick rsp3 vdd pmos_rvt l=20n nfin=8
Nmrs3n2 sel3_b pick_b rsn3 vss nmos_rvt l=20n nfin=8
Nmrs3n1 rsn3 hold3 vss vss nmos_rvt l=20n nfin=8
Nmri3p sel3 sel3_b vdd vdd pmos_rvt l=20n nfin=8
Nmri3n sel3 sel3_b vss vss nmos_rvt l=20n nfin=8
Nmrk3p1 rkp3 sel3 vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin keeper, off while the slave is open
Nmrk3p2 sel3_b pick_b rkp3 vdd pmos_rvt l=20n nfin=1
Nmrk3n2 sel3_b pick rkn3 vss nmos_rvt l=20n nfin=1
Nmrk3n1 rkn3 sel3 vss vss nmos_rvt l=20n nfin=1
Nmrm4n hold4 pick bin4 vss nmos_rvt l=20n nfin=1
Nmrm4p hold4 pick_b bin4 vdd pmos_rvt l=20n nfin=1
Nmrh4p hold4_b hold4 vdd vdd pmos_rvt l=20n nfin=1
Nmrh4n hold4_b hold4 vss vss nmos_rvt l=20n nfin=1
Nmrq4p1 rqp4 hold4_b vdd vdd pmos_rvt l=20n nfin=1
Nmrq4p2 hold4 pick rqp4 vdd pmos_rvt l=20n nfin=1
Nmrq4n2 hold4 pick_b rqn4 vss nmos_rvt l=20n nfin=1
Nmrq4n1 rqn4 hold4_b vss vss nmos_rvt l=20n nfin=1
Nmrs4p1 rsp4 hold4 vdd vdd pmos_rvt l=20n nfin=5 ; 5 fins: sel4_b drives 8 gates in each tree
Nmrs4p2 sel4_b pick rsp4 vdd pmos_rvt l=20n nfin=5
Nmrs4n2 sel4_b pick_b rsn4 vss nmos_rvt l=20n nfin=5
Nmrs4n1 rsn4 hold4 vss vss nmos_rvt l=20n nfin=5
Nmri4p sel4 sel4_b vdd vdd pmos_rvt l=20n nfin=5
Nmri4n sel4 sel4_b vss vss nmos_rvt l=20n nfin=5
Nmrk4p1 rkp4 sel4 vdd vdd pmos_rvt l=20n nfin=1
Nmrk4p2 sel4_b pick_b rkp4 vdd pmos_rvt l=20n nfin=1
Nmrk4n2 sel4_b pick rkn4 vss nmos_rvt l=20n nfin=1
Nmrk4n1 rkn4 sel4 vss vss nmos_rvt l=20n nfin=1
Nmrm5n hold5 pick bin5 vss nmos_rvt l=20n nfin=1
Nmrm5p hold5 pick_b bin5 vdd pmos_rvt l=20n nfin=1
Nmrh5p hold5_b hold5 vdd vdd pmos_rvt l=20n nfin=1
Nmrh5n hold5_b hold5 vss vss nmos_rvt l=20n nfin=1
Nmrq5p1 rqp5 hold5_b vdd vdd pmos_rvt l=20n nfin=1
Nmrq5p2 hold5 pick rqp5 vdd pmos_rvt l=20n nfin=1
Nmrq5n2 hold5 pick_b rqn5 vss nmos_rvt l=20n nfin=1
Nmrq5n1 rqn5 hold5_b vss vss nmos_rvt l=20n nfin=1
Nmrs5p1 rsp5 hold5 vdd vdd pmos_rvt l=20n nfin=3 ; 3 fins: sel5_b drives 4 gates in each tree
Nmrs5p2 sel5_b pick rsp5 vdd pmos_rvt l=20n nfin=3
Nmrs5n2 sel5_b pick_b rsn5 vss nmos_rvt l=20n nfin=3
Nmrs5n1 rsn5 hold5 vss vss nmos_rvt l=20n nfin=3
Nmri5p sel5 sel5_b vdd vdd pmos_rvt l=20n nfin=3
Nmri5n sel5 sel5_b vss vss nmos_rvt l=20n nfin=3
Nmrk5p1 rkp5 sel5 vdd vdd pmos_rvt l=20n nfin=1
Nmrk5p2 sel5_b pick_b rkp5 vdd pmos_rvt l=20n nfin=1
Nmrk5n2 sel5_b pick rkn5 vss nmos_rvt l=20n nfin=1
Nmrk5n1 rkn5 sel5 vss vss nmos_rvt l=20n nfin=1
Nmrm6n hold6 pick gs6 vss nmos_rvt l=20n nfin=1
Nmrm6p hold6 pick_b gs6 vdd pmos_rvt l=20n nfin=1
Nmrh6p hold6_b hold6 vdd vdd pmos_rvt l=20n nfin=1
Nmrh6n hold6_b hold6 vss vss nmos_rvt l=20n nfin=1
Nmrq6p1 rqp6 hold6_b vdd vdd pmos_rvt l=20n nfin=1
Nmrq6p2 hold6 pick rqp6 vdd pmos_rvt l=20n nfin=1
Nmrq6n2 hold6 pick_b rqn6 vss nmos_rvt l=20n nfin=1
Nmrq6n1 rqn6 hold6_b vss vss nmos_rvt l=20n nfin=1
Nmrs6p1 rsp6 hold6 vdd vdd pmos_rvt l=20n nfin=3 ; 3 fins: sel6_b drives 2 gates in each tree
Nmrs6p2 sel6_b pick rsp6 vdd pmos_rvt l=20n nfin=3
Nmrs6n2 sel6_b pick_b rsn6 vss nmos_rvt l=20n nfin=3
Nmrs6n1 rsn6 hold6 vss vss nmos_rvt l=20n nfin=3
Nmri6p sel6 sel6_b vdd vdd pmos_rvt l=20n nfin=3
Nmri6n sel6 sel6_b vss vss nmos_rvt l=20n nfin=3
Nmrk6p1 rkp6 sel6 vdd vdd pmos_rvt l=20n nfin=1
Nmrk6p2 sel6_b pick_b rkp6 vdd pmos_rvt l=20n nfin=1
Nmrk6n2 sel6_b pick rkn6 vss nmos_rvt l=20n nfin=1
Nmrk6n1 rkn6 sel6 vss vss nmos_rvt l=20n nfin=1

* OUTPUT GATE
* block holds ck low from just after pick falls until the tree has settled, so the passing
* selections of a change never reach ck.
Nmtop pick_b pick_t vdd vdd pmos_rvt l=20n nfin=6 ; 6 fins: restores the tree output for the output gate and the register
Nmton pick_b pick_t vss vss nmos_rvt l=20n nfin=6
Nmpp pick pick_b vdd vdd pmos_rvt l=20n nfin=4 ; 4 fins: clocks the four masters and slaves
Nmpn pick pick_b vss vss nmos_rvt l=20n nfin=4
Nmgp1 gx pick_b vdd vdd pmos_rvt l=20n nfin=6 ; 6 fins: stacked, matches the 3 fin pull-down
Nmgp2 gated block gx vdd pmos_rvt l=20n nfin=6
Nmgn1 gated pick_b vss vss nmos_rvt l=20n nfin=3
Nmgn2 gated block vss vss nmos_rvt l=20n nfin=3
Nmgip gated_b gated vdd vdd pmos_rvt l=20n nfin=1
Nmgin gated_b gated vss vss nmos_rvt l=20n nfin=1

* BLOCK WINDOW
* block is set when gated falls and cleared once late rises, after both trees have settled. If
* pick is high then, its tap is passed only if it rose lately, while its next tap was still low
* (recent high). A tap that has been high longer would leave a short pulse, so ck waits for its
* next rise. The choice is latched when late rises, so a tap that rises during the clear cannot
* stop it halfway. At tt the jump from 127 to 0 switches every select and settles a few picoseconds
* after late, so it still passes a short pulse.
Nmwcp late_c gated_b vdd vdd pmos_rvt l=20n nfin=1 ; four inverters from gated: about 90 ps at ss, 40 ps at ff
Nmwcn late_c gated_b vss vss nmos_rvt l=20n nfin=1
clate_c late_c vss {0.3f*cspread}
Nmwdp late_d late_c vdd vdd pmos_rvt l=20n nfin=1
Nmwdn late_d late_c vss vss nmos_rvt l=20n nfin=1
clate_d late_d vss {0.2f*cspread}
Nmlp0 late_b late_d vdd vdd pmos_rvt l=20n nfin=1
Nmln0 late_b late_d vss vss nmos_rvt l=20n nfin=1
clate0 late_b vss {0.3f*cspread}
Nmlp1 late late_b vdd vdd pmos_rvt l=20n nfin=1
Nmln1 late late_b vss vss nmos_rvt l=20n nfin=1
clate1 late vss {0.3f*cspread}
Nmwp1 wx late vdd vdd pmos_rvt l=20n nfin=6 ; 6 fins: sets block before a passing selection reaches gated
Nmwp2 block gated wx vdd pmos_rvt l=20n nfin=6
Nmwn1 block late wy vss nmos_rvt l=20n nfin=8 ; 8 fins: a quick clear keeps the first edge after a move down
Nmwn2 wy pick_b vss vss nmos_rvt l=20n nfin=8
Nmwn3 wy pass vss vss nmos_rvt l=20n nfin=8
Nmxbp recent next_t vdd vdd pmos_rvt l=20n nfin=2 ; recent is the next tap inverted
Nmxbn recent next_t vss vss nmos_rvt l=20n nfin=2
Nmdap skx pick_b vdd vdd pmos_rvt l=20n nfin=4 ; stale: pick high and recent low
Nmdbp stale recent skx vdd pmos_rvt l=20n nfin=4
Nmdan stale pick_b vss vss nmos_rvt l=20n nfin=2
Nmdbn stale recent vss vss nmos_rvt l=20n nfin=2
Nmdtn skip late_b stale vss nmos_rvt l=20n nfin=2 ; latch open while late is low, without a keeper: skip is held for a few hundred picoseconds at most
Nmdtp skip late stale vdd pmos_rvt l=20n nfin=2
Nmdip pass skip vdd vdd pmos_rvt l=20n nfin=2
Nmdin pass skip vss vss nmos_rvt l=20n nfin=2
Nmwbp block_b block vdd vdd pmos_rvt l=20n nfin=1
Nmwbn block_b block vss vss nmos_rvt l=20n nfin=1
Nmwkp block block_b vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin keeper, overridden by the set and clear stacks
Nmwkn block block_b vss vss nmos_rvt l=20n nfin=1

* CK AND CKB
Nmsn gated vdd ckb_pre vss nmos_rvt l=20n nfin=2 ; 2 fins: always-on pass gate as slow as the 3-fin inverter on the ck side
Nmsp gated vss ckb_pre vdd pmos_rvt l=20n nfin=2
Nmip ck_pre gated vdd vdd pmos_rvt l=20n nfin=3
Nmin ck_pre gated vss vss nmos_rvt l=20n nfin=3
Nmdp1 ck ck_pre vdd vdd pmos_rvt l=20n nfin=10 ; 10 fins: 20 ps edges into two slicers and the divider (8 fF)
Nmdn1 ck ck_pre vss vss nmos_rvt l=20n nfin=10
Nmdp2 ckb ckb_pre vdd vdd pmos_rvt l=20n nfin=10
Nmdn2 ckb ckb_pre vss vss nmos_rvt l=20n nfin=10

* WIRE LOAD
cw_mid0 mid0 vss {cwire*cspread}
cw_tap0 tap0 vss {cwire*cspread}
cw_mid1 mid1 vss {cwire*cspread}
cw_tap1 tap1 vss {cwire*cspread}
cw_mid2 mid2 vss {cwire*cspread}
cw_tap2 tap2 vss {cwire*cspread}
cw_mid3 mid3 vss {cwire*cspread}
cw_tap3 tap3 vss {cwire*cspread}
cw_mid4 mid4 vss {cwire*cspread}
cw_tap4 tap4 vss {cwire*cspread}
cw_mid5 mid5 vss {cwire*cspread}
cw_tap5 tap5 vss {cwire*cspread}
cw_mid6 mid6 vss {cwire*cspread}
cw_tap6 tap6 vss {cwire*cspread}
cw_mid7 mid7 vss {cwire*cspread}
cw_tap7 tap7 vss {cwire*cspread}
cw_mid8 mid8 vss {cwire*cspread}
cw_tap8 tap8 vss {cwire*cspread}
cw_mid9 mid9 vss {cwire*cspread}
cw_tap9 tap9 vss {cwire*cspread}
cw_mid10 mid10 vss {cwire*cspread}
cw_tap10 tap10 vss {cwire*cspread}
cw_mid11 mid11 vss {cwire*cspread}
cw_tap11 tap11 vss {cwire*cspread}
cw_mid12 mid12 vss {cwire*cspread}
cw_tap12 tap12 vss {cwire*cspread}
cw_mid13 mid13 vss {cwire*cspread}
cw_tap13 tap13 vss {cwire*cspread}
cw_mid14 mid14 vss {cwire*cspread}
cw_tap14 tap14 vss {cwire*cspread}
cw_mid15 mid15 vss {cwire*cspread}
cw_tap15 tap15 vss {cwire*cspread}
cw_tap_e tap_e vss {cwire*cspread}
cw_mid_l mid_l vss {cwire*cspread}
cw_tap_l tap_l vss {cwire*cspread}
cw_dummy_l dummy_l vss {cwire*cspread}
cw_tap_eb tap_eb vss {cwire*cspread}
cw_tap_lb tap_lb vss {cwire*cspread}
cw_x x vss {cwire*cspread}
cw_x_b x_b vss {cwire*cspread}
cw_xep xep vss {cwire*cspread}
cw_xen xen vss {cwire*cspread}
cw_xe0p xe0p vss {cwire*cspread}
cw_xe0n xe0n vss {cwire*cspread}
cw_xl0p xl0p vss {cwire*cspread}
cw_xl0n xl0n vss {cwire*cspread}
cw_fm0 fm0 vss {cwire*cspread}
cw_fm0_b fm0_b vss {cwire*cspread}
cw_fs0 fs0 vss {cwire*cspread}
cw_fsn0 fsn0 vss {cwire*cspread}
cw_fsp0 fsp0 vss {cwire*cspread}
cw_en0 en0 vss {cwire*cspread}
cw_en0_b en0_b vss {cwire*cspread}
cw_xe1p xe1p vss {cwire*cspread}
cw_xe1n xe1n vss {cwire*cspread}
cw_xl1p xl1p vss {cwire*cspread}
cw_xl1n xl1n vss {cwire*cspread}
cw_fm1 fm1 vss {cwire*cspread}
cw_fm1_b fm1_b vss {cwire*cspread}
cw_fs1 fs1 vss {cwire*cspread}
cw_fsn1 fsn1 vss {cwire*cspread}
cw_fsp1 fsp1 vss {cwire*cspread}
cw_en1 en1 vss {cwire*cspread}
cw_en1_b en1_b vss {cwire*cspread}
cw_xe2p xe2p vss {cwire*cspread}
cw_xe2n xe2n vss {cwire*cspread}
cw_xl2p xl2p vss {cwire*cspread}
cw_xl2n xl2n vss {cwire*cspread}
cw_fm2 fm2 vss {cwire*cspread}
cw_fm2_b fm2_b vss {cwire*cspread}
cw_fs2 fs2 vss {cwire*cspread}
cw_fsn2 fsn2 vss {cwire*cspread}
cw_fsp2 fsp2 vss {cwire*cspread}
cw_en2 en2 vss {cwire*cspread}
cw_en2_b en2_b vss {cwire*cspread}
cw_tapb0 tapb0 vss {cwire*cspread}
cw_tapb1 tapb1 vss {cwire*cspread}
cw_tapb2 tapb2 vss {cwire*cspread}
cw_tapb3 tapb3 vss {cwire*cspread}
cw_tapb4 tapb4 vss {cwire*cspread}
cw_tapb5 tapb5 vss {cwire*cspread}
cw_tapb6 tapb6 vss {cwire*cspread}
cw_tapb7 tapb7 vss {cwire*cspread}
cw_tapb8 tapb8 vss {cwire*cspread}
cw_tapb9 tapb9 vss {cwire*cspread}
cw_tapb10 tapb10 vss {cwire*cspread}
cw_tapb11 tapb11 vss {cwire*cspread}
cw_tapb12 tapb12 vss {cwire*cspread}
cw_tapb13 tapb13 vss {cwire*cspread}
cw_tapb14 tapb14 vss {cwire*cspread}
cw_tapb15 tapb15 vss {cwire*cspread}
cw_pick_t pick_t vss {cwire*cspread}
cw_lv0_0 lv0_0 vss {cwire*cspread}
cw_lv0_1 lv0_1 vss {cwire*cspread}
cw_lv0_2 lv0_2 vss {cwire*cspread}
cw_lv0_3 lv0_3 vss {cwire*cspread}
cw_lv0_4 lv0_4 vss {cwire*cspread}
cw_lv0_5 lv0_5 vss {cwire*cspread}
cw_lv0_6 lv0_6 vss {cwire*cspread}
cw_lv0_7 lv0_7 vss {cwire*cspread}
cw_lv1_0 lv1_0 vss {cwire*cspread}
cw_lv1_1 lv1_1 vss {cwire*cspread}
cw_lv1_2 lv1_2 vss {cwire*cspread}
cw_lv1_3 lv1_3 vss {cwire*cspread}
cw_lvb0 lvb0 vss {cwire*cspread}
cw_lvb1 lvb1 vss {cwire*cspread}
cw_lvb2 lvb2 vss {cwire*cspread}
cw_lvb3 lvb3 vss {cwire*cspread}
cw_lv2_0 lv2_0 vss {cwire*cspread}
cw_lv2_1 lv2_1 vss {cwire*cspread}
cw_pick_b pick_b vss {cwire*cspread}
cw_hold3 hold3 vss {cwire*cspread}
cw_hold3_b hold3_b vss {cwire*cspread}
cw_rqp3 rqp3 vss {cwire*cspread}
cw_rqn3 rqn3 vss {cwire*cspread}
cw_rsp3 rsp3 vss {cwire*cspread}
cw_rsn3 rsn3 vss {cwire*cspread}
cw_sel3 sel3 vss {cwire*cspread}
cw_sel3_b sel3_b vss {cwire*cspread}
cw_rkp3 rkp3 vss {cwire*cspread}
cw_rkn3 rkn3 vss {cwire*cspread}
cw_hold4 hold4 vss {cwire*cspread}
cw_hold4_b hold4_b vss {cwire*cspread}
cw_rqp4 rqp4 vss {cwire*cspread}
cw_rqn4 rqn4 vss {cwire*cspread}
cw_rsp4 rsp4 vss {cwire*cspread}
cw_rsn4 rsn4 vss {cwire*cspread}
cw_sel4 sel4 vss {cwire*cspread}
cw_sel4_b sel4_b vss {cwire*cspread}
cw_rkp4 rkp4 vss {cwire*cspread}
cw_rkn4 rkn4 vss {cwire*cspread}
cw_hold5 hold5 vss {cwire*cspread}
cw_hold5_b hold5_b vss {cwire*cspread}
cw_rqp5 rqp5 vss {cwire*cspread}
cw_rqn5 rqn5 vss {cwire*cspread}
cw_rsp5 rsp5 vss {cwire*cspread}
cw_rsn5 rsn5 vss {cwire*cspread}
cw_sel5 sel5 vss {cwire*cspread}
cw_sel5_b sel5_b vss {cwire*cspread}
cw_rkp5 rkp5 vss {cwire*cspread}
cw_rkn5 rkn5 vss {cwire*cspread}
cw_hold6 hold6 vss {cwire*cspread}
cw_hold6_b hold6_b vss {cwire*cspread}
cw_rqp6 rqp6 vss {cwire*cspread}
cw_rqn6 rqn6 vss {cwire*cspread}
cw_rsp6 rsp6 vss {cwire*cspread}
cw_rsn6 rsn6 vss {cwire*cspread}
cw_sel6 sel6 vss {cwire*cspread}
cw_sel6_b sel6_b vss {cwire*cspread}
cw_rkp6 rkp6 vss {cwire*cspread}
cw_rkn6 rkn6 vss {cwire*cspread}
cw_pick pick vss {cwire*cspread}
cw_gx gx vss {cwire*cspread}
cw_gated gated vss {cwire*cspread}
cw_gated_b gated_b vss {cwire*cspread}
cw_late_b late_b vss {cwire*cspread}
cw_late late vss {cwire*cspread}
cw_wx wx vss {cwire*cspread}
cw_wy wy vss {cwire*cspread}
cw_block block vss {cwire*cspread}
cw_block_b block_b vss {cwire*cspread}
cw_ck_pre ck_pre vss {cwire*cspread}
cw_ckb_pre ckb_pre vss {cwire*cspread}
cw_mid16 mid16 vss {cwire*cspread}
cw_tap16 tap16 vss {cwire*cspread}
cw_tapb16 tapb16 vss {cwire*cspread}
cw_next_t next_t vss {cwire*cspread}
cw_recent recent vss {cwire*cspread}
cw_skx skx vss {cwire*cspread}
cw_stale stale vss {cwire*cspread}
cw_skip skip vss {cwire*cspread}
cw_pass pass vss {cwire*cspread}
cw_nv0_0 nv0_0 vss {cwire*cspread}
cw_nv0_1 nv0_1 vss {cwire*cspread}
cw_nv0_2 nv0_2 vss {cwire*cspread}
cw_nv0_3 nv0_3 vss {cwire*cspread}
cw_nv0_4 nv0_4 vss {cwire*cspread}
cw_nv0_5 nv0_5 vss {cwire*cspread}
cw_nv0_6 nv0_6 vss {cwire*cspread}
cw_nv0_7 nv0_7 vss {cwire*cspread}
cw_nv1_0 nv1_0 vss {cwire*cspread}
cw_nv1_1 nv1_1 vss {cwire*cspread}
cw_nv1_2 nv1_2 vss {cwire*cspread}
cw_nv1_3 nv1_3 vss {cwire*cspread}
cw_nvb0 nvb0 vss {cwire*cspread}
cw_nvb1 nvb1 vss {cwire*cspread}
cw_nvb2 nvb2 vss {cwire*cspread}
cw_nvb3 nvb3 vss {cwire*cspread}
cw_nv2_0 nv2_0 vss {cwire*cspread}
cw_nv2_1 nv2_1 vss {cwire*cspread}
cw_pick1 pick1 vss {cwire*cspread}
cw_pick1_d pick1_d vss {cwire*cspread}
cw_pick1_b pick1_b vss {cwire*cspread}
cw_gm3 gm3 vss {cwire*cspread}
cw_gm3_b gm3_b vss {cwire*cspread}
cw_gqp3 gqp3 vss {cwire*cspread}
cw_gqn3 gqn3 vss {cwire*cspread}
cw_gsp3 gsp3 vss {cwire*cspread}
cw_gsn3 gsn3 vss {cwire*cspread}
cw_gs3_b gs3_b vss {cwire*cspread}
cw_gs3 gs3 vss {cwire*cspread}
cw_gkp3 gkp3 vss {cwire*cspread}
cw_gkn3 gkn3 vss {cwire*cspread}
cw_gm4 gm4 vss {cwire*cspread}
cw_gm4_b gm4_b vss {cwire*cspread}
cw_gqp4 gqp4 vss {cwire*cspread}
cw_gqn4 gqn4 vss {cwire*cspread}
cw_gsp4 gsp4 vss {cwire*cspread}
cw_gsn4 gsn4 vss {cwire*cspread}
cw_gs4_b gs4_b vss {cwire*cspread}
cw_gs4 gs4 vss {cwire*cspread}
cw_gkp4 gkp4 vss {cwire*cspread}
cw_gkn4 gkn4 vss {cwire*cspread}
cw_gm5 gm5 vss {cwire*cspread}
cw_gm5_b gm5_b vss {cwire*cspread}
cw_gqp5 gqp5 vss {cwire*cspread}
cw_gqn5 gqn5 vss {cwire*cspread}
cw_gsp5 gsp5 vss {cwire*cspread}
cw_gsn5 gsn5 vss {cwire*cspread}
cw_gs5_b gs5_b vss {cwire*cspread}
cw_gs5 gs5 vss {cwire*cspread}
cw_gkp5 gkp5 vss {cwire*cspread}
cw_gkn5 gkn5 vss {cwire*cspread}
cw_gm6 gm6 vss {cwire*cspread}
cw_gm6_b gm6_b vss {cwire*cspread}
cw_gqp6 gqp6 vss {cwire*cspread}
cw_gqn6 gqn6 vss {cwire*cspread}
cw_gsp6 gsp6 vss {cwire*cspread}
cw_gsn6 gsn6 vss {cwire*cspread}
cw_gs6_b gs6_b vss {cwire*cspread}
cw_gs6 gs6 vss {cwire*cspread}
cw_gkp6 gkp6 vss {cwire*cspread}
cw_gkn6 gkn6 vss {cwire*cspread}
cw_xpa5 xpa5 vss {cwire*cspread}
cw_xpb5 xpb5 vss {cwire*cspread}
cw_xna5 xna5 vss {cwire*cspread}
cw_xnb5 xnb5 vss {cwire*cspread}
cw_xpa34 xpa34 vss {cwire*cspread}
cw_xpb34 xpb34 vss {cwire*cspread}
cw_xna34 xna34 vss {cwire*cspread}
cw_xnb34 xnb34 vss {cwire*cspread}
cw_xpa4 xpa4 vss {cwire*cspread}
cw_xpb4 xpb4 vss {cwire*cspread}
cw_xna4 xna4 vss {cwire*cspread}
cw_xnb4 xnb4 vss {cwire*cspread}
cw_xpa3 xpa3 vss {cwire*cspread}
cw_xpb3 xpb3 vss {cwire*cspread}
cw_xna3 xna3 vss {cwire*cspread}
cw_xnb3 xnb3 vss {cwire*cspread}
cw_bin5 bin5 vss {cwire*cspread}
cw_bin5_b bin5_b vss {cwire*cspread}
cw_par34 par34 vss {cwire*cspread}
cw_par34_b par34_b vss {cwire*cspread}
cw_bin4 bin4 vss {cwire*cspread}
cw_bin3 bin3 vss {cwire*cspread}
.ends
