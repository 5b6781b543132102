serialiser bench: clock buffer and the four rails of the transmitter

* SUPPLY
vsup vdd 0 {vdd}
vgnd vss 0 0

* BENCH CLOCKS
* 2 GHz quadrature phases, 20 ps edges behind 100 ohm
vck0 ck0_src 0 pulse(0 {vdd} 0 20p 20p 230p 500p)
vck90 ck90_src 0 pulse(0 {vdd} 125p 20p 20p 230p 500p)
vck180 ck180_src 0 pulse({vdd} 0 0 20p 20p 230p 500p)
vck270 ck270_src 0 pulse({vdd} 0 125p 20p 20p 230p 500p)
rck0 ck0_src ck0_in 100
rck90 ck90_src ck90_in 100
rck180 ck180_src ck180_in 100
rck270 ck270_src ck270_in 100

* DATA
* PRBS7 words launched 50 ps after each ck0_in rising crossing, 20 ps edges behind 2 kohm.
* Every up input toggles into and out of cycle 6, which carries the setup and hold
* measurements. The post-cursor rails are the main rails one symbol later.
vd0_up d0_up_src 0 pwl(0 0 1560p 0 1580p {vdd} 2060p {vdd} 2080p 0 3060p 0 3080p {vdd} 3560p {vdd} 3580p 0 4560p 0 4580p {vdd} 6060p {vdd} 6080p 0 6560p 0 6580p {vdd} 7060p {vdd} 7080p 0 7560p 0 7580p {vdd} 8060p {vdd} 8080p 0 9060p 0 9080p {vdd} 11560p {vdd} 11580p 0)
vd1_up d1_up_src 0 pwl(0 0 1560p 0 1580p {vdd} 2060p {vdd} 2080p 0 3060p 0 3080p {vdd} 3560p {vdd} 3580p 0 4560p 0 4580p {vdd} 5560p {vdd} 5580p 0 6060p 0 6080p {vdd} 7060p {vdd} 7080p 0 7560p 0 7580p {vdd} 8060p {vdd} 8080p 0 8560p 0 8580p {vdd} 9560p {vdd} 9580p 0 10060p 0 10080p {vdd})
vd2_up d2_up_src 0 pwl(0 0 560p 0 580p {vdd} 1060p {vdd} 1080p 0 2060p 0 2080p {vdd} 2560p {vdd} 2580p 0 3060p 0 3080p {vdd} 3560p {vdd} 3580p 0 4060p 0 4080p {vdd} 4560p {vdd} 4580p 0 5060p 0 5080p {vdd} 6560p {vdd} 6580p 0 7560p 0 7580p {vdd} 8560p {vdd} 8580p 0 9560p 0 9580p {vdd} 10060p {vdd} 10080p 0 10560p 0 10580p {vdd} 11060p {vdd} 11080p 0 11560p 0 11580p {vdd})
vd3_up d3_up_src 0 pwl(0 0 3060p 0 3080p {vdd} 3560p {vdd} 3580p 0 6060p 0 6080p {vdd} 7060p {vdd} 7080p 0 9060p 0 9080p {vdd} 9560p {vdd} 9580p 0 10060p 0 10080p {vdd} 10560p {vdd} 10580p 0)
vd0_dn d0_dn_src 0 pwl(0 0 60p 0 80p {vdd} 1560p {vdd} 1580p 0 4560p 0 4580p {vdd} 5060p {vdd} 5080p 0 7560p 0 7580p {vdd} 8560p {vdd} 8580p 0 10560p 0 10580p {vdd} 11060p {vdd} 11080p 0 11560p 0 11580p {vdd})
vd1_dn d1_dn_src 0 pwl(0 0 560p 0 580p {vdd} 1060p {vdd} 1080p 0 2560p 0 2580p {vdd} 3060p {vdd} 3080p 0 3560p 0 3580p {vdd} 4560p {vdd} 4580p 0 5560p 0 5580p {vdd} 7060p {vdd} 7080p 0 7560p 0 7580p {vdd} 8060p {vdd} 8080p 0 8560p 0 8580p {vdd} 9060p {vdd} 9080p 0 10060p 0 10080p {vdd})
vd2_dn d2_dn_src 0 pwl(0 0 60p 0 80p {vdd} 1060p {vdd} 1080p 0 2560p 0 2580p {vdd} 3060p {vdd} 3080p 0 4060p 0 4080p {vdd} 4560p {vdd} 4580p 0 5560p 0 5580p {vdd} 6560p {vdd} 6580p 0 7060p 0 7080p {vdd} 8060p {vdd} 8080p 0 8560p 0 8580p {vdd} 9060p {vdd} 9080p 0 9560p 0 9580p {vdd} 10560p {vdd} 10580p 0 11060p 0 11080p {vdd})
vd3_dn d3_dn_src 0 pwl(0 0 60p 0 80p {vdd} 1060p {vdd} 1080p 0 1560p 0 1580p {vdd} 2060p {vdd} 2080p 0 3060p 0 3080p {vdd} 3560p {vdd} 3580p 0 4060p 0 4080p {vdd} 5560p {vdd} 5580p 0 6060p 0 6080p {vdd} 7560p {vdd} 7580p 0 8560p 0 8580p {vdd} 9560p {vdd} 9580p 0 10560p 0 10580p {vdd} 11060p {vdd} 11080p 0 11560p 0 11580p {vdd})
vd0_up_post d0_up_post_src 0 pwl(0 0 3560p 0 3580p {vdd} 4060p {vdd} 4080p 0 6560p 0 6580p {vdd} 7560p {vdd} 7580p 0 9560p 0 9580p {vdd} 10060p {vdd} 10080p 0 10560p 0 10580p {vdd} 11060p {vdd} 11080p 0)
vd1_up_post d1_up_post_src 0 pwl(0 0 1560p 0 1580p {vdd} 2060p {vdd} 2080p 0 3060p 0 3080p {vdd} 3560p {vdd} 3580p 0 4560p 0 4580p {vdd} 6060p {vdd} 6080p 0 6560p 0 6580p {vdd} 7060p {vdd} 7080p 0 7560p 0 7580p {vdd} 8060p {vdd} 8080p 0 9060p 0 9080p {vdd} 11560p {vdd} 11580p 0)
vd2_up_post d2_up_post_src 0 pwl(0 0 1560p 0 1580p {vdd} 2060p {vdd} 2080p 0 3060p 0 3080p {vdd} 3560p {vdd} 3580p 0 4560p 0 4580p {vdd} 5560p {vdd} 5580p 0 6060p 0 6080p {vdd} 7060p {vdd} 7080p 0 7560p 0 7580p {vdd} 8060p {vdd} 8080p 0 8560p 0 8580p {vdd} 9560p {vdd} 9580p 0 10060p 0 10080p {vdd})
vd3_up_post d3_up_post_src 0 pwl(0 0 560p 0 580p {vdd} 1060p {vdd} 1080p 0 2060p 0 2080p {vdd} 2560p {vdd} 2580p 0 3060p 0 3080p {vdd} 3560p {vdd} 3580p 0 4060p 0 4080p {vdd} 4560p {vdd} 4580p 0 5060p 0 5080p {vdd} 6560p {vdd} 6580p 0 7560p 0 7580p {vdd} 8560p {vdd} 8580p 0 9560p 0 9580p {vdd} 10060p {vdd} 10080p 0 10560p 0 10580p {vdd} 11060p {vdd} 11080p 0 11560p 0 11580p {vdd})
vd0_dn_post d0_dn_post_src 0 pwl(0 0 560p 0 580p {vdd} 1560p {vdd} 1580p 0 2060p 0 2080p {vdd} 2560p {vdd} 2580p 0 3560p 0 3580p {vdd} 4060p {vdd} 4080p 0 4560p 0 4580p {vdd} 6060p {vdd} 6080p 0 6560p 0 6580p {vdd} 8060p {vdd} 8080p 0 9060p 0 9080p {vdd} 10060p {vdd} 10080p 0 11060p 0 11080p {vdd} 11560p {vdd} 11580p 0)
vd1_dn_post d1_dn_post_src 0 pwl(0 0 60p 0 80p {vdd} 1560p {vdd} 1580p 0 4560p 0 4580p {vdd} 5060p {vdd} 5080p 0 7560p 0 7580p {vdd} 8560p {vdd} 8580p 0 10560p 0 10580p {vdd} 11060p {vdd} 11080p 0 11560p 0 11580p {vdd})
vd2_dn_post d2_dn_post_src 0 pwl(0 0 560p 0 580p {vdd} 1060p {vdd} 1080p 0 2560p 0 2580p {vdd} 3060p {vdd} 3080p 0 3560p 0 3580p {vdd} 4560p {vdd} 4580p 0 5560p 0 5580p {vdd} 7060p {vdd} 7080p 0 7560p 0 7580p {vdd} 8060p {vdd} 8080p 0 8560p 0 8580p {vdd} 9060p {vdd} 9080p 0 10060p 0 10080p {vdd})
vd3_dn_post d3_dn_post_src 0 pwl(0 0 60p 0 80p {vdd} 1060p {vdd} 1080p 0 2560p 0 2580p {vdd} 3060p {vdd} 3080p 0 4060p 0 4080p {vdd} 4560p {vdd} 4580p 0 5560p 0 5580p {vdd} 6560p {vdd} 6580p 0 7060p 0 7080p {vdd} 8060p {vdd} 8080p 0 8560p 0 8580p {vdd} 9060p {vdd} 9080p 0 9560p 0 9580p {vdd} 10560p {vdd} 10580p 0 11060p 0 11080p {vdd})
* up bits: 0000 0010 0000 1100 0010 0000 1111 0000 0010 1100 1110 1010 0111 1101 0000 1110 0010 0100 1101 1010 1101 1110 1100 0110
* dn bits: 1011 1111 1000 0001 0000 0110 0001 0100 0111 1001 0001 0110 0111 0101 0011 1110 1000 0111 0001 0010 0110 1101 0110 1111
* up_post bits: 0000 0001 0000 0110 0001 0000 0111 1000 0001 0110 0111 0101 0011 1110 1000 0111 0001 0010 0110 1101 0110 1111 0110 0011
* dn_post bits: 0101 1111 1100 0000 1000 0011 0000 1010 0011 1100 1000 1011 0011 1010 1001 1111 0100 0011 1000 1001 0011 0110 1011 0111
rd0_up d0_up_src d0_up 2k
rd1_up d1_up_src d1_up 2k
rd2_up d2_up_src d2_up 2k
rd3_up d3_up_src d3_up 2k
rd0_dn d0_dn_src d0_dn 2k
rd1_dn d1_dn_src d1_dn 2k
rd2_dn d2_dn_src d2_dn 2k
rd3_dn d3_dn_src d3_dn 2k
rd0_up_post d0_up_post_src d0_up_post 2k
rd1_up_post d1_up_post_src d1_up_post 2k
rd2_up_post d2_up_post_src d2_up_post 2k
rd3_up_post d3_up_post_src d3_up_post 2k
rd0_dn_post d0_dn_post_src d0_dn_post 2k
rd1_dn_post d1_dn_post_src d1_dn_post 2k
rd2_dn_post d2_dn_post_src d2_dn_post 2k
rd3_dn_post d3_dn_post_src d3_dn_post 2k

