* ==============================================================================
* shevra.sp  Analog top of the modulator
* ==============================================================================

* VCMI, the top-plate level of both integrators, is VREFN.
.subckt shevra vinp vinn vrefp vrefn vcm ibias clk phi2d
+ t6 t5 t4 t3 t2 t1 t0
+ pos7 pos6 pos5 pos4 pos3 pos2 pos1 pos0 neg7 neg6 neg5 neg4 neg3 neg2 neg1 neg0
+ vdda vssa vddd vssd
xclock clk phi1 phi1b phi1d phi1db latch latchb phi2 phi2b phi2r phi2rb phi2rd phi2rdb
+ phi2v phi2vb phi2d vdda vssa clockgen
xbootp vinp gatep phi1d phi1db vdda vssa bootstrap
xbootn vinn gaten phi1d phi1db vdda vssa bootstrap
xint1  vinp vinn gatep gaten x1p x1n x2p x2n vrefp vrefn vrefn vcm ibias
+ pos7 pos6 pos5 pos4 pos3 pos2 pos1 pos0 neg7 neg6 neg5 neg4 neg3 neg2 neg1 neg0
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2v phi2vb vdda vssa vddd vssd integrator1
xint2  x1p x1n x2p x2n vrefn vcm ibias phi1 phi1b phi1d phi1db phi2 phi2b vdda vssa integrator2
xsum   vinp vinn gatep gaten x1p x1n x2p x2n sump sumn vcm phi1d phi1db phi2r phi2rb vdda vssa summer
xquant sump sumn vrefp vrefn t6 t5 t4 t3 t2 t1 t0 ibias phi2rd phi2rdb phi2rb latch latchb vdda vssa
+ quantizer
.ends shevra
