.subckt slicer_upper inp inm clk sign coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 coarse8 coarse9 coarse10 coarse11 coarse12
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 cal outp outn vdd vss

* CALIBRATION INPUT SELECT
Nmn_calb calb cal vss vss nmos_rvt l=20n nfin=1
Nmp_calb calb cal vdd vdd pmos_rvt l=20n nfin=1
Nmn_data gp calb inp vss nmos_rvt l=20n nfin=8
Nmp_data gp cal inp vdd pmos_rvt l=20n nfin=8
Nmn_short gp cal inm vss nmos_rvt l=20n nfin=8
Nmp_short gp calb inm vdd pmos_rvt l=20n nfin=8
* The reference gate goes through an always-on copy of the data switch. Without it the
* switch resistance alone gave about 36 mV of kickback offset at tt with 2 fins. At 8 fins
* the switches have a quarter of that resistance.
Nmn_ref gm vdd inm vss nmos_rvt l=20n nfin=8
Nmp_ref gm vss inm vdd pmos_rvt l=20n nfin=8
* An off copy of the short switch gives the reference gate the same switch load as the data gate.
Nmn_dum gm vss inp vss nmos_rvt l=20n nfin=8
Nmp_dum gm vdd inp vdd pmos_rvt l=20n nfin=8

* INPUT PAIR AND TAIL
Nmn_tail tail clk vss vss nmos_rvt l=20n nfin=40 ; pulls the shared source down fast, so the trim compresses less
Nmn_inp xp gp tail vss nmos_rvt l=20n nfin=14 ; a fine unit of at most 3.3 mV at ss
Nmn_inm xn gm tail vss nmos_rvt l=20n nfin=14

* LATCH
Nmn_lp ap an xp vss nmos_rvt l=20n nfin=3
Nmn_ln an ap xn vss nmos_rvt l=20n nfin=3
Nmp_lp ap an vdd vdd pmos_rvt l=20n nfin=2
Nmp_ln an ap vdd vdd pmos_rvt l=20n nfin=2

* PRECHARGE
Nmp_pap ap clk vdd vdd pmos_rvt l=20n nfin=1
Nmp_pan an clk vdd vdd pmos_rvt l=20n nfin=1
Nmp_pxp xp clk vdd vdd pmos_rvt l=20n nfin=2 ; sized with the pair drains
Nmp_pxn xn clk vdd vdd pmos_rvt l=20n nfin=2

* OUTPUT INVERTERS
Nmn_op outp ap vss vss nmos_rvt l=20n nfin=1
Nmp_op outp ap vdd vdd pmos_rvt l=20n nfin=2 ; rising edge into the latch input
Nmn_on outn an vss vss nmos_rvt l=20n nfin=1
Nmp_on outn an vdd vdd pmos_rvt l=20n nfin=2

* TRIM SIGN
* A positive code adds units beside the reference device and a negative code adds units beside
* the data device, each gated by that device's own input. The unit gates take the pad side of the
* switches through a copy of the calibration select, because units on the gate nodes themselves
* would load one side and leave an offset of about 37 mV. The negative sign compresses more,
* because its units' gates follow the data input down, and its range at ff sets the unit sizes.
* The transmission gates have 16 fins and the unit gates 16 fF, which hold the gates through the
* kick of each decision.
Nmp_sn sn sign vdd vdd pmos_rvt l=20n nfin=1
Nmn_sn sn sign vss vss nmos_rvt l=20n nfin=1
Nmn_pa ga sn inm vss nmos_rvt l=20n nfin=16
Nmp_pa ga sign inm vdd pmos_rvt l=20n nfin=16
Nmn_oa ga sign vss vss nmos_rvt l=20n nfin=1 ; holds the unused side off
Nmn_ds gs calb inp vss nmos_rvt l=20n nfin=16
Nmp_ds gs cal inp vdd pmos_rvt l=20n nfin=16
Nmn_cs gs cal inm vss nmos_rvt l=20n nfin=16
Nmp_cs gs calb inm vdd pmos_rvt l=20n nfin=16
Nmn_pb gb sign gs vss nmos_rvt l=20n nfin=16
Nmp_pb gb sn gs vdd pmos_rvt l=20n nfin=16
Nmn_ob gb sn vss vss nmos_rvt l=20n nfin=1

