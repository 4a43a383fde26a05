* ==============================================================================
* summer.sp  Passive feedforward summer u + 2 x1 + x2
* ==============================================================================

.subckt summer vinp vinn gatep gaten x1p x1n x2p x2n sump sumn vcm
+ phi1d phi1db phi2r phi2rb vdda vssa

* Cff0 : Cff1 : Cff2 = 1 : 2 : 1
xc0p  sump b0p cap_cmim w=8u l=8u                       $ direct input path, one unit
xc0n  sumn b0n cap_cmim w=8u l=8u                       $
xc1p  sump b1p cap_cmim w=11.31u l=11.31u               $ two units of area for x1
xc1n  sumn b1n cap_cmim w=11.31u l=11.31u               $
xc2p  sump b2p cap_cmim w=8u l=8u                       $ x2, the 1.3% of g left to the loop
xc2n  sumn b2n cap_cmim w=8u l=8u                       $

* bottom plates follow u, x1 and x2 until phi1d falls
xs0p  b0p gatep vinp vssa sg13_lv_nmos w=2u l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u $ ninth switch of the bootstrap, as a DAC unit
xs0n  b0n gaten vinn vssa sg13_lv_nmos w=2u l=0.13u  as=0.68p ad=0.68p ps=4.68u pd=4.68u $
xs1np b1p phi1d  x1p vssa sg13_lv_nmos w=2u l=0.5u  as=0.68p ad=0.68p ps=4.68u pd=4.68u $ transmission gate at mid-supply
xs1pp b1p phi1db x1p vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $
xs1nn b1n phi1d  x1n vssa sg13_lv_nmos w=2u l=0.5u  as=0.68p ad=0.68p ps=4.68u pd=4.68u $
xs1pn b1n phi1db x1n vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $
xs2np b2p phi1d  x2p vssa sg13_lv_nmos w=1u l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one unit, half the x1 gate
xs2pp b2p phi1db x2p vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $
xs2nn b2n phi1d  x2n vssa sg13_lv_nmos w=1u l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u $
xs2pn b2n phi1db x2n vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $

* reset on phi2r, after the slowest decision
* Bottom plates are shorted across the pair rather than tied to VCM, which
* clears the differential charge with one gate per coefficient.
xr0n  b0p phi2r  b0n vssa sg13_lv_nmos w=1u l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mid-supply short
xr0p  b0p phi2rb b0n vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $
xr1n  b1p phi2r  b1n vssa sg13_lv_nmos w=2u l=0.5u  as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the cap
xr1p  b1p phi2rb b1n vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $
xr2n  b2p phi2r  b2n vssa sg13_lv_nmos w=1u l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u $
xr2p  b2p phi2rb b2n vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $
xrsnp sump phi2r  vcm vssa sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ summing node to VCM, about 0.5 pF
xrspp sump phi2rb vcm vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $
xrsnn sumn phi2r  vcm vssa sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $
xrspn sumn phi2rb vcm vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $
.ends summer
