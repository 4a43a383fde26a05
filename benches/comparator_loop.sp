Comparator auto-zero loops, input capacitance and levels
* ==============================================================================
* comparator_loop.sp  Auto-zero loop gain and input load of the comparator
* ==============================================================================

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
* Auto-zero loops
* ------------------------------------------------------------------------------
* The cell's own auto-zero switches are held open (phi2rb high) and bench
* switches of the same size close each loop through an injection source.
* Keep their sizes equal to xaz1p and xaz2p of the cell. The input switches,
* tied to the taps, stand in for the tap switches. The StrongARM is held in
* reset. A held decision, as during auto-zero, moved the margins by under
* 0.2 deg at slow_cold and fast_hot.
vlphi2rd  lphi2rd  0 0
vlphi2rdb lphi2rdb 0 {vdd}
vlphi2rb  lphi2rb  0 {vdd}
vllat     llat     0 0
vllatb    llatb    0 {vdd}

xloop t3p t3n t3p t3n lout loutb lphi2rd lphi2rdb lphi2rb llat llatb vbn vdda vssa comparator
clout  lout  0 5f
cloutb loutb 0 5f

xb1p  xloop.an  vssa k1p vdda sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xb1n  xloop.ap  vssa k1n vdda sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xb2p  xloop.prn vssa k2p vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xb2n  xloop.prp vssa k2n vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
vk1p  k1p xloop.gp 0
vk1n  k1n xloop.gn 0
vk2p  k2p xloop.hp 0
vk2n  k2n xloop.hn 0
ik1p  0 xloop.gp dc 0 ac 0
ik1n  0 xloop.gn dc 0 ac 0
ik2p  0 xloop.hp dc 0 ac 0
ik2n  0 xloop.hn dc 0 ac 0

* ------------------------------------------------------------------------------
* Input load while tracking
* ------------------------------------------------------------------------------
* The floating gates get their auto-zero levels through 1 Tohm, far above the
* 10 Mohm of 16 fF at 1 MHz.
vtphi2rd  tphi2rd  0 0
vtphi2rdb tphi2rdb 0 {vdd}
vtphi2rb  tphi2rb  0 {vdd}
vtlat     tlat     0 0
vtlatb    tlatb    0 {vdd}
vinp  tinp 0 dc 0.6 ac 0
vinn  tinn 0 dc 0.6 ac 0

xtrack tinp tinn t1p t1n tout toutb tphi2rd tphi2rdb tphi2rb tlat tlatb vbn vdda vssa comparator
ctout  tout  0 5f
ctoutb toutb 0 5f
rg1p  xtrack.gp xtrack.an  1e12
rg1n  xtrack.gn xtrack.ap  1e12
rg2p  xtrack.hp xtrack.prn 1e12
rg2n  xtrack.hn xtrack.prp 1e12

.control
save all
op
let vtail1 = v(xloop.tail1)
let vtail2 = v(xloop.tail2)
let vlevel1 = v(xloop.gp)
let vlevel2 = v(xloop.prp)
let vtrack1 = v(xtrack.an)
let vtrack2 = v(xtrack.prp)

* Loop gain by double injection at each loop, differential mode: voltage
* injection gives Tv, current injection Ti, and T = (Tv Ti - 1)/(Tv + Ti + 2)
ac dec 40 1meg 100g
alter vk1p acmag = 0.5
alter vk1n acmag = 0.5
alter vk1n acphase = 180
ac dec 40 1meg 100g
let tv1 = -(v(k1p) - v(k1n))/(v(xloop.gp) - v(xloop.gn))
alter vk1p acmag = 0
alter vk1n acmag = 0
alter ik1p acmag = 0.5
alter ik1n acmag = 0.5
alter ik1n acphase = 180
ac dec 40 1meg 100g
let id1 = i(vk1p) - i(vk1n)
let ti1 = -id1/(id1 + 1)
alter ik1p acmag = 0
alter ik1n acmag = 0
alter vk2p acmag = 0.5
alter vk2n acmag = 0.5
alter vk2n acphase = 180
ac dec 40 1meg 100g
let tv2 = -(v(k2p) - v(k2n))/(v(xloop.hp) - v(xloop.hn))
alter vk2p acmag = 0
alter vk2n acmag = 0
alter ik2p acmag = 0.5
alter ik2n acmag = 0.5
alter ik2n acphase = 180
ac dec 40 1meg 100g
let id2 = i(vk2p) - i(vk2n)
let ti2 = -id2/(id2 + 1)
alter ik2p acmag = 0
alter ik2n acmag = 0

let loop1 = (ac2.tv1*ac3.ti1 - 1)/(ac2.tv1 + ac3.ti1 + 2)
let loop2 = (ac4.tv2*ac5.ti2 - 1)/(ac4.tv2 + ac5.ti2 + 2)
let mag1 = mag(loop1)
let mag2 = mag(loop2)
let phase1 = 180/pi*cph(loop1)
let phase2 = 180/pi*cph(loop2)
meas ac m_fu1 when mag1=1 fall=1
meas ac m_fu2 when mag2=1 fall=1
meas ac m_ph1 find phase1 at=m_fu1
meas ac m_ph2 find phase2 at=m_fu2

let az1_pm_deg = 180 + m_ph1
let az2_pm_deg = 180 + m_ph2
let az_pm_deg = az1_pm_deg
if az2_pm_deg < az_pm_deg
  let az_pm_deg = az2_pm_deg
end
let az1_ugf_mhz = m_fu1/1e6
let az2_ugf_mhz = m_fu2/1e6
let az1_gain_db = db(mag1[0])
let az2_gain_db = db(mag2[0])
echo az_pm_deg = $&az_pm_deg
echo az1_pm_deg = $&az1_pm_deg
echo az2_pm_deg = $&az2_pm_deg
echo az1_ugf_mhz = $&az1_ugf_mhz
echo az2_ugf_mhz = $&az2_ugf_mhz
echo az1_gain_db = $&az1_gain_db
echo az2_gain_db = $&az2_gain_db

* Input load per side and gain through the auto-zero capacitor at 1 MHz
alter vinp acmag = 0.5
alter vinn acmag = 0.5
alter vinn acphase = 180
ac lin 1 1meg 1meg
let cin = imag(-i(vinp))/(2*pi*1e6*0.5)
let gain_in = mag((v(xtrack.prp) - v(xtrack.prn))/(v(tinp) - v(tinn)))
let gain1 = mag((v(xtrack.an) - v(xtrack.ap))/(v(xtrack.gp) - v(xtrack.gn)))
let gain2 = mag((v(xtrack.prp) - v(xtrack.prn))/(v(xtrack.hp) - v(xtrack.hn)))

let cin_ff = cin*1e15
let track_gain = gain_in
let stage1_gain = gain1
let stage2_gain = gain2
let tail1_v = op1.vtail1
let tail2_v = op1.vtail2
let az_level_v = op1.vlevel1
let out_level_v = op1.vlevel2
let track_level1_v = op1.vtrack1
let track_level2_v = op1.vtrack2
echo cin_ff = $&cin_ff
echo track_gain = $&track_gain
echo stage1_gain = $&stage1_gain
echo stage2_gain = $&stage2_gain
echo az_level_v = $&az_level_v
echo out_level_v = $&out_level_v
echo track_level1_v = $&track_level1_v
echo track_level2_v = $&track_level2_v
echo tail1_v = $&tail1_v
echo tail2_v = $&tail2_v
.endc
.end