* COARSE UNITS
* Each line switches one unit on each side at its drain, so every unit has its own switch and
* drain node. Only the side whose gate follows its input draws current, and both sides carry
* the same switch parasitics at every code. The units share the pair's tail, because units
* on a tail of their own start each decision at full gate drive, and one 1-fin unit then
* moved the clocked threshold by 18 mV. A coarse switch has a fin more than its unit, which gives
* the negative sign its range with the fine bank still a third larger than a coarse step.
Nmn_ua_coarse0 da_coarse0 ga tail vss nmos_rvt l=20n nfin=3
Nmn_wa_coarse0 xn coarse0 da_coarse0 vss nmos_rvt l=20n nfin=4
Nmn_ub_coarse0 db_coarse0 gb tail vss nmos_rvt l=20n nfin=3
Nmn_wb_coarse0 xp coarse0 db_coarse0 vss nmos_rvt l=20n nfin=4
Nmn_ua_coarse1 da_coarse1 ga tail vss nmos_rvt l=20n nfin=3
Nmn_wa_coarse1 xn coarse1 da_coarse1 vss nmos_rvt l=20n nfin=4
Nmn_ub_coarse1 db_coarse1 gb tail vss nmos_rvt l=20n nfin=3
Nmn_wb_coarse1 xp coarse1 db_coarse1 vss nmos_rvt l=20n nfin=4
Nmn_ua_coarse2 da_coarse2 ga tail vss nmos_rvt l=20n nfin=3
Nmn_wa_coarse2 xn coarse2 da_coarse2 vss nmos_rvt l=20n nfin=4
Nmn_ub_coarse2 db_coarse2 gb tail vss nmos_rvt l=20n nfin=3
Nmn_wb_coarse2 xp coarse2 db_coarse2 vss nmos_rvt l=20n nfin=4
Nmn_ua_coarse3 da_coarse3 ga tail vss nmos_rvt l=20n nfin=3
Nmn_wa_coarse3 xn coarse3 da_coarse3 vss nmos_rvt l=20n nfin=4
Nmn_ub_coarse3 db_coarse3 gb tail vss nmos_rvt l=20n nfin=3
Nmn_wb_coarse3 xp coarse3 db_coarse3 vss nmos_rvt l=20n nfin=4
Nmn_ua_coarse4 da_coarse4 ga tail vss nmos_rvt l=20n nfin=3
Nmn_wa_coarse4 xn coarse4 da_coarse4 vss nmos_rvt l=20n nfin=4
Nmn_ub_coarse4 db_coarse4 gb tail vss nmos_rvt l=20n nfin=3
Nmn_wb_coarse4 xp coarse4 db_coarse4 vss nmos_rvt l=20n nfin=4
Nmn_ua_coarse5 da_coarse5 ga tail vss nmos_rvt l=20n nfin=3
Nmn_wa_coarse5 xn coarse5 da_coarse5 vss nmos_rvt l=20n nfin=4
Nmn_ub_coarse5 db_coarse5 gb tail vss nmos_rvt l=20n nfin=3
Nmn_wb_coarse5 xp coarse5 db_coarse5 vss nmos_rvt l=20n nfin=4
Nmn_ua_coarse6 da_coarse6 ga tail vss nmos_rvt l=20n nfin=3
Nmn_wa_coarse6 xn coarse6 da_coarse6 vss nmos_rvt l=20n nfin=4
Nmn_ub_coarse6 db_coarse6 gb tail vss nmos_rvt l=20n nfin=3
Nmn_wb_coarse6 xp coarse6 db_coarse6 vss nmos_rvt l=20n nfin=4
Nmn_ua_coarse7 da_coarse7 ga tail vss nmos_rvt l=20n nfin=3
Nmn_wa_coarse7 xn coarse7 da_coarse7 vss nmos_rvt l=20n nfin=4
Nmn_ub_coarse7 db_coarse7 gb tail vss nmos_rvt l=20n nfin=3
Nmn_wb_coarse7 xp coarse7 db_coarse7 vss nmos_rvt l=20n nfin=4
Nmn_ua_coarse8 da_coarse8 ga tail vss nmos_rvt l=20n nfin=3
Nmn_wa_coarse8 xn coarse8 da_coarse8 vss nmos_rvt l=20n nfin=4
Nmn_ub_coarse8 db_coarse8 gb tail vss nmos_rvt l=20n nfin=3
Nmn_wb_coarse8 xp coarse8 db_coarse8 vss nmos_rvt l=20n nfin=4
Nmn_ua_coarse9 da_coarse9 ga tail vss nmos_rvt l=20n nfin=3
Nmn_wa_coarse9 xn coarse9 da_coarse9 vss nmos_rvt l=20n nfin=4
Nmn_ub_coarse9 db_coarse9 gb tail vss nmos_rvt l=20n nfin=3
Nmn_wb_coarse9 xp coarse9 db_coarse9 vss nmos_rvt l=20n nfin=4
Nmn_ua_coarse10 da_coarse10 ga tail vss nmos_rvt l=20n nfin=3
Nmn_wa_coarse10 xn coarse10 da_coarse10 vss nmos_rvt l=20n nfin=4
Nmn_ub_coarse10 db_coarse10 gb tail vss nmos_rvt l=20n nfin=3
Nmn_wb_coarse10 xp coarse10 db_coarse10 vss nmos_rvt l=20n nfin=4
Nmn_ua_coarse11 da_coarse11 ga tail vss nmos_rvt l=20n nfin=3
Nmn_wa_coarse11 xn coarse11 da_coarse11 vss nmos_rvt l=20n nfin=4
Nmn_ub_coarse11 db_coarse11 gb tail vss nmos_rvt l=20n nfin=3
Nmn_wb_coarse11 xp coarse11 db_coarse11 vss nmos_rvt l=20n nfin=4
Nmn_ua_coarse12 da_coarse12 ga tail vss nmos_rvt l=20n nfin=3
Nmn_wa_coarse12 xn coarse12 da_coarse12 vss nmos_rvt l=20n nfin=4
Nmn_ub_coarse12 db_coarse12 gb tail vss nmos_rvt l=20n nfin=3
Nmn_wb_coarse12 xp coarse12 db_coarse12 vss nmos_rvt l=20n nfin=4

