strobe receiver and delay line, code stepped at run time

* SUPPLY
* Ramped from 0 with uic, as in the lane, so the line also shows that it starts by itself.
vsup vdd 0 pwl(0 0 100p {vdd})

* STROBE PADS
* 4 GHz differential strobe, 0.4 V swing around 0.35 V with 40 ps edges, behind 50 ohm into the pads.
vwt wt_src 0 pulse(0.15 0.55 200p 40p 40p 85p 250p)
vwc wc_src 0 pulse(0.55 0.15 200p 40p 40p 85p 250p)
rwt wt_src wck_t 50
rwc wc_src wck_c 50
cpad_t wck_t 0 {200f*cspread}
cpad_c wck_c 0 {200f*cspread}

* CODE
* Each bit comes from a logic flop (2 kohm, 20 ps edges). A new fine code waits up to a period
* and a half for its window and then passes the whole chain, so each code is held for that and
* one more period at the slow corner's delay (4 periods at tap 0 up to 7 at tap 15). A coarse
* move reaches the tree within 5 periods and the line then steps one tap every second period, so a
* move of n taps is held 2n + 4 periods and more.
* Sequence: 0 1 2 3 4 5 6 7 8 63 64 72 119 120 127, with the coarse bits in Gray code
vcode0 code0_src 0 pwl(0 {0*vdd} 2100p {0*vdd} 2120p {1*vdd} 3100p {1*vdd} 3120p {0*vdd} 4100p {0*vdd} 4120p {1*vdd} 5100p {1*vdd} 5120p {0*vdd} 6100p {0*vdd} 6120p {1*vdd} 7100p {1*vdd} 7120p {0*vdd} 8100p {0*vdd} 8120p {1*vdd} 9100p {1*vdd} 9120p {0*vdd} 11100p {0*vdd} 11120p {1*vdd} 15600p {1*vdd} 15620p {0*vdd} 19600p {0*vdd} 19620p {1*vdd} 23600p {1*vdd} 23620p {0*vdd} 25600p {0*vdd} 25620p {1*vdd})
rcode0 code0_src code0 2k
vcode1 code1_src 0 pwl(0 {0*vdd} 3100p {0*vdd} 3120p {1*vdd} 5100p {1*vdd} 5120p {0*vdd} 7100p {0*vdd} 7120p {1*vdd} 9100p {1*vdd} 9120p {0*vdd} 11100p {0*vdd} 11120p {1*vdd} 15600p {1*vdd} 15620p {0*vdd} 19600p {0*vdd} 19620p {1*vdd} 23600p {1*vdd} 23620p {0*vdd} 25600p {0*vdd} 25620p {1*vdd})
rcode1 code1_src code1 2k
vcode2 code2_src 0 pwl(0 {0*vdd} 5100p {0*vdd} 5120p {1*vdd} 9100p {1*vdd} 9120p {0*vdd} 11100p {0*vdd} 11120p {1*vdd} 15600p {1*vdd} 15620p {0*vdd} 19600p {0*vdd} 19620p {1*vdd} 23600p {1*vdd} 23620p {0*vdd} 25600p {0*vdd} 25620p {1*vdd})
rcode2 code2_src code2 2k
vcode3 code3_src 0 pwl(0 {0*vdd} 9100p {0*vdd} 9120p {1*vdd} 11100p {1*vdd} 11120p {0*vdd} 17600p {0*vdd} 17620p {1*vdd} 23600p {1*vdd} 23620p {0*vdd})
rcode3 code3_src code3 2k
vcode4 code4_src 0 pwl(0 {0*vdd})
rcode4 code4_src code4 2k
vcode5 code5_src 0 pwl(0 {0*vdd} 11100p {0*vdd} 11120p {1*vdd} 19600p {1*vdd} 19620p {0*vdd})
rcode5 code5_src code5 2k
vcode6 code6_src 0 pwl(0 {0*vdd} 15600p {0*vdd} 15620p {1*vdd})
rcode6 code6_src code6 2k

* RESET
* The divider reset, which loads the written coarse code into the line, held for the first 1.5 ns.
vrst reset_src 0 pwl(0 {vdd} 1500p {vdd} 1520p 0)
rrst reset_src reset 2k

* STROBE PATH
xrcv wck_t wck_c ck_rcv vdd 0 strobe_receiver
xdly ck_rcv code0 code1 code2 code3 code4 code5 code6 reset ck ckb vdd 0 strobe_delay_line
cw_ck_rcv ck_rcv 0 {cwire*cspread}
* two StrongARM clock inputs (3 fF each) and one divider input (2 fF) on each phase
cload_ck ck 0 {8f*cspread}
cload_ckb ckb 0 {8f*cspread}

