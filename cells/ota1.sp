* ==============================================================================
* ota1.sp  First integrator folded-cascode OTA
* ==============================================================================
.subckt ota1 inp inn outp outn vcm vbn phi1 phi1b phi2 phi2b vdda vssa

* Junction areas and perimeters follow the kit finger geometry, drain inside.

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xmref  vbn   vbn   vssa  vssa sg13_lv_nmos w=2u     l=1u     ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u    ; IBIAS diode, 5 uA/um
xmnbp  vbp   vbn   vssa  vssa sg13_lv_nmos w=2u     l=1u     ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u    ; 10 uA mirror
xmpbp  vbp   vbp   vdda  vdda sg13_lv_pmos w=6u     l=0.5u   ng=2   as=2.04p    ad=1.14p    ps=13.36u   pd=6.76u    ; tail/20, Vsd margin at slow_cold
xmnbc  vbpc  vbn   vssa  vssa sg13_lv_nmos w=2u     l=1u     ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u    ; 10 uA mirror
xmpbc  vbpc  vbpc  vdda  vdda sg13_lv_pmos w=1.5u   l=1u     ng=1   as=0.51p    ad=0.51p    ps=3.68u    pd=3.68u    ; long, holds the top sources 0.2 V out of triode
xmpbn  vbnc  vbp   vdda  vdda sg13_lv_pmos w=6u     l=0.5u   ng=2   as=2.04p    ad=1.14p    ps=13.36u   pd=6.76u    ; 10 uA mirror
xmnbn  vbnc  vbnc  vssa  vssa sg13_lv_nmos w=0.25u  l=0.5u   ng=1   as=0.085p   ad=0.085p   ps=1.18u    pd=1.18u    ; narrow, folding nodes near 0.27 V

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------
xmtail tail  vbp   vdda  vdda sg13_lv_pmos w=120u   l=0.5u   ng=24  as=24.3p    ad=22.8p    ps=139.72u  pd=129.12u  ; 200 uA, 0.6 um/uA as in xmpbp
xm1p   foldn inp   tail  tail sg13_lv_pmos w=64u    l=0.2u   ng=8   as=14.56p   ad=12.16p   ps=83.64u   pd=67.04u   ; weak inversion, gm 1.6 mS
xm1n   foldp inn   tail  tail sg13_lv_pmos w=64u    l=0.2u   ng=8   as=14.56p   ad=12.16p   ps=83.64u   pd=67.04u   ; weak inversion, gm 1.6 mS

* ------------------------------------------------------------------------------
* Folded cascode
* ------------------------------------------------------------------------------
xmsp   foldp vcmfb vssa  vssa sg13_lv_nmos w=40u    l=1u     ng=8   as=9.1p     ad=7.6p     ps=53.64u   pd=43.04u   ; 200 uA at 5 uA/um, matches xmref
xmsn   foldn vcmfb vssa  vssa sg13_lv_nmos w=40u    l=1u     ng=8   as=9.1p     ad=7.6p     ps=53.64u   pd=43.04u   ; 200 uA at 5 uA/um, matches xmref
xmncp  outp  vbnc  foldp vssa sg13_lv_nmos w=32u    l=0.5u   ng=8   as=7.28p    ad=6.08p    ps=43.64u   pd=35.04u   ; l=0.5u for ro, folding pole above 1 GHz
xmncn  outn  vbnc  foldn vssa sg13_lv_nmos w=32u    l=0.5u   ng=8   as=7.28p    ad=6.08p    ps=43.64u   pd=35.04u   ; l=0.5u for ro, folding pole above 1 GHz
xmpcp  outp  vbpc  srcp  vdda sg13_lv_pmos w=40u    l=0.3u   ng=8   as=9.1p     ad=7.6p     ps=53.64u   pd=43.04u   ; wide for low Vdsat at the top
xmpcn  outn  vbpc  srcn  vdda sg13_lv_pmos w=40u    l=0.3u   ng=8   as=9.1p     ad=7.6p     ps=53.64u   pd=43.04u   ; wide for low Vdsat at the top
xmpsp  srcp  vbp   vdda  vdda sg13_lv_pmos w=60u    l=0.5u   ng=12  as=12.9p    ad=11.4p    ps=75.16u   pd=64.56u   ; 100 uA, same density as xmpbp
xmpsn  srcn  vbp   vdda  vdda sg13_lv_pmos w=60u    l=0.5u   ng=12  as=12.9p    ad=11.4p    ps=75.16u   pd=64.56u   ; 100 uA, same density as xmpbp

* ------------------------------------------------------------------------------
* Switched-capacitor CMFB
* ------------------------------------------------------------------------------
xc1p   outp  vcmfb cap_cmim w=5.8u l=5.8u ; 50 fF sense
xc1n   outn  vcmfb cap_cmim w=5.8u l=5.8u
xc2p   topp  botp  cap_cmim w=5.8u l=5.8u ; 50 fF refresh
xc2n   topn  botn  cap_cmim w=5.8u l=5.8u

xs1pn  outp  phi1  topp  vssa sg13_lv_nmos w=2u     l=0.5u   ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u    ; long channel, conducts at mid-supply
xs1pp  outp  phi1b topp  vdda sg13_lv_pmos w=2u     l=0.5u   ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u    ; long channel, conducts at mid-supply
xs1nn  outn  phi1  topn  vssa sg13_lv_nmos w=2u     l=0.5u   ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u    ; long channel, conducts at mid-supply
xs1np  outn  phi1b topn  vdda sg13_lv_pmos w=2u     l=0.5u   ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u    ; long channel, conducts at mid-supply
xs2pn  vcm   phi2  topp  vssa sg13_lv_nmos w=2u     l=0.5u   ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u    ; long channel, conducts at mid-supply
xs2pp  vcm   phi2b topp  vdda sg13_lv_pmos w=2u     l=0.5u   ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u    ; long channel, conducts at mid-supply
xs2nn  vcm   phi2  topn  vssa sg13_lv_nmos w=2u     l=0.5u   ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u    ; long channel, conducts at mid-supply
xs2np  vcm   phi2b topn  vdda sg13_lv_pmos w=2u     l=0.5u   ng=1   as=0.68p    ad=0.68p    ps=4.68u    pd=4.68u    ; long channel, conducts at mid-supply
xs3p   vcmfb phi1  botp  vssa sg13_lv_nmos w=1u     l=0.5u   ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u    ; passes about 0.45 V, NMOS is enough
xs3n   vcmfb phi1  botn  vssa sg13_lv_nmos w=1u     l=0.5u   ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u    ; passes about 0.45 V, NMOS is enough
xs3d   vcmfb phi1b vcmfb vssa sg13_lv_nmos w=1u     l=0.5u   ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u    ; dummy, absorbs the charge of xs3p and xs3n
xs4p   vbn   phi2  botp  vssa sg13_lv_nmos w=1u     l=0.5u   ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u    ; passes about 0.45 V, NMOS is enough
xs4n   vbn   phi2  botn  vssa sg13_lv_nmos w=1u     l=0.5u   ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u    ; passes about 0.45 V, NMOS is enough

.ends ota1
