Comparator decision time, offset and supply current
* ==============================================================================
* comparator.sp  Comparator on its ladder tap with a summer stand-in
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* Cycle k starts at tzero + k*tcyc (CLK rising). Edge times are edge midpoints.
.param tcyc   = 25n
.param tzero  = 10n
.param tedge  = 100p
.param tphi2f = 0.3n
.param tphi1r = 1.0n
.param tlatr  = 12.9n
.param tphi2r = 14.4n
.param ncyc   = 38

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Summing-node differential: threshold plus delta, in volts
* Cycles 0-3: +1, -1, +1, -1 mV for decision time
* Cycles 4-20: -2 to +2 mV rising by 0.25 mV, cycles 21-37 falling back
.param vthr   = 33.333m
.param vstep  = 0.25m
.param vsmall = 1m
.param gain   = 1.025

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

xlad  vrefp vrefn t3p t2p t1p t0 t1n t2n t3n vssa ladder

* ------------------------------------------------------------------------------
* Clock phases, 100 ohm drivers
* ------------------------------------------------------------------------------
vphi2r  phi2rs  0 pulse({vdd} 0 {tzero+tphi2f-tedge/2} {tedge} {tedge} {tphi2r-tphi2f-tedge} {tcyc})
vphi2rb phi2rbs 0 pulse(0 {vdd} {tzero+tphi2f-tedge/2} {tedge} {tedge} {tphi2r-tphi2f-tedge} {tcyc})
vlat    lats    0 pulse(0 {vdd} {tzero+tlatr-tedge/2} {tedge} {tedge} {tcyc-tlatr+tphi1r-tedge} {tcyc})
vlatb   latbs   0 pulse({vdd} 0 {tzero+tlatr-tedge/2} {tedge} {tedge} {tcyc-tlatr+tphi1r-tedge} {tcyc})
rphi2r  phi2rs  phi2r  100
rphi2rb phi2rbs phi2rb 100
rlat    lats    latch  100
rlatb   latbs   latchb 100

* ------------------------------------------------------------------------------
* Summer stand-in
* ------------------------------------------------------------------------------
* The bottom plates move on phi1 and return while phi2r resets the top plates.
vgate gate 0 pulse(0 1 {tzero+tphi1r-tedge/2} {tedge} {tedge} {tphi2r-tphi1r-tedge} {tcyc})
bcyc  cyc 0 v = floor((time - tzero + 5n) / tcyc)
bdel  del 0 v = v(cyc) < 4 ? (v(cyc) == 0 || v(cyc) == 2 ? vsmall : -vsmall)
+             : (v(cyc) < 21 ? -8*vstep + vstep*(v(cyc) - 4) : 8*vstep - vstep*(v(cyc) - 21))
bbp   bps 0 v = 0.6 + 0.5*gain*(vthr + v(del))*v(gate)
bbn   bns 0 v = 0.6 - 0.5*gain*(vthr + v(del))*v(gate)
rbp   bps bp 100
rbn   bns bn 100
xcfp  inp bp cap_cmim w=16.3u l=16.3u
xcfn  inn bn cap_cmim w=16.3u l=16.3u

* Summer reset: long-channel NMOS, because a gate at mid-supply is weak at slow_cold
xrsp  inp phi2r vcm vssa sg13_lv_nmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrsn  inn phi2r vcm vssa sg13_lv_nmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ------------------------------------------------------------------------------
* Device under test, tap pair t1p/t1n, bridge load
* ------------------------------------------------------------------------------
xdut  inp inn t1p t1n out outb phi2r phi2rb latch latchb vbn vdda vssa comparator
cout  out  0 5f
coutb outb 0 5f

.ic v(out)=0 v(outb)={vdd}
.options method=gear

.control
save v(vdda) v(inp) v(inn) v(t1p) v(t1n) v(out) v(outb) v(latch) i(vdda)
tran 0.1n 960n 0 1n

let vsum = v(inp) - v(inn)
let vtap = v(t1p) - v(t1n)
let vcom = (v(inp) + v(inn))/2

meas tran m_vdd find v(vdda) at=1n
let vhalf = m_vdd/2
let ncycles = 38
let period = 25e-9
let start = 10e-9

* Per-cycle input, threshold and decision
let dv = vector(ncycles)
let vt = vector(ncycles)
let dec = vector(ncycles)
let kick = vector(ncycles)
let kickcm = vector(ncycles)
let k = 0
while k < ncycles
  let tl = start + k*period + 12.9e-9
  let ta = start + k*period + 0.25e-9
  let tb = tl - 0.05e-9
  let tc = tl + 1.45e-9
  meas tran m_dv find vsum at=$&tb
  meas tran m_vt find vtap at=$&ta
  meas tran m_dk find vsum at=$&tc
  meas tran m_cb find vcom at=$&tb
  meas tran m_cc find vcom at=$&tc
  meas tran m_out find v(out) at=$&tc
  let dv[k] = m_dv
  let vt[k] = m_vt
  let kick[k] = m_dk - m_dv
  let kickcm[k] = m_cc - m_cb
  let dec[k] = m_out > vhalf
  let k = k + 1
end

* Decision time: latch edge to the later of out and outb, cycles 0-3
let tmax = 0
let k = 0
while k < 4
  let kn = k + 1
  meas tran m_to trig v(latch) val=$&vhalf rise=$&kn targ v(out) val=$&vhalf cross=$&kn
  meas tran m_tb trig v(latch) val=$&vhalf rise=$&kn targ v(outb) val=$&vhalf cross=$&kn
  if m_to > tmax
    let tmax = m_to
  end
  if m_tb > tmax
    let tmax = m_tb
  end
  let k = k + 1
end

* Decision levels, rising then falling staircase
let up = 1
let down = -1
let k = 5
while k < 21
  if dec[k] > 0.5
    if dec[k-1] < 0.5
      let up = (dv[k] + dv[k-1])/2 - vt[k]
    end
  end
  let k = k + 1
end
let k = 22
while k < 38
  if dec[k] < 0.5
    if dec[k-1] > 0.5
      let down = (dv[k] + dv[k-1])/2 - vt[k]
    end
  end
  let k = k + 1
end

meas tran m_idd avg i(vdda) from=60n to=960n

let decision_ns = tmax*1e9
let offset_mv = (up + down)/2*1e3
let hysteresis_mv = (up - down)*1e3
let idd_ua = -m_idd*1e6
let threshold_mv = vt[5]*1e3
let kick_mv = vecmax(abs(kick))*1e3
let kick_cm_mv = vecmax(abs(kickcm))*1e3
echo decision_ns = $&decision_ns
echo offset_mv = $&offset_mv
echo hysteresis_mv = $&hysteresis_mv
echo idd_ua = $&idd_ua
echo threshold_mv = $&threshold_mv
echo kick_mv = $&kick_mv
echo kick_cm_mv = $&kick_cm_mv
.endc
.end