.control
tran 2p 27550p 0 2p uic
meas tran vfinal find v(vdd) at=1n
let half = vfinal/2

* RECEIVER DUTY CYCLE
meas tran rcv_r1 when v(ck_rcv)=$&half rise=1 td=1.0n
meas tran rcv_f1 when v(ck_rcv)=$&half fall=1 td=$&rcv_r1
meas tran rcv_r2 when v(ck_rcv)=$&half rise=1 td=$&rcv_f1
let dcd = abs(2*(rcv_f1-rcv_r1)-(rcv_r2-rcv_r1))*1e12
echo "dcd_ps = $&dcd"

* DELAY PER CODE
* Phase of the last ck rise of each code against ck_rcv. Steps are unwrapped around a
* prediction from the first tap's coarse and fine steps, so codes far apart in the list
* still read right.
let period = 250
let skew = 0
let cstep = 0
let fstep = 0
let ckr = 0
meas tran ckr when v(ck)=$&half rise=1 td=1850p
let ckf = ckr
meas tran ckf when v(ck)=$&half fall=1 td=$&ckr
let tb = ckf-20e-12
let ckbr = 0
meas tran ckbr when v(ckb)=$&half rise=1 td=$&tb
let tb = ckr-20e-12
let ckbf = 0
meas tran ckbf when v(ckb)=$&half fall=1 td=$&tb
let ph = (ckr-rcv_r1)*1e12
let ph = ph - period*floor(ph/period)
let d0 = ph
let prev = ph
let skx = abs(ckbf-ckr)*1e12
if skx > skew
  let skew = skx
end
let skx = abs(ckbr-ckf)*1e12
if skx > skew
  let skew = skx
end
let ckr = 0
meas tran ckr when v(ck)=$&half rise=1 td=2850p
let ckf = ckr
meas tran ckf when v(ck)=$&half fall=1 td=$&ckr
let tb = ckf-20e-12
let ckbr = 0
meas tran ckbr when v(ckb)=$&half rise=1 td=$&tb
let tb = ckr-20e-12
let ckbf = 0
meas tran ckbf when v(ckb)=$&half fall=1 td=$&tb
let ph = (ckr-rcv_r1)*1e12
let ph = ph - period*floor(ph/period)
let pred = 0*cstep + 1*fstep
let step = ph - prev - pred
let step = pred + step - period*floor((step + period/2)/period)
let d1 = d0 + step
let prev = ph
let skx = abs(ckbf-ckr)*1e12
if skx > skew
  let skew = skx
end
let skx = abs(ckbr-ckf)*1e12
if skx > skew
  let skew = skx
end
let ckr = 0
meas tran ckr when v(ck)=$&half rise=1 td=3850p
let ckf = ckr
meas tran ckf when v(ck)=$&half fall=1 td=$&ckr
let tb = ckf-20e-12
let ckbr = 0
meas tran ckbr when v(ckb)=$&half rise=1 td=$&tb
let tb = ckr-20e-12
let ckbf = 0
meas tran ckbf when v(ckb)=$&half fall=1 td=$&tb
let ph = (ckr-rcv_r1)*1e12
let ph = ph - period*floor(ph/period)
let pred = 0*cstep + 1*fstep
let step = ph - prev - pred
let step = pred + step - period*floor((step + period/2)/period)
let d2 = d1 + step
let prev = ph
let skx = abs(ckbf-ckr)*1e12
if skx > skew
  let skew = skx
end
let skx = abs(ckbr-ckf)*1e12
if skx > skew
  let skew = skx
end
let ckr = 0
meas tran ckr when v(ck)=$&half rise=1 td=4850p
let ckf = ckr
meas tran ckf when v(ck)=$&half fall=1 td=$&ckr
let tb = ckf-20e-12
let ckbr = 0
meas tran ckbr when v(ckb)=$&half rise=1 td=$&tb
let tb = ckr-20e-12
let ckbf = 0
meas tran ckbf when v(ckb)=$&half fall=1 td=$&tb
let ph = (ckr-rcv_r1)*1e12
let ph = ph - period*floor(ph/period)
let pred = 0*cstep + 1*fstep
let step = ph - prev - pred
let step = pred + step - period*floor((step + period/2)/period)
let d3 = d2 + step
let prev = ph
let skx = abs(ckbf-ckr)*1e12
if skx > skew
  let skew = skx
