slicer bench: zero-trim offset, trim units and range, clock to output, kickback and calibration short

* SOURCES
vsup vdd 0 {vdd}
vck ck_src 0 pulse(0 {vdd} 50p 20p 20p 105p 250p)
rck ck_src ck 200
cw_ck ck 0 {cwire*cspread}

* THRESHOLDS, SWING CODE 7, BEHIND THE LADDER'S OUTPUT RESISTANCE AND DECOUPLING
vrefh refh_src 0 {0.733*vdd}
rrefh refh_src vrefh {1k*rspread}
cdh vrefh 0 {1.2p*cspread}
vrefl refl_src 0 {0.267*vdd}
rrefl refl_src vrefl {1k*rspread}
cdl vrefl 0 {1.2p*cspread}

* RECEIVER PADS
* Each input is a level that the searches move plus a step pattern for the clocked run:
* +10 mV, -10 mV, +200 mV, -200 mV, +10 mV, -10 mV, changing while ck is low.
vlu lu 0 0.5
vsu su lu pwl(0 0 1n 0 1.02n 0 1.2n 0)
rpu su rxu 50
cpu rxu 0 {200f*cspread}
vll ll 0 0.2
vsl sl ll pwl(0 0 1n 0 1.02n 0 1.2n 0)
rpl sl rxl 50
cpl rxl 0 {200f*cspread}

* TRIM AND CALIBRATION
* Lines 0 to 21 of each slicer: the sign, the coarse units and the fine units.
vtu0 tu0 0 0
vtu1 tu1 0 0
vtu2 tu2 0 0
vtu3 tu3 0 0
vtu4 tu4 0 0
vtu5 tu5 0 0
vtu6 tu6 0 0
vtu7 tu7 0 0
vtu8 tu8 0 0
vtu9 tu9 0 0
vtu10 tu10 0 0
vtu11 tu11 0 0
vtu12 tu12 0 0
vtu13 tu13 0 0
vtu14 tu14 0 0
vtu15 tu15 0 0
vtu16 tu16 0 0
vtu17 tu17 0 0
vtu18 tu18 0 0
vtu19 tu19 0 0
vtu20 tu20 0 0
vtu21 tu21 0 0
vcalu calu 0 0
vtl0 tl0 0 0
vtl1 tl1 0 0
vtl2 tl2 0 0
vtl3 tl3 0 0
vtl4 tl4 0 0
vtl5 tl5 0 0
vtl6 tl6 0 0
vtl7 tl7 0 0
vtl8 tl8 0 0
vtl9 tl9 0 0
vtl10 tl10 0 0
vtl11 tl11 0 0
vtl12 tl12 0 0
vtl13 tl13 0 0
vtl14 tl14 0 0
vtl15 tl15 0 0
vtl16 tl16 0 0
vtl17 tl17 0 0
vtl18 tl18 0 0
vtl19 tl19 0 0
vtl20 tl20 0 0
vtl21 tl21 0 0
vcall call 0 0

* SLICERS, EACH OUTPUT LOADED BY AN SR LATCH INPUT
xu rxu vrefh ck tu0 tu1 tu2 tu3 tu4 tu5 tu6 tu7 tu8 tu9 tu10 tu11 tu12 tu13 tu14 tu15 tu16 tu17 tu18 tu19 tu20 tu21
+ calu outpu outnu vdd 0 slicer_upper
xl rxl vrefl ck tl0 tl1 tl2 tl3 tl4 tl5 tl6 tl7 tl8 tl9 tl10 tl11 tl12 tl13 tl14 tl15 tl16 tl17 tl18 tl19 tl20 tl21
+ call outpl outnl vdd 0 slicer_lower
cou outpu 0 {1f*cspread}
cnu outnu 0 {1f*cspread}
col outpl 0 {1f*cspread}
cnl outnl 0 {1f*cspread}

* The kit's models can stall the operating point with nodes that rest behind off devices.
.option rshunt=1e9

.control
set num_threads=1
op
let vtmp = v(vrefh)
set rhs = "$&vtmp"
let vtmp = v(vrefl)
set rls = "$&vtmp"
let vtmp = v(vdd)
set vds = "$&vtmp"
destroy all
setplot const
let rh = $rhs
let rl = $rls
let vd = $vds
let half = vd/2

