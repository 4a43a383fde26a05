ota2 open loop with its integrating-phase load
* ==============================================================================
* ota2.sp  Second OTA open-loop gain and phase bench
* ==============================================================================

.option method=gear

* ------------------------------------------------------------------------------
* Supplies, bias and references
* ------------------------------------------------------------------------------
vvdda  vdda   0      {vdd}
vvssa  vssa   0      0

ibias  0      vbn    10u
rbias  vbn    0      1meg

* IBIAS diode of the first OTA, which ota2 only mirrors
xmref  vbn    vbn    vssa   vssa   sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

vvcm   vcmsrc 0      0.6
rvcm   vcmsrc vcm    20
cvcm   vcm    0      50p
vvrefn refsrc 0      0.267
rvrefn refsrc vrefn  20
cvrefn vrefn  0      50p

* ------------------------------------------------------------------------------
* Clocks held in the integrating phase (phi2 high)
* ------------------------------------------------------------------------------
vphi1  phi1s  0      0
rphi1  phi1s  phi1   100
vphi1b phi1bs 0      {vdd}
rphi1b phi1bs phi1b  100
vphi2  phi2s  0      {vdd}
rphi2  phi2s  phi2   100
vphi2b phi2bs 0      0
rphi2b phi2bs phi2b  100

* ------------------------------------------------------------------------------
* Input drive
* ------------------------------------------------------------------------------
* The output difference, low-passed far below 1 Hz, is fed back to the inputs
* so that .op finds the balanced point. At the AC frequencies only vac drives.
vicm   icm    0      0.23
vac    acin   0      dc 0 ac 1
bdiff  diff   0      v = v(outp) - v(outn)
rlp    diff   lp     1g
clp    lp     0      1
binp   inpd   0      v = v(icm) + 0.5*v(acin) - 0.5*v(lp)
binn   innd   0      v = v(icm) - 0.5*v(acin) + 0.5*v(lp)
rinp   inpd   inp    50
rinn   innd   inn    50

* ------------------------------------------------------------------------------
* Integrating-phase load
* ------------------------------------------------------------------------------
* Ci2 returns to a copy of the summing node instead of the driven input, so
* the output sees Ci2 in series with Cs2, wiring and the input-pair gate
* capacitance (xcgt, about 17 fF from .op) while the loop stays open.
xcip   sump   outn   cap_cmim w=8u   l=8u   m=2
xcin   sumn   outp   cap_cmim w=8u   l=8u   m=2
xcsp   sump   vrefn  cap_cmim w=8u   l=8u   m=2
xcsn   sumn   vrefn  cap_cmim w=8u   l=8u   m=2
xcwsp  sump   0      cap_cmim w=4.4u l=4.4u
xcwsn  sumn   0      cap_cmim w=4.4u l=4.4u
xcgtp  sump   0      cap_cmim w=3.3u l=3.3u
xcgtn  sumn   0      cap_cmim w=3.3u l=3.3u
rsump  sump   icm    1g
rsumn  sumn   icm    1g

* resonator sampling capacitor on each output (Cff2 is open in phi2)
xcrp   outp   0      cap_cmim w=2.5u l=2.5u
xcrn   outn   0      cap_cmim w=2.5u l=2.5u

xcwip  inp    0      cap_cmim w=4.4u l=4.4u
xcwin  inn    0      cap_cmim w=4.4u l=4.4u
xcwop  outp   0      cap_cmim w=4.4u l=4.4u
xcwon  outn   0      cap_cmim w=4.4u l=4.4u

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut   inp inn outp outn vcm vbn phi1 phi1b phi2 phi2b vdda vssa ota2

* The SC CMFB has no DC path, so this 1 uS transconductor holds vcmfb where the
* phi1 charge transfer of the CMFB is zero, which is its settled point. It
* carries no current for a differential signal.
bcmfb  0      xdut.vcmfb i = 1u*((v(outp)+v(outn))/2 - v(vcm) - v(xdut.vcmfb) + v(vbn))

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------
.control
op
let idd = -i(vvdda)*1e6
set idd_ua = "$&idd"

ac dec 40 1k 20g
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let gain_mag = db(gain)
let margin = 180 + 180/pi*cph(gain)
let freq_mhz = real(frequency)/1e6
meas ac gain_db find gain_mag at=1k
meas ac ugf_mhz find freq_mhz when gain_mag=0
meas ac pm_deg find margin when gain_mag=0
echo "idd_ua = $idd_ua"
.endc

.end
