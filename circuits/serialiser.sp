* STATIC LATCH
* Transparent while ck is high. A clocked feedback inverter holds xb while ck is low, so no
* node of the latch floats and its output timing does not depend on earlier bits.
.subckt serialiser_latch in out ck ck_b vdd vss
Nmp1 pd in vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: retiming margins stay above 140 ps
Nmp2 xb ck_b pd vdd pmos_rvt l=20n nfin=1
Nmn2 xb ck nd vss nmos_rvt l=20n nfin=1
Nmn1 nd in vss vss nmos_rvt l=20n nfin=1
Nmp3 out xb vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: drives one slot gate or latch
Nmn3 out xb vss vss nmos_rvt l=20n nfin=2
Nmp4 pf out vdd vdd pmos_rvt l=20n nfin=1 $ feedback, off while the input stage drives
Nmp5 xb ck pf vdd pmos_rvt l=20n nfin=1
Nmn5 xb ck_b nf vss nmos_rvt l=20n nfin=1
Nmn4 nf out vss vss nmos_rvt l=20n nfin=1
cw_pd pd vss {cwire*cspread}
cw_nd nd vss {cwire*cspread}
cw_xb xb vss {cwire*cspread}
cw_pf pf vss {cwire*cspread}
cw_nf nf vss {cwire*cspread}
.ends

* WINDOW LATCH
* Transparent only while cka and ckb are both high. The feedback holds xb while either is low.
.subckt serialiser_window in out cka ckb cka_b ckb_b vdd vss
Nmp1 pd1 in vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: a 125 ps window charges xb
Nmp2 pd2 cka_b pd1 vdd pmos_rvt l=20n nfin=1
Nmp3 xb ckb_b pd2 vdd pmos_rvt l=20n nfin=1
Nmn3 xb ckb nd2 vss nmos_rvt l=20n nfin=1
Nmn2 nd2 cka nd1 vss nmos_rvt l=20n nfin=1
Nmn1 nd1 in vss vss nmos_rvt l=20n nfin=1
Nmp6 out xb vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: drives one slot gate or latch
Nmn6 out xb vss vss nmos_rvt l=20n nfin=2
Nmp4 pf out vdd vdd pmos_rvt l=20n nfin=1 $ feedback, on while either clock is low
Nmp5a xb cka pf vdd pmos_rvt l=20n nfin=1
Nmp5b xb ckb pf vdd pmos_rvt l=20n nfin=1
Nmn5a xb cka_b nf vss nmos_rvt l=20n nfin=1
Nmn5b xb ckb_b nf vss nmos_rvt l=20n nfin=1
Nmn4 nf out vss vss nmos_rvt l=20n nfin=1
cw_pd1 pd1 vss {cwire*cspread}
cw_pd2 pd2 vss {cwire*cspread}
cw_nd1 nd1 vss {cwire*cspread}
cw_nd2 nd2 vss {cwire*cspread}
cw_xb xb vss {cwire*cspread}
cw_pf pf vss {cwire*cspread}
cw_nf nf vss {cwire*cspread}
.ends

* SLOT GATE
* NAND of the bit and the two clocks whose overlap is its slot. The bit sits next to the output,
* so a low bit cuts the stack off and the charge left below it never reaches the output. The clock
* that opens the slot (start) is in the middle and the clock that closes it (stop) at the rail,
* which has been on for a quarter period when the slot opens.
.subckt serialiser_slot in out start stop vdd vss
Nmpd out in vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: fanout 2 into the OR
Nmps out start vdd vdd pmos_rvt l=20n nfin=2
Nmpe out stop vdd vdd pmos_rvt l=20n nfin=2
Nmnd out in n1 vss nmos_rvt l=20n nfin=4 $ 4 fins: opens a slot as the last one closes, a run of high bits moves the NOR output by 31 mV at ss
Nmns n1 start n2 vss nmos_rvt l=20n nfin=4
Nmne n2 stop vss vss nmos_rvt l=20n nfin=4
cw_n1 n1 vss {cwire*cspread}
cw_n2 n2 vss {cwire*cspread}
.ends

.subckt serialiser d0 d1 d2 d3 ck0 ck90 ck180 ck270 out vdd vss