* FINE UNITS
* Eight fine units span more than a coarse step.
Nmn_ua_fine0 da_fine0 ga tail vss nmos_rvt l=20n nfin=1
Nmn_wa_fine0 xn fine0 da_fine0 vss nmos_rvt l=20n nfin=1
Nmn_ub_fine0 db_fine0 gb tail vss nmos_rvt l=20n nfin=1
Nmn_wb_fine0 xp fine0 db_fine0 vss nmos_rvt l=20n nfin=1
Nmn_ua_fine1 da_fine1 ga tail vss nmos_rvt l=20n nfin=1
Nmn_wa_fine1 xn fine1 da_fine1 vss nmos_rvt l=20n nfin=1
Nmn_ub_fine1 db_fine1 gb tail vss nmos_rvt l=20n nfin=1
Nmn_wb_fine1 xp fine1 db_fine1 vss nmos_rvt l=20n nfin=1
Nmn_ua_fine2 da_fine2 ga tail vss nmos_rvt l=20n nfin=1
Nmn_wa_fine2 xn fine2 da_fine2 vss nmos_rvt l=20n nfin=1
Nmn_ub_fine2 db_fine2 gb tail vss nmos_rvt l=20n nfin=1
Nmn_wb_fine2 xp fine2 db_fine2 vss nmos_rvt l=20n nfin=1
Nmn_ua_fine3 da_fine3 ga tail vss nmos_rvt l=20n nfin=1
Nmn_wa_fine3 xn fine3 da_fine3 vss nmos_rvt l=20n nfin=1
Nmn_ub_fine3 db_fine3 gb tail vss nmos_rvt l=20n nfin=1
Nmn_wb_fine3 xp fine3 db_fine3 vss nmos_rvt l=20n nfin=1
Nmn_ua_fine4 da_fine4 ga tail vss nmos_rvt l=20n nfin=1
Nmn_wa_fine4 xn fine4 da_fine4 vss nmos_rvt l=20n nfin=1
Nmn_ub_fine4 db_fine4 gb tail vss nmos_rvt l=20n nfin=1
Nmn_wb_fine4 xp fine4 db_fine4 vss nmos_rvt l=20n nfin=1
Nmn_ua_fine5 da_fine5 ga tail vss nmos_rvt l=20n nfin=1
Nmn_wa_fine5 xn fine5 da_fine5 vss nmos_rvt l=20n nfin=1
Nmn_ub_fine5 db_fine5 gb tail vss nmos_rvt l=20n nfin=1
Nmn_wb_fine5 xp fine5 db_fine5 vss nmos_rvt l=20n nfin=1
Nmn_ua_fine6 da_fine6 ga tail vss nmos_rvt l=20n nfin=1
Nmn_wa_fine6 xn fine6 da_fine6 vss nmos_rvt l=20n nfin=1
Nmn_ub_fine6 db_fine6 gb tail vss nmos_rvt l=20n nfin=1
Nmn_wb_fine6 xp fine6 db_fine6 vss nmos_rvt l=20n nfin=1
Nmn_ua_fine7 da_fine7 ga tail vss nmos_rvt l=20n nfin=1
Nmn_wa_fine7 xn fine7 da_fine7 vss nmos_rvt l=20n nfin=1
Nmn_ub_fine7 db_fine7 gb tail vss nmos_rvt l=20n nfin=1
Nmn_wb_fine7 xp fine7 db_fine7 vss nmos_rvt l=20n nfin=1

