driver output stage at swing code 7 with its post-cursor tap, predriver and pad

.csparam vsup={vdd}
.csparam pad_cap={200f*cspread}

* SUPPLY AND STATIC CODES
* ZQ codes that bring each leg nearest 800 ohm at VDD/2, found by sweeping codes 29 to 127 at each
* corner. The second leg under test below checks them.
.param zq_pu = {rspread > 1.1 ? 83 : rspread < 0.9 ? 50 : 64}
.param zq_pd = {rspread > 1.1 ? 81 : rspread < 0.9 ? 51 : 64}
.csparam zq_code_pu={zq_pu}
.csparam zq_code_pd={zq_pd}
vsupply vdd 0 {vdd}
vzq_pu_n0 zq_pu_n0 0 {vdd*(1 - floor(zq_pu/1) + 2*floor(zq_pu/2))}
vzq_pu_n1 zq_pu_n1 0 {vdd*(1 - floor(zq_pu/2) + 2*floor(zq_pu/4))}
vzq_pu_n2 zq_pu_n2 0 {vdd*(1 - floor(zq_pu/4) + 2*floor(zq_pu/8))}
vzq_pu_n3 zq_pu_n3 0 {vdd*(1 - floor(zq_pu/8) + 2*floor(zq_pu/16))}
vzq_pu_n4 zq_pu_n4 0 {vdd*(1 - floor(zq_pu/16) + 2*floor(zq_pu/32))}
vzq_pu_n5 zq_pu_n5 0 {vdd*(1 - floor(zq_pu/32) + 2*floor(zq_pu/64))}
vzq_pu_n6 zq_pu_n6 0 {vdd*(1 - floor(zq_pu/64) + 2*floor(zq_pu/128))}
vzq_pd0 zq_pd0 0 {vdd*(floor(zq_pd/1) - 2*floor(zq_pd/2))}
vzq_pd1 zq_pd1 0 {vdd*(floor(zq_pd/2) - 2*floor(zq_pd/4))}
vzq_pd2 zq_pd2 0 {vdd*(floor(zq_pd/4) - 2*floor(zq_pd/8))}
vzq_pd3 zq_pd3 0 {vdd*(floor(zq_pd/8) - 2*floor(zq_pd/16))}
vzq_pd4 zq_pd4 0 {vdd*(floor(zq_pd/16) - 2*floor(zq_pd/32))}
vzq_pd5 zq_pd5 0 {vdd*(floor(zq_pd/32) - 2*floor(zq_pd/64))}
vzq_pd6 zq_pd6 0 {vdd*(floor(zq_pd/64) - 2*floor(zq_pd/128))}

* SEGMENT ENABLES
* Code 7 without a tap (TX_200, TX_100 and TX_50) up to 4000 ps, then every main and tap segment for
* the timing section, then code 7 at taps 0 to 3 (14 - t main and t tap slices a half) from 5300 ps,
* 750 ps each. The control block turns every slice off for the capacitance.
vseg_en0 seg_en0 0 dc {vdd} pwl(0 0 4000p 0 4020p {vdd} 5260p {vdd} 5280p 0 6010p 0 6030p {vdd}
+ 6760p {vdd} 6780p 0 7510p 0 7530p {vdd})
vseg_en1 seg_en1 0 dc {vdd} pwl(0 {vdd} 6010p {vdd} 6030p 0 7510p 0 7530p {vdd})
vseg_en2 seg_en2 0 dc {vdd} pwl(0 {vdd} 7510p {vdd} 7530p 0)
vseg_en3 seg_en3 0 dc {vdd} pwl(0 {vdd})
vtap_en0 tap_en0 0 dc {vdd} pwl(0 0 4000p 0 4020p {vdd} 5260p {vdd} 5280p 0 6010p 0 6030p {vdd}
+ 6760p {vdd} 6780p 0 7510p 0 7530p {vdd})
vtap_en1 tap_en1 0 dc {vdd} pwl(0 0 4000p 0 4020p {vdd} 5260p {vdd} 5280p 0 6760p 0 6780p {vdd})
vpt_en0 pt_en0 0 dc {vdd}
vpt_en_n0 pt_en_n0 0 dc 0

