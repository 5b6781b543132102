.subckt slice d_up0 d_up1 d_up2 d_up3 d_dn0 d_dn1 d_dn2 d_dn3
+ d_up_post0 d_up_post1 d_up_post2 d_up_post3 d_dn_post0 d_dn_post1 d_dn_post2 d_dn_post3
+ ck0_in ck90_in ck180_in ck270_in seg_en0 seg_en1 seg_en2 seg_en3 tap_en0 tap_en1
+ pt_en0 pt_en1 pt_en2 pt_en3 pt_en_n0 pt_en_n1 pt_en_n2 pt_en_n3
+ zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6
+ agg1_tx agg2_tx agg1_rx agg2_rx wck_t_tx wck_c_tx
+ dly0 dly1 dly2 dly3 dly4 dly5 dly6
+ code_h0 code_h1 code_h2 code_h3 code_h4 code_h5 code_h6 code_l0 code_l1 code_l2 code_l3 code_l4 code_l5 code_l6
+ trim_uck0 trim_uck1 trim_uck2 trim_uck3 trim_uck4 trim_uck5 trim_uck6 trim_uck7 trim_uck8 trim_uck9 trim_uck10 trim_uck11 trim_uck12 trim_uck13 trim_uck14 trim_uck15 trim_uck16 trim_uck17 trim_uck18 trim_uck19 trim_uck20 trim_uck21
+ trim_lck0 trim_lck1 trim_lck2 trim_lck3 trim_lck4 trim_lck5 trim_lck6 trim_lck7 trim_lck8 trim_lck9 trim_lck10 trim_lck11 trim_lck12 trim_lck13 trim_lck14 trim_lck15 trim_lck16 trim_lck17 trim_lck18 trim_lck19 trim_lck20 trim_lck21
+ trim_ucb0 trim_ucb1 trim_ucb2 trim_ucb3 trim_ucb4 trim_ucb5 trim_ucb6 trim_ucb7 trim_ucb8 trim_ucb9 trim_ucb10 trim_ucb11 trim_ucb12 trim_ucb13 trim_ucb14 trim_ucb15 trim_ucb16 trim_ucb17 trim_ucb18 trim_ucb19 trim_ucb20 trim_ucb21
+ trim_lcb0 trim_lcb1 trim_lcb2 trim_lcb3 trim_lcb4 trim_lcb5 trim_lcb6 trim_lcb7 trim_lcb8 trim_lcb9 trim_lcb10 trim_lcb11 trim_lcb12 trim_lcb13 trim_lcb14 trim_lcb15 trim_lcb16 trim_lcb17 trim_lcb18 trim_lcb19 trim_lcb20 trim_lcb21
+ cal reset q_uck0 q_uck1 q_lck0 q_lck1 q_ucb0 q_ucb1 q_lcb0 q_lcb1 ck2_i ck2_q tx_pad rx_pad vddq vss

* The supply net is vddq, not vdd. With a net named vdd, ngspice read that name in the receiver's
* long port line as the parameter {vdd}, and with the trim unit lines the receiver lost its supply.

* TRANSMITTER
xtx d_up0 d_up1 d_up2 d_up3 d_dn0 d_dn1 d_dn2 d_dn3
+ d_up_post0 d_up_post1 d_up_post2 d_up_post3 d_dn_post0 d_dn_post1 d_dn_post2 d_dn_post3
+ ck0_in ck90_in ck180_in ck270_in seg_en0 seg_en1 seg_en2 seg_en3 tap_en0 tap_en1
+ pt_en0 pt_en1 pt_en2 pt_en3 pt_en_n0 pt_en_n1 pt_en_n2 pt_en_n3
+ zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 tx_pad vddq vss tx_slice

* CHANNEL
* The neighbouring lanes have the same pads at both ends as the victim.
xpad_a1 agg1_tx vddq vss pad
xpad_a2 agg2_tx vddq vss pad
* The strobe pair runs beside the lanes on copies of the victim line.
xch agg1_tx tx_pad agg2_tx wck_t_tx wck_c_tx agg1_rx rx_pad agg2_rx wck_t wck_c channel
xpad_a1_rx agg1_rx vddq vss pad
xpad_a2_rx agg2_rx vddq vss pad

* RECEIVER
xrx rx_pad wck_t wck_c dly0 dly1 dly2 dly3 dly4 dly5 dly6
+ code_h0 code_h1 code_h2 code_h3 code_h4 code_h5 code_h6 code_l0 code_l1 code_l2 code_l3 code_l4 code_l5 code_l6
+ trim_uck0 trim_uck1 trim_uck2 trim_uck3 trim_uck4 trim_uck5 trim_uck6 trim_uck7 trim_uck8 trim_uck9 trim_uck10 trim_uck11 trim_uck12 trim_uck13 trim_uck14 trim_uck15 trim_uck16 trim_uck17 trim_uck18 trim_uck19 trim_uck20 trim_uck21
+ trim_lck0 trim_lck1 trim_lck2 trim_lck3 trim_lck4 trim_lck5 trim_lck6 trim_lck7 trim_lck8 trim_lck9 trim_lck10 trim_lck11 trim_lck12 trim_lck13 trim_lck14 trim_lck15 trim_lck16 trim_lck17 trim_lck18 trim_lck19 trim_lck20 trim_lck21
+ trim_ucb0 trim_ucb1 trim_ucb2 trim_ucb3 trim_ucb4 trim_ucb5 trim_ucb6 trim_ucb7 trim_ucb8 trim_ucb9 trim_ucb10 trim_ucb11 trim_ucb12 trim_ucb13 trim_ucb14 trim_ucb15 trim_ucb16 trim_ucb17 trim_ucb18 trim_ucb19 trim_ucb20 trim_ucb21
+ trim_lcb0 trim_lcb1 trim_lcb2 trim_lcb3 trim_lcb4 trim_lcb5 trim_lcb6 trim_lcb7 trim_lcb8 trim_lcb9 trim_lcb10 trim_lcb11 trim_lcb12 trim_lcb13 trim_lcb14 trim_lcb15 trim_lcb16 trim_lcb17 trim_lcb18 trim_lcb19 trim_lcb20 trim_lcb21
+ cal reset q_uck0 q_uck1 q_lck0 q_lck1 q_ucb0 q_ucb1 q_lcb0 q_lcb1 ck2_i ck2_q vddq vss rx_slice

* WIRE LOAD
cw_wck_t wck_t vss {cwire*cspread}
cw_wck_c wck_c vss {cwire*cspread}
.ends slice
