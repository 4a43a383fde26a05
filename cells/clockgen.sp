* ==============================================================================
* clockgen.sp  Non-overlapping phase generator
* ==============================================================================
.subckt clockgen clk phi1 phi1b phi1d phi1db latch latchb phi2 phi2b phi2r phi2rb
+ phi2rd phi2rdb phi2v phi2vb phi2d vdda vssa

* ------------------------------------------------------------------------------
* Clock input
* ------------------------------------------------------------------------------
xmn_ckn  ckn    clk    vssa  vssa  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ CLK arrives on VDDD levels
xmp_ckn  ckn    clk    vdda  vdda  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_ck   ck     ckn    vssa  vssa  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ one NOR input
xmp_ck   ck     ckn    vdda  vdda  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Phase 1 enable
* ------------------------------------------------------------------------------
* The resistor in the pull-up slows only the enabling edge, which sets the
* non-overlap. Two inverters then restore a sharp edge for the drivers.
xmp_p1a  p1m    ckn    vdda  vdda  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u              $ small against the resistor
xmp_p1b  p1r    phi2d  p1m   vdda  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr_p1x   p1r    p1x    vssa  rppd w=0.5u l=26u                                                                  $ non-overlap after the other phase
xmn_p1a  p1x    phi2d  vssa  vssa  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u              $ fast disabling edge
xmn_p1b  p1x    ckn    vssa  vssa  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmc_p1x  vdda   p1x    vdda  vdda  sg13_lv_pmos w=1u   l=1u    as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ inverted over the rising edge
xmn_a1   a1     p1x    vssa  vssa  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ sharpens the RC ramp
xmp_a1   a1     p1x    vdda  vdda  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_b1   b1     a1     vssa  vssa  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u              $ drives the complement driver
xmp_b1   b1     a1     vdda  vdda  sg13_lv_pmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ------------------------------------------------------------------------------
* Phase 1 outputs
* ------------------------------------------------------------------------------
xmn_ph1b phi1b  b1     vssa  vssa  sg13_lv_nmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u              $ 50 fF and the phi1 driver
xmp_ph1b phi1b  b1     vdda  vdda  sg13_lv_pmos w=8u   l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn_phi1 phi1   phi1b  vssa  vssa  sg13_lv_nmos w=7u   l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u            $ 150 fF within 150 ps at slow_cold
xmp_phi1 phi1   phi1b  vdda  vdda  sg13_lv_pmos w=15u  l=0.13u as=5.1p ad=5.1p ps=30.68u pd=30.68u

* phi1d leaves with phi1 and is held longer by the slow pull-down of d1
xmn_d1   d1s    a1     vssa  vssa  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr_d1    d1s    d1     vssa  rppd w=0.5u l=25u                                                                  $ 0.3 ns fall delay
xmp_d1   d1     a1     vdda  vdda  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u              $ fast edge, rises with the phase
xmc_d1   vssa   d1     vssa  vssa  sg13_lv_nmos w=1u   l=1u    as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ inverted while above 0.4 V
xmn_s1   s1     d1     vssa  vssa  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u              $ sharpens the delayed edge
xmp_s1   s1     d1     vdda  vdda  sg13_lv_pmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn_ph1d phi1d  s1     vssa  vssa  sg13_lv_nmos w=7u   l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u            $ 100 fF and two bootstrap cells
xmp_ph1d phi1d  s1     vdda  vdda  sg13_lv_pmos w=13u  l=0.13u as=4.42p ad=4.42p ps=26.68u pd=26.68u
xmn_p1db phi1db phi1d  vssa  vssa  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u              $ 50 fF and two bootstrap cells
xmp_p1db phi1db phi1d  vdda  vdda  sg13_lv_pmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ------------------------------------------------------------------------------
* Comparator latch
* ------------------------------------------------------------------------------
* latchb is low only while both phi1 and phi1d are low
xmn_lba  latchb a1     lbm   vssa  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u              $ 30 fF and the latch driver
xmn_lbb  lbm    s1     vssa  vssa  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_lba  latchb a1     vdda  vdda  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_lbb  latchb s1     vdda  vdda  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_lat  latch  latchb vssa  vssa  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u              $ 60 fF and both delay inputs
xmp_lat  latch  latchb vdda  vdda  sg13_lv_pmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------------
* Phase 2 enable
* ------------------------------------------------------------------------------
xmp_p2a  p2m    ck     vdda  vdda  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_p2b  p2r    phi1d  p2m   vdda  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr_p2x   p2r    p2x    vssa  rppd w=0.5u l=26u
xmn_p2a  p2x    phi1d  vssa  vssa  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmn_p2b  p2x    ck     vssa  vssa  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmc_p2x  vdda   p2x    vdda  vdda  sg13_lv_pmos w=1u   l=1u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_a2   a2     p2x    vssa  vssa  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_a2   a2     p2x    vdda  vdda  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_b2   b2     a2     vssa  vssa  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u              $ also the two delayed-phase gates
xmp_b2   b2     a2     vdda  vdda  sg13_lv_pmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------------
* Phase 2 outputs
* ------------------------------------------------------------------------------
xmn_ph2b phi2b  b2     vssa  vssa  sg13_lv_nmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u              $ 50 fF and the phi2 driver
xmp_ph2b phi2b  b2     vdda  vdda  sg13_lv_pmos w=8u   l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn_phi2 phi2   phi2b  vssa  vssa  sg13_lv_nmos w=6u   l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u            $ 120 fF within 150 ps at slow_cold
xmp_phi2 phi2   phi2b  vdda  vdda  sg13_lv_pmos w=12u  l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u