* SERIALISER OUTPUTS
* Symbols from 100 ps in 125 ps steps: 0 0 0 +1 0 -1 0 +1 -1 +1 +1 0 0 -1 -1 0 +1 0 -1 +1,
* then +1, 0 and -1 held for 500 ps each while the probe steps. The post-cursor rails are the same
* rails one symbol later. From 4200 ps each rail moves once each way on its own, 100 ps apart, and from
* 5300 ps +1, 0 and -1 are held for 250 ps each at every tap.
vup up_source 0 pwl(0p {vdd} 715p {vdd} 735p 0 840p 0 860p {vdd} 1090p {vdd} 1110p 0 1215p 0 1235p
+ {vdd} 1715p {vdd} 1735p 0 1965p 0 1985p {vdd} 2340p {vdd} 2360p 0 2465p 0 2485p {vdd} 3465p {vdd}
+ 3485p 0 4290p 0 4310p {vdd} 4790p {vdd} 4810p 0 5290p 0 5310p {vdd} 5790p {vdd} 5810p 0 6040p 0
+ 6060p {vdd} 6540p {vdd} 6560p 0 6790p 0 6810p {vdd} 7290p {vdd} 7310p 0 7540p 0 7560p {vdd} 8040p
+ {vdd} 8060p 0)
vdn dn_source 0 pwl(0p {vdd} 465p {vdd} 485p 0 590p 0 610p {vdd} 965p {vdd} 985p 0 1090p 0 1110p
+ {vdd} 1215p {vdd} 1235p 0 1465p 0 1485p {vdd} 2090p {vdd} 2110p 0 2215p 0 2235p {vdd} 2465p {vdd}
+ 2485p 0 2965p 0 2985p {vdd} 4390p {vdd} 4410p 0 4890p 0 4910p {vdd} 5290p {vdd} 5310p 0 5540p 0
+ 5560p {vdd} 6040p {vdd} 6060p 0 6290p 0 6310p {vdd} 6790p {vdd} 6810p 0 7040p 0 7060p {vdd} 7540p
+ {vdd} 7560p 0 7790p 0 7810p {vdd})
vup_post up_post_source 0 pwl(0p {vdd} 840p {vdd} 860p 0 965p 0 985p {vdd} 1215p {vdd} 1235p 0
+ 1340p 0 1360p {vdd} 1840p {vdd} 1860p 0 2090p 0 2110p {vdd} 2465p {vdd} 2485p 0 2590p 0 2610p
+ {vdd} 3590p {vdd} 3610p 0 4490p 0 4510p {vdd} 4990p {vdd} 5010p 0 5290p 0 5310p {vdd} 5790p {vdd}
+ 5810p 0 6040p 0 6060p {vdd} 6540p {vdd} 6560p 0 6790p 0 6810p {vdd} 7290p {vdd} 7310p 0 7540p 0
+ 7560p {vdd} 8040p {vdd} 8060p 0)
vdn_post dn_post_source 0 pwl(0p {vdd} 590p {vdd} 610p 0 715p 0 735p {vdd} 1090p {vdd} 1110p 0
+ 1215p 0 1235p {vdd} 1340p {vdd} 1360p 0 1590p 0 1610p {vdd} 2215p {vdd} 2235p 0 2340p 0 2360p
+ {vdd} 2590p {vdd} 2610p 0 3090p 0 3110p {vdd} 4590p {vdd} 4610p 0 5090p 0 5110p {vdd} 5290p {vdd}
+ 5310p 0 5540p 0 5560p {vdd} 6040p {vdd} 6060p 0 6290p 0 6310p {vdd} 6790p {vdd} 6810p 0 7040p 0
+ 7060p {vdd} 7540p {vdd} 7560p 0 7790p 0 7810p {vdd})
rup up_source up 1k
rdn dn_source dn 1k
rup_post up_post_source up_post 1k
rdn_post dn_post_source dn_post 1k
cw_up up 0 {cwire*cspread}
cw_dn dn 0 {cwire*cspread}
cw_up_post up_post 0 {cwire*cspread}
cw_dn_post dn_post 0 {cwire*cspread}

