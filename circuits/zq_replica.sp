.subckt zq_replica zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 step swap rzq cmp_out clk vdd vss

* CONTROL INVERTERS
Nmn_stepb stepb step vss vss nmos_rvt l=20n nfin=1
Nmp_stepb stepb step vdd vdd pmos_rvt l=20n nfin=2
Nmn_swapb swapb swap vss vss nmos_rvt l=20n nfin=1
Nmp_swapb swapb swap vdd vdd pmos_rvt l=20n nfin=2

* LEGS
* Step 0 drives the rzq pin from the first pull-up copy. Step 1 turns that copy off and sets the
* second copy against the pull-down leg on their own node, so rzq never loads the pull-down step.
xpu_rzq step vss zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ vss vss vss vss vss vss vss rzq vdd vss driver_slice slices=4
xpu_copy stepb vss zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ vss vss vss vss vss vss vss balance vdd vss driver_slice slices=4
xpd vdd step vdd vdd vdd vdd vdd vdd vdd
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 balance vdd vss driver_slice slices=4

* STEP SELECT
Nmn_sel0 sense stepb rzq vss nmos_rvt l=20n nfin=8
Nmp_sel0 sense step rzq vdd pmos_rvt l=20n nfin=8
Nmn_sel1 sense step balance vss nmos_rvt l=20n nfin=8
Nmp_sel1 sense stepb balance vdd pmos_rvt l=20n nfin=8

* REFERENCE AT VDD/2
* The reference path gets an always-on copy of the step switch, so both inputs see the same
* series resistance and kickback. The capacitor holds the divider through each decision.
rref_up vdd ref_tap {4k*rspread}
rref_down ref_tap vss {4k*rspread}
cref ref_tap vss {500f*cspread}
Nmn_refsw ref vdd ref_tap vss nmos_rvt l=20n nfin=8
Nmp_refsw ref vss ref_tap vdd pmos_rvt l=20n nfin=8

* INPUT SWAP
* The switches sit near mid-rail, where their resistance follows each device's threshold closely,
* and the straight and swapped paths are different devices. Kickback through unequal switches is an
* error that the swap does not cancel, so the switches are wide and the capacitors take the kick.
Nmn_sp inp swapb sense vss nmos_rvt l=20n nfin=8
Nmp_sp inp swap sense vdd pmos_rvt l=20n nfin=8
Nmn_rm inm swapb ref vss nmos_rvt l=20n nfin=8
Nmp_rm inm swap ref vdd pmos_rvt l=20n nfin=8
Nmn_rp inp swap ref vss nmos_rvt l=20n nfin=8
Nmp_rp inp swapb ref vdd pmos_rvt l=20n nfin=8
Nmn_sm inm swap sense vss nmos_rvt l=20n nfin=8
Nmp_sm inm swapb sense vdd pmos_rvt l=20n nfin=8

* COMPARATOR INPUT PAIR AND TAIL
Nmn_tail tail clk vss vss nmos_rvt l=20n nfin=10
Nmn_inp xp inp tail vss nmos_rvt l=20n nfin=8
Nmn_inm xn inm tail vss nmos_rvt l=20n nfin=8

* COMPARATOR LATCH
Nmn_lp ap an xp vss nmos_rvt l=20n nfin=3
Nmn_ln an ap xn vss nmos_rvt l=20n nfin=3
Nmp_lp ap an vdd vdd pmos_rvt l=20n nfin=2
Nmp_ln an ap vdd vdd pmos_rvt l=20n nfin=2

* PRECHARGE
Nmp_pap ap clk vdd vdd pmos_rvt l=20n nfin=1
Nmp_pan an clk vdd vdd pmos_rvt l=20n nfin=1
Nmp_pxp xp clk vdd vdd pmos_rvt l=20n nfin=1
Nmp_pxn xn clk vdd vdd pmos_rvt l=20n nfin=1

* OUTPUT INVERTERS
Nmn_op outp ap vss vss nmos_rvt l=20n nfin=1
Nmp_op outp ap vdd vdd pmos_rvt l=20n nfin=2
Nmn_on outn an vss vss nmos_rvt l=20n nfin=1
Nmp_on outn an vdd vdd pmos_rvt l=20n nfin=2

* HOLD LATCH, cmp_out = nor(outn, held_b)
Nmp_h1 h1 outp vdd vdd pmos_rvt l=20n nfin=2
Nmp_h2 held_b cmp_out h1 vdd pmos_rvt l=20n nfin=2
Nmn_h1 held_b outp vss vss nmos_rvt l=20n nfin=2
Nmn_h2 held_b cmp_out vss vss nmos_rvt l=20n nfin=1
Nmp_h3 h2 outn vdd vdd pmos_rvt l=20n nfin=2
Nmp_h4 cmp_out held_b h2 vdd pmos_rvt l=20n nfin=2
Nmn_h3 cmp_out outn vss vss nmos_rvt l=20n nfin=2
Nmn_h4 cmp_out held_b vss vss nmos_rvt l=20n nfin=1

* WIRE LOADS
cw_stepb stepb vss {cwire*cspread}
cw_swapb swapb vss {cwire*cspread}
cw_rzq rzq vss {4*cwire*cspread} $ four slices and the pin
cw_balance balance vss {8*cwire*cspread} $ eight slices
cw_sense sense vss {cwire*cspread}
cw_ref_tap ref_tap vss {cwire*cspread}
cw_ref ref vss {cwire*cspread}
cw_inp inp vss {cwire*cspread}
cw_inm inm vss {cwire*cspread}
cin_p inp vss {20f*cspread}
cin_m inm vss {20f*cspread}
cw_tail tail vss {cwire*cspread}
cw_xp xp vss {cwire*cspread}
cw_xn xn vss {cwire*cspread}
cw_ap ap vss {cwire*cspread}
cw_an an vss {cwire*cspread}
cw_outp outp vss {cwire*cspread}
cw_outn outn vss {cwire*cspread}
cw_h1 h1 vss {cwire*cspread}
cw_h2 h2 vss {cwire*cspread}
cw_held_b held_b vss {cwire*cspread}
cw_cmp_out cmp_out vss {cwire*cspread}
.ends zq_replica
