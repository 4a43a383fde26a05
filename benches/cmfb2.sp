Second integrator common-mode feedback testbench
* ==============================================================================
* cmfb2.sp  Output common-mode step of integrator 2
* ==============================================================================

.param ncycle = 64
.param qout   = 30f
.param qsense = 5f

* ------------------------------------------------------------------------------
* Supplies, bias and references
* ------------------------------------------------------------------------------
vdda     vdda   0      {vdd}
vddd     vddd   0      {vddd}
ibias    0      vbn    10u
rbias    vbn    0      1meg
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
* Clock generator with the modulator's gate load
* ------------------------------------------------------------------------------
xclk clk phi1 phi1b phi1d phi1db latch latchb phi2 phi2b phi2r phi2rb phi2rd phi2rdb
+ phi2v phi2vb phi2d vdda 0 clockgen
xc_phi1   phi1   0 cap_cmim w=10u   l=9u
xc_phi1b  phi1b  0 cap_cmim w=5u    l=6.67u
xc_phi1d  phi1d  0 cap_cmim w=8.16u l=8.16u
xc_phi1db phi1db 0 cap_cmim w=5u    l=6.67u
xc_latch  latch  0 cap_cmim w=6u    l=6.67u
xc_latchb latchb 0 cap_cmim w=5u    l=4u
xc_phi2   phi2   0 cap_cmim w=10u   l=8u
xc_phi2b  phi2b  0 cap_cmim w=5u    l=6.67u
xc_phi2r  phi2r  0 cap_cmim w=8u    l=6.67u
xc_phi2rb phi2rb 0 cap_cmim w=6u    l=6.67u
xc_phi2rd  phi2rd  0 cap_cmim w=5u    l=6u
xc_phi2rdb phi2rdb 0 cap_cmim w=5u    l=5.33u
xc_phi2v  phi2v  0 cap_cmim w=8u    l=6.67u
xc_phi2vb phi2vb 0 cap_cmim w=8u    l=6.67u
xc_phi2d  phi2d  0 cap_cmim w=4u    l=3.33u

* ------------------------------------------------------------------------------
* Integrator 2 with x1 held at VCM, outputs crossed as in the modulator
* ------------------------------------------------------------------------------
* OTA1 holds the IBIAS diode in the modulator, so this copy stands in for it.
xmref    vbn    vbn    0      0      sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xarray vcm vcm ainp ainn x2n x2p vrefn vcm phi1 phi1d phi1db phi2 phi2b vdda 0 integrator2_array
xota   ainp ainn x2n x2p vcm vbn phi1 phi1b phi2 phi2b vdda 0 ota2

* ------------------------------------------------------------------------------
* Common-mode steps
* ------------------------------------------------------------------------------
* The loop settles from the modulator's start state for 16 cycles. A charge
* into both outputs then steps the common mode directly, and 24 cycles later
* a charge on the CMFB sense node leaves its error in the sense capacitors,
* which only the switched refresh removes. Each goes in during 1 ns of phase 1,
* and a marker shows the post script where.
.ic v(x2p)=0.6 v(x2n)=0.6 v(xota.vcmfb)=0.41 v(ainp)=0.24 v(ainn)=0.24
vmarko   marko  0      pulse(0 1 405n  100p 100p 0.9n 1)
vmarks   marks  0      pulse(0 1 1005n 100p 100p 0.9n 1)
bstepp   0      x2p    i = {qout/1n}*v(marko)
bstepn   0      x2n    i = {qout/1n}*v(marko)
bsense   0      xota.vcmfb i = {qsense/1n}*v(marks)

.options method=gear noopiter rshunt=1e12
.tran 1n {ncycle*25n + 0.5n}

.control
save v(phi1d) v(x2p) v(x2n) v(marko) v(marks)
run
wrdata $inputdir/cmfb_record.txt v(phi1d) v(x2p) v(x2n) v(marko) v(marks)
.endc

.end
