* ==============================================================================
* comparator.sp  Offset-stored preamplifier, StrongARM and SR latch
* ==============================================================================
.subckt comparator inp inn refp refn out outb phi2rd phi2rdb phi2rb latch latchb vbn vdda vssa
* latchb is not used inside; the port keeps the quantizer wiring uniform.

* ------------------------------------------------------------------------------
* Input and tap switches
* ------------------------------------------------------------------------------
* Transmission gates: at slow_cold an NMOS alone is above 1 Mohm at 0.7 V and a
* PMOS alone at 0.55 V, and both levels occur on the summing node and the taps.
* They switch on phi2rd, which falls after phi2rb rises, so the auto-zero
* switches are open before the tap switches release their channel charge.
xsinp  inp   phi2rdb sp    vssa sg13_lv_nmos w=0.5u  l=0.4u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ 80 kohm at 0.6 V, slow_cold
xsipp  inp   phi2rd  sp    vdda sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ 26 kohm at 0.7 V, slow_cold
xsinn  inn   phi2rdb sn    vssa sg13_lv_nmos w=0.5u  l=0.4u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xsinp
xsipn  inn   phi2rd  sn    vdda sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xsipp
xsrnp  refp  phi2rd  sp    vssa sg13_lv_nmos w=0.75u l=0.4u  as=0.255p ad=0.255p ps=2.18u pd=2.18u $ Caz reaches the tap after a 0.3 V step
xsrpp  refp  phi2rdb sp    vdda sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ upper taps
xsrnn  refn  phi2rd  sn    vssa sg13_lv_nmos w=0.75u l=0.4u  as=0.255p ad=0.255p ps=2.18u pd=2.18u $ as xsrnp
xsrpn  refn  phi2rdb sn    vdda sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ as xsrpp

* Bottom plate on the driven side
xcazp  gp    sp    cap_cmim w=3.3u l=3.3u                                                        $ 16 fF, twice the gate side
xcazn  gn    sn    cap_cmim w=3.3u l=3.3u                                                        $

* ------------------------------------------------------------------------------
* Preamplifier, first stage
* ------------------------------------------------------------------------------
* The loads take their gates from the midpoint of the resistors, a diode for
* the common mode and the resistors for the difference. The sink lifts the
* outputs about 0.2 V for the tail at slow_cold. The capacitors bypass the
* resistors so the common mode settles within auto-zero after an overload;
* without them it kept 2 mV of history on the outer taps at slow_cold.
xmt1   tail1 vbn   vssa  vssa sg13_lv_nmos w=1.6u  l=1u    as=0.544p ad=0.544p ps=3.88u pd=3.88u $ 8 uA
xm1p   an    gp    tail1 vssa sg13_lv_nmos w=1u    l=0.5u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ small gate, Miller within the summer load
xm1n   ap    gn    tail1 vssa sg13_lv_nmos w=1u    l=0.5u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $
xml1p  an    cm1   vdda  vdda sg13_lv_pmos w=1.5u  l=1u    as=0.51p  ad=0.51p  ps=3.68u pd=3.68u $ small gate for a fast common mode
xml1n  ap    cm1   vdda  vdda sg13_lv_pmos w=1.5u  l=1u    as=0.51p  ad=0.51p  ps=3.68u pd=3.68u $
xr1p   an    cm1   vssa  rhigh w=0.5u l=140u                                                  $ 410 kohm, gain 7 at fast_hot
xr1n   ap    cm1   vssa  rhigh w=0.5u l=140u                                                  $
xms1   cm1   vbn   vssa  vssa sg13_lv_nmos w=0.45u l=2.5u  as=0.153p ad=0.153p ps=1.58u pd=1.58u $ 0.9 uA
xcf1p  an    cm1   cap_cmim w=2.6u l=2.6u                                                        $ 10 fF
xcf1n  ap    cm1   cap_cmim w=2.6u l=2.6u                                                        $

* Each stage is auto-zeroed alone, so each loop has one dominant pole.
xaz1p  an    phi2rb  gp    vdda sg13_lv_pmos w=0.8u  l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ Caz settles through it
xaz1n  ap    phi2rb  gn    vdda sg13_lv_pmos w=0.8u  l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $

* ------------------------------------------------------------------------------
* Preamplifier, second stage
* ------------------------------------------------------------------------------
xcc2p  hn    an    cap_cmim w=3.5u l=3.5u                                                        $ 18 fF, 2.5x the gate side
xcc2n  hp    ap    cap_cmim w=3.5u l=3.5u                                                        $

xmt2   tail2 vbn   vssa  vssa sg13_lv_nmos w=1.6u  l=1u    as=0.544p ad=0.544p ps=3.88u pd=3.88u $ 8 uA
xm2p   prn   hp    tail2 vssa sg13_lv_nmos w=1u    l=0.5u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ small gate, Cc divides little
xm2n   prp   hn    tail2 vssa sg13_lv_nmos w=1u    l=0.5u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $
xml2p  prn   cm2   vdda  vdda sg13_lv_pmos w=2u    l=2u    as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ long for gain
xml2n  prp   cm2   vdda  vdda sg13_lv_pmos w=2u    l=2u    as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $
xr2p   prn   cm2   vssa  rhigh w=0.5u l=110u                                                  $ 325 kohm, fast enough to track
xr2n   prp   cm2   vssa  rhigh w=0.5u l=110u                                                  $
xms2   cm2   vbn   vssa  vssa sg13_lv_nmos w=0.7u  l=2.5u  as=0.238p ad=0.238p ps=1.98u pd=1.98u $ 1.4 uA, StrongARM level 0.8 V at slow_cold
xcf2p  prn   cm2   cap_cmim w=2.6u l=2.6u                                                        $ 10 fF
xcf2n  prp   cm2   cap_cmim w=2.6u l=2.6u                                                        $

xaz2p  prn   phi2rb  hp    vdda sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ Cc2 settles through it
xaz2n  prp   phi2rb  hn    vdda sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------
xmck   sat   latch vssa  vssa sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ regenerates within 0.7 ns at slow_cold
xmsp   xn    prp   sat   vssa sg13_lv_nmos w=1.5u l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u $ offset divides by the preamplifier gain
xmsn   xp    prn   sat   vssa sg13_lv_nmos w=1.5u l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u $
xmxn   san   sap   xn    vssa sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ cross pair
xmxp   sap   san   xp    vssa sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $
xmyn   san   sap   vdda  vdda sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $
xmyp   sap   san   vdda  vdda sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $

* Reset
xmrn   san   latch vdda  vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ resets within phase 1
xmrp   sap   latch vdda  vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $
xmrxn  xn    latch vdda  vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $
xmrxp  xp    latch vdda  vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------
* Inverters buffer the latch outputs: the load of a NAND input depends on the
* stored state and gave the latch about 1.5 mV of memory.
xmi1   set   san   vssa  vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ light load on san
xmi2   set   san   vdda  vdda sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $
xmi3   rst   sap   vssa  vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ light load on sap
xmi4   rst   sap   vdda  vdda sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $

* NOR pair: san falls when inp - inn is above the threshold and sets out
xmo1   out   rst   vssa  vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ 5 fF bridge load
xmo2   out   outb  vssa  vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $
xmo3   out   outb  ops   vdda sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $
xmo4   ops   rst   vdda  vdda sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $
xmb1   outb  set   vssa  vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ 5 fF bridge load
xmb2   outb  out   vssa  vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $
xmb3   outb  out   obs   vdda sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $
xmb4   obs   set   vdda  vdda sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $

.ends comparator