* PREDRIVER
xpredriver up dn up_post dn_post seg_en0 seg_en1 seg_en2 seg_en3 tap_en0 tap_en1
+ pu_a0 pu_a1 pu_a2 pu_a3 pd_a0 pd_a1 pd_a2 pd_a3 pu_b0 pu_b1 pu_b2 pu_b3 pd_b0 pd_b1 pd_b2 pd_b3
+ pu_tap_a0 pu_tap_a1 pd_tap_a0 pd_tap_a1 pu_tap_b0 pu_tap_b1 pd_tap_b0 pd_tap_b1 vdd 0 predriver
cw_pu_a0 pu_a0 0 {cwire*cspread} $ one wire load per slice reached
cw_pu_a1 pu_a1 0 {2*cwire*cspread}
cw_pu_a2 pu_a2 0 {4*cwire*cspread}
cw_pu_a3 pu_a3 0 {8*cwire*cspread}
cw_pd_a0 pd_a0 0 {cwire*cspread}
cw_pd_a1 pd_a1 0 {2*cwire*cspread}
cw_pd_a2 pd_a2 0 {4*cwire*cspread}
cw_pd_a3 pd_a3 0 {8*cwire*cspread}
cw_pu_b0 pu_b0 0 {cwire*cspread}
cw_pu_b1 pu_b1 0 {2*cwire*cspread}
cw_pu_b2 pu_b2 0 {4*cwire*cspread}
cw_pu_b3 pu_b3 0 {8*cwire*cspread}
cw_pd_b0 pd_b0 0 {cwire*cspread}
cw_pd_b1 pd_b1 0 {2*cwire*cspread}
cw_pd_b2 pd_b2 0 {4*cwire*cspread}
cw_pd_b3 pd_b3 0 {8*cwire*cspread}
cw_pu_tap_a0 pu_tap_a0 0 {cwire*cspread}
cw_pu_tap_a1 pu_tap_a1 0 {2*cwire*cspread}
cw_pd_tap_a0 pd_tap_a0 0 {cwire*cspread}
cw_pd_tap_a1 pd_tap_a1 0 {2*cwire*cspread}
cw_pu_tap_b0 pu_tap_b0 0 {cwire*cspread}
cw_pu_tap_b1 pu_tap_b1 0 {2*cwire*cspread}
cw_pd_tap_b0 pd_tap_b0 0 {cwire*cspread}
cw_pd_tap_b1 pd_tap_b1 0 {2*cwire*cspread}

* DATA SEGMENTS TX_400, TX_200, TX_100, TX_50
xtx400_a pu_a0 pd_a0 zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd 0 driver_slice slices=1
xtx200_a pu_a1 pd_a1 zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd 0 driver_slice slices=2
xtx100_a pu_a2 pd_a2 zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd 0 driver_slice slices=4
xtx50_a pu_a3 pd_a3 zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd 0 driver_slice slices=8
xtx400_b pu_b0 pd_b0 zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd 0 driver_slice slices=1
xtx200_b pu_b1 pd_b1 zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd 0 driver_slice slices=2
xtx100_b pu_b2 pd_b2 zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd 0 driver_slice slices=4
xtx50_b pu_b3 pd_b3 zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd 0 driver_slice slices=8

* POST-CURSOR SEGMENTS FFE_400, FFE_200
xffe400_a pu_tap_a0 pd_tap_a0 zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd 0 driver_slice slices=1
xffe200_a pu_tap_a1 pd_tap_a1 zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd 0 driver_slice slices=2
xffe400_b pu_tap_b0 pd_tap_b0 zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd 0 driver_slice slices=1
xffe200_b pu_tap_b1 pd_tap_b1 zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd 0 driver_slice slices=2

* TERMINATION SEGMENTS
* Code 7 holds both legs of PT_800 on at every tap. PT_400, PT_200 and PT_100 are off but load the pad.
xpt800 pt_en_n0 pt_en0 zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd 0 driver_slice slices=1
xpt400 vdd 0 zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd 0 driver_slice slices=2
xpt200 vdd 0 zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd 0 driver_slice slices=4
xpt100 vdd 0 zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd 0 driver_slice slices=8

* PAD AND LOAD
xpad pad vdd 0 pad
iprobe 0 pad dc 0 ac 1 pwl(0 0 2775p 0 2795p 1m 2950p 1m 2970p 0 3275p 0 3295p 1m 3450p 1m 3470p 0
+ 3775p 0 3795p 1m 3950p 1m 3970p 0) $ 1 mA steps for the output impedance
rseries pad line 23.33 $ package ball resistor, off chip
rload line load_ref 50
vload_ref load_ref 0 {vdd/2}

* LEGS UNDER TEST
* One slice at code 64 and one at the corner's code. A single gate source turns on the pull-up leg
* at 0 and the pull-down leg at VDD.
xleg64 leg_gate leg_gate vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 vdd leg_out64 vdd 0 driver_slice slices=1
xlegcal leg_gate leg_gate zq_pu_n0 zq_pu_n1 zq_pu_n2 zq_pu_n3 zq_pu_n4 zq_pu_n5 zq_pu_n6
+ zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 leg_outcal vdd 0 driver_slice slices=1
vleg_gate leg_gate 0 dc 0
vleg_out leg_out 0 dc {vdd/2}
vsense64 leg_out leg_out64 0
vsensecal leg_out leg_outcal 0

.control
let vdd_value = vsup
let half_v = vsup/2
let step_v = vsup/70

