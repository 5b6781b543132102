.subckt slicer_lower inp inm clk trim0 trim1 trim2 trim3 trim4 trim5 cal outp outn vdd vss

* TAIL CLOCK
* Sized for the resolve time at ss. An 8-fin NMOS resolved faster still but made the first trim
* step larger than 4 mV at ss.
Nmn_ck clkb clk vss vss nmos_rvt l=20n nfin=6
Nmp_ck clkb clk vdd vdd pmos_rvt l=20n nfin=6 ; falls with clk rising into the tail and discharge gates

* CALIBRATION INPUT SELECT
Nmn_calb calb cal vss vss nmos_rvt l=20n nfin=1
Nmp_calb calb cal vdd vdd pmos_rvt l=20n nfin=1
Nmn_data gp calb inp vss nmos_rvt l=20n nfin=8
Nmp_data gp cal inp vdd pmos_rvt l=20n nfin=8
Nmn_short gp cal inm vss nmos_rvt l=20n nfin=8
Nmp_short gp calb inm vdd pmos_rvt l=20n nfin=8
* The reference gate goes through an always-on copy of the data switch to match kickback,
* with 8 fins like the data switch to keep the kick small.
Nmn_ref gm vdd inm vss nmos_rvt l=20n nfin=8
Nmp_ref gm vss inm vdd pmos_rvt l=20n nfin=8
* An off copy of the short switch gives the reference gate the same switch load as the data gate.
Nmn_dum gm vss inp vss nmos_rvt l=20n nfin=8
Nmp_dum gm vdd inp vdd pmos_rvt l=20n nfin=8

* INPUT PAIR AND TAIL
Nmp_tail tail clkb vdd vdd pmos_rvt l=20n nfin=16 ; PMOS pair needs the larger tail to resolve in time
Nmp_inp xp gp tail vdd pmos_rvt l=20n nfin=16 ; one unit fin moves the threshold less than 4 mV
Nmp_inm xn gm tail vdd pmos_rvt l=20n nfin=16

* LATCH
Nmp_lp ap an xp vdd pmos_rvt l=20n nfin=3
Nmp_ln an ap xn vdd pmos_rvt l=20n nfin=3
Nmn_lp ap an vss vss nmos_rvt l=20n nfin=2
Nmn_ln an ap vss vss nmos_rvt l=20n nfin=2

* DISCHARGE
Nmn_dap ap clkb vss vss nmos_rvt l=20n nfin=1
Nmn_dan an clkb vss vss nmos_rvt l=20n nfin=1
Nmn_dxp xp clkb vss vss nmos_rvt l=20n nfin=2 ; sized with the pair drains
Nmn_dxn xn clkb vss vss nmos_rvt l=20n nfin=2

* OUTPUT BUFFERS
* The latch nodes rest low, so each output takes two inverters to rest low as well.
Nmn_bn anb an vss vss nmos_rvt l=20n nfin=3
Nmp_bn anb an vdd vdd pmos_rvt l=20n nfin=3
Nmn_op outp anb vss vss nmos_rvt l=20n nfin=2
Nmp_op outp anb vdd vdd pmos_rvt l=20n nfin=4 ; rising edge into the latch input
Nmn_bp apb ap vss vss nmos_rvt l=20n nfin=3
Nmp_bp apb ap vdd vdd pmos_rvt l=20n nfin=3
Nmn_on outn apb vss vss nmos_rvt l=20n nfin=2
Nmp_on outn apb vdd vdd pmos_rvt l=20n nfin=4

* TRIM SIGN
* A positive code adds units beside the data device and a negative code adds units beside the
* reference device, each gated by that device's own input, so both signs compress alike. The unit
* gates take the pad side of the switches through a copy of the calibration select, because units
* on the gate nodes themselves would load one side and leave an offset. The transmission
* gates have 8 fins, where the 1-fin switch of the first cut left the unit gates settling for many
* periods after each decision's kick.
Nmp_sn sn trim5 vdd vdd pmos_rvt l=20n nfin=1
Nmn_sn sn trim5 vss vss nmos_rvt l=20n nfin=1
Nmn_ds gs calb inp vss nmos_rvt l=20n nfin=8
Nmp_ds gs cal inp vdd pmos_rvt l=20n nfin=8
Nmn_cs gs cal inm vss nmos_rvt l=20n nfin=8
Nmp_cs gs calb inm vdd pmos_rvt l=20n nfin=8
Nmn_pa ga sn gs vss nmos_rvt l=20n nfin=8
Nmp_pa ga trim5 gs vdd pmos_rvt l=20n nfin=8
Nmp_oa ga sn vdd vdd pmos_rvt l=20n nfin=1 ; holds the unused side off
Nmn_pb gb trim5 inm vss nmos_rvt l=20n nfin=8
Nmp_pb gb sn inm vdd pmos_rvt l=20n nfin=8
Nmp_ob gb trim5 vdd vdd pmos_rvt l=20n nfin=1

