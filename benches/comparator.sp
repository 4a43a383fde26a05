Comparator thresholds, history, gain and decision time on ideal inputs
* ==============================================================================
* comparator.sp  Three comparators on the ladder, thresholds by bisection
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* Cycle k starts at tzero + k*tcyc (CLK rising). Edge times are edge midpoints.
.param tcyc    = 25n
.param tzero   = 10n
.param tedge   = 100p
.param tphi2f  = 0.3n
.param tphi1r  = 1.0n
.param tlatr   = 12.9n
.param tphi2r  = 14.4n
.param tstrobe = 16.9n

* phi2rd lags phi2r as the clock generator's typical figures, at every corner,
* because the corners give no parameter for it.
.param trdfall = 0.50n
.param trdrise = 0.18n

* ------------------------------------------------------------------------------
* Stimulus plan
* ------------------------------------------------------------------------------
* Two warm-up cycles, three bisection blocks, seven decision-time cycles. A
* block alternates a history cycle with a measurement cycle, nine measurements
* each. The history input is +hist in block 0, -hist in block 1 and the
* measurement input itself in block 2, where the previous decision is random.
* The decision cycles go -1, +1, -1, +1, -1 mV about the threshold found and
* end on +hist and -hist, so every timed decision follows an opposite one and
* is followed by an output edge.
.param nwarm   = 2
.param nmeas   = 9
.param nblock  = 3
.param hist    = 0.2
.param search  = 8m
.param vt1     = 32.6m
.param vt3     = 97.8m

* ------------------------------------------------------------------------------
* Supplies, bias and references
* ------------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vssa  vssa 0 0

* IBIAS with its source resistance, into the diode of the first OTA
iib   0 vbn 10u
rib   vbn 0 1meg
xmdio vbn vbn vssa vssa sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

vrp   vrefps 0 0.933
rrp   vrefps vrefp 20
crp   vrefp 0 50p
vrn   vrefns 0 0.267
rrn   vrefns vrefn 20
crn   vrefn 0 50p

xlad  vrefp vrefn t3p t2p t1p t0 t1n t2n t3n vssa ladder

* ------------------------------------------------------------------------------
* Clock phases, 100 ohm drivers
* ------------------------------------------------------------------------------
vphi2rb  phi2rbs  0 pulse(0 {vdd} {tzero+tphi2f-tedge/2} {tedge} {tedge} {tphi2r-tphi2f-tedge} {tcyc})
vlat     lats     0 pulse(0 {vdd} {tzero+tlatr-tedge/2} {tedge} {tedge} {tcyc-tlatr+tphi1r-tedge} {tcyc})
vlatb    latbs    0 pulse({vdd} 0 {tzero+tlatr-tedge/2} {tedge} {tedge} {tcyc-tlatr+tphi1r-tedge} {tcyc})
vphi2rd  phi2rds  0 pulse({vdd} 0 {tzero+tphi2f+trdfall-tedge/2} {tedge} {tedge} {tphi2r+trdrise-tphi2f-trdfall-tedge} {tcyc})
vphi2rdb phi2rdbs 0 pulse(0 {vdd} {tzero+tphi2f+trdfall-tedge/2} {tedge} {tedge} {tphi2r+trdrise-tphi2f-trdfall-tedge} {tcyc})
rphi2rb  phi2rbs  phi2rb  100
rphi2rd  phi2rds  phi2rd   100
rphi2rdb phi2rdbs phi2rdb 100
rlat     lats     latch   100
rlatb    latbs    latchb  100

* ------------------------------------------------------------------------------
* Summing-node stand-in
* ------------------------------------------------------------------------------
* The input moves when phi1d rises and returns to VCM while phi2r resets the
* summer, as the summing node does.
vtrack trk 0 pulse(0 1 {tzero+tphi1r-tedge/2} {tedge} {tedge} {tphi2r-tphi1r-tedge} {tcyc})

* Cycle, block and measurement index change during phi2r
bcyc  cyc  0 v = floor((time - tzero + 5n)/tcyc)
bblk  blk  0 v = v(cyc) < nwarm ? -1 : floor((v(cyc) - nwarm)/(2*nmeas))
bpos  pos  0 v = v(cyc) - nwarm - 2*nmeas*v(blk)
bmeas meas 0 v = (v(blk) > -0.5 && v(blk) < nblock - 0.5 && floor(v(pos)/2)*2 != v(pos)) ? 1 : 0
bidx  idx  0 v = floor(v(pos)/2)
bhist hsgn 0 v = v(blk) > 0.5 ? -1 : 1
bsign sgn  0 v = floor((v(cyc) - nwarm)/2)*2 == v(cyc) - nwarm ? -1 : 1
bfin  fin  0 v = v(cyc) > nwarm + 2*nmeas*nblock + 5.5 ? -1 : (v(cyc) > nwarm + 2*nmeas*nblock + 4.5 ? 1 : 0)