xmn_d2   d2s    a2     vssa  vssa  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr_d2    d2s    d2     vssa  rppd w=0.5u l=44u
xmp_d2   d2     a2     vdda  vdda  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc_d2   vssa   d2     vssa  vssa  sg13_lv_nmos w=1u   l=1u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_s2   s2     d2     vssa  vssa  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_s2   s2     d2     vdda  vdda  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_ph2d phi2d  s2     vssa  vssa  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u              $ 20 fF and the phase 1 enable
xmp_ph2d phi2d  s2     vdda  vdda  sg13_lv_pmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ------------------------------------------------------------------------------
* Delayed phase 2: summer reset and DAC reference
* ------------------------------------------------------------------------------
* Each delay discharges an NMOS cap through a resistor in the inverter's
* drain, so only the rising edge of latch is delayed.
xmn_rd   rds    latch  vssa  vssa  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr_rd    rds    rdn    vssa  rppd w=0.5u l=100u                                                                 $ latch + 1.5 ns, not less at fast_hot
xmp_rd   rdn    latch  vdda  vdda  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ resets within phase 1
xmc_rd   vssa   rdn    vssa  vssa  sg13_lv_nmos w=1.5u l=1.5u  as=0.51p ad=0.51p ps=3.68u pd=3.68u              $ about 26 fF
xmn_re   re     rdn    vssa  vssa  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ sharpens the delayed edge
xmp_re   re     rdn    vdda  vdda  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_ra   rn     re     rm    vssa  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u              $ gated by phase 2, so it falls with phi2
xmn_rb   rm     b2     vssa  vssa  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_ra   rn     re     vdda  vdda  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_rb   rn     b2     vdda  vdda  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_ro   phi2r  rn     vssa  vssa  sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u              $ 80 fF and the complement driver
xmp_ro   phi2r  rn     vdda  vdda  sg13_lv_pmos w=5u   l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmn_rc   phi2rb phi2r  vssa  vssa  sg13_lv_nmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u              $ 60 fF and the tap phase gates
xmp_rc   phi2rb phi2r  vdda  vdda  sg13_lv_pmos w=6u   l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* Tap and input phase. The comparator's tap switches must open after its
* auto-zero switches, which follow phi2rb, so phi2rd is phi2r with its falling
* edge held back and its rising edge almost undelayed.
xmn_td   tds    phi2rb vssa  vssa  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ small against the resistor
xr_td    tds    tdn    vssa  rppd w=0.5u l=22u                                                                  $ phi2r + 0.5 ns on the falling edge
xmp_td   tdn    phi2rb vdda  vdda  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ fast reset while phi2r rises
xc_td    tdn    vssa   cap_cmim w=3u l=3u                                                                       $ about 15 fF, tracks the rppd corner
xmn_te   te     tdn    vssa  vssa  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ sharpens the delayed edge
xmp_te   te     tdn    vdda  vdda  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_ta   phi2rd phi2rb tm    vssa  sg13_lv_nmos w=5u   l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u               $ series pair, 45 fF within 150 ps
xmn_tb   tm     te     vssa  vssa  sg13_lv_nmos w=5u   l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmp_ta   phi2rd phi2rb vdda  vdda  sg13_lv_pmos w=6u   l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u             $ rises 0.18 ns after phi2r at typical
xmp_tb   phi2rd te     vdda  vdda  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ only holds the level
xmn_tc   phi2rdb phi2rd vssa vssa  sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u              $ 40 fF within 150 ps
xmp_tc   phi2rdb phi2rd vdda vdda  sg13_lv_pmos w=5u   l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u

xmn_vd   vds    latch  vssa  vssa  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr_vd    vds    vdn    vssa  rppd w=0.5u l=89u                                                                  $ latch + 3.0 ns at slow_cold, after POS/NEG
xmp_vd   vdn    latch  vdda  vdda  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc_vd   vssa   vdn    vssa  vssa  sg13_lv_nmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u pd=4.68u              $ about 46 fF
xmn_ve   ve     vdn    vssa  vssa  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_ve   ve     vdn    vdda  vdda  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_va   vn     ve     vm    vssa  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_vb   vm     b2     vssa  vssa  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_va   vn     ve     vdda  vdda  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_vb   vn     b2     vdda  vdda  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_vo   phi2v  vn     vssa  vssa  sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u              $ 80 fF and the complement driver
xmp_vo   phi2v  vn     vdda  vdda  sg13_lv_pmos w=5u   l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmn_vc   phi2vb phi2v  vssa  vssa  sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u              $ 80 fF
xmp_vc   phi2vb phi2v  vdda  vdda  sg13_lv_pmos w=5u   l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u

.ends clockgen
