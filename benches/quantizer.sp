Quantizer thresholds with kickback on the real summer
* ==============================================================================
* quantizer.sp  Seven comparators on the summer, kickback and thresholds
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
.param tphi2up = 13.3n
.param tphi2r  = 14.4n
.param tstrobe = 16.9n

* phi2rd lags phi2r as the clock generator's typical figures, at every corner,
* because the corners give no parameter for it.
.param trdfall = 0.50n
.param trdrise = 0.18n

* ------------------------------------------------------------------------------
* Stimulus plan
* ------------------------------------------------------------------------------
* Two warm-up cycles, seven bisection blocks, four cycles at +/-1 mV.
* A block alternates a history cycle (summing node near +/-hist) with a
* measurement cycle, nine measurements each. Blocks: t1 after +hist, t1 after
* -hist, t3 after +/-hist, -t3 after +/-hist, t1 after +hist without the vbn glitch.
.param nwarm   = 2
.param nmeas   = 9
.param nblock  = 7
.param gx      = 0.45
.param hist    = 0.2
.param search  = 8m
.param step    = 166.7m
.param gnom    = 0.225
.param qglitch = 5f
.csparam gx = {gx}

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
vcm   vcms 0 0.6
rcm   vcms vcm 20
ccm   vcm 0 50p

* ------------------------------------------------------------------------------
* Clock phases, 100 ohm drivers
* ------------------------------------------------------------------------------
vphi2r  phi2rs  0 pulse({vdd} 0 {tzero+tphi2f-tedge/2} {tedge} {tedge} {tphi2r-tphi2f-tedge} {tcyc})
vphi2rb phi2rbs 0 pulse(0 {vdd} {tzero+tphi2f-tedge/2} {tedge} {tedge} {tphi2r-tphi2f-tedge} {tcyc})
vlat    lats    0 pulse(0 {vdd} {tzero+tlatr-tedge/2} {tedge} {tedge} {tcyc-tlatr+tphi1r-tedge} {tcyc})
vlatb   latbs   0 pulse({vdd} 0 {tzero+tlatr-tedge/2} {tedge} {tedge} {tcyc-tlatr+tphi1r-tedge} {tcyc})
vphi1d  phi1ds  0 pulse(0 {vdd} {tzero+tphi1r-tedge/2} {tedge} {tedge} {tlatr-tphi1r-tedge} {tcyc})
vphi1db phi1dbs 0 pulse({vdd} 0 {tzero+tphi1r-tedge/2} {tedge} {tedge} {tlatr-tphi1r-tedge} {tcyc})
vboot   boots   0 pulse(0 {vdd+0.6} {tzero+tphi1r-tedge/2} {tedge} {tedge} {tlatr-tphi1r-tedge} {tcyc})
vphi2rd  phi2rds  0 pulse({vdd} 0 {tzero+tphi2f+trdfall-tedge/2} {tedge} {tedge} {tphi2r+trdrise-tphi2f-trdfall-tedge} {tcyc})
vphi2rdb phi2rdbs 0 pulse(0 {vdd} {tzero+tphi2f+trdfall-tedge/2} {tedge} {tedge} {tphi2r+trdrise-tphi2f-trdfall-tedge} {tcyc})
rphi2r  phi2rs  phi2r  100
rphi2rb phi2rbs phi2rb 100
rphi2rd  phi2rds  phi2rd  100
rphi2rdb phi2rdbs phi2rdb 100
rlat    lats    latch  100
rlatb   latbs   latchb 100
rphi1d  phi1ds  phi1d  100
rphi1db phi1dbs phi1db 100
rbootp  boots   gatep  100
rbootn  boots   gaten  100

* ------------------------------------------------------------------------------
* Summer and quantizer
* ------------------------------------------------------------------------------
.include cells/quantizer.sp

