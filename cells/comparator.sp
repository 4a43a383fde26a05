* ==============================================================================
* comparator.sp  Offset-stored preamplifier, StrongARM and SR latch
* ==============================================================================
.subckt comparator inp inn refp refn out outb phi2r phi2rb latch latchb vbn vdda vssa
* latchb is not used inside; the port keeps the quantizer wiring uniform.

* ------------------------------------------------------------------------------
* Input sampling and auto-zero capacitors
* ------------------------------------------------------------------------------
* Long channel, because a short NMOS barely conducts at 0.6 V at slow_cold.
* Kept narrow: every comparator adds its channel charge to the summing node.
xsip  inp  phi2rb sp   vssa sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsin  inn  phi2rb sn   vssa sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsrp  refp phi2r  sp   vssa sg13_lv_nmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xsrn  refn phi2r  sn   vssa sg13_lv_nmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* Top plate on the floating gate side, about 14 fF
xcazp gp   sp   cap_cmim w=3.0u l=3.0u
xcazn gn   sn   cap_cmim w=3.0u l=3.0u

* ------------------------------------------------------------------------------
* Preamplifier, first stage
* ------------------------------------------------------------------------------
* Tail 10 uA
xmt1  tail1 vbn  vssa  vssa sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Narrow input pair: its gate and Miller capacitance divide the signal with Caz
xmip  an    gp   tail1 vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmin  ap    gn   tail1 vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* About 60 kohm, 0.3 V drop at typical
xr1p  vdda  an   vssa rhigh w=0.5u l=20u
xr1n  vdda  ap   vssa rhigh w=0.5u l=20u

* ------------------------------------------------------------------------------
* Preamplifier, second stage
* ------------------------------------------------------------------------------
* Tail 10 uA
xmt2  tail2 vbn  vssa  vssa sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2p  prn   ap   tail2 vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2n  prp   an   tail2 vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* About 40 kohm: the outputs sit near 0.8 V at slow_cold, a good level for the
* latch input pair, and this level is also the auto-zero level of the inputs
xr2p  vdda  prn  vssa rhigh w=0.5u l=13.5u
xr2n  vdda  prp  vssa rhigh w=0.5u l=13.5u

* About 10 fF: holds the latch kick on these nodes near 0.1 V, so the
* auto-zero switches stay off when the latch resets
xckp  prp   vssa cap_cmim w=2.5u l=2.5u
xckn  prn   vssa cap_cmim w=2.5u l=2.5u

* ------------------------------------------------------------------------------
* Auto-zero
* ------------------------------------------------------------------------------
* Both stages in unity feedback: prn follows gp inverted
xazp  prn   phi2rb gp  vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xazn  prp   phi2rb gn  vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------
* Input pair 1.5 um: its offset divides by the preamplifier gain, and wider
* devices kick the preamplifier outputs harder when the latch resets
xmck  sat   latch vssa vssa sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsp  xn    prp   sat  vssa sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmsn  xp    prn   sat  vssa sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmxn  san   sap   xn   vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmxp  sap   san   xp   vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmyn  san   sap   vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmyp  sap   san   vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Reset
xmrn  san   latch vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrp  sap   latch vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrxn xn    latch vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrxp xp    latch vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------
* Inverters buffer the latch outputs: the load of a NAND input depends on the
* stored state and gave the latch about 1.5 mV of memory.
xmi1  set   san   vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmi2  set   san   vdda vdda sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi3  rst   sap   vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmi4  rst   sap   vdda vdda sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NOR pair, sized for the 5 fF bridge load: san falls when inp - inn is above the threshold and sets out
xmo1  out   rst   vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmo2  out   outb  vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmo3  out   outb  ops  vdda sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo4  ops   rst   vdda vdda sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb1  outb  set   vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb2  outb  out   vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb3  outb  out   obs  vdda sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb4  obs   set   vdda vdda sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comparator
