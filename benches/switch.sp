Bootstrapped input switch testbench
* ==============================================================================
* switch.sp  Charge sampled by the input switches, both sides
* ==============================================================================

.param fin    = 0.9375e6
.param vamp   = 0.25
.param ncycle = 138
.param vota   = 0.23

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdda     vdda   0      {vdd}
vboot    vddb   0      {vdd}
vddd     vddd   0      {vddd}
vvrefp   refps  0      0.933
rvrefp   refps  vrefp  20
cvrefp   vrefp  0      50p
vvrefn   refns  0      0.267
rvrefn   refns  vrefn  20
cvrefn   vrefn  0      50p
vvcm     vcms   0      0.6
rvcm     vcms   vcm    20
cvcm     vcm    0      50p

* ------------------------------------------------------------------------------
* CLK from a VDDD buffer
* ------------------------------------------------------------------------------
vsrc     clks   0      pulse(0 {vddd} 0.5n 100p 100p 12.4n 25n)
rsrc     clks   clkr   50
xmn_cb1  clkm   clkr   0      0      sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_cb1  clkm   clkr   vddd   vddd   sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_cb2  clk    clkm   0      0      sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_cb2  clk    clkm   vddd   vddd   sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Clock generator with the rest of the modulator's gate load
* ------------------------------------------------------------------------------
* The loads on phi1, phi1d, phi1db, phi2, phi2r, phi2rb, phi2v and phi2vb are
* smaller by the gates of the array and summer that this bench holds.
xclk clk phi1 phi1b phi1d phi1db latch latchb phi2 phi2b phi2r phi2rb phi2rd phi2rdb
+ phi2v phi2vb phi2d vdda 0 clockgen
xc_phi1   phi1   0 cap_cmim w=10u  l=7.9u
xc_phi1b  phi1b  0 cap_cmim w=5u   l=6.67u
xc_phi1d  phi1d  0 cap_cmim w=5.7u l=5.7u
xc_phi1db phi1db 0 cap_cmim w=5u   l=5.5u
xc_latch  latch  0 cap_cmim w=6u   l=6.67u
xc_latchb latchb 0 cap_cmim w=5u   l=4u
xc_phi2   phi2   0 cap_cmim w=8u   l=7.6u
xc_phi2b  phi2b  0 cap_cmim w=5u   l=6.67u
xc_phi2r  phi2r  0 cap_cmim w=4u   l=4.8u
xc_phi2rb phi2rb 0 cap_cmim w=5u   l=6.4u
xc_phi2rd  phi2rd  0 cap_cmim w=5u   l=6u
xc_phi2rdb phi2rdb 0 cap_cmim w=5u   l=5.33u
xc_phi2v  phi2v  0 cap_cmim w=4u   l=5.6u
xc_phi2vb phi2vb 0 cap_cmim w=2u   l=3u
xc_phi2d  phi2d  0 cap_cmim w=4u   l=3.33u

* ------------------------------------------------------------------------------
* Differential input, 100 ohm per side
* ------------------------------------------------------------------------------
vinp     vinps  0      sin(0.6 {vamp} {fin} 0 0 -90)
vinn     vinns  0      sin(0.6 {vamp} {fin} 0 0 90)
rinp     vinps  vinp   100
rinn     vinns  vinn   100

* ------------------------------------------------------------------------------
* Bootstraps, DAC array and summer
* ------------------------------------------------------------------------------
xbootp vinp gatep phi1d phi1db vddb 0 bootstrap
xbootn vinn gaten phi1d phi1db vddb 0 bootstrap

* Four positive units, three negative and the zero unit, the same every cycle,
* so the reference charge is a constant that the spectrum drops. Ci1 and the
* resonator input return to VCM, where they carry no charge.
vhigh    high   0      {vddd}
vlow     low    0      0
xarray vinp vinn gatep gaten ainp ainn vcm vcm vcm vcm vrefp vrefn vrefn vcm
+ low low low low high high high high low high high high low low low low
+ phi1 phi1d phi1db phi2 phi2v phi2vb vdda 0 vddd 0 integrator1_array