* DEVICES UNDER TEST
xbuf ck0_in ck90_in ck180_in ck270_in ck0 ck90 ck180 ck270 vdd vss tx_clock_buffer
xup d0_up d1_up d2_up d3_up ck0 ck90 ck180 ck270 out_up vdd vss serialiser
xdn d0_dn d1_dn d2_dn d3_dn ck0 ck90 ck180 ck270 out_dn vdd vss serialiser
xup_post d0_up_post d1_up_post d2_up_post d3_up_post ck0 ck90 ck180 ck270 out_up_post vdd vss serialiser
xdn_post d0_dn_post d1_dn_post d2_dn_post d3_dn_post ck0 ck90 ck180 ck270 out_dn_post vdd vss serialiser

* LOADS
* 3 fF stands for the predriver input
cout_up out_up vss {3f*cspread}
cout_dn out_dn vss {3f*cspread}
cout_up_post out_up_post vss {3f*cspread}
cout_dn_post out_dn_post vss {3f*cspread}
cw_out_up out_up vss {cwire*cspread}
cw_out_dn out_dn vss {cwire*cspread}
cw_out_up_post out_up_post vss {cwire*cspread}
cw_out_dn_post out_dn_post vss {cwire*cspread}
cw_ck0 ck0 vss {cwire*cspread}
cw_ck90 ck90 vss {cwire*cspread}
cw_ck180 ck180 vss {cwire*cspread}
cw_ck270 ck270 vss {cwire*cspread}
cw_ck0_in ck0_in vss {cwire*cspread}
cw_ck90_in ck90_in vss {cwire*cspread}
cw_ck180_in ck180_in vss {cwire*cspread}
cw_ck270_in ck270_in vss {cwire*cspread}
cw_d0_up d0_up vss {cwire*cspread}
cw_d1_up d1_up vss {cwire*cspread}
cw_d2_up d2_up vss {cwire*cspread}
cw_d3_up d3_up vss {cwire*cspread}
cw_d0_dn d0_dn vss {cwire*cspread}
cw_d1_dn d1_dn vss {cwire*cspread}
cw_d2_dn d2_dn vss {cwire*cspread}
cw_d3_dn d3_dn vss {cwire*cspread}
cw_d0_up_post d0_up_post vss {cwire*cspread}
cw_d1_up_post d1_up_post vss {cwire*cspread}
cw_d2_up_post d2_up_post vss {cwire*cspread}
cw_d3_up_post d3_up_post vss {cwire*cspread}
cw_d0_dn_post d0_dn_post vss {cwire*cspread}
cw_d1_dn_post d1_dn_post vss {cwire*cspread}
cw_d2_dn_post d2_dn_post vss {cwire*cspread}
cw_d3_dn_post d3_dn_post vss {cwire*cspread}

* Stack nodes between devices that are off connect to nothing else, and ngspice finds no
* operating point for them at ff without a shunt. 10 Gohm moves such a node by less than 0.1 mV.
.option rshunt=1e10
.tran 1p 12500p 0 1p

.control
run
let half = v(vdd)[0]/2
let low = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]

* CLOCK PHASES, CYCLE 6
meas tran t_ck0_rise when v(ck0)=$&half rise=1 td=2950p
meas tran t_ck90_rise when v(ck90)=$&half rise=1 td=3050p
meas tran t_ck180_rise when v(ck180)=$&half rise=1 td=3200p
meas tran t_ck270_rise when v(ck270)=$&half rise=1 td=3300p
meas tran t_ck0_next when v(ck0)=$&half rise=1 td=3450p
meas tran t_ck90_next when v(ck90)=$&half rise=1 td=3550p
meas tran t_ck0_fall when v(ck0)=$&half fall=1 td=3200p
meas tran t_ck90_fall when v(ck90)=$&half fall=1 td=3300p
meas tran t_ck180_fall when v(ck180)=$&half fall=1 td=3450p
meas tran t_ck270_fall when v(ck270)=$&half fall=1 td=3550p
meas tran t_ck0_fall_next when v(ck0)=$&half fall=1 td=3700p
let spacing = vector(8)
let spacing[0] = t_ck90_rise - t_ck0_rise
let spacing[1] = t_ck180_rise - t_ck90_rise
let spacing[2] = t_ck270_rise - t_ck180_rise
let spacing[3] = t_ck0_next - t_ck270_rise
let spacing[4] = t_ck90_fall - t_ck0_fall
let spacing[5] = t_ck180_fall - t_ck90_fall
let spacing[6] = t_ck270_fall - t_ck180_fall
let spacing[7] = t_ck0_fall_next - t_ck270_fall
let phase_error_ps = vecmax(abs(spacing - 125e-12))*1e12

* RETIMING, UP RAIL, CYCLE 6
* Each input and latch output settles at its 50% crossing. d0 and d1 close as ck0 falls, d2 and
* d3 as ck90 falls, and q3a again as ck270 falls.
meas tran t_d0_prev when v(d0_up)=$&half cross=1 td=3000p
meas tran t_d0_next when v(d0_up)=$&half cross=1 td=3450p
meas tran t_d1_prev when v(d1_up)=$&half cross=1 td=3000p
meas tran t_d1_next when v(d1_up)=$&half cross=1 td=3450p
meas tran t_d2_prev when v(d2_up)=$&half cross=1 td=3000p
meas tran t_d2_next when v(d2_up)=$&half cross=1 td=3450p
meas tran t_d3_prev when v(d3_up)=$&half cross=1 td=3000p
meas tran t_d3_next when v(d3_up)=$&half cross=1 td=3450p

* q3a moves to ck270 falling
meas tran t_q3a_prev when v(xup.q3a)=$&half cross=1 td=3150p
meas tran t_q3a_next when v(xup.q3a)=$&half cross=1 td=3650p