* The bottom plates float from the latch edge to phi2r, as in the modulator.
* Only x1 carries the stimulus; u and x2 sit at VCM.
vinp  vinp 0 0.6
vinn  vinn 0 0.6
vx2p  x2p  0 0.6
vx2n  x2n  0 0.6
bx1p  x1ps 0 v = 0.6 + v(xdiff)/2
bx1n  x1ns 0 v = 0.6 - v(xdiff)/2
rx1p  x1ps x1p 100
rx1n  x1ns x1n 100

xsum  vinp vinn gatep gaten x1p x1n x2p x2n sump sumn vcm phi1d phi1db phi2r phi2rb vdda vssa summer
xq    sump sumn vrefp vrefn t6 t5 t4 t3 t2 t1 t0 vbn phi2rd phi2rdb phi2rb latch latchb vdda vssa
+ quantizer
ct6   t6 0 5f
ct5   t5 0 5f
ct4   t4 0 5f
ct3   t3 0 5f
ct2   t2 0 5f
ct1   t1 0 5f
ct0   t0 0 5f

* ------------------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------------------
* Cycle, block and measurement index change during phi2, after the decision.
bcyc  cyc  0 v = floor((time - tzero + 5n)/tcyc)
bblk  blk  0 v = v(cyc) < nwarm ? -1 : floor((v(cyc) - nwarm)/(2*nmeas))
bpos  pos  0 v = v(cyc) - nwarm - 2*nmeas*v(blk)
bmeas meas 0 v = (v(blk) > -0.5 && v(blk) < nblock - 0.5 && floor(v(pos)/2)*2 != v(pos)) ? 1 : 0
bidx  idx  0 v = floor(v(pos)/2)

* Decision of the comparator under test in each block: t4 is +t1, t6 is +t3,
* t0 is -t3
bdec  dec  0 v = (v(blk) == 2 || v(blk) == 3) ? v(t6) : ((v(blk) == 4 || v(blk) == 5) ? v(t0) : v(t4))

* One integrator per block, stepped by half the previous step after each
* measurement: down after a decision above threshold, up after one below
vstr  str 0 pulse(0 1 {tzero+tstrobe} 100p 100p 1.9n {tcyc})
.func stepsize(k) {search/gx*pow(0.5, k)}
ba0   0 e0 i = v(str)*v(meas)*(v(blk) == 0)*stepsize(v(idx))*(v(dec) > vdd/2 ? -1 : 1)/2n
ba1   0 e1 i = v(str)*v(meas)*(v(blk) == 1)*stepsize(v(idx))*(v(dec) > vdd/2 ? -1 : 1)/2n
ba2   0 e2 i = v(str)*v(meas)*(v(blk) == 2)*stepsize(v(idx))*(v(dec) > vdd/2 ? -1 : 1)/2n
ba3   0 e3 i = v(str)*v(meas)*(v(blk) == 3)*stepsize(v(idx))*(v(dec) > vdd/2 ? -1 : 1)/2n
ba4   0 e4 i = v(str)*v(meas)*(v(blk) == 4)*stepsize(v(idx))*(v(dec) > vdd/2 ? -1 : 1)/2n
ba5   0 e5 i = v(str)*v(meas)*(v(blk) == 5)*stepsize(v(idx))*(v(dec) > vdd/2 ? -1 : 1)/2n
ba6   0 e6 i = v(str)*v(meas)*(v(blk) == 6)*stepsize(v(idx))*(v(dec) > vdd/2 ? -1 : 1)/2n
ce0   e0 0 1
ce1   e1 0 1
ce2   e2 0 1
ce3   e3 0 1
ce4   e4 0 1
ce5   e5 0 1
ce6   e6 0 1
re0   e0 0 1e15
re1   e1 0 1e15
re2   e2 0 1e15
re3   e3 0 1e15
re4   e4 0 1e15
re5   e5 0 1e15
re6   e6 0 1e15

