* ==============================================================================
* integrator2.sp  Second integrator: switched capacitors and OTA2
* ==============================================================================

* The bottom-plate integrator is non-inverting from each side's input to the
* OTA output fed back to that side, so the OTA outputs are crossed here.
.subckt integrator2 x1p x1n outp outn vcmi vcm vbn
+ phi1 phi1b phi1d phi1db phi2 phi2b vdda vssa
xarray x1p x1n ainp ainn outn outp vcmi vcm phi1 phi1d phi1db phi2 phi2b vdda vssa integrator2_array
xota   ainp ainn outn outp vcm vbn phi1 phi1b phi2 phi2b vdda vssa ota2
.ends integrator2