* WIRE LOAD
cw_calb calb vss {cwire*cspread}
cw_gp gp vss {cwire*cspread}
cw_gm gm vss {cwire*cspread}
cw_tail tail vss {cwire*cspread}
cw_xp xp vss {cwire*cspread}
cw_xn xn vss {cwire*cspread}
cw_ap ap vss {cwire*cspread}
cw_an an vss {cwire*cspread}
cw_ga ga vss {cwire*cspread}
cw_gb gb vss {cwire*cspread}
cd_ga ga vss {16f*cspread} ; holds the unit gates while the tail falls under them
cd_gb gb vss {16f*cspread}
cw_sn sn vss {cwire*cspread}
cw_gs gs vss {cwire*cspread}

cw_da_coarse0 da_coarse0 vss {cwire*cspread}
cw_db_coarse0 db_coarse0 vss {cwire*cspread}
cw_da_coarse1 da_coarse1 vss {cwire*cspread}
cw_db_coarse1 db_coarse1 vss {cwire*cspread}
cw_da_coarse2 da_coarse2 vss {cwire*cspread}
cw_db_coarse2 db_coarse2 vss {cwire*cspread}
cw_da_coarse3 da_coarse3 vss {cwire*cspread}
cw_db_coarse3 db_coarse3 vss {cwire*cspread}
cw_da_coarse4 da_coarse4 vss {cwire*cspread}
cw_db_coarse4 db_coarse4 vss {cwire*cspread}
cw_da_coarse5 da_coarse5 vss {cwire*cspread}
cw_db_coarse5 db_coarse5 vss {cwire*cspread}
cw_da_coarse6 da_coarse6 vss {cwire*cspread}
cw_db_coarse6 db_coarse6 vss {cwire*cspread}
cw_da_coarse7 da_coarse7 vss {cwire*cspread}
cw_db_coarse7 db_coarse7 vss {cwire*cspread}
cw_da_coarse8 da_coarse8 vss {cwire*cspread}
cw_db_coarse8 db_coarse8 vss {cwire*cspread}
cw_da_coarse9 da_coarse9 vss {cwire*cspread}
cw_db_coarse9 db_coarse9 vss {cwire*cspread}
cw_da_coarse10 da_coarse10 vss {cwire*cspread}
cw_db_coarse10 db_coarse10 vss {cwire*cspread}
cw_da_coarse11 da_coarse11 vss {cwire*cspread}
cw_db_coarse11 db_coarse11 vss {cwire*cspread}
cw_da_coarse12 da_coarse12 vss {cwire*cspread}
cw_db_coarse12 db_coarse12 vss {cwire*cspread}
cw_da_fine0 da_fine0 vss {cwire*cspread}
cw_db_fine0 db_fine0 vss {cwire*cspread}
cw_da_fine1 da_fine1 vss {cwire*cspread}
cw_db_fine1 db_fine1 vss {cwire*cspread}
cw_da_fine2 da_fine2 vss {cwire*cspread}
cw_db_fine2 db_fine2 vss {cwire*cspread}
cw_da_fine3 da_fine3 vss {cwire*cspread}
cw_db_fine3 db_fine3 vss {cwire*cspread}
cw_da_fine4 da_fine4 vss {cwire*cspread}
cw_db_fine4 db_fine4 vss {cwire*cspread}
cw_da_fine5 da_fine5 vss {cwire*cspread}
cw_db_fine5 db_fine5 vss {cwire*cspread}
cw_da_fine6 da_fine6 vss {cwire*cspread}
cw_db_fine6 db_fine6 vss {cwire*cspread}
cw_da_fine7 da_fine7 vss {cwire*cspread}
cw_db_fine7 db_fine7 vss {cwire*cspread}

.ends slicer_upper