* LEG RESISTANCE
* Inner sweep of the leg output over 0 to VDD in 71 points, outer sweep of the gates (pull-up, then
* pull-down). Point 35 is VDD/2, and points 2 and 68 put 2/70 of VDD across the leg near its rail.
dc vleg_out 0 $&vdd_value $&step_v vleg_gate 0 $&vdd_value $&vdd_value
let i64 = -i(vsense64)
let ical = -i(vsensecal)
let r_pu = half_v/i64[35]
let r_pd = -half_v/i64[106]
let r_pu_cal = half_v/ical[35]
let r_pd_cal = -half_v/ical[106]
let r_pu_small = 2*step_v/(i64[34] - i64[36])
let r_pd_small = 2*step_v/(i64[105] - i64[107])
let r_pu_rail = 2*step_v/i64[68]
let r_pd_rail = -2*step_v/i64[73]
let mismatch = 200*(r_pu - r_pd)/(r_pu + r_pd)
let mismatch_cal = 200*(r_pu_cal - r_pd_cal)/(r_pu_cal + r_pd_cal)
echo "r_leg_pu_ohm = $&r_pu"
echo "r_leg_pd_ohm = $&r_pd"
echo "pupd_mismatch_pct = $&mismatch"
echo "r_leg_pu_small_ohm = $&r_pu_small"
echo "r_leg_pd_small_ohm = $&r_pd_small"
echo "r_leg_pu_rail_ohm = $&r_pu_rail"
echo "r_leg_pd_rail_ohm = $&r_pd_rail"
echo "zq_code_pu = $&zq_code_pu"
echo "zq_code_pd = $&zq_code_pd"
echo "r_leg_pu_cal_ohm = $&r_pu_cal"
echo "r_leg_pd_cal_ohm = $&r_pd_cal"
echo "pupd_mismatch_cal_pct = $&mismatch_cal"

* TRANSIENT INTO THE LOAD
tran 0.5p 8300p 0 1p
meas tran v_high avg v(line) from=1400p to=1470p
meas tran v_mid avg v(line) from=1650p to=1720p
meas tran v_low avg v(line) from=1900p to=1970p
meas tran pad_high avg v(pad) from=1400p to=1470p
meas tran pad_mid avg v(pad) from=1650p to=1720p
meas tran pad_low avg v(pad) from=1900p to=1970p
let mid_offset = 1000*(v_mid - half_v)
echo "mid_offset_mv = $&mid_offset"

* Output impedance at each held level from the probe step, with the 73.33 ohm load taken out.
meas tran hold_high avg v(pad) from=2705p to=2770p
meas tran probe_high avg v(pad) from=2875p to=2945p
meas tran hold_mid avg v(pad) from=3205p to=3270p
meas tran probe_mid avg v(pad) from=3375p to=3445p
meas tran hold_low avg v(pad) from=3705p to=3770p
meas tran probe_low avg v(pad) from=3875p to=3945p
let z_high = 1/(1e-3/(probe_high - hold_high) - 1/73.33)
let z_mid = 1/(1e-3/(probe_mid - hold_mid) - 1/73.33)
let z_low = 1/(1e-3/(probe_low - hold_low) - 1/73.33)
echo "zout_high_ohm = $&z_high"
echo "zout_mid_ohm = $&z_mid"
echo "zout_low_ohm = $&z_low"

* Edges of the eight-slice segment's gates, two per direction and net. The second edge of each is
* a full-swing symbol change, where both halves move.
let low20 = 0.2*vdd_value
let high80 = 0.8*vdd_value
let worst = 0
foreach net pu_a3 pd_a3 pu_b3 pd_b3
  foreach count 1 2
    meas tran edge_rise trig v($net) val=$&low20 rise=$count td=400p targ v($net) val=$&high80 rise=$count td=400p
    meas tran edge_fall trig v($net) val=$&high80 fall=$count td=400p targ v($net) val=$&low20 fall=$count td=400p
    if edge_rise > worst
      let worst = edge_rise
    end
    if edge_fall > worst
      let worst = edge_fall
    end
  end
end
let worst_ps = worst*1e12
echo "gate_edge_ps = $&worst_ps"

