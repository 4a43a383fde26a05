Seven effective quantizer thresholds for the model
* ==============================================================================
* thresholds.sp  Seven effective thresholds with summer and kickback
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

* phi2rd lags phi2r as the clock generator's typical figures, at every corner,
* because the corners give no parameter for it.
.param trdfall = 0.50n
.param trdrise = 0.18n
.param tstrobe = 16.9n

* ------------------------------------------------------------------------------
* Stimulus plan
* ------------------------------------------------------------------------------
* Two warm-up cycles, one bisection block per comparator (t0 first), four
* cycles at +/-1 mV. A block alternates a history cycle with a measurement
* cycle, six measurements each. The history alternates between +hist and
* -hist, so a threshold is the mean over both histories. The search reaches
* 31 mV either side of each nominal threshold. With a 16 mV reach the outer
* bisections of one fast_hot mismatch sample did not bracket their thresholds.
.param nwarm   = 2
.param nmeas   = 6
.param nblock  = 7
.param gx      = 0.45
.param hist    = 0.2
.param search  = 16m
.param step    = 166.7m
.param gnom    = 0.207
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
* They are node voltages, so every test on them allows half a count, which
* keeps a solver error of a few nV from moving a floor or failing an equality.
bcyc  cyc  0 v = floor((time - tzero + 5n)/tcyc)
bblk  blk  0 v = v(cyc) < nwarm - 0.5 ? -1 : floor((v(cyc) - nwarm + 0.5)/(2*nmeas))
bpos  pos  0 v = v(cyc) - nwarm - 2*nmeas*floor(v(blk) + 0.5)
bmeas meas 0 v = (v(blk) > -0.5 && v(blk) < nblock - 0.5 && v(pos) - 2*floor((v(pos) + 0.5)/2) > 0.5) ? 1 : 0
bidx  idx  0 v = floor((v(pos) + 0.5)/2)
bsgn  sgn  0 v = v(idx) - 2*floor((v(idx) + 0.5)/2) < 0.5 ? 1 : -1

* decision of the comparator under test
bdec  dec  0 v = abs(v(blk) - 0) < 0.5 ? v(t0) : (abs(v(blk) - 1) < 0.5 ? v(t1) : (abs(v(blk) - 2) < 0.5 ? v(t2)
+     : (abs(v(blk) - 3) < 0.5 ? v(t3) : (abs(v(blk) - 4) < 0.5 ? v(t4) : (abs(v(blk) - 5) < 0.5 ? v(t5) : v(t6))))))

* One integrator per block, stepped by half the previous step after each
* measurement: down after a decision above threshold, up after one below
vstr  str 0 pulse(0 1 {tzero+tstrobe} 100p 100p 1.9n {tcyc})
.func stepsize(k) {search/gx*pow(0.5, floor(k + 0.5))}
ba0   0 e0 i = v(str)*v(meas)*(abs(v(blk) - 0) < 0.5)*stepsize(v(idx))*(v(dec) > vdd/2 ? -1 : 1)/2n
ba1   0 e1 i = v(str)*v(meas)*(abs(v(blk) - 1) < 0.5)*stepsize(v(idx))*(v(dec) > vdd/2 ? -1 : 1)/2n
ba2   0 e2 i = v(str)*v(meas)*(abs(v(blk) - 2) < 0.5)*stepsize(v(idx))*(v(dec) > vdd/2 ? -1 : 1)/2n
ba3   0 e3 i = v(str)*v(meas)*(abs(v(blk) - 3) < 0.5)*stepsize(v(idx))*(v(dec) > vdd/2 ? -1 : 1)/2n
ba4   0 e4 i = v(str)*v(meas)*(abs(v(blk) - 4) < 0.5)*stepsize(v(idx))*(v(dec) > vdd/2 ? -1 : 1)/2n
ba5   0 e5 i = v(str)*v(meas)*(abs(v(blk) - 5) < 0.5)*stepsize(v(idx))*(v(dec) > vdd/2 ? -1 : 1)/2n
ba6   0 e6 i = v(str)*v(meas)*(abs(v(blk) - 6) < 0.5)*stepsize(v(idx))*(v(dec) > vdd/2 ? -1 : 1)/2n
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
* integrator, then +1, -1, +1, -1 mV about the t4 threshold found
.param x1 = {step*gnom/gx}
bxd   xdiff 0 v = v(cyc) < nwarm - 0.5 ? 0
+     : (v(blk) > nblock - 0.5 ? v(e4) + x1 + (v(cyc) - nwarm - 2*floor((v(cyc) - nwarm + 0.5)/2) < 0.5 ? 1m : -1m)/gx
+     : (v(meas) < 0.5 ? v(sgn)*hist/gx
+     : (v(blk) - 3)*x1 + (abs(v(blk) - 0) < 0.5 ? v(e0) : (abs(v(blk) - 1) < 0.5 ? v(e1) : (abs(v(blk) - 2) < 0.5 ? v(e2)
+     : (abs(v(blk) - 3) < 0.5 ? v(e3) : (abs(v(blk) - 4) < 0.5 ? v(e4) : (abs(v(blk) - 5) < 0.5 ? v(e5) : v(e6)))))))))