xsum vinp vinn gatep gaten vcm vcm vcm vcm sump sumn vcm phi1d phi1db phi2r phi2rb
+ vdda 0 summer
xc_sump  sump   0      cap_cmim w=8.3u l=8.3u                 $ seven comparator inputs at 15 fF
xc_sumn  sumn   0      cap_cmim w=8.3u l=8.3u

* ------------------------------------------------------------------------------
* OTA inputs held at their common mode
* ------------------------------------------------------------------------------
* Each charge meter integrates the current that its top plates deliver in
* phase 2 and is cleared while phi1 is high, so it holds one sample a cycle.
vap      ainp   0      {vota}
van      ainn   0      {vota}
fqp      0      qp     vap    1
fqn      0      qn     van    1
cqp      qp     0      1p
cqn      qn     0      1p
sqp      qp     0      phi1   0      clear
sqn      qn     0      phi1   0      clear
.model clear sw vt=0.6 vh=0.1 ron=1 roff=1e14

* The meters start empty. Without this the operating point fails at slow_cold.
.ic v(qp)=0 v(qn)=0

.options method=gear noopiter rshunt=1e12
.tran 1n {ncycle*25n + 0.5n}

.control
save v(vdda) v(phi1) i(vboot) v(qp) v(qn) v(vinp) v(vinn) v(gatep) v(gaten)
+ v(xbootp.top) v(xbootp.bot) v(xbootp.pgate) v(xbootp.gmid)
+ v(xbootn.top) v(xbootn.bot) v(xbootn.pgate) v(xbootn.gmid)
run

* largest forward bias of any source or drain junction in the bootstraps
let vd = v(vdda)
let forward = 0
let top_p   = v(xbootp.top)
let bot_p   = v(xbootp.bot)
let pgate_p = v(xbootp.pgate)
let gmid_p  = v(xbootp.gmid)
let gate_p  = v(gatep)
let vin_p   = v(vinp)
let top_n   = v(xbootn.top)
let bot_n   = v(xbootn.bot)
let pgate_n = v(xbootn.pgate)
let gmid_n  = v(xbootn.gmid)
let gate_n  = v(gaten)
let vin_n   = v(vinn)
foreach value -bot_p -gmid_p -gate_p -pgate_p -vin_p vd-top_p gate_p-top_p gmid_p-vd pgate_p-vd bot_p-vd vin_p-vd
+ -bot_n -gmid_n -gate_n -pgate_n -vin_n vd-top_n gate_n-top_n gmid_n-vd pgate_n-vd bot_n-vd vin_n-vd
  let junction = vecmax($value)
  let forward = (forward gt junction)*forward + (forward le junction)*junction
end
let boot_forward_mv = 1000*forward
echo "boot_forward_mv = $&boot_forward_mv"

* bootstrap stress, worst terminal difference over the run
* Gate to substrate of the NMOS devices on the boosted gate is left out. It
* reaches vin + VDDA while the inverted channel holds the oxide near VDDA.
let vg = v(gatep)
let vt = v(xbootp.top)
let vb = v(xbootp.bot)
let vp = v(xbootp.pgate)
let vm = v(xbootp.gmid)
let vi = v(vinp)
let s1 = vecmax(abs(vg - vi))
let s2 = vecmax(abs(vg - vm))
let s3 = vecmax(abs(vt - vp))
let s4 = vecmax(abs(vt - vd))
let s5 = vecmax(abs(vg - vb))
let s6 = vecmax(abs(vt - vb))
let s7 = vecmax(abs(vg - vp))
let s8 = vecmax(abs(vt - vg))
let s9 = vecmax(abs(vg - vd))
echo "bootstrap pair stress in V: $&s1 $&s2 $&s3 $&s4 $&s5 $&s6 $&s7 $&s8 $&s9"
let stress = s1
foreach name s2 s3 s4 s5 s6 s7 s8 s9
  let stress = (stress gt $name)*stress + (stress le $name)*$name
end
echo "boot_vgs_max = $&s1"
echo "boot_stress_v = $&stress"
meas tran iboot avg i(vboot) from=200.5n to=3400.5n
let boot_idd_ua = -0.5e6*iboot
echo "boot_idd_ua = $&boot_idd_ua"

* held charge for the THD script
wrdata $inputdir/switch_samples.txt v(phi1) v(qp) v(qn)
.endc

.end
