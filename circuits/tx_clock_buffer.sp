.subckt tx_clock_buffer ck0_in ck90_in ck180_in ck270_in ck0 ck90 ck180 ck270 vdd vss
xb0 ck0_in ck0 vdd vss tx_clock_buffer_stage
xb90 ck90_in ck90 vdd vss tx_clock_buffer_stage
xb180 ck180_in ck180 vdd vss tx_clock_buffer_stage
xb270 ck270_in ck270 vdd vss tx_clock_buffer_stage
.ends

* ONE PHASE
.subckt tx_clock_buffer_stage in out vdd vss
Nmp1 mid in vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: fanout 2 into the driver
Nmn1 mid in vss vss nmos_rvt l=20n nfin=3 $ 3 fins: as the pull-up
Nmp2 out mid vdd vdd pmos_rvt l=20n nfin=6 $ 6 fins: 15 ps edge into four serialisers at ss
Nmn2 out mid vss vss nmos_rvt l=20n nfin=6 $ 6 fins: as the pull-up
cw_mid mid vss {cwire*cspread}
.ends