end
let skx = abs(ckbr-ckf)*1e12
if skx > skew
  let skew = skx
end
let ckr = 0
meas tran ckr when v(ck)=$&half rise=1 td=5850p
let ckf = ckr
meas tran ckf when v(ck)=$&half fall=1 td=$&ckr
let tb = ckf-20e-12
let ckbr = 0
meas tran ckbr when v(ckb)=$&half rise=1 td=$&tb
let tb = ckr-20e-12
let ckbf = 0
meas tran ckbf when v(ckb)=$&half fall=1 td=$&tb
let ph = (ckr-rcv_r1)*1e12
let ph = ph - period*floor(ph/period)
let pred = 0*cstep + 1*fstep
let step = ph - prev - pred
let step = pred + step - period*floor((step + period/2)/period)
let d4 = d3 + step
let prev = ph
let skx = abs(ckbf-ckr)*1e12
if skx > skew
  let skew = skx
end
let skx = abs(ckbr-ckf)*1e12
if skx > skew
  let skew = skx
end
let ckr = 0
meas tran ckr when v(ck)=$&half rise=1 td=6850p
let ckf = ckr
meas tran ckf when v(ck)=$&half fall=1 td=$&ckr
let tb = ckf-20e-12
let ckbr = 0
meas tran ckbr when v(ckb)=$&half rise=1 td=$&tb
let tb = ckr-20e-12
let ckbf = 0
meas tran ckbf when v(ckb)=$&half fall=1 td=$&tb
let ph = (ckr-rcv_r1)*1e12
let ph = ph - period*floor(ph/period)
let pred = 0*cstep + 1*fstep
let step = ph - prev - pred
let step = pred + step - period*floor((step + period/2)/period)
let d5 = d4 + step
let prev = ph
let skx = abs(ckbf-ckr)*1e12
if skx > skew
  let skew = skx
end
let skx = abs(ckbr-ckf)*1e12
if skx > skew
  let skew = skx
end
let ckr = 0
meas tran ckr when v(ck)=$&half rise=1 td=7850p
let ckf = ckr
meas tran ckf when v(ck)=$&half fall=1 td=$&ckr
let tb = ckf-20e-12
let ckbr = 0
meas tran ckbr when v(ckb)=$&half rise=1 td=$&tb
let tb = ckr-20e-12
let ckbf = 0
meas tran ckbf when v(ckb)=$&half fall=1 td=$&tb
let ph = (ckr-rcv_r1)*1e12
let ph = ph - period*floor(ph/period)
let pred = 0*cstep + 1*fstep
let step = ph - prev - pred
let step = pred + step - period*floor((step + period/2)/period)
let d6 = d5 + step
let prev = ph
let skx = abs(ckbf-ckr)*1e12
if skx > skew
  let skew = skx
end
let skx = abs(ckbr-ckf)*1e12
if skx > skew
  let skew = skx
end
let ckr = 0
meas tran ckr when v(ck)=$&half rise=1 td=8850p
let ckf = ckr
meas tran ckf when v(ck)=$&half fall=1 td=$&ckr
let tb = ckf-20e-12
let ckbr = 0
meas tran ckbr when v(ckb)=$&half rise=1 td=$&tb
let tb = ckr-20e-12
let ckbf = 0
meas tran ckbf when v(ckb)=$&half fall=1 td=$&tb
let ph = (ckr-rcv_r1)*1e12
let ph = ph - period*floor(ph/period)
let pred = 0*cstep + 1*fstep
let step = ph - prev - pred
let step = pred + step - period*floor((step + period/2)/period)
let d7 = d6 + step
let prev = ph
let skx = abs(ckbf-ckr)*1e12
if skx > skew
  let skew = skx
end
let skx = abs(ckbr-ckf)*1e12
if skx > skew
  let skew = skx
end
let fstep = (d7 - d0)/7
let ckr = 0
meas tran ckr when v(ck)=$&half rise=1 td=10850p
let ckf = ckr
meas tran ckf when v(ck)=$&half fall=1 td=$&ckr
let tb = ckf-20e-12
let ckbr = 0
meas tran ckbr when v(ckb)=$&half rise=1 td=$&tb
let tb = ckr-20e-12
let ckbf = 0
meas tran ckbf when v(ckb)=$&half fall=1 td=$&tb
let ph = (ckr-rcv_r1)*1e12
let ph = ph - period*floor(ph/period)
let pred = 1*cstep + -7*fstep
let step = ph - prev - pred
let step = pred + step - period*floor((step + period/2)/period)
let d8 = d7 + step
let prev = ph
let skx = abs(ckbf-ckr)*1e12
if skx > skew
  let skew = skx
