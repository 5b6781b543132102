.subckt tx_slice d_up0 d_up1 d_up2 d_up3 d_dn0 d_dn1 d_dn2 d_dn3
+ d_up_post0 d_up_post1 d_up_post2 d_up_post3 d_dn_post0 d_dn_post1 d_dn_post2 d_dn_post3
+ ck0_in ck90_in ck180_in ck270_in seg_en0 seg_en1 seg_en2 seg_en3 tap_en0 tap_en1
+ pt_en0 pt_en1 pt_en2 pt_en3 pt_en_n0 pt_en_n1 pt_en_n2 pt_en_n3
+ zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd vss

* CLOCKS
xclk ck0_in ck90_in ck180_in ck270_in ck0 ck90 ck180 ck270 vdd vss tx_clock_buffer

* SERIALISERS
* The post-cursor rails are the main rails one symbol later, from the logic, on the same four phases.
xser_up d_up0 d_up1 d_up2 d_up3 ck0 ck90 ck180 ck270 up vdd vss serialiser
xser_dn d_dn0 d_dn1 d_dn2 d_dn3 ck0 ck90 ck180 ck270 dn vdd vss serialiser
xser_up_post d_up_post0 d_up_post1 d_up_post2 d_up_post3 ck0 ck90 ck180 ck270 up_post vdd vss serialiser
xser_dn_post d_dn_post0 d_dn_post1 d_dn_post2 d_dn_post3 ck0 ck90 ck180 ck270 dn_post vdd vss serialiser

* PREDRIVER
xpre up dn up_post dn_post seg_en0 seg_en1 seg_en2 seg_en3 tap_en0 tap_en1
+ pu_a0 pu_a1 pu_a2 pu_a3 pd_a0 pd_a1 pd_a2 pd_a3 pu_b0 pu_b1 pu_b2 pu_b3 pd_b0 pd_b1 pd_b2 pd_b3
+ pu_tap_a0 pu_tap_a1 pd_tap_a0 pd_tap_a1 pu_tap_b0 pu_tap_b1 pd_tap_b0 pd_tap_b1 vdd vss predriver

* DRIVER SEGMENTS
* Half A follows up and half B follows dn; TX_400, TX_200, TX_100 and TX_50 hold 1, 2, 4 and 8
* slices per half.
xa400 pu_a0 pd_a0 zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd vss driver_slice slices=1
xa200 pu_a1 pd_a1 zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd vss driver_slice slices=2
xa100 pu_a2 pd_a2 zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd vss driver_slice slices=4
xa50 pu_a3 pd_a3 zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd vss driver_slice slices=8
xb400 pu_b0 pd_b0 zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd vss driver_slice slices=1
xb200 pu_b1 pd_b1 zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd vss driver_slice slices=2
xb100 pu_b2 pd_b2 zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd vss driver_slice slices=4
xb50 pu_b3 pd_b3 zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd vss driver_slice slices=8

* POST-CURSOR SEGMENTS
* FFE_400 and FFE_200 hold 1 and 2 slices per half. Tap half A pulls up while up_post is low and
* tap half B while dn_post is high, so each subtracts the previous symbol.
xffe_a400 pu_tap_a0 pd_tap_a0 zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd vss driver_slice slices=1
xffe_a200 pu_tap_a1 pd_tap_a1 zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd vss driver_slice slices=2
xffe_b400 pu_tap_b0 pd_tap_b0 zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd vss driver_slice slices=1
xffe_b200 pu_tap_b1 pd_tap_b1 zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd vss driver_slice slices=2

* TERMINATION SEGMENTS
* PT_800, PT_400, PT_200 and PT_100 hold 1, 2, 4 and 8 slices with both legs on while enabled.
* The swing decoder's flops drive both polarities, so the gates need no inverter here.
xt800 pt_en_n0 pt_en0 zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd vss driver_slice slices=1
xt400 pt_en_n1 pt_en1 zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd vss driver_slice slices=2
xt200 pt_en_n2 pt_en2 zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd vss driver_slice slices=4
xt100 pt_en_n3 pt_en3 zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd vss driver_slice slices=8

* PAD
xpad pad vdd vss pad

* WIRE LOAD
cw_ck0 ck0 vss {cwire*cspread}
cw_ck90 ck90 vss {cwire*cspread}
cw_ck180 ck180 vss {cwire*cspread}
cw_ck270 ck270 vss {cwire*cspread}
cw_up up vss {cwire*cspread}
cw_dn dn vss {cwire*cspread}
cw_up_post up_post vss {cwire*cspread}
cw_dn_post dn_post vss {cwire*cspread}
cw_pu_a0 pu_a0 vss {cwire*cspread}
cw_pu_a1 pu_a1 vss {cwire*cspread}
cw_pu_a2 pu_a2 vss {cwire*cspread}
cw_pu_a3 pu_a3 vss {cwire*cspread}
cw_pd_a0 pd_a0 vss {cwire*cspread}
cw_pd_a1 pd_a1 vss {cwire*cspread}
cw_pd_a2 pd_a2 vss {cwire*cspread}
cw_pd_a3 pd_a3 vss {cwire*cspread}
cw_pu_b0 pu_b0 vss {cwire*cspread}
cw_pu_b1 pu_b1 vss {cwire*cspread}
cw_pu_b2 pu_b2 vss {cwire*cspread}
cw_pu_b3 pu_b3 vss {cwire*cspread}
cw_pd_b0 pd_b0 vss {cwire*cspread}
cw_pd_b1 pd_b1 vss {cwire*cspread}
cw_pd_b2 pd_b2 vss {cwire*cspread}
cw_pd_b3 pd_b3 vss {cwire*cspread}
cw_pu_tap_a0 pu_tap_a0 vss {cwire*cspread}
cw_pu_tap_a1 pu_tap_a1 vss {cwire*cspread}
cw_pd_tap_a0 pd_tap_a0 vss {cwire*cspread}
cw_pd_tap_a1 pd_tap_a1 vss {cwire*cspread}
cw_pu_tap_b0 pu_tap_b0 vss {cwire*cspread}
cw_pu_tap_b1 pu_tap_b1 vss {cwire*cspread}
cw_pd_tap_b0 pd_tap_b0 vss {cwire*cspread}
cw_pd_tap_b1 pd_tap_b1 vss {cwire*cspread}
.ends tx_slice