* One bisection integrator per comparator, stepped by half the previous step
* after each measurement: down after a decision above threshold, up after one below
vstr  str 0 pulse(0 1 {tzero+tstrobe} 100p 100p 1.9n {tcyc})
.func stepsize(k) {search*pow(0.5, k)}
ba1   0 e1  i = v(str)*v(meas)*stepsize(v(idx))*(v(t1out) > vdd/2 ? -1 : 1)*(v(blk) < 0.5 ? 1 : 0)/2n
bb1   0 f1  i = v(str)*v(meas)*stepsize(v(idx))*(v(t1out) > vdd/2 ? -1 : 1)*(abs(v(blk) - 1) < 0.5 ? 1 : 0)/2n
bc1   0 g1  i = v(str)*v(meas)*stepsize(v(idx))*(v(t1out) > vdd/2 ? -1 : 1)*(abs(v(blk) - 2) < 0.5 ? 1 : 0)/2n
ba3   0 e3  i = v(str)*v(meas)*stepsize(v(idx))*(v(t3out) > vdd/2 ? -1 : 1)*(v(blk) < 0.5 ? 1 : 0)/2n
bb3   0 f3  i = v(str)*v(meas)*stepsize(v(idx))*(v(t3out) > vdd/2 ? -1 : 1)*(abs(v(blk) - 1) < 0.5 ? 1 : 0)/2n
bc3   0 g3  i = v(str)*v(meas)*stepsize(v(idx))*(v(t3out) > vdd/2 ? -1 : 1)*(abs(v(blk) - 2) < 0.5 ? 1 : 0)/2n
ba3n  0 e3n i = v(str)*v(meas)*stepsize(v(idx))*(v(t3nout) > vdd/2 ? -1 : 1)*(v(blk) < 0.5 ? 1 : 0)/2n
bb3n  0 f3n i = v(str)*v(meas)*stepsize(v(idx))*(v(t3nout) > vdd/2 ? -1 : 1)*(abs(v(blk) - 1) < 0.5 ? 1 : 0)/2n
bc3n  0 g3n i = v(str)*v(meas)*stepsize(v(idx))*(v(t3nout) > vdd/2 ? -1 : 1)*(abs(v(blk) - 2) < 0.5 ? 1 : 0)/2n
ce1   e1  0 1
cf1   f1  0 1
cg1   g1  0 1
ce3   e3  0 1
cf3   f3  0 1
cg3   g3  0 1
ce3n  e3n 0 1
cf3n  f3n 0 1
cg3n  g3n 0 1
re1   e1  0 1e15
rf1   f1  0 1e15
rg1   g1  0 1e15
re3   e3  0 1e15
rf3   f3  0 1e15
rg3   g3  0 1e15
re3n  e3n 0 1e15
rf3n  f3n 0 1e15
rg3n  g3n 0 1e15

* Input of each comparator: history, then the nominal threshold plus the
* integrator of the block, then the decision cycles about the midpoint found
.func bisect(nom, e, f, g) {nom + (v(blk) < 0.5 ? e : (v(blk) < 1.5 ? f : g))}
.func level(nom, e, f, g) {v(cyc) < nwarm ? 0 : (v(blk) > nblock - 0.5 ? (abs(v(fin)) > 0.5 ? hist*v(fin) : nom + (e + f + g)/3 + 1m*v(sgn)) : ((v(meas) < 0.5 && v(blk) < 1.5) ? hist*v(hsgn) : bisect(nom, e, f, g)))}
bd1   d1  0 v = level(vt1, v(e1), v(f1), v(g1))*v(trk)
bd3   d3  0 v = level(vt3, v(e3), v(f3), v(g3))*v(trk)
bd3n  d3n 0 v = level(-vt3, v(e3n), v(f3n), v(g3n))*v(trk)