end
let skx = abs(ckbr-ckf)*1e12
if skx > skew
  let skew = skx
end
let cstep = d8 - d0
let ckr = 0
meas tran ckr when v(ck)=$&half rise=1 td=15350p
let ckf = ckr
meas tran ckf when v(ck)=$&half fall=1 td=$&ckr
let tb = ckf-20e-12
let ckbr = 0
meas tran ckbr when v(ckb)=$&half rise=1 td=$&tb
let tb = ckr-20e-12
let ckbf = 0
meas tran ckbf when v(ckb)=$&half fall=1 td=$&tb
let ph = (ckr-rcv_r1)*1e12
let ph = ph - period*floor(ph/period)
let pred = 6*cstep + 7*fstep
let step = ph - prev - pred
let step = pred + step - period*floor((step + period/2)/period)
let d63 = d8 + step
let prev = ph
let skx = abs(ckbf-ckr)*1e12
if skx > skew
  let skew = skx
end
let skx = abs(ckbr-ckf)*1e12
if skx > skew
  let skew = skx
end
let ckr = 0
meas tran ckr when v(ck)=$&half rise=1 td=17350p
let ckf = ckr
meas tran ckf when v(ck)=$&half fall=1 td=$&ckr
let tb = ckf-20e-12
let ckbr = 0
meas tran ckbr when v(ckb)=$&half rise=1 td=$&tb
let tb = ckr-20e-12
let ckbf = 0
meas tran ckbf when v(ckb)=$&half fall=1 td=$&tb
let ph = (ckr-rcv_r1)*1e12
let ph = ph - period*floor(ph/period)
let pred = 1*cstep + -7*fstep
let step = ph - prev - pred
let step = pred + step - period*floor((step + period/2)/period)
let d64 = d63 + step
let prev = ph
let skx = abs(ckbf-ckr)*1e12
if skx > skew
  let skew = skx
end
let skx = abs(ckbr-ckf)*1e12
if skx > skew
  let skew = skx
end
let ckr = 0
meas tran ckr when v(ck)=$&half rise=1 td=19350p
let ckf = ckr
meas tran ckf when v(ck)=$&half fall=1 td=$&ckr
let tb = ckf-20e-12
let ckbr = 0
meas tran ckbr when v(ckb)=$&half rise=1 td=$&tb
let tb = ckr-20e-12
let ckbf = 0
meas tran ckbf when v(ckb)=$&half fall=1 td=$&tb
let ph = (ckr-rcv_r1)*1e12
let ph = ph - period*floor(ph/period)
let pred = 1*cstep + 0*fstep
let step = ph - prev - pred
let step = pred + step - period*floor((step + period/2)/period)
let d72 = d64 + step
let prev = ph
let skx = abs(ckbf-ckr)*1e12
if skx > skew
  let skew = skx
end
let skx = abs(ckbr-ckf)*1e12
if skx > skew
  let skew = skx
end
let ckr = 0
meas tran ckr when v(ck)=$&half rise=1 td=23350p
let ckf = ckr
meas tran ckf when v(ck)=$&half fall=1 td=$&ckr
let tb = ckf-20e-12
let ckbr = 0
meas tran ckbr when v(ckb)=$&half rise=1 td=$&tb
let tb = ckr-20e-12
let ckbf = 0
meas tran ckbf when v(ckb)=$&half fall=1 td=$&tb
let ph = (ckr-rcv_r1)*1e12
let ph = ph - period*floor(ph/period)
let pred = 5*cstep + 7*fstep
let step = ph - prev - pred
let step = pred + step - period*floor((step + period/2)/period)
let d119 = d72 + step
let prev = ph
let skx = abs(ckbf-ckr)*1e12
if skx > skew
  let skew = skx
end
let skx = abs(ckbr-ckf)*1e12
if skx > skew
  let skew = skx