* RETIMING
* d0 closes on ck0 falling, d1 at the end of the overlap of ck0 and ck90, d2 and d3 at the end of
* the overlap of ck90 and ck180. d3 then closes again on ck270 falling, so it holds through its slot
* while the next word arrives. Every clock phase carries the same latch load.
xl0 d0 q0 ck0 ck180 vdd vss serialiser_latch
xl1 d1 q1 ck0 ck90 ck180 ck270 vdd vss serialiser_window
xl2 d2 q2 ck90 ck180 ck270 ck0 vdd vss serialiser_window
xl3a d3 q3a ck90 ck180 ck270 ck0 vdd vss serialiser_window
xl3 q3a q3 ck270 ck90 vdd vss serialiser_latch

* SLOTS
* Slot k is low while its bit is high and both of its clocks are high.
xs0 q0 s0 ck180 ck90 vdd vss serialiser_slot
xs1 q1 s1 ck270 ck180 vdd vss serialiser_slot
xs2 q2 s2 ck0 ck270 vdd vss serialiser_slot
xs3 q3 s3 ck90 ck0 vdd vss serialiser_slot

* 4:1 OR
* Every stack is split into two halves in opposite order, so each slot sees the same path.
Nmp01a x01 s0 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: fanout 2 into the NOR
Nmp01b x01 s1 vdd vdd pmos_rvt l=20n nfin=2
Nmn01a x01 s0 n01a vss nmos_rvt l=20n nfin=2 $ 2 fins a half: 4 fins of stack
Nmn01b n01a s1 vss vss nmos_rvt l=20n nfin=2
Nmn01c x01 s1 n01b vss nmos_rvt l=20n nfin=2
Nmn01d n01b s0 vss vss nmos_rvt l=20n nfin=2
Nmp23a x23 s2 vdd vdd pmos_rvt l=20n nfin=2
Nmp23b x23 s3 vdd vdd pmos_rvt l=20n nfin=2
Nmn23a x23 s2 n23a vss nmos_rvt l=20n nfin=2
Nmn23b n23a s3 vss vss nmos_rvt l=20n nfin=2
Nmn23c x23 s3 n23b vss nmos_rvt l=20n nfin=2
Nmn23d n23b s2 vss vss nmos_rvt l=20n nfin=2
Nmpo1 p_ora x01 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins a half: 4 fins of stack into the output stage
Nmpo2 mux_b x23 p_ora vdd pmos_rvt l=20n nfin=2
Nmpo3 p_orb x23 vdd vdd pmos_rvt l=20n nfin=2
Nmpo4 mux_b x01 p_orb vdd pmos_rvt l=20n nfin=2
Nmno1 mux_b x01 vss vss nmos_rvt l=20n nfin=3 $ 3 fins: rising and falling outputs within 1.5 ps of each other, 2 fins gave 3.1 ps at ss
Nmno2 mux_b x23 vss vss nmos_rvt l=20n nfin=3

* OUTPUT
Nmp_o out mux_b vdd vdd pmos_rvt l=20n nfin=6 $ 6 fins: 20 ps edge into 3 fF at ss
Nmn_o out mux_b vss vss nmos_rvt l=20n nfin=6 $ 6 fins: as the pull-up

cw_q0 q0 vss {cwire*cspread}
cw_q1 q1 vss {cwire*cspread}
cw_q2 q2 vss {cwire*cspread}
cw_q3a q3a vss {cwire*cspread}
cw_q3 q3 vss {cwire*cspread}
cw_s0 s0 vss {cwire*cspread}
cw_s1 s1 vss {cwire*cspread}
cw_s2 s2 vss {cwire*cspread}
cw_s3 s3 vss {cwire*cspread}
cw_x01 x01 vss {cwire*cspread}
cw_x23 x23 vss {cwire*cspread}
cw_n01a n01a vss {cwire*cspread}
cw_n01b n01b vss {cwire*cspread}
cw_n23a n23a vss {cwire*cspread}
cw_n23b n23b vss {cwire*cspread}
cw_p_ora p_ora vss {cwire*cspread}
cw_p_orb p_orb vss {cwire*cspread}
cw_mux_b mux_b vss {cwire*cspread}
.ends
