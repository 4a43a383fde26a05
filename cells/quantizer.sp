* ==============================================================================
* quantizer.sp  Seven-comparator flash on the reference ladder
* ==============================================================================

* t0 has the lowest threshold, so the code is the count of ones.
.subckt quantizer sump sumn vrefp vrefn t6 t5 t4 t3 t2 t1 t0 vbn
+ phi2rd phi2rdb phi2rb latch latchb vdda vssa
xladder vrefp vrefn r3p r2p r1p r0 r1n r2n r3n vssa ladder
xc0 sump sumn r3n r3p t0 t0b phi2rd phi2rdb phi2rb latch latchb vbn vdda vssa comparator
xc1 sump sumn r2n r2p t1 t1b phi2rd phi2rdb phi2rb latch latchb vbn vdda vssa comparator
xc2 sump sumn r1n r1p t2 t2b phi2rd phi2rdb phi2rb latch latchb vbn vdda vssa comparator
xc3 sump sumn r0  r0  t3 t3b phi2rd phi2rdb phi2rb latch latchb vbn vdda vssa comparator
xc4 sump sumn r1p r1n t4 t4b phi2rd phi2rdb phi2rb latch latchb vbn vdda vssa comparator
xc5 sump sumn r2p r2n t5 t5b phi2rd phi2rdb phi2rb latch latchb vbn vdda vssa comparator
xc6 sump sumn r3p r3n t6 t6b phi2rd phi2rdb phi2rb latch latchb vbn vdda vssa comparator
.ends quantizer