end
let ckr = 0
meas tran ckr when v(ck)=$&half rise=1 td=25350p
let ckf = ckr
meas tran ckf when v(ck)=$&half fall=1 td=$&ckr
let tb = ckf-20e-12
let ckbr = 0
meas tran ckbr when v(ckb)=$&half rise=1 td=$&tb
let tb = ckr-20e-12
let ckbf = 0
meas tran ckbf when v(ckb)=$&half fall=1 td=$&tb
let ph = (ckr-rcv_r1)*1e12
let ph = ph - period*floor(ph/period)
let pred = 1*cstep + -7*fstep
let step = ph - prev - pred
let step = pred + step - period*floor((step + period/2)/period)
let d120 = d119 + step
let prev = ph
let skx = abs(ckbf-ckr)*1e12
if skx > skew
  let skew = skx
end
let skx = abs(ckbr-ckf)*1e12
if skx > skew
  let skew = skx
end
let ckr = 0
meas tran ckr when v(ck)=$&half rise=1 td=27100p
let ckf = ckr
meas tran ckf when v(ck)=$&half fall=1 td=$&ckr
let tb = ckf-20e-12
let ckbr = 0
meas tran ckbr when v(ckb)=$&half rise=1 td=$&tb
let tb = ckr-20e-12
let ckbf = 0
meas tran ckbf when v(ckb)=$&half fall=1 td=$&tb
let ph = (ckr-rcv_r1)*1e12
let ph = ph - period*floor(ph/period)
let pred = 0*cstep + 7*fstep
let step = ph - prev - pred
let step = pred + step - period*floor((step + period/2)/period)
let d127 = d120 + step
let prev = ph
let skx = abs(ckbf-ckr)*1e12
if skx > skew
  let skew = skx
end
let skx = abs(ckbr-ckf)*1e12
if skx > skew
  let skew = skx
end

* FIGURES
* Unit steps measured: 0 to 8, 63 to 64 and 119 to 120.
let maxstep = 0
let nonmono = 0
let fine = 0
let boundary = 0
let s = d1 - d0
if s > maxstep
  let maxstep = s
end
if s <= 0
  let nonmono = nonmono + 1
end
if s > fine
  let fine = s
end
let s = d2 - d1
if s > maxstep
  let maxstep = s
end
if s <= 0
  let nonmono = nonmono + 1
end
if s > fine
  let fine = s
end
let s = d3 - d2
if s > maxstep
  let maxstep = s
end
if s <= 0
  let nonmono = nonmono + 1
end
if s > fine
  let fine = s
end
let s = d4 - d3
if s > maxstep
  let maxstep = s
end
if s <= 0
  let nonmono = nonmono + 1
end
if s > fine
  let fine = s
end
let s = d5 - d4
if s > maxstep
  let maxstep = s
end
if s <= 0
  let nonmono = nonmono + 1
end
if s > fine
  let fine = s
end
let s = d6 - d5
if s > maxstep
  let maxstep = s
end
if s <= 0
  let nonmono = nonmono + 1
end
if s > fine
  let fine = s
end
let s = d7 - d6
if s > maxstep
  let maxstep = s
end
if s <= 0
  let nonmono = nonmono + 1
end
if s > fine
  let fine = s
end
let s = d8 - d7
if s > maxstep
  let maxstep = s
end
if s <= 0
  let nonmono = nonmono + 1
end
if s > boundary
  let boundary = s
end
let s = d64 - d63
if s > maxstep
  let maxstep = s
end
if s <= 0
  let nonmono = nonmono + 1
end
if s > boundary
  let boundary = s
end
let s = d120 - d119
if s > maxstep
  let maxstep = s
end
if s <= 0
  let nonmono = nonmono + 1
end
if s > boundary
  let boundary = s
end
echo "skew_ps = $&skew"
echo "delay_code0_ps = $&d0"
echo "delay_code64_ps = $&d64"
echo "delay_code127_ps = $&d127"
let coarse = d72 - d64
echo "coarse_step_ps = $&coarse"
echo "fine_step_ps = $&fine"
echo "boundary_step_ps = $&boundary"
let range = d127 - d0
echo "range_ps = $&range"
echo "max_step_ps = $&maxstep"
echo "nonmonotonic_steps = $&nonmono"
echo "delay_code1_ps = $&d1"
echo "delay_code2_ps = $&d2"
echo "delay_code3_ps = $&d3"
echo "delay_code4_ps = $&d4"
echo "delay_code5_ps = $&d5"
echo "delay_code6_ps = $&d6"
echo "delay_code7_ps = $&d7"
echo "delay_code8_ps = $&d8"
echo "delay_code63_ps = $&d63"
echo "delay_code72_ps = $&d72"
echo "delay_code119_ps = $&d119"
echo "delay_code120_ps = $&d120"
.endc

.end
