.subckt rx_slice rx_pad wck_t wck_c dly0 dly1 dly2 dly3 dly4 dly5 dly6
+ code_h0 code_h1 code_h2 code_h3 code_h4 code_h5 code_h6 code_l0 code_l1 code_l2 code_l3 code_l4 code_l5 code_l6
+ trim_uck0 trim_uck1 trim_uck2 trim_uck3 trim_uck4 trim_uck5 trim_uck6 trim_uck7 trim_uck8 trim_uck9 trim_uck10 trim_uck11 trim_uck12 trim_uck13 trim_uck14 trim_uck15 trim_uck16 trim_uck17 trim_uck18 trim_uck19 trim_uck20 trim_uck21
+ trim_lck0 trim_lck1 trim_lck2 trim_lck3 trim_lck4 trim_lck5 trim_lck6 trim_lck7 trim_lck8 trim_lck9 trim_lck10 trim_lck11 trim_lck12 trim_lck13 trim_lck14 trim_lck15 trim_lck16 trim_lck17 trim_lck18 trim_lck19 trim_lck20 trim_lck21
+ trim_ucb0 trim_ucb1 trim_ucb2 trim_ucb3 trim_ucb4 trim_ucb5 trim_ucb6 trim_ucb7 trim_ucb8 trim_ucb9 trim_ucb10 trim_ucb11 trim_ucb12 trim_ucb13 trim_ucb14 trim_ucb15 trim_ucb16 trim_ucb17 trim_ucb18 trim_ucb19 trim_ucb20 trim_ucb21
+ trim_lcb0 trim_lcb1 trim_lcb2 trim_lcb3 trim_lcb4 trim_lcb5 trim_lcb6 trim_lcb7 trim_lcb8 trim_lcb9 trim_lcb10 trim_lcb11 trim_lcb12 trim_lcb13 trim_lcb14 trim_lcb15 trim_lcb16 trim_lcb17 trim_lcb18 trim_lcb19 trim_lcb20 trim_lcb21
+ cal reset q_uck0 q_uck1 q_lck0 q_lck1 q_ucb0 q_ucb1 q_lcb0 q_lcb1 ck2_i ck2_q vdd vss

* PADS
xpad_dq rx_pad vdd vss pad
xpad_wt wck_t vdd vss pad
xpad_wc wck_c vdd vss pad
* CDM resistor between the pad and the slicer gates
rcdm rx_pad rx_in {50*rspread}

* STROBE PATH
xrcv wck_t wck_c ck_rcv vdd vss strobe_receiver
xdly ck_rcv dly0 dly1 dly2 dly3 dly4 dly5 dly6 reset ck ckb vdd vss strobe_delay_line
xdiv ck ckb reset ck2_i ck2_ib ck2_q ck2_qb vdd vss clock_divider

* THRESHOLDS
xlad code_h0 code_h1 code_h2 code_h3 code_h4 code_h5 code_h6 code_l0 code_l1 code_l2 code_l3 code_l4 code_l5 code_l6
+ vrefh vrefl vmid vdd vss reference_ladder

* SLICERS
* ck slicers take the even symbols, ckb slicers the odd ones.
xs_uck rx_in vrefh ck trim_uck0 trim_uck1 trim_uck2 trim_uck3 trim_uck4 trim_uck5 trim_uck6 trim_uck7 trim_uck8 trim_uck9 trim_uck10 trim_uck11 trim_uck12 trim_uck13 trim_uck14 trim_uck15 trim_uck16 trim_uck17 trim_uck18 trim_uck19 trim_uck20 trim_uck21
+ cal s_uck r_uck vdd vss slicer_upper
xs_lck rx_in vrefl ck trim_lck0 trim_lck1 trim_lck2 trim_lck3 trim_lck4 trim_lck5 trim_lck6 trim_lck7 trim_lck8 trim_lck9 trim_lck10 trim_lck11 trim_lck12 trim_lck13 trim_lck14 trim_lck15 trim_lck16 trim_lck17 trim_lck18 trim_lck19 trim_lck20 trim_lck21
+ cal s_lck r_lck vdd vss slicer_lower
xs_ucb rx_in vrefh ckb trim_ucb0 trim_ucb1 trim_ucb2 trim_ucb3 trim_ucb4 trim_ucb5 trim_ucb6 trim_ucb7 trim_ucb8 trim_ucb9 trim_ucb10 trim_ucb11 trim_ucb12 trim_ucb13 trim_ucb14 trim_ucb15 trim_ucb16 trim_ucb17 trim_ucb18 trim_ucb19 trim_ucb20 trim_ucb21
+ cal s_ucb r_ucb vdd vss slicer_upper
xs_lcb rx_in vrefl ckb trim_lcb0 trim_lcb1 trim_lcb2 trim_lcb3 trim_lcb4 trim_lcb5 trim_lcb6 trim_lcb7 trim_lcb8 trim_lcb9 trim_lcb10 trim_lcb11 trim_lcb12 trim_lcb13 trim_lcb14 trim_lcb15 trim_lcb16 trim_lcb17 trim_lcb18 trim_lcb19 trim_lcb20 trim_lcb21
+ cal s_lcb r_lcb vdd vss slicer_lower

* LATCHES
xl_uck s_uck r_uck l_uck vdd vss sr_latch
xl_lck s_lck r_lck l_lck vdd vss sr_latch
xl_ucb s_ucb r_ucb l_ucb vdd vss sr_latch
xl_lcb s_lcb r_lcb l_lcb vdd vss sr_latch

* DEMUX
* A ck latch moves just after ck rising, so its demux samples on ck2_q, which moves on ck falling.
xd_uck l_uck ck2_q ck2_qb q_uck0 q_uck1 vdd vss demux
xd_lck l_lck ck2_q ck2_qb q_lck0 q_lck1 vdd vss demux
xd_ucb l_ucb ck2_i ck2_ib q_ucb0 q_ucb1 vdd vss demux
xd_lcb l_lcb ck2_i ck2_ib q_lcb0 q_lcb1 vdd vss demux

* WIRE LOAD
cw_rx_in rx_in vss {cwire*cspread}
cw_ck_rcv ck_rcv vss {cwire*cspread}
cw_ck ck vss {cwire*cspread}
cw_ckb ckb vss {cwire*cspread}
cw_ck2_ib ck2_ib vss {cwire*cspread}
cw_ck2_qb ck2_qb vss {cwire*cspread}
cw_vrefh vrefh vss {cwire*cspread}
cw_vrefl vrefl vss {cwire*cspread}
cw_vmid vmid vss {cwire*cspread}
cw_s_uck s_uck vss {cwire*cspread}
cw_r_uck r_uck vss {cwire*cspread}
cw_s_lck s_lck vss {cwire*cspread}
cw_r_lck r_lck vss {cwire*cspread}
cw_s_ucb s_ucb vss {cwire*cspread}
cw_r_ucb r_ucb vss {cwire*cspread}
cw_s_lcb s_lcb vss {cwire*cspread}
cw_r_lcb r_lcb vss {cwire*cspread}
cw_l_uck l_uck vss {cwire*cspread}
cw_l_lck l_lck vss {cwire*cspread}
cw_l_ucb l_ucb vss {cwire*cspread}
cw_l_lcb l_lcb vss {cwire*cspread}
.ends rx_slice