* slot gates: each bit settles before its slot opens and holds until the slot closes
meas tran t_q0_prev when v(xup.q0)=$&half cross=1 td=3030p
meas tran t_q0_next when v(xup.q0)=$&half cross=1 td=3530p
meas tran t_q1_prev when v(xup.q1)=$&half cross=1 td=3100p
meas tran t_q1_next when v(xup.q1)=$&half cross=1 td=3600p
meas tran t_q2_prev when v(xup.q2)=$&half cross=1 td=3150p
meas tran t_q2_next when v(xup.q2)=$&half cross=1 td=3650p
meas tran t_q3_prev when v(xup.q3)=$&half cross=1 td=3250p
meas tran t_q3_next when v(xup.q3)=$&half cross=1 td=3750p
let setup = vector(9)
let hold = vector(9)
let setup[0] = t_ck0_fall - t_d0_prev
let hold[0] = t_d0_next - t_ck0_fall
let setup[1] = t_ck0_fall - t_d1_prev
let hold[1] = t_d1_next - t_ck0_fall
let setup[2] = t_ck90_fall - t_d2_prev
let hold[2] = t_d2_next - t_ck90_fall
let setup[3] = t_ck90_fall - t_d3_prev
let hold[3] = t_d3_next - t_ck90_fall
let setup[4] = t_ck270_fall - t_q3a_prev
let hold[4] = t_q3a_next - t_ck270_fall
let setup[5] = t_ck180_rise - t_q0_prev
let hold[5] = t_q0_next - t_ck90_fall
let setup[6] = t_ck270_rise - t_q1_prev
let hold[6] = t_q1_next - t_ck180_fall
let setup[7] = t_ck0_next - t_q2_prev
let hold[7] = t_q2_next - t_ck270_fall
let setup[8] = t_ck90_next - t_q3_prev
let hold[8] = t_q3_next - t_ck0_fall_next
let setup_margin_ps = vecmin(setup)*1e12
let hold_margin_ps = vecmin(hold)*1e12

* OUTPUT EDGES
meas tran rise_up trig v(out_up) val=$&low rise=1 td=1000p targ v(out_up) val=$&high rise=1 td=1000p
meas tran fall_up trig v(out_up) val=$&high fall=1 td=1000p targ v(out_up) val=$&low fall=1 td=1000p
meas tran rise_dn trig v(out_dn) val=$&low rise=1 td=1000p targ v(out_dn) val=$&high rise=1 td=1000p
meas tran fall_dn trig v(out_dn) val=$&high fall=1 td=1000p targ v(out_dn) val=$&low fall=1 td=1000p
meas tran rise_up_post trig v(out_up_post) val=$&low rise=1 td=1000p targ v(out_up_post) val=$&high rise=1 td=1000p
meas tran fall_up_post trig v(out_up_post) val=$&high fall=1 td=1000p targ v(out_up_post) val=$&low fall=1 td=1000p
meas tran rise_dn_post trig v(out_dn_post) val=$&low rise=1 td=1000p targ v(out_dn_post) val=$&high rise=1 td=1000p
meas tran fall_dn_post trig v(out_dn_post) val=$&high fall=1 td=1000p targ v(out_dn_post) val=$&low fall=1 td=1000p
let edges = vector(8)
let edges[0] = rise_up
let edges[1] = fall_up
let edges[2] = rise_dn
let edges[3] = fall_dn
let edges[4] = rise_up_post
let edges[5] = fall_up_post
let edges[6] = rise_dn_post
let edges[7] = fall_dn_post
let out_edge_ps = vecmax(edges)*1e12

* CLOCK EDGES AT THE SERIALISER PINS
meas tran ck0_rise trig v(ck0) val=$&low rise=1 td=2950p targ v(ck0) val=$&high rise=1 td=2950p
meas tran ck0_fall trig v(ck0) val=$&high fall=1 td=2950p targ v(ck0) val=$&low fall=1 td=2950p
meas tran ck90_rise trig v(ck90) val=$&low rise=1 td=2950p targ v(ck90) val=$&high rise=1 td=2950p
meas tran ck90_fall trig v(ck90) val=$&high fall=1 td=2950p targ v(ck90) val=$&low fall=1 td=2950p
meas tran ck180_rise trig v(ck180) val=$&low rise=1 td=2950p targ v(ck180) val=$&high rise=1 td=2950p
meas tran ck180_fall trig v(ck180) val=$&high fall=1 td=2950p targ v(ck180) val=$&low fall=1 td=2950p
meas tran ck270_rise trig v(ck270) val=$&low rise=1 td=2950p targ v(ck270) val=$&high rise=1 td=2950p
meas tran ck270_fall trig v(ck270) val=$&high fall=1 td=2950p targ v(ck270) val=$&low fall=1 td=2950p
let clock_edges = vector(8)
let clock_edges[0] = ck0_rise
let clock_edges[1] = ck0_fall
let clock_edges[2] = ck90_rise
let clock_edges[3] = ck90_fall
let clock_edges[4] = ck180_rise
let clock_edges[5] = ck180_fall
let clock_edges[6] = ck270_rise
let clock_edges[7] = ck270_fall
let clock_edge_ps = vecmax(clock_edges)*1e12

* SUPPLY POWER
* Clock buffer and four serialisers over sixteen cycles
meas tran supply_current avg i(vsup) from=1000p to=9000p
let supply_power_uw = -supply_current*v(vdd)[0]*1e6

* LATENCY
* Symbol 12 of the up rail (cycle 3, slot 0) rises. Every slot is timed from the
* nominal rising edge of ck0 at the start of its word, plus a quarter period per slot.
meas tran t_ref when v(out_up)=$&half rise=1 td=1600p
let latency_ps = t_ref*1e12 - 1500