b1p   i1ps  0 v = 0.6 + v(d1)/2
b1n   i1ns  0 v = 0.6 - v(d1)/2
b3p   i3ps  0 v = 0.6 + v(d3)/2
b3n   i3ns  0 v = 0.6 - v(d3)/2
b3np  i3nps 0 v = 0.6 + v(d3n)/2
b3nn  i3nns 0 v = 0.6 - v(d3n)/2
r1p   i1ps  i1p  100
r1n   i1ns  i1n  100
r3p   i3ps  i3p  100
r3n   i3ns  i3n  100
r3np  i3nps i3np 100
r3nn  i3nns i3nn 100

* ------------------------------------------------------------------------------
* Comparators on t1, t3 and -t3, bridge loads
* ------------------------------------------------------------------------------
xt1   i1p  i1n  t1p t1n t1out  t1outb  phi2rd phi2rdb phi2rb latch latchb vbn vdda vssa comparator
xt3   i3p  i3n  t3p t3n t3out  t3outb  phi2rd phi2rdb phi2rb latch latchb vbn vdda vssa comparator
xt3n  i3np i3nn t3n t3p t3nout t3noutb phi2rd phi2rdb phi2rb latch latchb vbn vdda vssa comparator
ct1   t1out   0 5f
ct1b  t1outb  0 5f
ct3   t3out   0 5f
ct3b  t3outb  0 5f
ct3n  t3nout  0 5f
ct3nb t3noutb 0 5f

.ic v(t1out)=0 v(t3out)=0 v(t3nout)=0 v(t1outb)={vdd} v(t3outb)={vdd} v(t3noutb)={vdd}
.ic v(e1)=0 v(f1)=0 v(g1)=0 v(e3)=0 v(f3)=0 v(g3)=0 v(e3n)=0 v(f3n)=0 v(g3n)=0
.options method=gear

.control
save v(vdda) v(d1) v(d3) v(d3n) v(t1out) v(t1outb) v(t3out) v(t3outb) v(t3nout) v(t3noutb)
+ v(t1p) v(t1n) v(t3p) v(t3n) i(vdda)
+ v(xt1.sp) v(xt1.sn) v(xt1.prp) v(xt1.prn) v(i1p) v(i1n)
let ncycles = 2 + 3*2*9 + 7
let period = 25e-9
let start = 10e-9
let tstop = start + ncycles*period
* Steps of 1 ns ran onto a latch-edge breakpoint and ngspice stopped there on a
* time step too small at vbn, so the step is held to 0.25 ns at no extra cost.
tran 0.1n $&tstop 0 0.25n

let vtap1 = v(t1p) - v(t1n)
let vtap3 = v(t3p) - v(t3n)
let in1 = v(i1p) - v(i1n)
let side1 = v(xt1.sp) - v(xt1.sn)
let pre1 = v(xt1.prp) - v(xt1.prn)
meas tran m_vdd find v(vdda) at=1n
let vhalf = m_vdd/2

* Per-cycle input and decision of each comparator
let dv1 = vector(ncycles)
let dv3 = vector(ncycles)
let dv3n = vector(ncycles)
let dec1 = vector(ncycles)
let dec3 = vector(ncycles)
let dec3n = vector(ncycles)
let settle = vector(ncycles)
let vpre = vector(ncycles)
let k = 0
while k < ncycles
  let tl = start + k*period + 12.9e-9
  let tb = tl - 0.05e-9
  let tc = tl + 1.45e-9
  meas tran m_d1 find v(d1) at=$&tb
  meas tran m_d3 find v(d3) at=$&tb
  meas tran m_d3n find v(d3n) at=$&tb
  meas tran m_o1 find v(t1out) at=$&tc
  meas tran m_o3 find v(t3out) at=$&tc
  meas tran m_o3n find v(t3nout) at=$&tc
  meas tran m_in find in1 at=$&tb
  meas tran m_side find side1 at=$&tb
  meas tran m_pre find pre1 at=$&tb
  let dv1[k] = m_d1
  let dv3[k] = m_d3
  let dv3n[k] = m_d3n
  let dec1[k] = m_o1 > vhalf
  let dec3[k] = m_o3 > vhalf
  let dec3n[k] = m_o3n > vhalf
  let settle[k] = m_side - m_in
  let vpre[k] = m_pre
  let k = k + 1
end