* OFFSET SEARCH, BOTH SLICERS AT ONCE, SECOND DECISION OF EACH RUN
* Codes as sign, coarse count and fine count: zero, then on each sign one fine unit, every fine unit,
* one coarse unit, nine coarse units with all fine units but one and with all of them, and every unit.
* Each run reads the second decision with the input held, because the unit drains and the unit
* gates carry charge from one decision to the next. A first decision from rest read a fine unit at a
* seventh of its clocked weight on units with a tail of their own, and the sixth decision reads as the
* second on the present units.
let nc = 13
let nf = 8
let nmid = 9
let ncodes = 13
let csign = 0*vector(ncodes)
let ccoarse = 0*vector(ncodes)
let cfine = 0*vector(ncodes)
let ic = 2
while ic < ncodes
  let csign[ic] = 1
  let ic = ic + 2
end
let cfine[1] = 1
let cfine[2] = 1
let cfine[3] = nf
let cfine[4] = nf
let ccoarse[5] = 1
let ccoarse[6] = 1
let ccoarse[7] = nmid
let ccoarse[8] = nmid
let cfine[7] = nf - 1
let cfine[8] = nf - 1
let ccoarse[9] = nmid
let ccoarse[10] = nmid
let cfine[9] = nf
let cfine[10] = nf
let ccoarse[11] = nc
let ccoarse[12] = nc
let cfine[11] = nf
let cfine[12] = nf
let offu = vector(ncodes)
let offl = vector(ncodes)
let ic = 0
while ic < ncodes
  setplot const
  let sg = csign[ic]
  let cc = ccoarse[ic]
  let ff = cfine[ic]
  let b = 0
  while b < 1 + nc + nf
    let lev = 0
    if b = 0
      let lev = sg*vd
    end
    if b > 0
      if b <= cc
        let lev = vd
      end
    end
    if b > nc
      if b - nc <= ff
        let lev = vd
      end
    end
    set levs = "$&lev"
    set bs = "$&b"
    alter vtu$bs dc = $levs
    alter vtl$bs dc = $levs
    let b = b + 1
  end
  let lou = rh - 0.2
  let hiu = rh + 0.2
  let lol = rl - 0.2
  let hil = rl + 0.2
  let it = 0
  while it < 11
    setplot const
    let mu = (lou + hiu)/2
    let ml = (lol + hil)/2
    set mus = "$&mu"
    set mls = "$&ml"
    alter vlu dc = $mus
    alter vll dc = $mls
    tran 1p 420p
    let nlast = length(time) - 1
    let du = v(outpu)[nlast] - v(outnu)[nlast]
    let dl = v(outpl)[nlast] - v(outnl)[nlast]
    set dus = "$&du"
    set dls = "$&dl"
    destroy all
    setplot const
    let du = $dus
    let dl = $dls
    if du > 0
      let hiu = mu
    else
      let lou = mu
    end
    if dl > 0
      let hil = ml
    else
      let lol = ml
    end
    let it = it + 1
  end
  let offu[ic] = 1000*((lou + hiu)/2 - rh)
  let offl[ic] = 1000*((lol + hil)/2 - rl)
  let ic = ic + 1
end