* EDGE TIMES
* Every change of every rail from cycle 2 on, as the time from its slot start to its 50% crossing.
* Each crossing is looked for from half a UI before its slot start plus the latency.
let tstart = 1437.5e-12 + latency_ps*1e-12
meas tran e_up_12 when v(out_up)=$&half rise=1 td=$&tstart
let e_up_12 = e_up_12*1e12 - 1500
let tstart = 1687.5e-12 + latency_ps*1e-12
meas tran e_up_14 when v(out_up)=$&half fall=1 td=$&tstart
let e_up_14 = e_up_14*1e12 - 1750
let tstart = 2187.5e-12 + latency_ps*1e-12
meas tran e_up_18 when v(out_up)=$&half rise=1 td=$&tstart
let e_up_18 = e_up_18*1e12 - 2250
let tstart = 2312.5e-12 + latency_ps*1e-12
meas tran e_up_19 when v(out_up)=$&half fall=1 td=$&tstart
let e_up_19 = e_up_19*1e12 - 2375
let tstart = 2937.5e-12 + latency_ps*1e-12
meas tran e_up_24 when v(out_up)=$&half rise=1 td=$&tstart
let e_up_24 = e_up_24*1e12 - 3000
let tstart = 3437.5e-12 + latency_ps*1e-12
meas tran e_up_28 when v(out_up)=$&half fall=1 td=$&tstart
let e_up_28 = e_up_28*1e12 - 3500
let tstart = 4187.5e-12 + latency_ps*1e-12
meas tran e_up_34 when v(out_up)=$&half rise=1 td=$&tstart
let e_up_34 = e_up_34*1e12 - 4250
let tstart = 4312.5e-12 + latency_ps*1e-12
meas tran e_up_35 when v(out_up)=$&half fall=1 td=$&tstart
let e_up_35 = e_up_35*1e12 - 4375
let tstart = 4437.5e-12 + latency_ps*1e-12
meas tran e_up_36 when v(out_up)=$&half rise=1 td=$&tstart
let e_up_36 = e_up_36*1e12 - 4500
let tstart = 4687.5e-12 + latency_ps*1e-12
meas tran e_up_38 when v(out_up)=$&half fall=1 td=$&tstart
let e_up_38 = e_up_38*1e12 - 4750
let tstart = 4937.5e-12 + latency_ps*1e-12
meas tran e_up_40 when v(out_up)=$&half rise=1 td=$&tstart
let e_up_40 = e_up_40*1e12 - 5000
let tstart = 5312.5e-12 + latency_ps*1e-12
meas tran e_up_43 when v(out_up)=$&half fall=1 td=$&tstart
let e_up_43 = e_up_43*1e12 - 5375
let tstart = 5437.5e-12 + latency_ps*1e-12
meas tran e_up_44 when v(out_up)=$&half rise=1 td=$&tstart
let e_up_44 = e_up_44*1e12 - 5500
let tstart = 5562.5e-12 + latency_ps*1e-12
meas tran e_up_45 when v(out_up)=$&half fall=1 td=$&tstart
let e_up_45 = e_up_45*1e12 - 5625
let tstart = 5687.5e-12 + latency_ps*1e-12
meas tran e_up_46 when v(out_up)=$&half rise=1 td=$&tstart
let e_up_46 = e_up_46*1e12 - 5750
let tstart = 5812.5e-12 + latency_ps*1e-12
meas tran e_up_47 when v(out_up)=$&half fall=1 td=$&tstart
let e_up_47 = e_up_47*1e12 - 5875
let tstart = 6062.5e-12 + latency_ps*1e-12
meas tran e_up_49 when v(out_up)=$&half rise=1 td=$&tstart
let e_up_49 = e_up_49*1e12 - 6125
let tstart = 6687.5e-12 + latency_ps*1e-12
meas tran e_up_54 when v(out_up)=$&half fall=1 td=$&tstart
let e_up_54 = e_up_54*1e12 - 6750
let tstart = 6812.5e-12 + latency_ps*1e-12
meas tran e_up_55 when v(out_up)=$&half rise=1 td=$&tstart
let e_up_55 = e_up_55*1e12 - 6875
let tstart = 6937.5e-12 + latency_ps*1e-12
meas tran e_up_56 when v(out_up)=$&half fall=1 td=$&tstart
let e_up_56 = e_up_56*1e12 - 7000
let tstart = 7437.5e-12 + latency_ps*1e-12
meas tran e_up_60 when v(out_up)=$&half rise=1 td=$&tstart
let e_up_60 = e_up_60*1e12 - 7500
let tstart = 7812.5e-12 + latency_ps*1e-12
meas tran e_up_63 when v(out_up)=$&half fall=1 td=$&tstart
let e_up_63 = e_up_63*1e12 - 7875
let tstart = 8187.5e-12 + latency_ps*1e-12
meas tran e_up_66 when v(out_up)=$&half rise=1 td=$&tstart
let e_up_66 = e_up_66*1e12 - 8250
let tstart = 8312.5e-12 + latency_ps*1e-12
meas tran e_up_67 when v(out_up)=$&half fall=1 td=$&tstart
let e_up_67 = e_up_67*1e12 - 8375
let tstart = 8562.5e-12 + latency_ps*1e-12
meas tran e_up_69 when v(out_up)=$&half rise=1 td=$&tstart
let e_up_69 = e_up_69*1e12 - 8625
let tstart = 8687.5e-12 + latency_ps*1e-12
meas tran e_up_70 when v(out_up)=$&half fall=1 td=$&tstart
let e_up_70 = e_up_70*1e12 - 8750
let tstart = 8937.5e-12 + latency_ps*1e-12
meas tran e_up_72 when v(out_up)=$&half rise=1 td=$&tstart
let e_up_72 = e_up_72*1e12 - 9000
let tstart = 9187.5e-12 + latency_ps*1e-12
meas tran e_up_74 when v(out_up)=$&half fall=1 td=$&tstart
let e_up_74 = e_up_74*1e12 - 9250
let tstart = 9312.5e-12 + latency_ps*1e-12
meas tran e_up_75 when v(out_up)=$&half rise=1 td=$&tstart
let e_up_75 = e_up_75*1e12 - 9375
let tstart = 9562.5e-12 + latency_ps*1e-12
meas tran e_up_77 when v(out_up)=$&half fall=1 td=$&tstart
let e_up_77 = e_up_77*1e12 - 9625
let tstart = 9687.5e-12 + latency_ps*1e-12
meas tran e_up_78 when v(out_up)=$&half rise=1 td=$&tstart
let e_up_78 = e_up_78*1e12 - 9750
let tstart = 9812.5e-12 + latency_ps*1e-12
meas tran e_up_79 when v(out_up)=$&half fall=1 td=$&tstart
let e_up_79 = e_up_79*1e12 - 9875
let tstart = 9937.5e-12 + latency_ps*1e-12
meas tran e_up_80 when v(out_up)=$&half rise=1 td=$&tstart
let e_up_80 = e_up_80*1e12 - 10000
let tstart = 10187.5e-12 + latency_ps*1e-12
meas tran e_up_82 when v(out_up)=$&half fall=1 td=$&tstart
let e_up_82 = e_up_82*1e12 - 10250
let tstart = 10312.5e-12 + latency_ps*1e-12
meas tran e_up_83 when v(out_up)=$&half rise=1 td=$&tstart
let e_up_83 = e_up_83*1e12 - 10375
let tstart = 10812.5e-12 + latency_ps*1e-12
meas tran e_up_87 when v(out_up)=$&half fall=1 td=$&tstart
let e_up_87 = e_up_87*1e12 - 10875
let tstart = 10937.5e-12 + latency_ps*1e-12
meas tran e_up_88 when v(out_up)=$&half rise=1 td=$&tstart
let e_up_88 = e_up_88*1e12 - 11000
let tstart = 11187.5e-12 + latency_ps*1e-12
meas tran e_up_90 when v(out_up)=$&half fall=1 td=$&tstart
let e_up_90 = e_up_90*1e12 - 11250
let tstart = 11562.5e-12 + latency_ps*1e-12
meas tran e_up_93 when v(out_up)=$&half rise=1 td=$&tstart
let e_up_93 = e_up_93*1e12 - 11625
let tstart = 11812.5e-12 + latency_ps*1e-12
meas tran e_up_95 when v(out_up)=$&half fall=1 td=$&tstart
let e_up_95 = e_up_95*1e12 - 11875
let tstart = 1062.5e-12 + latency_ps*1e-12
meas tran e_dn_9 when v(out_dn)=$&half fall=1 td=$&tstart
let e_dn_9 = e_dn_9*1e12 - 1125
let tstart = 1812.5e-12 + latency_ps*1e-12
meas tran e_dn_15 when v(out_dn)=$&half rise=1 td=$&tstart
let e_dn_15 = e_dn_15*1e12 - 1875
let tstart = 1937.5e-12 + latency_ps*1e-12
meas tran e_dn_16 when v(out_dn)=$&half fall=1 td=$&tstart
let e_dn_16 = e_dn_16*1e12 - 2000
let tstart = 2562.5e-12 + latency_ps*1e-12
meas tran e_dn_21 when v(out_dn)=$&half rise=1 td=$&tstart
let e_dn_21 = e_dn_21*1e12 - 2625
let tstart = 2812.5e-12 + latency_ps*1e-12
meas tran e_dn_23 when v(out_dn)=$&half fall=1 td=$&tstart
let e_dn_23 = e_dn_23*1e12 - 2875
let tstart = 3312.5e-12 + latency_ps*1e-12
meas tran e_dn_27 when v(out_dn)=$&half rise=1 td=$&tstart
let e_dn_27 = e_dn_27*1e12 - 3375
let tstart = 3437.5e-12 + latency_ps*1e-12
meas tran e_dn_28 when v(out_dn)=$&half fall=1 td=$&tstart
let e_dn_28 = e_dn_28*1e12 - 3500
let tstart = 3562.5e-12 + latency_ps*1e-12
meas tran e_dn_29 when v(out_dn)=$&half rise=1 td=$&tstart
let e_dn_29 = e_dn_29*1e12 - 3625
let tstart = 3687.5e-12 + latency_ps*1e-12
meas tran e_dn_30 when v(out_dn)=$&half fall=1 td=$&tstart
let e_dn_30 = e_dn_30*1e12 - 3750
let tstart = 4062.5e-12 + latency_ps*1e-12
meas tran e_dn_33 when v(out_dn)=$&half rise=1 td=$&tstart
let e_dn_33 = e_dn_33*1e12 - 4125
let tstart = 4562.5e-12 + latency_ps*1e-12
meas tran e_dn_37 when v(out_dn)=$&half fall=1 td=$&tstart
let e_dn_37 = e_dn_37*1e12 - 4625
let tstart = 4812.5e-12 + latency_ps*1e-12
meas tran e_dn_39 when v(out_dn)=$&half rise=1 td=$&tstart
let e_dn_39 = e_dn_39*1e12 - 4875
let tstart = 4937.5e-12 + latency_ps*1e-12
meas tran e_dn_40 when v(out_dn)=$&half fall=1 td=$&tstart
let e_dn_40 = e_dn_40*1e12 - 5000
let tstart = 5312.5e-12 + latency_ps*1e-12
meas tran e_dn_43 when v(out_dn)=$&half rise=1 td=$&tstart
let e_dn_43 = e_dn_43*1e12 - 5375
let tstart = 5437.5e-12 + latency_ps*1e-12
meas tran e_dn_44 when v(out_dn)=$&half fall=1 td=$&tstart
let e_dn_44 = e_dn_44*1e12 - 5500
let tstart = 5562.5e-12 + latency_ps*1e-12
meas tran e_dn_45 when v(out_dn)=$&half rise=1 td=$&tstart
let e_dn_45 = e_dn_45*1e12 - 5625
let tstart = 5812.5e-12 + latency_ps*1e-12
meas tran e_dn_47 when v(out_dn)=$&half fall=1 td=$&tstart
let e_dn_47 = e_dn_47*1e12 - 5875
let tstart = 6062.5e-12 + latency_ps*1e-12
meas tran e_dn_49 when v(out_dn)=$&half rise=1 td=$&tstart
let e_dn_49 = e_dn_49*1e12 - 6125
let tstart = 6437.5e-12 + latency_ps*1e-12
meas tran e_dn_52 when v(out_dn)=$&half fall=1 td=$&tstart
let e_dn_52 = e_dn_52*1e12 - 6500
let tstart = 6562.5e-12 + latency_ps*1e-12
meas tran e_dn_53 when v(out_dn)=$&half rise=1 td=$&tstart
let e_dn_53 = e_dn_53*1e12 - 6625
let tstart = 6687.5e-12 + latency_ps*1e-12
meas tran e_dn_54 when v(out_dn)=$&half fall=1 td=$&tstart
let e_dn_54 = e_dn_54*1e12 - 6750
let tstart = 6812.5e-12 + latency_ps*1e-12
meas tran e_dn_55 when v(out_dn)=$&half rise=1 td=$&tstart
let e_dn_55 = e_dn_55*1e12 - 6875
let tstart = 6937.5e-12 + latency_ps*1e-12
meas tran e_dn_56 when v(out_dn)=$&half fall=1 td=$&tstart
let e_dn_56 = e_dn_56*1e12 - 7000
let tstart = 7187.5e-12 + latency_ps*1e-12
meas tran e_dn_58 when v(out_dn)=$&half rise=1 td=$&tstart
let e_dn_58 = e_dn_58*1e12 - 7250
let tstart = 7812.5e-12 + latency_ps*1e-12
meas tran e_dn_63 when v(out_dn)=$&half fall=1 td=$&tstart
let e_dn_63 = e_dn_63*1e12 - 7875
let tstart = 7937.5e-12 + latency_ps*1e-12
meas tran e_dn_64 when v(out_dn)=$&half rise=1 td=$&tstart
let e_dn_64 = e_dn_64*1e12 - 8000
let tstart = 8062.5e-12 + latency_ps*1e-12
meas tran e_dn_65 when v(out_dn)=$&half fall=1 td=$&tstart
let e_dn_65 = e_dn_65*1e12 - 8125
let tstart = 8562.5e-12 + latency_ps*1e-12
meas tran e_dn_69 when v(out_dn)=$&half rise=1 td=$&tstart
let e_dn_69 = e_dn_69*1e12 - 8625
let tstart = 8937.5e-12 + latency_ps*1e-12
meas tran e_dn_72 when v(out_dn)=$&half fall=1 td=$&tstart
let e_dn_72 = e_dn_72*1e12 - 9000
let tstart = 9312.5e-12 + latency_ps*1e-12
meas tran e_dn_75 when v(out_dn)=$&half rise=1 td=$&tstart
let e_dn_75 = e_dn_75*1e12 - 9375
let tstart = 9437.5e-12 + latency_ps*1e-12
meas tran e_dn_76 when v(out_dn)=$&half fall=1 td=$&tstart
let e_dn_76 = e_dn_76*1e12 - 9500
let tstart = 9687.5e-12 + latency_ps*1e-12
meas tran e_dn_78 when v(out_dn)=$&half rise=1 td=$&tstart
let e_dn_78 = e_dn_78*1e12 - 9750
let tstart = 9812.5e-12 + latency_ps*1e-12
meas tran e_dn_79 when v(out_dn)=$&half fall=1 td=$&tstart
let e_dn_79 = e_dn_79*1e12 - 9875
let tstart = 10062.5e-12 + latency_ps*1e-12
meas tran e_dn_81 when v(out_dn)=$&half rise=1 td=$&tstart
let e_dn_81 = e_dn_81*1e12 - 10125
let tstart = 10312.5e-12 + latency_ps*1e-12
meas tran e_dn_83 when v(out_dn)=$&half fall=1 td=$&tstart
let e_dn_83 = e_dn_83*1e12 - 10375
let tstart = 10437.5e-12 + latency_ps*1e-12
meas tran e_dn_84 when v(out_dn)=$&half rise=1 td=$&tstart
let e_dn_84 = e_dn_84*1e12 - 10500
let tstart = 10687.5e-12 + latency_ps*1e-12
meas tran e_dn_86 when v(out_dn)=$&half fall=1 td=$&tstart
let e_dn_86 = e_dn_86*1e12 - 10750
let tstart = 10812.5e-12 + latency_ps*1e-12
meas tran e_dn_87 when v(out_dn)=$&half rise=1 td=$&tstart
let e_dn_87 = e_dn_87*1e12 - 10875
let tstart = 10937.5e-12 + latency_ps*1e-12
meas tran e_dn_88 when v(out_dn)=$&half fall=1 td=$&tstart
let e_dn_88 = e_dn_88*1e12 - 11000
let tstart = 11062.5e-12 + latency_ps*1e-12
meas tran e_dn_89 when v(out_dn)=$&half rise=1 td=$&tstart
let e_dn_89 = e_dn_89*1e12 - 11125
let tstart = 11312.5e-12 + latency_ps*1e-12
meas tran e_dn_91 when v(out_dn)=$&half fall=1 td=$&tstart
let e_dn_91 = e_dn_91*1e12 - 11375
let tstart = 11437.5e-12 + latency_ps*1e-12
meas tran e_dn_92 when v(out_dn)=$&half rise=1 td=$&tstart
let e_dn_92 = e_dn_92*1e12 - 11500
let tstart = 937.5e-12 + latency_ps*1e-12
meas tran e_up_post_8 when v(out_up_post)=$&half fall=1 td=$&tstart
let e_up_post_8 = e_up_post_8*1e12 - 1000
let tstart = 1562.5e-12 + latency_ps*1e-12
meas tran e_up_post_13 when v(out_up_post)=$&half rise=1 td=$&tstart
let e_up_post_13 = e_up_post_13*1e12 - 1625
let tstart = 1812.5e-12 + latency_ps*1e-12
meas tran e_up_post_15 when v(out_up_post)=$&half fall=1 td=$&tstart
let e_up_post_15 = e_up_post_15*1e12 - 1875
let tstart = 2312.5e-12 + latency_ps*1e-12
meas tran e_up_post_19 when v(out_up_post)=$&half rise=1 td=$&tstart
let e_up_post_19 = e_up_post_19*1e12 - 2375
let tstart = 2437.5e-12 + latency_ps*1e-12
meas tran e_up_post_20 when v(out_up_post)=$&half fall=1 td=$&tstart
let e_up_post_20 = e_up_post_20*1e12 - 2500
let tstart = 3062.5e-12 + latency_ps*1e-12
meas tran e_up_post_25 when v(out_up_post)=$&half rise=1 td=$&tstart
let e_up_post_25 = e_up_post_25*1e12 - 3125
let tstart = 3562.5e-12 + latency_ps*1e-12
meas tran e_up_post_29 when v(out_up_post)=$&half fall=1 td=$&tstart
let e_up_post_29 = e_up_post_29*1e12 - 3625
let tstart = 4312.5e-12 + latency_ps*1e-12
meas tran e_up_post_35 when v(out_up_post)=$&half rise=1 td=$&tstart
let e_up_post_35 = e_up_post_35*1e12 - 4375
let tstart = 4437.5e-12 + latency_ps*1e-12
meas tran e_up_post_36 when v(out_up_post)=$&half fall=1 td=$&tstart
let e_up_post_36 = e_up_post_36*1e12 - 4500
let tstart = 4562.5e-12 + latency_ps*1e-12
meas tran e_up_post_37 when v(out_up_post)=$&half rise=1 td=$&tstart
let e_up_post_37 = e_up_post_37*1e12 - 4625
let tstart = 4812.5e-12 + latency_ps*1e-12
meas tran e_up_post_39 when v(out_up_post)=$&half fall=1 td=$&tstart
let e_up_post_39 = e_up_post_39*1e12 - 4875
let tstart = 5062.5e-12 + latency_ps*1e-12
meas tran e_up_post_41 when v(out_up_post)=$&half rise=1 td=$&tstart
let e_up_post_41 = e_up_post_41*1e12 - 5125
let tstart = 5437.5e-12 + latency_ps*1e-12
meas tran e_up_post_44 when v(out_up_post)=$&half fall=1 td=$&tstart
let e_up_post_44 = e_up_post_44*1e12 - 5500
let tstart = 5562.5e-12 + latency_ps*1e-12
meas tran e_up_post_45 when v(out_up_post)=$&half rise=1 td=$&tstart
let e_up_post_45 = e_up_post_45*1e12 - 5625
let tstart = 5687.5e-12 + latency_ps*1e-12
meas tran e_up_post_46 when v(out_up_post)=$&half fall=1 td=$&tstart
let e_up_post_46 = e_up_post_46*1e12 - 5750
let tstart = 5812.5e-12 + latency_ps*1e-12
meas tran e_up_post_47 when v(out_up_post)=$&half rise=1 td=$&tstart
let e_up_post_47 = e_up_post_47*1e12 - 5875
let tstart = 5937.5e-12 + latency_ps*1e-12
meas tran e_up_post_48 when v(out_up_post)=$&half fall=1 td=$&tstart
let e_up_post_48 = e_up_post_48*1e12 - 6000
let tstart = 6187.5e-12 + latency_ps*1e-12
meas tran e_up_post_50 when v(out_up_post)=$&half rise=1 td=$&tstart
let e_up_post_50 = e_up_post_50*1e12 - 6250
let tstart = 6812.5e-12 + latency_ps*1e-12
meas tran e_up_post_55 when v(out_up_post)=$&half fall=1 td=$&tstart
let e_up_post_55 = e_up_post_55*1e12 - 6875
let tstart = 6937.5e-12 + latency_ps*1e-12
meas tran e_up_post_56 when v(out_up_post)=$&half rise=1 td=$&tstart
let e_up_post_56 = e_up_post_56*1e12 - 7000
let tstart = 7062.5e-12 + latency_ps*1e-12
meas tran e_up_post_57 when v(out_up_post)=$&half fall=1 td=$&tstart
let e_up_post_57 = e_up_post_57*1e12 - 7125
let tstart = 7562.5e-12 + latency_ps*1e-12
meas tran e_up_post_61 when v(out_up_post)=$&half rise=1 td=$&tstart
let e_up_post_61 = e_up_post_61*1e12 - 7625
let tstart = 7937.5e-12 + latency_ps*1e-12
meas tran e_up_post_64 when v(out_up_post)=$&half fall=1 td=$&tstart
let e_up_post_64 = e_up_post_64*1e12 - 8000
let tstart = 8312.5e-12 + latency_ps*1e-12
meas tran e_up_post_67 when v(out_up_post)=$&half rise=1 td=$&tstart
let e_up_post_67 = e_up_post_67*1e12 - 8375
let tstart = 8437.5e-12 + latency_ps*1e-12
meas tran e_up_post_68 when v(out_up_post)=$&half fall=1 td=$&tstart
let e_up_post_68 = e_up_post_68*1e12 - 8500
let tstart = 8687.5e-12 + latency_ps*1e-12
meas tran e_up_post_70 when v(out_up_post)=$&half rise=1 td=$&tstart
let e_up_post_70 = e_up_post_70*1e12 - 8750
let tstart = 8812.5e-12 + latency_ps*1e-12
meas tran e_up_post_71 when v(out_up_post)=$&half fall=1 td=$&tstart
let e_up_post_71 = e_up_post_71*1e12 - 8875
let tstart = 9062.5e-12 + latency_ps*1e-12
meas tran e_up_post_73 when v(out_up_post)=$&half rise=1 td=$&tstart
let e_up_post_73 = e_up_post_73*1e12 - 9125
let tstart = 9312.5e-12 + latency_ps*1e-12
meas tran e_up_post_75 when v(out_up_post)=$&half fall=1 td=$&tstart
let e_up_post_75 = e_up_post_75*1e12 - 9375
let tstart = 9437.5e-12 + latency_ps*1e-12
meas tran e_up_post_76 when v(out_up_post)=$&half rise=1 td=$&tstart
let e_up_post_76 = e_up_post_76*1e12 - 9500
let tstart = 9687.5e-12 + latency_ps*1e-12
meas tran e_up_post_78 when v(out_up_post)=$&half fall=1 td=$&tstart
let e_up_post_78 = e_up_post_78*1e12 - 9750
let tstart = 9812.5e-12 + latency_ps*1e-12
meas tran e_up_post_79 when v(out_up_post)=$&half rise=1 td=$&tstart
let e_up_post_79 = e_up_post_79*1e12 - 9875
let tstart = 9937.5e-12 + latency_ps*1e-12
meas tran e_up_post_80 when v(out_up_post)=$&half fall=1 td=$&tstart
let e_up_post_80 = e_up_post_80*1e12 - 10000
let tstart = 10062.5e-12 + latency_ps*1e-12
meas tran e_up_post_81 when v(out_up_post)=$&half rise=1 td=$&tstart
let e_up_post_81 = e_up_post_81*1e12 - 10125
let tstart = 10312.5e-12 + latency_ps*1e-12
meas tran e_up_post_83 when v(out_up_post)=$&half fall=1 td=$&tstart
let e_up_post_83 = e_up_post_83*1e12 - 10375
let tstart = 10437.5e-12 + latency_ps*1e-12
meas tran e_up_post_84 when v(out_up_post)=$&half rise=1 td=$&tstart
let e_up_post_84 = e_up_post_84*1e12 - 10500
let tstart = 10937.5e-12 + latency_ps*1e-12
meas tran e_up_post_88 when v(out_up_post)=$&half fall=1 td=$&tstart
let e_up_post_88 = e_up_post_88*1e12 - 11000
let tstart = 11062.5e-12 + latency_ps*1e-12
meas tran e_up_post_89 when v(out_up_post)=$&half rise=1 td=$&tstart
let e_up_post_89 = e_up_post_89*1e12 - 11125
let tstart = 11312.5e-12 + latency_ps*1e-12
meas tran e_up_post_91 when v(out_up_post)=$&half fall=1 td=$&tstart
let e_up_post_91 = e_up_post_91*1e12 - 11375
let tstart = 11687.5e-12 + latency_ps*1e-12
meas tran e_up_post_94 when v(out_up_post)=$&half rise=1 td=$&tstart
let e_up_post_94 = e_up_post_94*1e12 - 11750
let tstart = 1187.5e-12 + latency_ps*1e-12
meas tran e_dn_post_10 when v(out_dn_post)=$&half fall=1 td=$&tstart
let e_dn_post_10 = e_dn_post_10*1e12 - 1250
let tstart = 1937.5e-12 + latency_ps*1e-12
meas tran e_dn_post_16 when v(out_dn_post)=$&half rise=1 td=$&tstart
let e_dn_post_16 = e_dn_post_16*1e12 - 2000
let tstart = 2062.5e-12 + latency_ps*1e-12
meas tran e_dn_post_17 when v(out_dn_post)=$&half fall=1 td=$&tstart
let e_dn_post_17 = e_dn_post_17*1e12 - 2125
let tstart = 2687.5e-12 + latency_ps*1e-12
meas tran e_dn_post_22 when v(out_dn_post)=$&half rise=1 td=$&tstart
let e_dn_post_22 = e_dn_post_22*1e12 - 2750
let tstart = 2937.5e-12 + latency_ps*1e-12
meas tran e_dn_post_24 when v(out_dn_post)=$&half fall=1 td=$&tstart
let e_dn_post_24 = e_dn_post_24*1e12 - 3000
let tstart = 3437.5e-12 + latency_ps*1e-12
meas tran e_dn_post_28 when v(out_dn_post)=$&half rise=1 td=$&tstart
let e_dn_post_28 = e_dn_post_28*1e12 - 3500
let tstart = 3562.5e-12 + latency_ps*1e-12
meas tran e_dn_post_29 when v(out_dn_post)=$&half fall=1 td=$&tstart
let e_dn_post_29 = e_dn_post_29*1e12 - 3625
let tstart = 3687.5e-12 + latency_ps*1e-12
meas tran e_dn_post_30 when v(out_dn_post)=$&half rise=1 td=$&tstart
let e_dn_post_30 = e_dn_post_30*1e12 - 3750
let tstart = 3812.5e-12 + latency_ps*1e-12
meas tran e_dn_post_31 when v(out_dn_post)=$&half fall=1 td=$&tstart
let e_dn_post_31 = e_dn_post_31*1e12 - 3875
let tstart = 4187.5e-12 + latency_ps*1e-12
meas tran e_dn_post_34 when v(out_dn_post)=$&half rise=1 td=$&tstart
let e_dn_post_34 = e_dn_post_34*1e12 - 4250
let tstart = 4687.5e-12 + latency_ps*1e-12
meas tran e_dn_post_38 when v(out_dn_post)=$&half fall=1 td=$&tstart
let e_dn_post_38 = e_dn_post_38*1e12 - 4750
let tstart = 4937.5e-12 + latency_ps*1e-12
meas tran e_dn_post_40 when v(out_dn_post)=$&half rise=1 td=$&tstart
let e_dn_post_40 = e_dn_post_40*1e12 - 5000
let tstart = 5062.5e-12 + latency_ps*1e-12
meas tran e_dn_post_41 when v(out_dn_post)=$&half fall=1 td=$&tstart
let e_dn_post_41 = e_dn_post_41*1e12 - 5125
let tstart = 5437.5e-12 + latency_ps*1e-12
meas tran e_dn_post_44 when v(out_dn_post)=$&half rise=1 td=$&tstart
let e_dn_post_44 = e_dn_post_44*1e12 - 5500
let tstart = 5562.5e-12 + latency_ps*1e-12
meas tran e_dn_post_45 when v(out_dn_post)=$&half fall=1 td=$&tstart
let e_dn_post_45 = e_dn_post_45*1e12 - 5625
let tstart = 5687.5e-12 + latency_ps*1e-12
meas tran e_dn_post_46 when v(out_dn_post)=$&half rise=1 td=$&tstart
let e_dn_post_46 = e_dn_post_46*1e12 - 5750
let tstart = 5937.5e-12 + latency_ps*1e-12
meas tran e_dn_post_48 when v(out_dn_post)=$&half fall=1 td=$&tstart
let e_dn_post_48 = e_dn_post_48*1e12 - 6000
let tstart = 6187.5e-12 + latency_ps*1e-12
meas tran e_dn_post_50 when v(out_dn_post)=$&half rise=1 td=$&tstart
let e_dn_post_50 = e_dn_post_50*1e12 - 6250
let tstart = 6562.5e-12 + latency_ps*1e-12
meas tran e_dn_post_53 when v(out_dn_post)=$&half fall=1 td=$&tstart
let e_dn_post_53 = e_dn_post_53*1e12 - 6625
let tstart = 6687.5e-12 + latency_ps*1e-12
meas tran e_dn_post_54 when v(out_dn_post)=$&half rise=1 td=$&tstart
let e_dn_post_54 = e_dn_post_54*1e12 - 6750
let tstart = 6812.5e-12 + latency_ps*1e-12
meas tran e_dn_post_55 when v(out_dn_post)=$&half fall=1 td=$&tstart
let e_dn_post_55 = e_dn_post_55*1e12 - 6875
let tstart = 6937.5e-12 + latency_ps*1e-12
meas tran e_dn_post_56 when v(out_dn_post)=$&half rise=1 td=$&tstart
let e_dn_post_56 = e_dn_post_56*1e12 - 7000
let tstart = 7062.5e-12 + latency_ps*1e-12
meas tran e_dn_post_57 when v(out_dn_post)=$&half fall=1 td=$&tstart
let e_dn_post_57 = e_dn_post_57*1e12 - 7125
let tstart = 7312.5e-12 + latency_ps*1e-12
meas tran e_dn_post_59 when v(out_dn_post)=$&half rise=1 td=$&tstart
let e_dn_post_59 = e_dn_post_59*1e12 - 7375
let tstart = 7937.5e-12 + latency_ps*1e-12
meas tran e_dn_post_64 when v(out_dn_post)=$&half fall=1 td=$&tstart
let e_dn_post_64 = e_dn_post_64*1e12 - 8000
let tstart = 8062.5e-12 + latency_ps*1e-12
meas tran e_dn_post_65 when v(out_dn_post)=$&half rise=1 td=$&tstart
let e_dn_post_65 = e_dn_post_65*1e12 - 8125
let tstart = 8187.5e-12 + latency_ps*1e-12
meas tran e_dn_post_66 when v(out_dn_post)=$&half fall=1 td=$&tstart
let e_dn_post_66 = e_dn_post_66*1e12 - 8250
let tstart = 8687.5e-12 + latency_ps*1e-12
meas tran e_dn_post_70 when v(out_dn_post)=$&half rise=1 td=$&tstart
let e_dn_post_70 = e_dn_post_70*1e12 - 8750
let tstart = 9062.5e-12 + latency_ps*1e-12
meas tran e_dn_post_73 when v(out_dn_post)=$&half fall=1 td=$&tstart
let e_dn_post_73 = e_dn_post_73*1e12 - 9125
let tstart = 9437.5e-12 + latency_ps*1e-12
meas tran e_dn_post_76 when v(out_dn_post)=$&half rise=1 td=$&tstart
let e_dn_post_76 = e_dn_post_76*1e12 - 9500
let tstart = 9562.5e-12 + latency_ps*1e-12
meas tran e_dn_post_77 when v(out_dn_post)=$&half fall=1 td=$&tstart
let e_dn_post_77 = e_dn_post_77*1e12 - 9625
let tstart = 9812.5e-12 + latency_ps*1e-12
meas tran e_dn_post_79 when v(out_dn_post)=$&half rise=1 td=$&tstart
let e_dn_post_79 = e_dn_post_79*1e12 - 9875
let tstart = 9937.5e-12 + latency_ps*1e-12
meas tran e_dn_post_80 when v(out_dn_post)=$&half fall=1 td=$&tstart
let e_dn_post_80 = e_dn_post_80*1e12 - 10000
let tstart = 10187.5e-12 + latency_ps*1e-12
meas tran e_dn_post_82 when v(out_dn_post)=$&half rise=1 td=$&tstart
let e_dn_post_82 = e_dn_post_82*1e12 - 10250
let tstart = 10437.5e-12 + latency_ps*1e-12
meas tran e_dn_post_84 when v(out_dn_post)=$&half fall=1 td=$&tstart
let e_dn_post_84 = e_dn_post_84*1e12 - 10500
let tstart = 10562.5e-12 + latency_ps*1e-12
meas tran e_dn_post_85 when v(out_dn_post)=$&half rise=1 td=$&tstart
let e_dn_post_85 = e_dn_post_85*1e12 - 10625
let tstart = 10812.5e-12 + latency_ps*1e-12
meas tran e_dn_post_87 when v(out_dn_post)=$&half fall=1 td=$&tstart
let e_dn_post_87 = e_dn_post_87*1e12 - 10875
let tstart = 10937.5e-12 + latency_ps*1e-12
meas tran e_dn_post_88 when v(out_dn_post)=$&half rise=1 td=$&tstart
let e_dn_post_88 = e_dn_post_88*1e12 - 11000
let tstart = 11062.5e-12 + latency_ps*1e-12
meas tran e_dn_post_89 when v(out_dn_post)=$&half fall=1 td=$&tstart
let e_dn_post_89 = e_dn_post_89*1e12 - 11125
let tstart = 11187.5e-12 + latency_ps*1e-12
meas tran e_dn_post_90 when v(out_dn_post)=$&half rise=1 td=$&tstart
let e_dn_post_90 = e_dn_post_90*1e12 - 11250
let tstart = 11437.5e-12 + latency_ps*1e-12
meas tran e_dn_post_92 when v(out_dn_post)=$&half fall=1 td=$&tstart
let e_dn_post_92 = e_dn_post_92*1e12 - 11500
let tstart = 11562.5e-12 + latency_ps*1e-12
meas tran e_dn_post_93 when v(out_dn_post)=$&half rise=1 td=$&tstart
let e_dn_post_93 = e_dn_post_93*1e12 - 11625