* Delay from each input to the pad crossing halfway between the two levels it moves between.
let cross_upper = (pad_high + pad_mid)/2
let cross_lower = (pad_mid + pad_low)/2
meas tran delay_b_rise trig v(dn) val=$&half_v fall=1 td=400p targ v(pad) val=$&cross_upper rise=1 td=400p
meas tran delay_b_fall trig v(dn) val=$&half_v rise=1 td=550p targ v(pad) val=$&cross_upper fall=1 td=550p
meas tran delay_a_fall trig v(up) val=$&half_v fall=1 td=700p targ v(pad) val=$&cross_lower fall=1 td=700p
meas tran delay_a_rise trig v(up) val=$&half_v rise=1 td=800p targ v(pad) val=$&cross_lower rise=1 td=800p
let d_a_rise = delay_a_rise*1e12
let d_a_fall = delay_a_fall*1e12
let d_b_rise = delay_b_rise*1e12
let d_b_fall = delay_b_fall*1e12
let skew_rise = d_a_rise - d_b_rise
let skew_fall = d_a_fall - d_b_fall
echo "delay_a_rise_ps = $&d_a_rise"
echo "delay_b_rise_ps = $&d_b_rise"
echo "delay_a_fall_ps = $&d_a_fall"
echo "delay_b_fall_ps = $&d_b_fall"
echo "skew_ab_rise_ps = $&skew_rise"
echo "skew_ab_fall_ps = $&skew_fall"

* SEGMENT TIMING
* From 4200 ps every segment is on and each rail moves once each way. A segment's time is the mean
* of its two gates' 50% crossings after its rail's; both gates fall while the segment pulls up. Half
* A pulls up on up rising, half B on dn falling, tap half A on up_post falling and tap half B on
* dn_post rising.
let worst = 0
meas tran t_pu trig v(up) val=$&half_v rise=1 td=4200p targ v(pu_a0) val=$&half_v fall=1 td=4200p
meas tran t_pd trig v(up) val=$&half_v rise=1 td=4200p targ v(pd_a0) val=$&half_v fall=1 td=4200p
let a0_up = 1e12*(t_pu + t_pd)/2
meas tran t_pu trig v(up) val=$&half_v fall=1 td=4200p targ v(pu_a0) val=$&half_v rise=1 td=4200p
meas tran t_pd trig v(up) val=$&half_v fall=1 td=4200p targ v(pd_a0) val=$&half_v rise=1 td=4200p
let a0_down = 1e12*(t_pu + t_pd)/2
meas tran t_pu trig v(up) val=$&half_v rise=1 td=4200p targ v(pu_a1) val=$&half_v fall=1 td=4200p
meas tran t_pd trig v(up) val=$&half_v rise=1 td=4200p targ v(pd_a1) val=$&half_v fall=1 td=4200p
let a1_up = 1e12*(t_pu + t_pd)/2
meas tran t_pu trig v(up) val=$&half_v fall=1 td=4200p targ v(pu_a1) val=$&half_v rise=1 td=4200p
meas tran t_pd trig v(up) val=$&half_v fall=1 td=4200p targ v(pd_a1) val=$&half_v rise=1 td=4200p
let a1_down = 1e12*(t_pu + t_pd)/2
meas tran t_pu trig v(up) val=$&half_v rise=1 td=4200p targ v(pu_a2) val=$&half_v fall=1 td=4200p
meas tran t_pd trig v(up) val=$&half_v rise=1 td=4200p targ v(pd_a2) val=$&half_v fall=1 td=4200p
let a2_up = 1e12*(t_pu + t_pd)/2
meas tran t_pu trig v(up) val=$&half_v fall=1 td=4200p targ v(pu_a2) val=$&half_v rise=1 td=4200p
meas tran t_pd trig v(up) val=$&half_v fall=1 td=4200p targ v(pd_a2) val=$&half_v rise=1 td=4200p
let a2_down = 1e12*(t_pu + t_pd)/2
meas tran t_pu trig v(up) val=$&half_v rise=1 td=4200p targ v(pu_a3) val=$&half_v fall=1 td=4200p
meas tran t_pd trig v(up) val=$&half_v rise=1 td=4200p targ v(pd_a3) val=$&half_v fall=1 td=4200p
let a3_up = 1e12*(t_pu + t_pd)/2
meas tran t_pu trig v(up) val=$&half_v fall=1 td=4200p targ v(pu_a3) val=$&half_v rise=1 td=4200p
meas tran t_pd trig v(up) val=$&half_v fall=1 td=4200p targ v(pd_a3) val=$&half_v rise=1 td=4200p
let a3_down = 1e12*(t_pu + t_pd)/2
foreach net pu_a0 pu_a1 pu_a2 pu_a3 pd_a0 pd_a1 pd_a2 pd_a3
  meas tran edge_rise trig v($net) val=$&low20 rise=1 td=4200p targ v($net) val=$&high80 rise=1 td=4200p
  meas tran edge_fall trig v($net) val=$&high80 fall=1 td=4200p targ v($net) val=$&low20 fall=1 td=4200p
  if edge_rise > worst
    let worst = edge_rise
  end
  if edge_fall > worst
    let worst = edge_fall
  end