* ------------------------------------------------------------------------------
* Bias glitch from the OTA switches on vbn
* ------------------------------------------------------------------------------
vgr   gr 0 pulse(0 1 {tzero+tphi2up-tedge} 100p 100p 100p {tcyc})
vgf   gf 0 pulse(0 1 {tzero+tcyc-tedge} 100p 100p 100p {tcyc})
bgl   0 vbn i = qglitch/200p*(v(gr) - v(gf))

.ic v(t6)=0 v(t5)=0 v(t4)=0 v(t3)=0 v(t2)=0 v(t1)=0 v(t0)=0
.ic v(e0)=0 v(e1)=0 v(e2)=0 v(e3)=0 v(e4)=0 v(e5)=0 v(e6)=0
.ic v(sump)=0.6 v(sumn)=0.6
.options method=gear

.control
save v(vdda) v(xdiff) v(sump) v(sumn) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
let ncycles = 2 + 2*6*7 + 4
let period = 25e-9
let start = 10e-9
let tstop = start + ncycles*period
tran 0.1n $&tstop 0 1n

let vsum = v(sump) - v(sumn)
meas tran m_vdd find v(vdda) at=1n
let vhalf = m_vdd/2

* Summing node before the latch edge, decision 1.45 ns after it
let dv = vector(ncycles)
let dx = vector(ncycles)
let dec = vector(ncycles)
let k = 0
while k < ncycles
  let tl = start + k*period + 12.9e-9
  let tb = tl - 0.05e-9
  let tc = tl + 1.45e-9
  let blk = floor((k - 2)/12)
  meas tran m_dv find vsum at=$&tb
  meas tran m_dx find v(xdiff) at=$&tb
  if blk = 0
    meas tran m_out find v(t0) at=$&tc
  end
  if blk = 1
    meas tran m_out find v(t1) at=$&tc
  end
  if blk = 2
    meas tran m_out find v(t2) at=$&tc
  end
  if blk = 3
    meas tran m_out find v(t3) at=$&tc
  end
  if blk = 5
    meas tran m_out find v(t5) at=$&tc
  end
  if blk = 6
    meas tran m_out find v(t6) at=$&tc
  end
  if (blk < 0) | (blk = 4) | (blk > 6)
    meas tran m_out find v(t4) at=$&tc
  end
  let dv[k] = m_dv
  let dx[k] = m_dx
  let dec[k] = m_out > vhalf
  let k = k + 1
end

* Threshold of each block: midpoint of the closest summing-node values that
* gave opposite decisions
let thr = vector(7)
let unbracketed = 0
let b = 0
while b < 7
  let lo = -1
  let hi = 1
  let j = 0
  while j < 6
    let k = 2 + 12*b + 2*j + 1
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
  if (hi > 0.999) | (lo < -0.999)
    let unbracketed = unbracketed + 1
  end
  let thr[b] = (hi + lo)/2*1e3
  let b = b + 1
end

* Summer gain per unit: slope of the summing node against x1 over every
* measurement cycle, by least squares, halved for the two units of Cff1
let nfit = 7*6
let fx = vector(nfit)
let fy = vector(nfit)
let j = 0
while j < nfit
  let k = 2 + 2*j + 1
  let fx[j] = dx[k]
  let fy[j] = dv[k]
  let j = j + 1
end
let sxy = mean(fx*fy) - mean(fx)*mean(fy)
let sxx = mean(fx*fx) - mean(fx)*mean(fx)
let summer_gain = sxy/sxx/2
let kd = ncycles - 4
let gain_check = (dv[kd] - dv[kd+1])/(2e-3/gx)/2
let x_check = dx[kd] - dx[kd+1]
echo gain_check = $&gain_check
echo x_check = $&x_check
let t0_mv = thr[0]
let t1_mv = thr[1]
let t2_mv = thr[2]
let t3_mv = thr[3]
let t4_mv = thr[4]
let t5_mv = thr[5]
let t6_mv = thr[6]
echo threshold0_mv = $&t0_mv
echo threshold1_mv = $&t1_mv
echo threshold2_mv = $&t2_mv
echo threshold3_mv = $&t3_mv
echo threshold4_mv = $&t4_mv
echo threshold5_mv = $&t5_mv
echo threshold6_mv = $&t6_mv
echo unbracketed = $&unbracketed
echo summer_gain = $&summer_gain
.endc
.end