* SPREAD AND SKEW
* Per phase and direction: the spread of the edge times over all four rails and their mean.
let slot0_fall = vector(26)
let slot0_fall[0] = e_up_28
let slot0_fall[1] = e_up_56
let slot0_fall[2] = e_dn_16
let slot0_fall[3] = e_dn_28
let slot0_fall[4] = e_dn_40
let slot0_fall[5] = e_dn_44
let slot0_fall[6] = e_dn_52
let slot0_fall[7] = e_dn_56
let slot0_fall[8] = e_dn_72
let slot0_fall[9] = e_dn_76
let slot0_fall[10] = e_dn_88
let slot0_fall[11] = e_up_post_8
let slot0_fall[12] = e_up_post_20
let slot0_fall[13] = e_up_post_36
let slot0_fall[14] = e_up_post_44
let slot0_fall[15] = e_up_post_48
let slot0_fall[16] = e_up_post_64
let slot0_fall[17] = e_up_post_68
let slot0_fall[18] = e_up_post_80
let slot0_fall[19] = e_up_post_88
let slot0_fall[20] = e_dn_post_24
let slot0_fall[21] = e_dn_post_48
let slot0_fall[22] = e_dn_post_64
let slot0_fall[23] = e_dn_post_80
let slot0_fall[24] = e_dn_post_84
let slot0_fall[25] = e_dn_post_92
let spread_0_fall = vecmax(slot0_fall) - vecmin(slot0_fall)
let mean_0_fall = mean(slot0_fall)
let slot0_rise = vector(22)
let slot0_rise[0] = e_up_12
let slot0_rise[1] = e_up_24
let slot0_rise[2] = e_up_36
let slot0_rise[3] = e_up_40
let slot0_rise[4] = e_up_44
let slot0_rise[5] = e_up_60
let slot0_rise[6] = e_up_72
let slot0_rise[7] = e_up_80
let slot0_rise[8] = e_up_88
let slot0_rise[9] = e_dn_64
let slot0_rise[10] = e_dn_84
let slot0_rise[11] = e_dn_92
let slot0_rise[12] = e_up_post_56
let slot0_rise[13] = e_up_post_76
let slot0_rise[14] = e_up_post_84
let slot0_rise[15] = e_dn_post_16
let slot0_rise[16] = e_dn_post_28
let slot0_rise[17] = e_dn_post_40
let slot0_rise[18] = e_dn_post_44
let slot0_rise[19] = e_dn_post_56
let slot0_rise[20] = e_dn_post_76
let slot0_rise[21] = e_dn_post_88
let spread_0_rise = vecmax(slot0_rise) - vecmin(slot0_rise)
let mean_0_rise = mean(slot0_rise)
let slot1_fall = vector(16)
let slot1_fall[0] = e_up_45
let slot1_fall[1] = e_up_77
let slot1_fall[2] = e_dn_9
let slot1_fall[3] = e_dn_37
let slot1_fall[4] = e_dn_65
let slot1_fall[5] = e_up_post_29
let slot1_fall[6] = e_up_post_57
let slot1_fall[7] = e_dn_post_17
let slot1_fall[8] = e_dn_post_29
let slot1_fall[9] = e_dn_post_41
let slot1_fall[10] = e_dn_post_45
let slot1_fall[11] = e_dn_post_53
let slot1_fall[12] = e_dn_post_57
let slot1_fall[13] = e_dn_post_73
let slot1_fall[14] = e_dn_post_77
let slot1_fall[15] = e_dn_post_89
let spread_1_fall = vecmax(slot1_fall) - vecmin(slot1_fall)
let mean_1_fall = mean(slot1_fall)
let slot1_rise = vector(24)
let slot1_rise[0] = e_up_49
let slot1_rise[1] = e_up_69
let slot1_rise[2] = e_up_93
let slot1_rise[3] = e_dn_21
let slot1_rise[4] = e_dn_29
let slot1_rise[5] = e_dn_33
let slot1_rise[6] = e_dn_45
let slot1_rise[7] = e_dn_49
let slot1_rise[8] = e_dn_53
let slot1_rise[9] = e_dn_69
let slot1_rise[10] = e_dn_81
let slot1_rise[11] = e_dn_89
let slot1_rise[12] = e_up_post_13
let slot1_rise[13] = e_up_post_25
let slot1_rise[14] = e_up_post_37
let slot1_rise[15] = e_up_post_41
let slot1_rise[16] = e_up_post_45
let slot1_rise[17] = e_up_post_61
let slot1_rise[18] = e_up_post_73
let slot1_rise[19] = e_up_post_81
let slot1_rise[20] = e_up_post_89
let slot1_rise[21] = e_dn_post_65
let slot1_rise[22] = e_dn_post_85
let slot1_rise[23] = e_dn_post_93
let spread_1_rise = vecmax(slot1_rise) - vecmin(slot1_rise)
let mean_1_rise = mean(slot1_rise)
let slot2_fall = vector(15)
let slot2_fall[0] = e_up_14
let slot2_fall[1] = e_up_38
let slot2_fall[2] = e_up_54
let slot2_fall[3] = e_up_70
let slot2_fall[4] = e_up_74
let slot2_fall[5] = e_up_82
let slot2_fall[6] = e_up_90
let slot2_fall[7] = e_dn_30
let slot2_fall[8] = e_dn_54
let slot2_fall[9] = e_dn_86
let slot2_fall[10] = e_up_post_46
let slot2_fall[11] = e_up_post_78
let slot2_fall[12] = e_dn_post_10
let slot2_fall[13] = e_dn_post_38
let slot2_fall[14] = e_dn_post_66
let spread_2_fall = vecmax(slot2_fall) - vecmin(slot2_fall)
let mean_2_fall = mean(slot2_fall)
let slot2_rise = vector(19)
let slot2_rise[0] = e_up_18
let slot2_rise[1] = e_up_34
let slot2_rise[2] = e_up_46
let slot2_rise[3] = e_up_66
let slot2_rise[4] = e_up_78
let slot2_rise[5] = e_dn_58
let slot2_rise[6] = e_dn_78
let slot2_rise[7] = e_up_post_50
let slot2_rise[8] = e_up_post_70
let slot2_rise[9] = e_up_post_94
let slot2_rise[10] = e_dn_post_22
let slot2_rise[11] = e_dn_post_30
let slot2_rise[12] = e_dn_post_34
let slot2_rise[13] = e_dn_post_46
let slot2_rise[14] = e_dn_post_50
let slot2_rise[15] = e_dn_post_54
let slot2_rise[16] = e_dn_post_70
let slot2_rise[17] = e_dn_post_82
let slot2_rise[18] = e_dn_post_90
let spread_2_rise = vecmax(slot2_rise) - vecmin(slot2_rise)
let mean_2_rise = mean(slot2_rise)
let slot3_fall = vector(25)
let slot3_fall[0] = e_up_19
let slot3_fall[1] = e_up_35
let slot3_fall[2] = e_up_43
let slot3_fall[3] = e_up_47
let slot3_fall[4] = e_up_63
let slot3_fall[5] = e_up_67
let slot3_fall[6] = e_up_79
let slot3_fall[7] = e_up_87
let slot3_fall[8] = e_up_95
let slot3_fall[9] = e_dn_23
let slot3_fall[10] = e_dn_47
let slot3_fall[11] = e_dn_63
let slot3_fall[12] = e_dn_79
let slot3_fall[13] = e_dn_83
let slot3_fall[14] = e_dn_91
let slot3_fall[15] = e_up_post_15
let slot3_fall[16] = e_up_post_39
let slot3_fall[17] = e_up_post_55
let slot3_fall[18] = e_up_post_71
let slot3_fall[19] = e_up_post_75
let slot3_fall[20] = e_up_post_83
let slot3_fall[21] = e_up_post_91
let slot3_fall[22] = e_dn_post_31
let slot3_fall[23] = e_dn_post_55
let slot3_fall[24] = e_dn_post_87
let spread_3_fall = vecmax(slot3_fall) - vecmin(slot3_fall)
let mean_3_fall = mean(slot3_fall)
let slot3_rise = vector(17)
let slot3_rise[0] = e_up_55
let slot3_rise[1] = e_up_75
let slot3_rise[2] = e_up_83
let slot3_rise[3] = e_dn_15
let slot3_rise[4] = e_dn_27
let slot3_rise[5] = e_dn_39
let slot3_rise[6] = e_dn_43
let slot3_rise[7] = e_dn_55
let slot3_rise[8] = e_dn_75
let slot3_rise[9] = e_dn_87
let slot3_rise[10] = e_up_post_19
let slot3_rise[11] = e_up_post_35
let slot3_rise[12] = e_up_post_47
let slot3_rise[13] = e_up_post_67
let slot3_rise[14] = e_up_post_79
let slot3_rise[15] = e_dn_post_59
let slot3_rise[16] = e_dn_post_79
let spread_3_rise = vecmax(slot3_rise) - vecmin(slot3_rise)
let mean_3_rise = mean(slot3_rise)
let spreads = vector(8)
let rises = vector(4)
let falls = vector(4)
let spreads[0] = spread_0_rise
let spreads[1] = spread_0_fall
let rises[0] = mean_0_rise
let falls[0] = mean_0_fall
let spreads[2] = spread_1_rise
let spreads[3] = spread_1_fall
let rises[1] = mean_1_rise
let falls[1] = mean_1_fall
let spreads[4] = spread_2_rise
let spreads[5] = spread_2_fall
let rises[2] = mean_2_rise
let falls[2] = mean_2_fall
let spreads[6] = spread_3_rise
let spreads[7] = spread_3_fall
let rises[3] = mean_3_rise
let falls[3] = mean_3_fall
let edge_spread_ps = vecmax(spreads)
let rise_phase_skew = vecmax(rises) - vecmin(rises)
let fall_phase_skew = vecmax(falls) - vecmin(falls)
let phase_skew_ps = rise_phase_skew
if fall_phase_skew > rise_phase_skew
  let phase_skew_ps = fall_phase_skew