* Every code that a search can end on is one fine unit past its neighbour. The fine units are
* largest either at zero code or, on a sign that steepens, towards the far end of the range.
let upper_offset_mv = offu[0]
let lower_offset_mv = offl[0]
let upper_fine_step_pos_mv = offu[1] - offu[0]
let upper_fine_step_neg_mv = offu[2] - offu[0]
let upper_fine_mid_step_pos_mv = offu[9] - offu[7]
let upper_fine_mid_step_neg_mv = offu[10] - offu[8]
let lower_fine_step_pos_mv = offl[1] - offl[0]
let lower_fine_step_neg_mv = offl[2] - offl[0]
let lower_fine_mid_step_pos_mv = offl[9] - offl[7]
let lower_fine_mid_step_neg_mv = offl[10] - offl[8]
let upper_fine_step_max_mv = max(max(abs(upper_fine_step_pos_mv), abs(upper_fine_step_neg_mv)), max(abs(upper_fine_mid_step_pos_mv), abs(upper_fine_mid_step_neg_mv)))
let lower_fine_step_max_mv = max(max(abs(lower_fine_step_pos_mv), abs(lower_fine_step_neg_mv)), max(abs(lower_fine_mid_step_pos_mv), abs(lower_fine_mid_step_neg_mv)))
let upper_coarse_step_pos_mv = offu[5] - offu[0]
let upper_coarse_step_neg_mv = offu[6] - offu[0]
let lower_coarse_step_pos_mv = offl[5] - offl[0]
let lower_coarse_step_neg_mv = offl[6] - offl[0]
let upper_fine_range_pos_mv = offu[3] - offu[0]
let upper_fine_range_neg_mv = offu[4] - offu[0]
let lower_fine_range_pos_mv = offl[3] - offl[0]
let lower_fine_range_neg_mv = offl[4] - offl[0]
* the fine bank's range over the first coarse step, the largest, on the sign where it is least
let upper_fine_cover = min(upper_fine_range_pos_mv/upper_coarse_step_pos_mv, upper_fine_range_neg_mv/upper_coarse_step_neg_mv)
let lower_fine_cover = min(lower_fine_range_pos_mv/lower_coarse_step_pos_mv, lower_fine_range_neg_mv/lower_coarse_step_neg_mv)
let upper_mid_pos_mv = offu[9] - offu[0]
let upper_mid_neg_mv = offu[10] - offu[0]
let lower_mid_pos_mv = offl[9] - offl[0]
let lower_mid_neg_mv = offl[10] - offl[0]
let upper_trim_range_pos_mv = offu[11] - offu[0]
let upper_trim_range_neg_mv = offu[12] - offu[0]
let lower_trim_range_pos_mv = offl[11] - offl[0]
let lower_trim_range_neg_mv = offl[12] - offl[0]
echo "upper_offset_mv = $&upper_offset_mv"
echo "lower_offset_mv = $&lower_offset_mv"
echo "upper_fine_step_pos_mv = $&upper_fine_step_pos_mv"
echo "upper_fine_step_neg_mv = $&upper_fine_step_neg_mv"
echo "upper_fine_mid_step_pos_mv = $&upper_fine_mid_step_pos_mv"
echo "upper_fine_mid_step_neg_mv = $&upper_fine_mid_step_neg_mv"
echo "upper_fine_step_max_mv = $&upper_fine_step_max_mv"
echo "lower_fine_step_pos_mv = $&lower_fine_step_pos_mv"
echo "lower_fine_step_neg_mv = $&lower_fine_step_neg_mv"
echo "lower_fine_mid_step_pos_mv = $&lower_fine_mid_step_pos_mv"
echo "lower_fine_mid_step_neg_mv = $&lower_fine_mid_step_neg_mv"
echo "lower_fine_step_max_mv = $&lower_fine_step_max_mv"
echo "upper_coarse_step_pos_mv = $&upper_coarse_step_pos_mv"
echo "upper_coarse_step_neg_mv = $&upper_coarse_step_neg_mv"
echo "lower_coarse_step_pos_mv = $&lower_coarse_step_pos_mv"
echo "lower_coarse_step_neg_mv = $&lower_coarse_step_neg_mv"
echo "upper_fine_range_pos_mv = $&upper_fine_range_pos_mv"
echo "upper_fine_range_neg_mv = $&upper_fine_range_neg_mv"
echo "lower_fine_range_pos_mv = $&lower_fine_range_pos_mv"
echo "lower_fine_range_neg_mv = $&lower_fine_range_neg_mv"
echo "upper_fine_cover = $&upper_fine_cover"
echo "lower_fine_cover = $&lower_fine_cover"
echo "upper_mid_pos_mv = $&upper_mid_pos_mv"
echo "upper_mid_neg_mv = $&upper_mid_neg_mv"
echo "lower_mid_pos_mv = $&lower_mid_pos_mv"
echo "lower_mid_neg_mv = $&lower_mid_neg_mv"
echo "upper_trim_range_pos_mv = $&upper_trim_range_pos_mv"
echo "upper_trim_range_neg_mv = $&upper_trim_range_neg_mv"
echo "lower_trim_range_pos_mv = $&lower_trim_range_pos_mv"
echo "lower_trim_range_neg_mv = $&lower_trim_range_neg_mv"

