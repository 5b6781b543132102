receive back end: slicers, SR latches, divider and demuxes at 4 GHz

* SUPPLY AND CLOCKS
vsup vdd 0 {vdd}
vck ck_src 0 pulse(0 {vdd} 40p 20p 20p 105p 250p)
rck ck_src ck 200
vckb ckb_src 0 pulse({vdd} 0 40p 20p 20p 105p 250p)
rckb ckb_src ckb 200
cw_ck ck 0 {cwire*cspread}
cw_ckb ckb 0 {cwire*cspread}

* RESET, RELEASED AND ASSERTED AGAIN WHILE CK IS LOW
vrst reset_src 0 pwl(0 {vdd} 980p {vdd} 1000p 0 5980p 0 6000p {vdd})
rrst reset_src reset 2k

* THRESHOLDS
.param vrefh_v = {0.7*vdd} vrefl_v = {0.3*vdd}
vrefh vrefh 0 {vrefh_v}
vrefl vrefl 0 {vrefl_v}

* RECEIVED SYMBOLS, EVEN ONES CENTRED ON CK RISING AND ODD ONES ON CKB RISING
* The symbol (+1, 0, -1) sets each slicer pair's input 10 mV above or below its own threshold,
* the smallest overdrive that the eye budget leaves, so the latch and demux times are the slow ones.
.param vp = 1 vz = 0 vn = -1 overdrive = 10m
vsym symbol 0 pwl(
+ 2.5p {vz} 97.5p {vz} 127.5p {vp} 222.5p {vp} 252.5p {vn} 347.5p {vn} 377.5p {vp} 472.5p {vp}
+ 502.5p {vz} 597.5p {vz} 627.5p {vz} 722.5p {vz} 752.5p {vp} 847.5p {vp} 877.5p {vn} 972.5p {vn}
+ 1002.5p {vn} 1097.5p {vn} 1127.5p {vn} 1222.5p {vn} 1252.5p {vn} 1347.5p {vn} 1377.5p {vn} 1472.5p {vn}
+ 1502.5p {vp} 1597.5p {vp} 1627.5p {vp} 1722.5p {vp} 1752.5p {vn} 1847.5p {vn} 1877.5p {vn} 1972.5p {vn}
+ 2002.5p {vz} 2097.5p {vz} 2127.5p {vz} 2222.5p {vz} 2252.5p {vp} 2347.5p {vp} 2377.5p {vz} 2472.5p {vz}
+ 2502.5p {vn} 2597.5p {vn} 2627.5p {vn} 2722.5p {vn} 2752.5p {vp} 2847.5p {vp} 2877.5p {vp} 2972.5p {vp}
+ 3002.5p {vn} 3097.5p {vn} 3127.5p {vn} 3222.5p {vn} 3252.5p {vn} 3347.5p {vn} 3377.5p {vp} 3472.5p {vp}
+ 3502.5p {vn} 3597.5p {vn} 3627.5p {vz} 3722.5p {vz} 3752.5p {vz} 3847.5p {vz} 3877.5p {vp} 3972.5p {vp}
+ 4002.5p {vz} 4097.5p {vz} 4127.5p {vp} 4222.5p {vp} 4252.5p {vn} 4347.5p {vn} 4377.5p {vn} 4472.5p {vn}
+ 4502.5p {vn} 4597.5p {vn} 4627.5p {vn} 4722.5p {vn} 4752.5p {vn} 4847.5p {vn} 4877.5p {vp} 4972.5p {vp}
+ 5002.5p {vp} 5097.5p {vp} 5127.5p {vp} 5222.5p {vp} 5252.5p {vz} 5347.5p {vz} 5377.5p {vp} 5472.5p {vp}
+ 5502.5p {vn} 5597.5p {vn} 5627.5p {vn} 5722.5p {vn} 5752.5p {vp} 5847.5p {vp} 5877.5p {vz} 5972.5p {vz}
+ 6002.5p {vn} 6097.5p {vn} 6127.5p {vn} 6222.5p {vn} 6252.5p {vn} 6347.5p {vn} 6377.5p {vp} 6472.5p {vp}
+ 6502.5p {vp} 6597.5p {vp} 6627.5p {vp} 6722.5p {vp} 6752.5p {vp} 6847.5p {vp} 6877.5p {vn} 6972.5p {vn}
+ 7002.5p {vp} 7097.5p {vp} 7127.5p {vp} 7222.5p {vp} 7252.5p {vn} 7347.5p {vn} 7377.5p {vn} 7472.5p {vn})
bu rx_u_src 0 v = {vrefh_v - overdrive} + {2*overdrive}*min(max(v(symbol), 0), 1)
bl rx_l_src 0 v = {vrefl_v - overdrive} + {2*overdrive}*min(max(v(symbol) + 1, 0), 1)
rrx_u rx_u_src rx_u 50
rrx_l rx_l_src rx_l 50
cw_rx_u rx_u 0 {cwire*cspread}
cw_rx_l rx_l 0 {cwire*cspread}

