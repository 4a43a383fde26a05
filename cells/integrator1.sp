* ==============================================================================
* integrator1.sp  First integrator: DAC array and OTA1
* ==============================================================================

* The bottom-plate integrator is non-inverting from each side's input to the
* OTA output fed back to that side, so the OTA outputs are crossed here.
.subckt integrator1 vinp vinn gatep gaten outp outn x2p x2n vrefp vrefn vcmi vcm vbn
+ pos7 pos6 pos5 pos4 pos3 pos2 pos1 pos0 neg7 neg6 neg5 neg4 neg3 neg2 neg1 neg0
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2v phi2vb vdda vssa vddd vssd
xarray vinp vinn gatep gaten ainp ainn outn outp x2p x2n vrefp vrefn vcmi vcm
+ pos7 pos6 pos5 pos4 pos3 pos2 pos1 pos0 neg7 neg6 neg5 neg4 neg3 neg2 neg1 neg0
+ phi1 phi1d phi1db phi2 phi2v phi2vb vdda vssa vddd vssd integrator1_array
xota   ainp ainn outn outp vcm vbn phi1 phi1b phi2 phi2b vdda vssa ota1
.ends integrator1