* CALIBRATION SHORT, PAD 150 MV ABOVE THE REFERENCE
* With cal set the decision follows the trim alone: full positive trim gives outn,
* full negative trim gives outp.
alter vcalu dc = $vds
alter vcall dc = $vds
let pu = rh + 0.15
let pl = rl + 0.15
set pus = "$&pu"
set pls = "$&pl"
alter vlu dc = $pus
alter vll dc = $pls
let calu_ok = 1
let call_ok = 1
let ic = 11
while ic < 13
  setplot const
  let sg = csign[ic]
  let b = 0
  while b < 1 + nc + nf
    let lev = vd
    if b = 0
      let lev = sg*vd
    end
    set levs = "$&lev"
    set bs = "$&b"
    alter vtu$bs dc = $levs
    alter vtl$bs dc = $levs
    let b = b + 1
  end
  tran 1p 170p
  let nlast = length(time) - 1
  let du = v(outpu)[nlast] - v(outnu)[nlast]
  let dl = v(outpl)[nlast] - v(outnl)[nlast]
  set dus = "$&du"
  set dls = "$&dl"
  destroy all
  setplot const
  let du = $dus
  let dl = $dls
  let want = 2*ic - 23
  if du*want < 0.3
    let calu_ok = 0
  end
  if dl*want < 0.3
    let call_ok = 0
  end
  let ic = ic + 1
end
let upper_cal_ok = calu_ok
let lower_cal_ok = call_ok
echo "upper_cal_ok = $&upper_cal_ok"
echo "lower_cal_ok = $&lower_cal_ok"
alter vcalu dc = 0
alter vcall dc = 0

* CLOCKED RUN AT ZERO TRIM, INPUT STEPS AROUND EACH SLICER'S OWN THRESHOLD
let b = 0
while b < 1 + nc + nf
  set bs = "$&b"
  alter vtu$bs dc = 0
  alter vtl$bs dc = 0
  let b = b + 1
end
let cu = rh + offu[0]/1000
let cl = rl + offl[0]/1000
set cus = "$&cu"
set cls = "$&cl"
alter vlu dc = $cus
alter vll dc = $cls
alter @vsu[pwl] = [ 0 10m 185p 10m 195p -10m 435p -10m 445p 200m 685p 200m 695p -200m 935p -200m 945p 10m 1185p 10m 1195p -10m 1500p -10m ]
alter @vsl[pwl] = [ 0 10m 185p 10m 195p -10m 435p -10m 445p 200m 685p 200m 695p -200m 935p -200m 945p 10m 1185p 10m 1195p -10m 1500p -10m ]
tran 1p 1500p
meas tran dpu1 trig v(ck) val=$&half rise=1 targ v(outpu) val=$&half rise=1
meas tran dnu1 trig v(ck) val=$&half rise=2 targ v(outnu) val=$&half rise=1
meas tran dpu3 trig v(ck) val=$&half rise=5 targ v(outpu) val=$&half rise=3
meas tran dnu3 trig v(ck) val=$&half rise=6 targ v(outnu) val=$&half rise=3
meas tran dpl1 trig v(ck) val=$&half rise=1 targ v(outpl) val=$&half rise=1
meas tran dnl1 trig v(ck) val=$&half rise=2 targ v(outnl) val=$&half rise=1
meas tran dpl3 trig v(ck) val=$&half rise=5 targ v(outpl) val=$&half rise=3
meas tran dnl3 trig v(ck) val=$&half rise=6 targ v(outnl) val=$&half rise=3
meas tran dpu_l trig v(ck) val=$&half rise=3 targ v(outpu) val=$&half rise=2
meas tran dpl_l trig v(ck) val=$&half rise=3 targ v(outpl) val=$&half rise=2
meas tran khmax max v(vrefh) from=50p to=1500p
meas tran khmin min v(vrefh) from=50p to=1500p
meas tran klmax max v(vrefl) from=50p to=1500p
meas tran klmin min v(vrefl) from=50p to=1500p
let upper_resolve_ps = 1e12*max(max(dpu1, dnu1), max(dpu3, dnu3))
let lower_resolve_ps = 1e12*max(max(dpl1, dnl1), max(dpl3, dnl3))
let upper_large_signal_ps = 1e12*dpu_l
let lower_large_signal_ps = 1e12*dpl_l
let kickback_mv = 1000*max(max(khmax - rh, rh - khmin), max(klmax - rl, rl - klmin))
echo "upper_resolve_ps = $&upper_resolve_ps"
echo "lower_resolve_ps = $&lower_resolve_ps"
echo "upper_large_signal_ps = $&upper_large_signal_ps"
echo "lower_large_signal_ps = $&lower_large_signal_ps"
echo "kickback_mv = $&kickback_mv"
.endc

.end
