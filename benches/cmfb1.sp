First integrator common-mode feedback testbench
* ==============================================================================
* cmfb1.sp  Output common-mode step of integrator 1
* ==============================================================================

.param ncycle = 64
.param qout   = 100f
.param qsense = 10f

* ------------------------------------------------------------------------------
* Supplies, bias and references
* ------------------------------------------------------------------------------
vdda     vdda   0      {vdd}
vddd     vddd   0      {vddd}
ibias    0      vbn    10u
rbias    vbn    0      1meg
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
* Input at VCM through the bootstraps
* ------------------------------------------------------------------------------
vinp     vinps  0      0.6
vinn     vinns  0      0.6
rinp     vinps  vinp   100
rinn     vinns  vinn   100
xbootp   vinp   gatep  phi1d  phi1db vdda 0 bootstrap
xbootn   vinn   gaten  phi1d  phi1db vdda 0 bootstrap

* ------------------------------------------------------------------------------
* DAC code
* ------------------------------------------------------------------------------
* Unit 3 swaps sides every cycle, so the level alternates between +1 and -1
* and x1 stays near zero. The swap falls 2 ns after CLK rises, where DWA moves.
vhigh    high   0      {vddd}
vlow     low    0      0
vswap    swap   0      pulse(0 {vddd} 2.5n 100p 100p 24.9n 50n)
vswapb   swapb  0      pulse({vddd} 0 2.5n 100p 100p 24.9n 50n)

* ------------------------------------------------------------------------------
* Integrator 1, outputs crossed as in the modulator
* ------------------------------------------------------------------------------
xarray vinp vinn gatep gaten ainp ainn x1n x1p vcm vcm vrefp vrefn vrefn vcm
+ low low low low swap high high high low high high high swapb low low low
+ phi1 phi1d phi1db phi2 phi2v phi2vb vdda 0 vddd 0 integrator1_array
xota   ainp ainn x1n x1p vcm vbn phi1 phi1b phi2 phi2b vdda 0 ota1

* ------------------------------------------------------------------------------
* Common-mode steps
* ------------------------------------------------------------------------------
* The loop settles from the modulator's start state for 16 cycles. A charge
* into both outputs then steps the common mode directly, and 24 cycles later
* a charge on the CMFB sense node leaves its error in the sense capacitors,
* which only the switched refresh removes. Each goes in during 1 ns of phase 1,
* and a marker shows the post script where.
.ic v(x1p)=0.6 v(x1n)=0.6 v(xota.vcmfb)=0.41 v(ainp)=0.24 v(ainn)=0.24
vmarko   marko  0      pulse(0 1 405n  100p 100p 0.9n 1)
vmarks   marks  0      pulse(0 1 1005n 100p 100p 0.9n 1)
bstepp   0      x1p    i = {qout/1n}*v(marko)
bstepn   0      x1n    i = {qout/1n}*v(marko)
bsense   0      xota.vcmfb i = {qsense/1n}*v(marks)

.options method=gear noopiter rshunt=1e12
.tran 1n {ncycle*25n + 0.5n}

.control
save v(phi1d) v(x1p) v(x1n) v(marko) v(marks)
run
wrdata $inputdir/cmfb_record.txt v(phi1d) v(x1p) v(x1n) v(marko) v(marks)
.endc

.end