* SLICERS, TRIM AT ZERO
xs_eu rx_u vrefh ck 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 s_eu r_eu vdd 0 slicer_upper
xs_el rx_l vrefl ck 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 s_el r_el vdd 0 slicer_lower
xs_ou rx_u vrefh ckb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 s_ou r_ou vdd 0 slicer_upper
xs_ol rx_l vrefl ckb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 s_ol r_ol vdd 0 slicer_lower
cw_s_eu s_eu 0 {cwire*cspread}
cw_r_eu r_eu 0 {cwire*cspread}
cw_s_el s_el 0 {cwire*cspread}
cw_r_el r_el 0 {cwire*cspread}
cw_s_ou s_ou 0 {cwire*cspread}
cw_r_ou r_ou 0 {cwire*cspread}
cw_s_ol s_ol 0 {cwire*cspread}
cw_r_ol r_ol 0 {cwire*cspread}

* LATCHES
xl_eu s_eu r_eu q_eu vdd 0 sr_latch
xl_el s_el r_el q_el vdd 0 sr_latch
xl_ou s_ou r_ou q_ou vdd 0 sr_latch
xl_ol s_ol r_ol q_ol vdd 0 sr_latch
cw_q_eu q_eu 0 {cwire*cspread}
cw_q_el q_el 0 {cwire*cspread}
cw_q_ou q_ou 0 {cwire*cspread}
cw_q_ol q_ol 0 {cwire*cspread}

* DIVIDER
xdiv ck ckb reset ck2_i ck2_ib ck2_q ck2_qb vdd 0 clock_divider
cw_ck2_i ck2_i 0 {cwire*cspread}
cw_ck2_ib ck2_ib 0 {cwire*cspread}
cw_ck2_q ck2_q 0 {cwire*cspread}
cw_ck2_qb ck2_qb 0 {cwire*cspread}

* DEMUXES, CK LATCHES ON CK2_Q AND CKB LATCHES ON CK2_I
xd_eu q_eu ck2_q ck2_qb d0_eu d1_eu vdd 0 demux
xd_el q_el ck2_q ck2_qb d0_el d1_el vdd 0 demux
xd_ou q_ou ck2_i ck2_ib d0_ou d1_ou vdd 0 demux
xd_ol q_ol ck2_i ck2_ib d0_ol d1_ol vdd 0 demux

* RTL FLOP INPUTS
cl_d0_eu d0_eu 0 {0.6f*cspread}
cl_d1_eu d1_eu 0 {0.6f*cspread}
cl_d0_el d0_el 0 {0.6f*cspread}
cl_d1_el d1_el 0 {0.6f*cspread}
cl_d0_ou d0_ou 0 {0.6f*cspread}
cl_d1_ou d1_ou 0 {0.6f*cspread}
cl_d0_ol d0_ol 0 {0.6f*cspread}
cl_d1_ol d1_ol 0 {0.6f*cspread}

* START STATE OF THE BISTABLE NODES
.ic v(q_eu)=0 v(q_el)=0 v(q_ou)=0 v(q_ol)=0
.ic v(xl_eu.qb)={vdd} v(xl_el.qb)={vdd} v(xl_ou.qb)={vdd} v(xl_ol.qb)={vdd}
.ic v(xdiv.mib)={vdd} v(ck2_i)=0 v(xdiv.sqb)={vdd} v(ck2_q)=0