* Stimulus on x1: history, measurement at the nominal threshold plus the
* integrator, then +1, -1, +1, -1 mV about the t1 threshold found
.param x1 = {step*gnom/gx}
.param x3 = {3*step*gnom/gx}
bxd   xdiff 0 v = v(cyc) < nwarm ? 0
+     : (v(blk) > nblock - 0.5 ? (v(e0) + v(e1))/2 + x1 + (floor((v(cyc) - nwarm)/2)*2 == v(cyc) - nwarm ? 1m : -1m)/gx
+     : (v(meas) < 0.5 ? ((v(blk) == 1 || v(blk) == 3 || v(blk) == 5) ? -hist/gx : hist/gx)
+     : (v(blk) == 0 ? x1 + v(e0) : (v(blk) == 1 ? x1 + v(e1) : (v(blk) == 2 ? x3 + v(e2)
+     : (v(blk) == 3 ? x3 + v(e3) : (v(blk) == 4 ? -x3 + v(e4) : (v(blk) == 5 ? -x3 + v(e5) : x1 + v(e6)))))))))

* ------------------------------------------------------------------------------
* Bias glitch from the OTA switches on vbn
* ------------------------------------------------------------------------------
* qglitch into vbn as phi2 rises and out of it as phi2 falls, except in block 6
vgr   gr 0 pulse(0 1 {tzero+tphi2up-tedge} 100p 100p 100p {tcyc})
vgf   gf 0 pulse(0 1 {tzero+tcyc-tedge} 100p 100p 100p {tcyc})
bgl   0 vbn i = (v(blk) == 6 ? 0 : 1)*qglitch/200p*(v(gr) - v(gf))

.ic v(t6)=0 v(t5)=0 v(t4)=0 v(t3)=0 v(t2)=0 v(t1)=0 v(t0)=0
.ic v(e0)=0 v(e1)=0 v(e2)=0 v(e3)=0 v(e4)=0 v(e5)=0 v(e6)=0
.ic v(sump)=0.6 v(sumn)=0.6
.options method=gear

.control
save v(vdda) v(sump) v(sumn) v(t6) v(t4) v(t0) v(latch) v(vbn) i(vdda)
+ v(xq.r1p) v(xq.r1n) v(xq.r3p) v(xq.r3n)
+ v(xq.xc4.sp) v(xq.xc4.sn) v(xq.xc6.sp) v(xq.xc6.sn) v(xq.xc0.sp) v(xq.xc0.sn)
let ncycles = 2 + 2*9*7 + 4
let period = 25e-9
let start = 10e-9
let tstop = start + ncycles*period
tran 0.1n $&tstop 0 1n

let vsum = v(sump) - v(sumn)
let vcom = (v(sump) + v(sumn))/2
let vt1 = v(xq.r1p) - v(xq.r1n)
let vt3 = v(xq.r3p) - v(xq.r3n)
let in4 = v(xq.xc4.sp) - v(xq.xc4.sn)
let in6 = v(xq.xc6.sp) - v(xq.xc6.sn)
let in0 = v(xq.xc0.sp) - v(xq.xc0.sn)
meas tran m_vdd find v(vdda) at=1n
let vhalf = m_vdd/2

* Per-cycle summing node, decision, input-side error and kick
let dv = vector(ncycles)
let dec = vector(ncycles)
let settle = vector(ncycles)
let kick = vector(ncycles)
let kickcm = vector(ncycles)
let k = 0
while k < ncycles
  let tl = start + k*period + 12.9e-9
  let tb = tl - 0.05e-9
  let tc = tl + 1.45e-9
  let blk = floor((k - 2)/18)
  meas tran m_dv find vsum at=$&tb
  meas tran m_dk find vsum at=$&tc
  meas tran m_cb find vcom at=$&tb
  meas tran m_cc find vcom at=$&tc
  if (blk = 2) | (blk = 3)
    meas tran m_out find v(t6) at=$&tc
    meas tran m_in find in6 at=$&tb
  else
    if (blk = 4) | (blk = 5)
      meas tran m_out find v(t0) at=$&tc
      meas tran m_in find in0 at=$&tb
    else
      meas tran m_out find v(t4) at=$&tc
      meas tran m_in find in4 at=$&tb
    end
  end
  let dv[k] = m_dv
  let dec[k] = m_out > vhalf
  let settle[k] = m_in - m_dv
  let kick[k] = m_dk - m_dv
  let kickcm[k] = m_cc - m_cb
  let k = k + 1