end
meas tran t_pu trig v(dn) val=$&half_v fall=1 td=4200p targ v(pu_b0) val=$&half_v fall=1 td=4200p
meas tran t_pd trig v(dn) val=$&half_v fall=1 td=4200p targ v(pd_b0) val=$&half_v fall=1 td=4200p
let b0_up = 1e12*(t_pu + t_pd)/2
meas tran t_pu trig v(dn) val=$&half_v rise=1 td=4200p targ v(pu_b0) val=$&half_v rise=1 td=4200p
meas tran t_pd trig v(dn) val=$&half_v rise=1 td=4200p targ v(pd_b0) val=$&half_v rise=1 td=4200p
let b0_down = 1e12*(t_pu + t_pd)/2
meas tran t_pu trig v(dn) val=$&half_v fall=1 td=4200p targ v(pu_b1) val=$&half_v fall=1 td=4200p
meas tran t_pd trig v(dn) val=$&half_v fall=1 td=4200p targ v(pd_b1) val=$&half_v fall=1 td=4200p
let b1_up = 1e12*(t_pu + t_pd)/2
meas tran t_pu trig v(dn) val=$&half_v rise=1 td=4200p targ v(pu_b1) val=$&half_v rise=1 td=4200p
meas tran t_pd trig v(dn) val=$&half_v rise=1 td=4200p targ v(pd_b1) val=$&half_v rise=1 td=4200p
let b1_down = 1e12*(t_pu + t_pd)/2
meas tran t_pu trig v(dn) val=$&half_v fall=1 td=4200p targ v(pu_b2) val=$&half_v fall=1 td=4200p
meas tran t_pd trig v(dn) val=$&half_v fall=1 td=4200p targ v(pd_b2) val=$&half_v fall=1 td=4200p
let b2_up = 1e12*(t_pu + t_pd)/2
meas tran t_pu trig v(dn) val=$&half_v rise=1 td=4200p targ v(pu_b2) val=$&half_v rise=1 td=4200p
meas tran t_pd trig v(dn) val=$&half_v rise=1 td=4200p targ v(pd_b2) val=$&half_v rise=1 td=4200p
let b2_down = 1e12*(t_pu + t_pd)/2
meas tran t_pu trig v(dn) val=$&half_v fall=1 td=4200p targ v(pu_b3) val=$&half_v fall=1 td=4200p
meas tran t_pd trig v(dn) val=$&half_v fall=1 td=4200p targ v(pd_b3) val=$&half_v fall=1 td=4200p
let b3_up = 1e12*(t_pu + t_pd)/2
meas tran t_pu trig v(dn) val=$&half_v rise=1 td=4200p targ v(pu_b3) val=$&half_v rise=1 td=4200p
meas tran t_pd trig v(dn) val=$&half_v rise=1 td=4200p targ v(pd_b3) val=$&half_v rise=1 td=4200p
let b3_down = 1e12*(t_pu + t_pd)/2
foreach net pu_b0 pu_b1 pu_b2 pu_b3 pd_b0 pd_b1 pd_b2 pd_b3
  meas tran edge_rise trig v($net) val=$&low20 rise=1 td=4200p targ v($net) val=$&high80 rise=1 td=4200p
  meas tran edge_fall trig v($net) val=$&high80 fall=1 td=4200p targ v($net) val=$&low20 fall=1 td=4200p
  if edge_rise > worst
    let worst = edge_rise
  end
  if edge_fall > worst
    let worst = edge_fall
  end
end
meas tran t_pu trig v(up_post) val=$&half_v fall=1 td=4200p targ v(pu_tap_a0) val=$&half_v fall=1 td=4200p
meas tran t_pd trig v(up_post) val=$&half_v fall=1 td=4200p targ v(pd_tap_a0) val=$&half_v fall=1 td=4200p
let tap_a0_up = 1e12*(t_pu + t_pd)/2
meas tran t_pu trig v(up_post) val=$&half_v rise=1 td=4200p targ v(pu_tap_a0) val=$&half_v rise=1 td=4200p
meas tran t_pd trig v(up_post) val=$&half_v rise=1 td=4200p targ v(pd_tap_a0) val=$&half_v rise=1 td=4200p
let tap_a0_down = 1e12*(t_pu + t_pd)/2
meas tran t_pu trig v(up_post) val=$&half_v fall=1 td=4200p targ v(pu_tap_a1) val=$&half_v fall=1 td=4200p
meas tran t_pd trig v(up_post) val=$&half_v fall=1 td=4200p targ v(pd_tap_a1) val=$&half_v fall=1 td=4200p
let tap_a1_up = 1e12*(t_pu + t_pd)/2
meas tran t_pu trig v(up_post) val=$&half_v rise=1 td=4200p targ v(pu_tap_a1) val=$&half_v rise=1 td=4200p
meas tran t_pd trig v(up_post) val=$&half_v rise=1 td=4200p targ v(pd_tap_a1) val=$&half_v rise=1 td=4200p
let tap_a1_down = 1e12*(t_pu + t_pd)/2
foreach net pu_tap_a0 pu_tap_a1 pd_tap_a0 pd_tap_a1
  meas tran edge_rise trig v($net) val=$&low20 rise=1 td=4200p targ v($net) val=$&high80 rise=1 td=4200p
  meas tran edge_fall trig v($net) val=$&high80 fall=1 td=4200p targ v($net) val=$&low20 fall=1 td=4200p
  if edge_rise > worst
    let worst = edge_rise
  end
  if edge_fall > worst
    let worst = edge_fall
  end