* The operating point fails on the floating nodes that dynamic stages and
* disabled trim legs leave, so the run starts from these states instead.
.tran 1p 7.5n uic

.control
let npts = 0
run
let npts = length(time)
if npts < 1000
  echo "transient failed"
  quit 1
end
let vh = v(vdd)[0]/2

* EDGE TIMES AT HALF SUPPLY
foreach sig ck ckb ck2_i ck2_ib ck2_q ck2_qb s_eu r_eu s_el r_el s_ou r_ou s_ol r_ol q_eu q_el q_ou q_ol d0_eu d1_eu d0_el d1_el d0_ou d1_ou d0_ol d1_ol
  let x = v($sig) - vh
  let n = length(x)
  let x0 = x[0,n-2]
  let x1 = x[1,n-1]
  let nup = floor(mean((x0 lt 0)*(x1 ge 0))*(n-1) + 0.5)
  let ndn = floor(mean((x0 ge 0)*(x1 lt 0))*(n-1) + 0.5)
  let up = unitvec(64)*0
  let dn = unitvec(64)*0
  let k = 1
  while k <= nup
    meas tran tc when v($sig)=$&vh rise=$&k > /dev/null
    let up[k-1] = tc
    let k = k + 1
  end
  let k = 1
  while k <= ndn
    meas tran tc when v($sig)=$&vh fall=$&k > /dev/null
    let dn[k-1] = tc
    let k = k + 1
  end
  let up_$sig = up
  let dn_$sig = dn
  let nup_$sig = nup
  let ndn_$sig = ndn
end

* CHECK WINDOW, BETWEEN THE TWO RESETS
let tbeg = 1.1n
let tend = 5.9n

* SAMPLING EDGES AND SYMBOL TIMING PER LATCH
foreach lat eu el
  let smp0_$lat = up_ck2_q
  let smp1_$lat = up_ck2_qb
  let nsmp0_$lat = nup_ck2_q
  let nsmp1_$lat = nup_ck2_qb
  let t0_$lat = 50p
end
foreach lat ou ol
  let smp0_$lat = up_ck2_i
  let smp1_$lat = up_ck2_ib
  let nsmp0_$lat = nup_ck2_i
  let nsmp1_$lat = nup_ck2_ib
  let t0_$lat = 175p
end
compose pat_eu values 0 0 0 1 0 0 1 0 0 1 0 1 0 0 0 0 0 0 0 0 1 0 0 1 0 0 1 1 1 0
compose pat_el values 1 0 1 1 0 0 1 0 1 1 0 1 0 0 0 1 1 0 0 0 1 1 0 1 0 0 1 1 1 0
compose pat_ou values 1 1 0 0 0 0 1 0 0 0 0 1 0 1 0 1 1 0 0 1 1 1 0 0 0 1 1 0 1 0
compose pat_ol values 1 1 1 0 0 0 1 0 1 1 0 1 0 1 1 1 1 0 0 1 1 1 0 1 0 1 1 0 1 0

* LATCH EDGE TO DEMUX SAMPLING EDGE
let dmin = 1
foreach lat eu el ou ol
  foreach dir up dn
    let edges = {$dir}_q_$lat
    let nedges = n{$dir}_q_$lat
    foreach side 0 1
      let smp = smp{$side}_$lat
      let nsmp = nsmp{$side}_$lat
      let e = 0
      while e < nedges
        let te = edges[e]
        if te > tbeg
          if te < tend
            let j = 0
            while j < nsmp
              let d = abs(te - smp[j])
              if d < dmin
                let dmin = d
              end
              let j = j + 1
            end
          end
        end
        let e = e + 1
      end
    end
  end
end
let latch_to_demux_min_ps = dmin*1e12
echo "latch_to_demux_min_ps = $&latch_to_demux_min_ps"

