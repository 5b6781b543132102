.subckt slicer_upper inp inm clk trim0 trim1 trim2 trim3 trim4 trim5 cal outp outn vdd vss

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
Nmn_tail tail clk vss vss nmos_rvt l=20n nfin=10 ; keeps the pair source near vss
Nmn_inp xp gp tail vss nmos_rvt l=20n nfin=12 ; one unit fin moves the threshold less than 2 mV
Nmn_inm xn gm tail vss nmos_rvt l=20n nfin=12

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
* the data device, each gated by that device's own input, so both signs compress alike. The unit
* gates take the pad side of the switches through a copy of the calibration select, because units
* on the gate nodes themselves would load one side and leave an offset of about 37 mV. The
* transmission gates have 8 fins, where the 1-fin switch of the first cut left the unit gates
* settling for many periods after each decision's kick.
Nmp_sn sn trim5 vdd vdd pmos_rvt l=20n nfin=1
Nmn_sn sn trim5 vss vss nmos_rvt l=20n nfin=1
Nmn_pa ga sn inm vss nmos_rvt l=20n nfin=8
Nmp_pa ga trim5 inm vdd pmos_rvt l=20n nfin=8
Nmn_oa ga trim5 vss vss nmos_rvt l=20n nfin=1 ; holds the unused side off
Nmn_ds gs calb inp vss nmos_rvt l=20n nfin=8
Nmp_ds gs cal inp vdd pmos_rvt l=20n nfin=8
Nmn_cs gs cal inm vss nmos_rvt l=20n nfin=8
Nmp_cs gs calb inm vdd pmos_rvt l=20n nfin=8
Nmn_pb gb trim5 gs vss nmos_rvt l=20n nfin=8
Nmp_pb gb sn gs vdd pmos_rvt l=20n nfin=8
Nmn_ob gb sn vss vss nmos_rvt l=20n nfin=1

* TRIM UNITS
* Each bit holds a unit on each side, switched at the drain by the bit. Only the side whose
* gate follows its input draws current, and both sides carry the same switch parasitics at every code.
Nmn_ua0 da0 ga tail vss nmos_rvt l=20n nfin=1
Nmn_wa0 xn trim0 da0 vss nmos_rvt l=20n nfin=1
Nmn_ub0 db0 gb tail vss nmos_rvt l=20n nfin=1
Nmn_wb0 xp trim0 db0 vss nmos_rvt l=20n nfin=1
Nmn_ua1 da1 ga tail vss nmos_rvt l=20n nfin=1 m=2
Nmn_wa1 xn trim1 da1 vss nmos_rvt l=20n nfin=1 m=2
Nmn_ub1 db1 gb tail vss nmos_rvt l=20n nfin=1 m=2
Nmn_wb1 xp trim1 db1 vss nmos_rvt l=20n nfin=1 m=2
Nmn_ua2 da2 ga tail vss nmos_rvt l=20n nfin=1 m=4
Nmn_wa2 xn trim2 da2 vss nmos_rvt l=20n nfin=1 m=4
Nmn_ub2 db2 gb tail vss nmos_rvt l=20n nfin=1 m=4
Nmn_wb2 xp trim2 db2 vss nmos_rvt l=20n nfin=1 m=4
Nmn_ua3 da3 ga tail vss nmos_rvt l=20n nfin=1 m=8
Nmn_wa3 xn trim3 da3 vss nmos_rvt l=20n nfin=1 m=8
Nmn_ub3 db3 gb tail vss nmos_rvt l=20n nfin=1 m=8
Nmn_wb3 xp trim3 db3 vss nmos_rvt l=20n nfin=1 m=8
Nmn_ua4 da4 ga tail vss nmos_rvt l=20n nfin=1 m=16
Nmn_wa4 xn trim4 da4 vss nmos_rvt l=20n nfin=1 m=16
Nmn_ub4 db4 gb tail vss nmos_rvt l=20n nfin=1 m=16
Nmn_wb4 xp trim4 db4 vss nmos_rvt l=20n nfin=1 m=16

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

.ends slicer_upper