end
meas tran t_pu trig v(dn_post) val=$&half_v rise=1 td=4200p targ v(pu_tap_b0) val=$&half_v fall=1 td=4200p
meas tran t_pd trig v(dn_post) val=$&half_v rise=1 td=4200p targ v(pd_tap_b0) val=$&half_v fall=1 td=4200p
let tap_b0_up = 1e12*(t_pu + t_pd)/2
meas tran t_pu trig v(dn_post) val=$&half_v fall=1 td=4200p targ v(pu_tap_b0) val=$&half_v rise=1 td=4200p
meas tran t_pd trig v(dn_post) val=$&half_v fall=1 td=4200p targ v(pd_tap_b0) val=$&half_v rise=1 td=4200p
let tap_b0_down = 1e12*(t_pu + t_pd)/2
meas tran t_pu trig v(dn_post) val=$&half_v rise=1 td=4200p targ v(pu_tap_b1) val=$&half_v fall=1 td=4200p
meas tran t_pd trig v(dn_post) val=$&half_v rise=1 td=4200p targ v(pd_tap_b1) val=$&half_v fall=1 td=4200p
let tap_b1_up = 1e12*(t_pu + t_pd)/2
meas tran t_pu trig v(dn_post) val=$&half_v fall=1 td=4200p targ v(pu_tap_b1) val=$&half_v rise=1 td=4200p
meas tran t_pd trig v(dn_post) val=$&half_v fall=1 td=4200p targ v(pd_tap_b1) val=$&half_v rise=1 td=4200p
let tap_b1_down = 1e12*(t_pu + t_pd)/2
foreach net pu_tap_b0 pu_tap_b1 pd_tap_b0 pd_tap_b1
  meas tran edge_rise trig v($net) val=$&low20 rise=1 td=4200p targ v($net) val=$&high80 rise=1 td=4200p
  meas tran edge_fall trig v($net) val=$&high80 fall=1 td=4200p targ v($net) val=$&low20 fall=1 td=4200p
  if edge_rise > worst
    let worst = edge_rise
  end
  if edge_fall > worst
    let worst = edge_fall
  end
end
let worst_ps = worst*1e12
echo "gate_edge_worst_ps = $&worst_ps"

* Skews per direction: spread of a half's main segments, half A less half B, tap segments less main
* segments, and each tap half less the main half whose stage pattern it shares.
let segment_skew = 0
let times = vector(4)
let times[0] = a0_up
let times[1] = a1_up
let times[2] = a2_up
let times[3] = a3_up
let spread = vecmax(times) - vecmin(times)
if spread > segment_skew
  let segment_skew = spread
end
let times = vector(4)
let times[0] = b0_up
let times[1] = b1_up
let times[2] = b2_up
let times[3] = b3_up
let spread = vecmax(times) - vecmin(times)
if spread > segment_skew
  let segment_skew = spread
end
let main_a = (a0_up + a1_up + a2_up + a3_up)/4
let main_b = (b0_up + b1_up + b2_up + b3_up)/4
let tap_a = (tap_a0_up + tap_a1_up)/2
let tap_b = (tap_b0_up + tap_b1_up)/2
let half_skew_up = main_a - main_b
let tap_skew_up = (tap_a + tap_b)/2 - (main_a + main_b)/2
let twin_a_up = tap_a - main_b
let twin_b_up = tap_b - main_a
let times = vector(4)
let times[0] = a0_down
let times[1] = a1_down
let times[2] = a2_down
let times[3] = a3_down
let spread = vecmax(times) - vecmin(times)
if spread > segment_skew
  let segment_skew = spread
end
let times = vector(4)
let times[0] = b0_down
let times[1] = b1_down
let times[2] = b2_down
let times[3] = b3_down
let spread = vecmax(times) - vecmin(times)
if spread > segment_skew
  let segment_skew = spread
