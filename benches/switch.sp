Bootstrapped input switch testbench
* ==============================================================================
* switch.sp  Sampled input of both sides for the THD figure
* ==============================================================================

.param fin    = 0.9375e6
.param vamp   = 0.25
.param ncycle = 136

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdda     vdda   0      {vdd}
vboot    vddb   0      {vdd}
vddd     vddd   0      {vddd}
vcmi     vcmis  0      0.267
rcmi     vcmis  vcmi   20
ccmi     vcmi   0      50p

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
xclk clk phi1 phi1b phi1d phi1db latch latchb phi2 phi2b phi2r phi2rb phi2v phi2vb phi2d
+ vdda 0 clockgen
xc_phi1   phi1   0 cap_cmim w=10u l=9u
xc_phi1b  phi1b  0 cap_cmim w=5u  l=6.67u
xc_phi1d  phi1d  0 cap_cmim w=8.16u l=8.16u
xc_phi1db phi1db 0 cap_cmim w=5u  l=6.67u
xc_latch  latch  0 cap_cmim w=6u  l=6.67u
xc_latchb latchb 0 cap_cmim w=5u  l=4u
xc_phi2   phi2   0 cap_cmim w=10u l=8u
xc_phi2b  phi2b  0 cap_cmim w=5u  l=6.67u
xc_phi2r  phi2r  0 cap_cmim w=8u  l=6.67u
xc_phi2rb phi2rb 0 cap_cmim w=6u  l=6.67u
xc_phi2v  phi2v  0 cap_cmim w=8u  l=6.67u
xc_phi2vb phi2vb 0 cap_cmim w=8u  l=6.67u
xc_phi2d  phi2d  0 cap_cmim w=4u  l=3.33u

* ------------------------------------------------------------------------------
* Differential input, 100 ohm per side
* ------------------------------------------------------------------------------
vinp     vinps  0      sin(0.6 {vamp} {fin} 0 0 -90)
vinn     vinns  0      sin(0.6 {vamp} {fin} 0 0 90)
rinp     vinps  vinp   100
rinn     vinns  vinn   100

* ------------------------------------------------------------------------------
* Positive side: bootstrap, eight DAC units and Cff0
* ------------------------------------------------------------------------------
xbp vinp gatep phi1d phi1db vddb 0 bootstrap
xsp1 vinp gatep bp1 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsp2 vinp gatep bp2 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsp3 vinp gatep bp3 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsp4 vinp gatep bp4 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsp5 vinp gatep bp5 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsp6 vinp gatep bp6 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsp7 vinp gatep bp7 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsp8 vinp gatep bp8 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsp9 vinp gatep bp9 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcp1 tp  bp1 cap_cmim w=8u l=8u
xcp2 tp  bp2 cap_cmim w=8u l=8u
xcp3 tp  bp3 cap_cmim w=8u l=8u
xcp4 tp  bp4 cap_cmim w=8u l=8u
xcp5 tp  bp5 cap_cmim w=8u l=8u
xcp6 tp  bp6 cap_cmim w=8u l=8u
xcp7 tp  bp7 cap_cmim w=8u l=8u
xcp8 tp  bp8 cap_cmim w=8u l=8u
xcp9 tfp bp9 cap_cmim w=8u l=8u
xtp  tp  phi1 vcmi 0 sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xtfp tfp phi1 vcmi 0 sg13_lv_nmos w=2u  l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Negative side
* ------------------------------------------------------------------------------
xbn vinn gaten phi1d phi1db vddb 0 bootstrap
xsn1 vinn gaten bn1 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn2 vinn gaten bn2 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn3 vinn gaten bn3 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn4 vinn gaten bn4 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn5 vinn gaten bn5 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn6 vinn gaten bn6 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn7 vinn gaten bn7 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn8 vinn gaten bn8 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn9 vinn gaten bn9 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcn1 tn  bn1 cap_cmim w=8u l=8u
xcn2 tn  bn2 cap_cmim w=8u l=8u
xcn3 tn  bn3 cap_cmim w=8u l=8u
xcn4 tn  bn4 cap_cmim w=8u l=8u
xcn5 tn  bn5 cap_cmim w=8u l=8u
xcn6 tn  bn6 cap_cmim w=8u l=8u
xcn7 tn  bn7 cap_cmim w=8u l=8u
xcn8 tn  bn8 cap_cmim w=8u l=8u
xcn9 tfn bn9 cap_cmim w=8u l=8u
xtn  tn  phi1 vcmi 0 sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xtfn tfn phi1 vcmi 0 sg13_lv_nmos w=2u  l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.options method=gear noopiter rshunt=1e12
.tran 1n {ncycle*25n + 0.5n}

.control
save v(vdda) v(phi1) i(vboot) v(bp1) v(tp) v(bn1) v(tn) v(gatep) v(vinp) v(xbp.top) v(xbp.bot) v(xbp.pgate) v(xbp.gmid)
run

* bootstrap stress, worst terminal difference over the run
* Gate to substrate of the NMOS devices on the boosted gate is left out. It
* reaches vin + VDDA while the inverted channel holds the oxide near VDDA.
let vg = v(gatep)
let vt = v(xbp.top)
let vb = v(xbp.bot)
let vp = v(xbp.pgate)
let vm = v(xbp.gmid)
let vi = v(vinp)
let s1 = vecmax(abs(vg - vi))
let s2 = vecmax(abs(vg - vm))
let s3 = vecmax(abs(vt - vp))
let s4 = vecmax(abs(vt - v(vdda)))
let s5 = vecmax(abs(vg - vb))
let s6 = vecmax(abs(vt - vb))
let s7 = vecmax(abs(vg - vp))
let s8 = vecmax(abs(vt - vg))
let s9 = vecmax(abs(vg - v(vdda)))
echo "bootstrap pair stress in V: $&s1 $&s2 $&s3 $&s4 $&s5 $&s6 $&s7 $&s8 $&s9"
let stress = s1
foreach name s2 s3 s4 s5 s6 s7 s8 s9
  let stress = (stress gt $name)*stress + (stress le $name)*$name
end
echo "boot_vgs_max = $&s1"
echo "boot_stress_v = $&stress"
meas tran iboot avg i(vboot) from=200.5n to=3400n
let boot_idd_ua = -0.5e6*iboot
echo "boot_idd_ua = $&boot_idd_ua"

* sample record for the THD script
let sample_p = v(bp1) - v(tp)
let sample_n = v(bn1) - v(tn)
wrdata $inputdir/switch_samples.txt v(phi1) sample_p sample_n
.endc

.end
