julswingslice reference ladder bench

* SUPPLIES
vsupstep vdds 0 {vdd}
vsup vdd 0 {vdd}
vss vss 0 0

* FULL-SCALE CODE STEP
* Flop outputs behind 2k, code_h going 0 to 127 and code_l 127 to 0 at 1 ns. Both
* references start next to 0.5 vdd, where the current is largest.
vcodeh ch 0 pulse(0 {vdd} 1n 20p 20p 100n 200n)
vcodel cl 0 pulse({vdd} 0 1n 20p 20p 100n 200n)
rh0 ch h0 2k
rh1 ch h1 2k
rh2 ch h2 2k
rh3 ch h3 2k
rh4 ch h4 2k
rh5 ch h5 2k
rh6 ch h6 2k
rl0 cl l0 2k
rl1 cl l1 2k
rl2 cl l2 2k
rl3 cl l3 2k
rl4 cl l4 2k
rl5 cl l5 2k
rl6 cl l6 2k
xstep h0 h1 h2 h3 h4 h5 h6 l0 l1 l2 l3 l4 l5 l6 steph stepl stepm vdds vss reference_ladder

* WIRE LOADS
cw_h0 h0 0 {cwire*cspread}
cw_h1 h1 0 {cwire*cspread}
cw_h2 h2 0 {cwire*cspread}
cw_h3 h3 0 {cwire*cspread}
cw_h4 h4 0 {cwire*cspread}
cw_h5 h5 0 {cwire*cspread}
cw_h6 h6 0 {cwire*cspread}
cw_l0 l0 0 {cwire*cspread}
cw_l1 l1 0 {cwire*cspread}
cw_l2 l2 0 {cwire*cspread}
cw_l3 l3 0 {cwire*cspread}
cw_l4 l4 0 {cwire*cspread}
cw_l5 l5 0 {cwire*cspread}
cw_l6 l6 0 {cwire*cspread}

* STATIC CODES
* code_h 127 and code_l 0, the final codes of the step
xend vdd vdd vdd vdd vdd vdd vdd vss vss vss vss vss vss vss endh endl endm vdd vss reference_ladder
* code 63 and code 64 on both references, code 64 with the slicer kick
x63 vdd vdd vdd vdd vdd vdd vss vdd vdd vdd vdd vdd vdd vss h63 l63 m63 vdd vss reference_ladder
x64 vss vss vss vss vss vss vdd vss vss vss vss vss vss vdd h64 l64 m64 vdd vss reference_ladder

* SLICER KICK
* Every output carries two slicer inputs, each taken as 1 fF from a 4 GHz clock. The two
* slicers on a reference run on ck and ckb, but a StrongARM kicks harder on one edge than
* on the other, so both are taken in phase.
vclock cks 0 pulse(0 {vdd} 0 20p 20p 105p 250p)
rclock cks ck 100
ckickh1 ck h64 1f
ckickh2 ck h64 1f
ckickl1 ck l64 1f
ckickl2 ck l64 1f
ckickm1 ck m64 1f
ckickm2 ck m64 1f

* SETTLING TARGETS
* Half an LSB short of the final value
vtargeth targeth endh {-0.2*vdd/128}
vtargetl targetl endl {0.2*vdd/128}

.tran 1p 20n

* END POINTS
.meas tran vrefh_min_v find v(steph) at=0.9n
.meas tran vrefl_max_v find v(stepl) at=0.9n
.meas tran vrefh_max_v find v(endh) at=20n
.meas tran vrefl_min_v find v(endl) at=20n
.meas tran vmid_v find v(m63) at=20n

* STEP AT THE MSB
.meas tran steph_v find v(h63) at=20n
.meas tran steph64_v avg v(h64) from=18n to=20n
.meas tran stepl_v find v(l63) at=20n
.meas tran stepl64_v avg v(l64) from=18n to=20n
.meas tran step_h_mv param='(steph64_v-steph_v)*1000'
.meas tran step_l_mv param='(stepl64_v-stepl_v)*1000'
.meas tran step_mv param='min(step_h_mv,step_l_mv)'

* SUPPLY CURRENT
.meas tran istep find i(vsupstep) at=0.9n
.meas tran ladder_current_ua param='-istep*1e6'

* SETTLING
.meas tran crossh when v(steph)=v(targeth) cross=last
.meas tran crossl when v(stepl)=v(targetl) cross=last
.meas tran settle_h_ns param='(crossh-1n)*1e9'
.meas tran settle_l_ns param='(crossl-1n)*1e9'

* KICKBACK
.meas tran kickh pp v(h64) from=18n to=20n
.meas tran kickl pp v(l64) from=18n to=20n
.meas tran kickm pp v(m64) from=18n to=20n
.meas tran kickback_mv param='max(max(kickh,kickl),kickm)*1000'
.end