* CAPTURED DATA, READ 200 PS AFTER EACH SAMPLING EDGE
let checked = 0
foreach lat eu el ou ol
  let pat = pat_$lat
  let t0 = t0_$lat
  let errs = 0
  foreach side 0 1
    let smp = smp{$side}_$lat
    let nsmp = nsmp{$side}_$lat
    let j = 0
    while j < nsmp
      let ts = smp[j]
      if ts > tbeg
        if ts < tend
          let k = floor((ts - t0)/250p)
          let tread = ts + 200p
          meas tran vout find v(d{$side}_$lat) at=$&tread > /dev/null
          let got = vout gt vh
          if got ne pat[k]
            let errs = errs + 1
          end
          let checked = checked + 1
        end
      end
      let j = j + 1
    end
  end
  let err_$lat = errs
end
let errors = err_eu + err_el + err_ou + err_ol
let errors_upper = err_eu + err_ou
let errors_lower = err_el + err_ol
echo "demux_errors = $&errors"
echo "demux_errors_upper = $&errors_upper"
echo "demux_errors_lower = $&errors_lower"
echo "demux_bits_checked = $&checked"

* DELAYS FROM EACH EDGE BACK TO ITS CAUSE
set tgt = ( up_ck2_i dn_ck2_i up_ck2_ib dn_ck2_ib up_ck2_q dn_ck2_q up_ck2_qb dn_ck2_qb )
set ref = ( up_ck up_ck up_ck up_ck up_ckb up_ckb up_ckb up_ckb )
set acc = ( ck_to_ck2_i_rise ck_to_ck2_i_fall ck_to_ck2_ib_rise ck_to_ck2_ib_fall ckb_to_ck2_q_rise ckb_to_ck2_q_fall ckb_to_ck2_qb_rise ckb_to_ck2_qb_fall )
foreach lat eu el ou ol
  set tgt = ( $tgt up_q_$lat dn_q_$lat )
  set ref = ( $ref up_s_$lat up_r_$lat )
  set acc = ( $acc latch_set latch_reset )
end
set tgt = ( $tgt up_ck2_q up_ck2_qb up_ck2_i up_ck2_ib )
set ref = ( $ref up_ck up_ck up_ckb up_ckb )
set acc = ( $acc sample sample sample sample )
foreach lat eu el
  set tgt = ( $tgt up_s_$lat up_r_$lat )
  set ref = ( $ref up_ck up_ck )
  set acc = ( $acc slicer slicer )
end
foreach lat ou ol
  set tgt = ( $tgt up_s_$lat up_r_$lat )
  set ref = ( $ref up_ckb up_ckb )
  set acc = ( $acc slicer slicer )
end
foreach lat eu el
  set tgt = ( $tgt up_d0_$lat dn_d0_$lat up_d1_$lat dn_d1_$lat )
  set ref = ( $ref up_ck2_q up_ck2_q up_ck2_qb up_ck2_qb )
  set acc = ( $acc demux_ck_to_q demux_ck_to_q demux_ck_to_q demux_ck_to_q )
end
foreach lat ou ol
  set tgt = ( $tgt up_d0_$lat dn_d0_$lat up_d1_$lat dn_d1_$lat )
  set ref = ( $ref up_ck2_i up_ck2_i up_ck2_ib up_ck2_ib )
  set acc = ( $acc demux_ck_to_q demux_ck_to_q demux_ck_to_q demux_ck_to_q )
end
foreach a $acc
  let sum_$a = 0
  let cnt_$a = 0
  let max_$a = 0
  let min_$a = 1
end
let njobs = 0
foreach a $acc
  let njobs = njobs + 1
end
let job = 1
while job <= njobs
  set t = $tgt[$&job]
  set r = $ref[$&job]
  set a = $acc[$&job]
  let tv = $t
  let ntv = n$t
  let rv = $r
  let nrv = n$r
  let sm = sum_$a
  let ct = cnt_$a
  let mx = max_$a
  let mn = min_$a
  let e = 0
  while e < ntv
    let te = tv[e]
    if te > tbeg
      if te < tend
        let last = 0
        let j = 0
        while j < nrv
          if rv[j] < te
            let last = rv[j]
          end
          let j = j + 1
        end
        let d = te - last
        let sm = sm + d
        let ct = ct + 1
        if d > mx
          let mx = d
        end
        if d < mn
          let mn = d
        end
      end
    end
    let e = e + 1
  end
  let sum_$a = sm
  let cnt_$a = ct
  let max_$a = mx
  let min_$a = mn
  let job = job + 1