end
let rise_fall_ps = mean(rises) - mean(falls)
let edges_timed = 164

* BIT SEQUENCE
* Every rail from cycle 2 on, sampled at UI centres
let first = 1062.5e-12 + latency_ps*1e-12
linearize v(out_up) v(out_dn) v(out_up_post) v(out_dn_post)
compose bits_up values 0 0 0 0 1 1 0 0 0 0 1 0 0 0 0 0 1 1 1 1 0 0 0 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1
compose bits_dn values 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1
compose bits_up_post values 0 0 0 0 0 1 1 0 0 0 0 1 0 0 0 0 0 1 1 1 1 0 0 0 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1
compose bits_dn_post values 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1
let bit_errors = 0
let ui = 0
while ui < 87
  let index = floor((tran1.first + ui*125e-12)/1e-12 + 0.5)
  if (v(out_up)[index] > tran1.half) ne (bits_up[ui] > 0.5)
    let bit_errors = bit_errors + 1
  end
  if (v(out_dn)[index] > tran1.half) ne (bits_dn[ui] > 0.5)
    let bit_errors = bit_errors + 1
  end
  if (v(out_up_post)[index] > tran1.half) ne (bits_up_post[ui] > 0.5)
    let bit_errors = bit_errors + 1
  end
  if (v(out_dn_post)[index] > tran1.half) ne (bits_dn_post[ui] > 0.5)
    let bit_errors = bit_errors + 1
  end
  let ui = ui + 1
end
let bits_compared = 348

* FIGURES
let phase_error_ps = tran1.phase_error_ps
let clock_edge_ps = tran1.clock_edge_ps
let setup_margin_ps = tran1.setup_margin_ps
let hold_margin_ps = tran1.hold_margin_ps
let out_edge_ps = tran1.out_edge_ps
let latency_ps = tran1.latency_ps
let edge_spread_ps = tran1.edge_spread_ps
let phase_skew_ps = tran1.phase_skew_ps
let rise_fall_ps = tran1.rise_fall_ps
let edges_timed = tran1.edges_timed
let supply_power_uw = tran1.supply_power_uw
print phase_error_ps clock_edge_ps setup_margin_ps hold_margin_ps out_edge_ps latency_ps edge_spread_ps phase_skew_ps rise_fall_ps edges_timed supply_power_uw bit_errors bits_compared
.endc
.end