* TRIM UNITS
* Each bit holds a unit on each side, switched at the drain by the bit. Only the side whose
* gate follows its input draws current, and both sides carry the same switch parasitics at every code.
Nmp_ua0 da0 ga tail vdd pmos_rvt l=20n nfin=1
Nmn_wa0 xp trim0 da0 vss nmos_rvt l=20n nfin=1
Nmp_ub0 db0 gb tail vdd pmos_rvt l=20n nfin=1
Nmn_wb0 xn trim0 db0 vss nmos_rvt l=20n nfin=1
Nmp_ua1 da1 ga tail vdd pmos_rvt l=20n nfin=1 m=2
Nmn_wa1 xp trim1 da1 vss nmos_rvt l=20n nfin=1 m=2
Nmp_ub1 db1 gb tail vdd pmos_rvt l=20n nfin=1 m=2
Nmn_wb1 xn trim1 db1 vss nmos_rvt l=20n nfin=1 m=2
Nmp_ua2 da2 ga tail vdd pmos_rvt l=20n nfin=1 m=4
Nmn_wa2 xp trim2 da2 vss nmos_rvt l=20n nfin=1 m=4
Nmp_ub2 db2 gb tail vdd pmos_rvt l=20n nfin=1 m=4
Nmn_wb2 xn trim2 db2 vss nmos_rvt l=20n nfin=1 m=4
Nmp_ua3 da3 ga tail vdd pmos_rvt l=20n nfin=1 m=8
Nmn_wa3 xp trim3 da3 vss nmos_rvt l=20n nfin=1 m=8
Nmp_ub3 db3 gb tail vdd pmos_rvt l=20n nfin=1 m=8
Nmn_wb3 xn trim3 db3 vss nmos_rvt l=20n nfin=1 m=8
Nmp_ua4 da4 ga tail vdd pmos_rvt l=20n nfin=1 m=16
Nmn_wa4 xp trim4 da4 vss nmos_rvt l=20n nfin=1 m=16
Nmp_ub4 db4 gb tail vdd pmos_rvt l=20n nfin=1 m=16
Nmn_wb4 xn trim4 db4 vss nmos_rvt l=20n nfin=1 m=16

* WIRE LOAD
cw_clkb clkb vss {cwire*cspread}
cw_calb calb vss {cwire*cspread}
cw_gp gp vss {cwire*cspread}
cw_gm gm vss {cwire*cspread}
cw_tail tail vss {cwire*cspread}
cw_xp xp vss {cwire*cspread}
cw_xn xn vss {cwire*cspread}
cw_ap ap vss {cwire*cspread}
cw_an an vss {cwire*cspread}
cw_anb anb vss {cwire*cspread}
cw_apb apb vss {cwire*cspread}
cw_ga ga vss {cwire*cspread}
cw_gb gb vss {cwire*cspread}
cd_ga ga vss {10f*cspread} ; holds the unit gates while the tail falls under them
cd_gb gb vss {10f*cspread}
cw_sn sn vss {cwire*cspread}
cw_gs gs vss {cwire*cspread}
cw_da0 da0 vss {cwire*cspread}
cw_db0 db0 vss {cwire*cspread}
cw_da1 da1 vss {cwire*cspread}
cw_db1 db1 vss {cwire*cspread}
cw_da2 da2 vss {cwire*cspread}
cw_db2 db2 vss {cwire*cspread}
cw_da3 da3 vss {cwire*cspread}
cw_db3 db3 vss {cwire*cspread}
cw_da4 da4 vss {cwire*cspread}
cw_db4 db4 vss {cwire*cspread}

.ends slicer_lower