end
foreach a ck_to_ck2_i_rise ck_to_ck2_i_fall ck_to_ck2_ib_rise ck_to_ck2_ib_fall ckb_to_ck2_q_rise ckb_to_ck2_q_fall ckb_to_ck2_qb_rise ckb_to_ck2_qb_fall latch_set latch_reset
  let val = 1e12*sum_$a/max(cnt_$a, 1)
  echo "{$a}_ps = $&val"
end
* Window after its own slicer clock edge in which a latch edge keeps 50 ps from
* every sampling edge of its demux.
let val = 1e12*min_sample - 50
echo "latch_edge_latest_ps = $&val"
let val = 1e12*max_sample - 200
echo "latch_edge_earliest_ps = $&val"
let val = 1e12*sum_slicer/max(cnt_slicer, 1)
echo "slicer_ps = $&val"
let val = 1e12*max_slicer
echo "slicer_max_ps = $&val"
let val = 1e12*max_latch_set
echo "latch_set_max_ps = $&val"
let val = 1e12*max_latch_reset
echo "latch_reset_max_ps = $&val"
let val = 1e12*sum_demux_ck_to_q/max(cnt_demux_ck_to_q, 1)
echo "demux_ck_to_q_ps = $&val"
let val = 1e12*max_demux_ck_to_q
echo "demux_ck_to_q_max_ps = $&val"

* QUADRATURE, CK2_Q RISING AFTER THE LAST CK2_I RISING
let sm = 0
let ct = 0
let pmin = 1
let pmax = 0
let e = 0
while e < nup_ck2_q
  let te = up_ck2_q[e]
  if te > tbeg
    if te < tend
      let last = 0
      let j = 0
      while j < nup_ck2_i
        if up_ck2_i[j] < te
          let last = up_ck2_i[j]
        end
        let j = j + 1
      end
      let d = te - last
      let sm = sm + d
      let ct = ct + 1
      if d < pmin
        let pmin = d
      end
      if d > pmax
        let pmax = d
      end
    end
  end
  let e = e + 1
end
let divider_phase_ps = 1e12*sm/max(ct, 1)
let divider_phase_min_ps = 1e12*pmin
let divider_phase_max_ps = 1e12*pmax
echo "divider_phase_ps = $&divider_phase_ps"
echo "divider_phase_min_ps = $&divider_phase_min_ps"
echo "divider_phase_max_ps = $&divider_phase_max_ps"

* RESET: LOW DURING THE FIRST, DIVIDE FROM CK RISING AFTER RELEASE, LOW AGAIN IN THE SECOND
meas tran hi_i1 max v(ck2_i) from=0.5n to=1.0n > /dev/null
meas tran hi_q1 max v(ck2_q) from=0.5n to=1.0n > /dev/null
meas tran hi_i2 max v(ck2_i) from=6.5n to=7.5n > /dev/null
meas tran hi_q2 max v(ck2_q) from=6.5n to=7.5n > /dev/null
let low_ok = (hi_i1 lt 0.1*vh) * (hi_q1 lt 0.1*vh) * (hi_i2 lt 0.1*vh) * (hi_q2 lt 0.1*vh)
meas tran first_i when v(ck2_i)=$&vh rise=1 td=1.0n > /dev/null
meas tran first_q when v(ck2_q)=$&vh rise=1 td=1.0n > /dev/null
let start_ok = (first_i gt 1.05n) * (first_i lt 1.15n) * (first_q gt 1.175n) * (first_q lt 1.275n)
let ni = 0
let nq = 0
let j = 0
while j < nup_ck2_i
  if up_ck2_i[j] > 1.0n
    if up_ck2_i[j] < 5.0n
      let ni = ni + 1
    end
  end
  let j = j + 1
end
let j = 0
while j < nup_ck2_q
  if up_ck2_q[j] > 1.0n
    if up_ck2_q[j] < 5.0n
      let nq = nq + 1
    end
  end
  let j = j + 1
end
let reset_ok = low_ok * start_ok * (ni eq 8) * (nq eq 8)
echo "reset_ok = $&reset_ok"
.endc
.end