end
let main_a = (a0_down + a1_down + a2_down + a3_down)/4
let main_b = (b0_down + b1_down + b2_down + b3_down)/4
let tap_a = (tap_a0_down + tap_a1_down)/2
let tap_b = (tap_b0_down + tap_b1_down)/2
let half_skew_down = main_a - main_b
let tap_skew_down = (tap_a + tap_b)/2 - (main_a + main_b)/2
let twin_a_down = tap_a - main_b
let twin_b_down = tap_b - main_a
echo "segment_skew_ps = $&segment_skew"
echo "half_skew_up_ps = $&half_skew_up"
echo "half_skew_down_ps = $&half_skew_down"
echo "tap_skew_up_ps = $&tap_skew_up"
echo "tap_skew_down_ps = $&tap_skew_down"
echo "tap_a_twin_skew_up_ps = $&twin_a_up"
echo "tap_b_twin_skew_up_ps = $&twin_b_up"
echo "tap_a_twin_skew_down_ps = $&twin_a_down"
echo "tap_b_twin_skew_down_ps = $&twin_b_down"

* LEVELS AT EACH TAP
* Code 7 with tap t, each symbol held with the same symbol before it. Against tap 0 the swing is
* (28 - 4t)/28.
meas tran pad_high_t0 avg v(pad) from=5470p to=5540p
meas tran pad_mid_t0 avg v(pad) from=5720p to=5790p
meas tran pad_low_t0 avg v(pad) from=5970p to=6040p
meas tran pad_high_t1 avg v(pad) from=6220p to=6290p
meas tran pad_mid_t1 avg v(pad) from=6470p to=6540p
meas tran pad_low_t1 avg v(pad) from=6720p to=6790p
meas tran pad_high_t2 avg v(pad) from=6970p to=7040p
meas tran pad_mid_t2 avg v(pad) from=7220p to=7290p
meas tran pad_low_t2 avg v(pad) from=7470p to=7540p
meas tran pad_high_t3 avg v(pad) from=7720p to=7790p
meas tran pad_mid_t3 avg v(pad) from=7970p to=8040p
meas tran pad_low_t3 avg v(pad) from=8220p to=8290p
echo "pad_high_t0_v = $&pad_high_t0"
echo "pad_mid_t0_v = $&pad_mid_t0"
echo "pad_low_t0_v = $&pad_low_t0"
let swing_ratio = (pad_high_t0 - pad_low_t0)/(pad_high_t0 - pad_low_t0)
echo "swing_ratio_t0 = $&swing_ratio"
echo "pad_high_t1_v = $&pad_high_t1"
echo "pad_mid_t1_v = $&pad_mid_t1"
echo "pad_low_t1_v = $&pad_low_t1"
let swing_ratio = (pad_high_t1 - pad_low_t1)/(pad_high_t0 - pad_low_t0)
echo "swing_ratio_t1 = $&swing_ratio"
echo "pad_high_t2_v = $&pad_high_t2"
echo "pad_mid_t2_v = $&pad_mid_t2"
echo "pad_low_t2_v = $&pad_low_t2"
let swing_ratio = (pad_high_t2 - pad_low_t2)/(pad_high_t0 - pad_low_t0)
echo "swing_ratio_t2 = $&swing_ratio"
echo "pad_high_t3_v = $&pad_high_t3"
echo "pad_mid_t3_v = $&pad_mid_t3"
echo "pad_low_t3_v = $&pad_low_t3"
let swing_ratio = (pad_high_t3 - pad_low_t3)/(pad_high_t0 - pad_low_t0)
echo "swing_ratio_t3 = $&swing_ratio"

* CAPACITANCE ON THE PAD
* Every slice off, so the pad sees the 73.33 ohm load, the pad's own capacitance and the slices' drains
* behind their resistors, which at 100 MHz act as capacitance alone.
let zero = 0
alter vseg_en0 dc = $&zero
alter vseg_en1 dc = $&zero
alter vseg_en2 dc = $&zero
alter vseg_en3 dc = $&zero
alter vtap_en0 dc = $&zero
alter vtap_en1 dc = $&zero
alter vpt_en0 dc = $&zero
alter vpt_en_n0 dc = $&vdd_value
alter iprobe dc = 0
ac lin 1 100meg 100meg
let cap_total = imag(1/v(pad))/(2*pi*1e8)*1e15
let cap_drain = cap_total - pad_cap*1e15
echo "pad_total_cap_ff = $&cap_total"
echo "pad_drain_cap_ff = $&cap_drain"
.endc
.end