* Threshold of each comparator and block: midpoint of the closest inputs
* that gave opposite decisions
let thr = vector(9)
let bracketed = vector(9)
let c = 0
while c < 3
  let b = 0
  while b < 3
    let lo = -1
    let hi = 1
    let j = 0
    while j < 9
      let k = 2 + 18*b + 2*j + 1
      if c = 0
        let dv = dv1[k]
        let dec = dec1[k]
      end
      if c = 1
        let dv = dv3[k]
        let dec = dec3[k]
      end
      if c = 2
        let dv = dv3n[k]
        let dec = dec3n[k]
      end
      if dec > 0.5
        if dv < hi
          let hi = dv
        end
      else
        if dv > lo
          let lo = dv
        end
      end
      let j = j + 1
    end
    let bracketed[3*c + b] = 0
    if hi < 1
      if lo > -1
        let bracketed[3*c + b] = 1
      end
    end
    let thr[3*c + b] = (hi + lo)/2
    let b = b + 1
  end
  let c = c + 1
end

* Taps as sampled at the end of an auto-zero
meas tran m_t1 find vtap1 at=110.2n
meas tran m_t3 find vtap3 at=110.2n

* Decision time of the three comparators, cycles at +1, -1, +1, -1 mV
let tmax = 0
let k = 0
while k < 4
  let tl = start + (ncycles - 6 + k)*period + 12.9e-9
  meas tran m_a when v(t1out)=$&vhalf td=$&tl
  meas tran m_b when v(t1outb)=$&vhalf td=$&tl
  meas tran m_c when v(t3out)=$&vhalf td=$&tl
  meas tran m_d when v(t3outb)=$&vhalf td=$&tl
  meas tran m_e when v(t3nout)=$&vhalf td=$&tl
  meas tran m_f when v(t3noutb)=$&vhalf td=$&tl
  let times = vector(6)
  let times[0] = m_a - tl
  let times[1] = m_b - tl
  let times[2] = m_c - tl
  let times[3] = m_d - tl
  let times[4] = m_e - tl
  let times[5] = m_f - tl
  if vecmax(times) > tmax
    let tmax = vecmax(times)
  end
  let k = k + 1
end
let kd = ncycles - 6
let gain = (vpre[kd] - vpre[kd+1])/(dv1[kd] - dv1[kd+1])

* Input-side settling error over the measurement cycles
let smax = 0
let k = 2
while k < ncycles - 7
  if (k - 2) - floor((k - 2)/2)*2 > 0.5
    if abs(settle[k]) > smax
      let smax = abs(settle[k])
    end
  end
  let k = k + 1
end

meas tran m_idd avg i(vdda) from=60n to=$&tstop

let decision_ns = tmax*1e9
let threshold_mv = m_t1*1e3
let offset_mv = ((thr[0] + thr[1] + thr[2])/3 - m_t1)*1e3
let offset_t3_mv = ((thr[3] + thr[4] + thr[5])/3 - m_t3)*1e3
let offset_t3n_mv = ((thr[6] + thr[7] + thr[8])/3 + m_t3)*1e3

* History: spread of each threshold over the three previous inputs
let spread = vector(3)
let c = 0
while c < 3
  let lowest = thr[3*c]
  let highest = thr[3*c]
  let b = 1
  while b < 3
    if thr[3*c + b] < lowest
      let lowest = thr[3*c + b]
    end
    if thr[3*c + b] > highest
      let highest = thr[3*c + b]
    end
    let b = b + 1
  end
  let spread[c] = (highest - lowest)*1e3
  let c = c + 1
end
let history_t1_mv = spread[0]
let history_t3_mv = spread[1]
let history_t3n_mv = spread[2]
let history_mv = vecmax(spread)
let unbracketed = 9
let b = 0
while b < 9
  let unbracketed = unbracketed - bracketed[b]
  let b = b + 1
end
let preamp_gain = gain
let settle_mv = smax*1e3
let idd_ua = -m_idd*1e6/3
echo decision_ns = $&decision_ns
echo offset_mv = $&offset_mv
echo offset_t3_mv = $&offset_t3_mv
echo offset_t3n_mv = $&offset_t3n_mv
echo history_t1_mv = $&history_t1_mv
echo history_t3_mv = $&history_t3_mv
echo history_t3n_mv = $&history_t3n_mv
echo history_mv = $&history_mv
echo unbracketed = $&unbracketed
echo preamp_gain = $&preamp_gain
echo settle_mv = $&settle_mv
echo idd_ua = $&idd_ua
echo threshold_mv = $&threshold_mv
.endc
.end