end

* Threshold of each block: midpoint of the closest summing-node values that
* gave opposite decisions
let thr = vector(7)
let bracketed = vector(7)
let b = 0
while b < 7
  let lo = -1
  let hi = 1
  let j = 0
  while j < 9
    let k = 2 + 18*b + 2*j + 1
    if dec[k] > 0.5
      if dv[k] < hi
        let hi = dv[k]
      end
    else
      if dv[k] > lo
        let lo = dv[k]
      end
    end
    let j = j + 1
  end
  let bracketed[b] = 0
  if hi < 1
    if lo > -1
      let bracketed[b] = 1
    end
  end
  let thr[b] = (hi + lo)/2
  let b = b + 1
end

* Taps as sampled at the end of the last auto-zero
meas tran m_t1 find vt1 at=110.2n
meas tran m_t3 find vt3 at=110.2n

* Summer gain from the last four cycles at the t1 threshold
let kd = ncycles - 4

* Settling error over the measurement cycles, each after a 0.2 V history
let smax = 0
let k = 2
while k < ncycles - 4
  if abs(settle[k]) > smax
    if (k - 2) - floor((k - 2)/2)*2 > 0.5
      let smax = abs(settle[k])
    end
  end
  let k = k + 1
end

meas tran m_idd avg i(vdda) from=60n to=$&tstop
meas tran m_vbnmax max v(vbn) from=60n to=$&tstop
meas tran m_vbnmin min v(vbn) from=60n to=$&tstop
let tq0 = start + (2 + 18*6)*period + 2e-9
let tq1 = start + (2 + 18*7)*period
meas tran m_vbnq avg v(vbn) from=$&tq0 to=$&tq1

let threshold_mv = m_t1*1e3
let offset_mv = ((thr[0] + thr[1])/2 - m_t1)*1e3
let hysteresis_mv = (thr[0] - thr[1])*1e3
let offset_t3_mv = ((thr[2] + thr[3])/2 - m_t3)*1e3
let offset_t3n_mv = ((thr[4] + thr[5])/2 + m_t3)*1e3
let history_t3_mv = (thr[2] - thr[3])*1e3
let history_t3n_mv = (thr[4] - thr[5])*1e3
let history_mv = abs(history_t3_mv)
if abs(history_t3n_mv) > history_mv
  let history_mv = abs(history_t3n_mv)
end
let vbn_effect_mv = (thr[0] - thr[6])*1e3
let vbn_glitch_mv = (m_vbnmax - m_vbnq)*1e3
if (m_vbnq - m_vbnmin)*1e3 > vbn_glitch_mv
  let vbn_glitch_mv = (m_vbnq - m_vbnmin)*1e3
end
let unbracketed = 0
let b = 0
while b < 7
  let unbracketed = unbracketed + 1 - bracketed[b]
  let b = b + 1
end
let settle_mv = smax*1e3
let kick_mv = vecmax(abs(kick))*1e3
let kick_cm_mv = vecmax(abs(kickcm))*1e3
let idd_ua = -m_idd*1e6/7
let summer_gain = (dv[kd] - dv[kd+1])/(2e-3/gx)/2
echo offset_mv = $&offset_mv
echo hysteresis_mv = $&hysteresis_mv
echo offset_t3_mv = $&offset_t3_mv
echo offset_t3n_mv = $&offset_t3n_mv
echo history_t3_mv = $&history_t3_mv
echo history_t3n_mv = $&history_t3n_mv
echo history_mv = $&history_mv
echo unbracketed = $&unbracketed
echo settle_mv = $&settle_mv
echo vbn_glitch_mv = $&vbn_glitch_mv
echo vbn_effect_mv = $&vbn_effect_mv
echo idd_ua = $&idd_ua
echo threshold_mv = $&threshold_mv
echo kick_mv = $&kick_mv
echo kick_cm_mv = $&kick_cm_mv
echo summer_gain = $&summer_gain
.endc
.end
