* ==============================================================================
* ota2.sp  Second integrator folded-cascode OTA
* ==============================================================================
.subckt ota2 inp inn outp outn vcm vbn phi1 phi1b phi2 phi2b vdda vssa

* Junction areas and perimeters follow the kit finger geometry, drain inside.

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xmnbp  vbp   vbn   vssa  vssa sg13_lv_nmos w=2u     l=1u     ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u    ; 10 uA mirror
xmpbp  vbp   vbp   vdda  vdda sg13_lv_pmos w=6u     l=0.5u   ng=2   as=2.04p    ad=1.14p    ps=13.36u   pd=6.76u    ; tail/6, Vsd margin at slow_cold
xmnbc  vbpc  vbn   vssa  vssa sg13_lv_nmos w=2u     l=1u     ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u    ; 10 uA mirror
xmpbc  vbpc  vbpc  vdda  vdda sg13_lv_pmos w=1.5u   l=1u     ng=1   as=0.51p    ad=0.51p    ps=3.68u    pd=3.68u    ; long, holds the top sources 0.2 V out of triode
xmpbn  vbnc  vbp   vdda  vdda sg13_lv_pmos w=6u     l=0.5u   ng=2   as=2.04p    ad=1.14p    ps=13.36u   pd=6.76u    ; 10 uA mirror
xmnbn  vbnc  vbnc  vssa  vssa sg13_lv_nmos w=0.25u  l=0.5u   ng=1   as=0.085p   ad=0.085p   ps=1.18u    pd=1.18u    ; narrow, folding nodes near 0.27 V

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------
xmtail tail  vbp   vdda  vdda sg13_lv_pmos w=36u    l=0.5u   ng=8   as=8.19p    ad=6.84p    ps=48.64u   pd=39.04u   ; 60 uA, 0.6 um/uA as in xmpbp
xm1p   foldn inp   tail  tail sg13_lv_pmos w=20u    l=0.2u   ng=4   as=5.3p     ad=3.8p     ps=32.12u   pd=21.52u   ; weak inversion, gm 0.5 mS
xm1n   foldp inn   tail  tail sg13_lv_pmos w=20u    l=0.2u   ng=4   as=5.3p     ad=3.8p     ps=32.12u   pd=21.52u   ; weak inversion, gm 0.5 mS

* ------------------------------------------------------------------------------
* Folded cascode
* ------------------------------------------------------------------------------
xmsp   foldp vcmfb vssa  vssa sg13_lv_nmos w=12u    l=1u     ng=2   as=4.08p    ad=2.28p    ps=25.36u   pd=12.76u   ; 60 uA at 5 uA/um, matches the IBIAS diode
xmsn   foldn vcmfb vssa  vssa sg13_lv_nmos w=12u    l=1u     ng=2   as=4.08p    ad=2.28p    ps=25.36u   pd=12.76u   ; 60 uA at 5 uA/um, matches the IBIAS diode
xmncp  outp  vbnc  foldp vssa sg13_lv_nmos w=10u    l=0.5u   ng=2   as=3.4p     ad=1.9p     ps=21.36u   pd=10.76u   ; l=0.5u for ro, folding pole above 1 GHz
xmncn  outn  vbnc  foldn vssa sg13_lv_nmos w=10u    l=0.5u   ng=2   as=3.4p     ad=1.9p     ps=21.36u   pd=10.76u   ; l=0.5u for ro, folding pole above 1 GHz
xmpcp  outp  vbpc  srcp  vdda sg13_lv_pmos w=12u    l=0.3u   ng=2   as=4.08p    ad=2.28p    ps=25.36u   pd=12.76u   ; wide for low Vdsat at the top
xmpcn  outn  vbpc  srcn  vdda sg13_lv_pmos w=12u    l=0.3u   ng=2   as=4.08p    ad=2.28p    ps=25.36u   pd=12.76u   ; wide for low Vdsat at the top
xmpsp  srcp  vbp   vdda  vdda sg13_lv_pmos w=18u    l=0.5u   ng=4   as=4.77p    ad=3.42p    ps=29.12u   pd=19.52u   ; 30 uA, same density as xmpbp
xmpsn  srcn  vbp   vdda  vdda sg13_lv_pmos w=18u    l=0.5u   ng=4   as=4.77p    ad=3.42p    ps=29.12u   pd=19.52u   ; 30 uA, same density as xmpbp

* ------------------------------------------------------------------------------
* Switched-capacitor CMFB
* ------------------------------------------------------------------------------
xc1p   outp  vcmfb cap_cmim w=4u l=4u ; 25 fF sense
xc1n   outn  vcmfb cap_cmim w=4u l=4u
xc2p   topp  botp  cap_cmim w=4u l=4u ; 25 fF refresh
xc2n   topn  botn  cap_cmim w=4u l=4u

xs1pn  outp  phi1  topp  vssa sg13_lv_nmos w=1u     l=0.5u   ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u    ; long channel, conducts at mid-supply
xs1pp  outp  phi1b topp  vdda sg13_lv_pmos w=1u     l=0.5u   ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u    ; long channel, conducts at mid-supply
xs1nn  outn  phi1  topn  vssa sg13_lv_nmos w=1u     l=0.5u   ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u    ; long channel, conducts at mid-supply
xs1np  outn  phi1b topn  vdda sg13_lv_pmos w=1u     l=0.5u   ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u    ; long channel, conducts at mid-supply
xs2pn  vcm   phi2  topp  vssa sg13_lv_nmos w=1u     l=0.5u   ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u    ; long channel, conducts at mid-supply
xs2pp  vcm   phi2b topp  vdda sg13_lv_pmos w=1u     l=0.5u   ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u    ; long channel, conducts at mid-supply
xs2nn  vcm   phi2  topn  vssa sg13_lv_nmos w=1u     l=0.5u   ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u    ; long channel, conducts at mid-supply
xs2np  vcm   phi2b topn  vdda sg13_lv_pmos w=1u     l=0.5u   ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u    ; long channel, conducts at mid-supply
xs3p   vcmfb phi1  botp  vssa sg13_lv_nmos w=0.5u   l=0.5u   ng=1   as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u    ; passes about 0.45 V, NMOS is enough
xs3n   vcmfb phi1  botn  vssa sg13_lv_nmos w=0.5u   l=0.5u   ng=1   as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u    ; passes about 0.45 V, NMOS is enough
xs3d   vcmfb phi1b vcmfb vssa sg13_lv_nmos w=0.5u   l=0.5u   ng=1   as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u    ; dummy, absorbs the charge of xs3p and xs3n
xs4p   vbn   phi2  botp  vssa sg13_lv_nmos w=0.5u   l=0.5u   ng=1   as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u    ; passes about 0.45 V, NMOS is enough
xs4n   vbn   phi2  botn  vssa sg13_lv_nmos w=0.5u   l=0.5u   ng=1   as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u    ; passes about 0.45 V, NMOS is enough

.ends ota2
