Clock generator testbench
* ==============================================================================
* clockgen.sp  Phase timing, edges and current of the clock generator
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdda     vdda   0      {vdd}
vboot    vddb   0      {vdd}
vddd     vddd   0      {vddd}

* ------------------------------------------------------------------------------
* CLK from a VDDD buffer
* ------------------------------------------------------------------------------
vsrc     clks   0      pulse(0 {vddd} 0.5n 100p 100p 12.4n 25n)
rsrc     clks   clkr   50
xmn_cb1  clkm   clkr   0      0      sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_cb1  clkm   clkr   vddd   vddd   sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_cb2  clk    clkm   0      0      sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_cb2  clk    clkm   vddd   vddd   sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut clk phi1 phi1b phi1d phi1db latch latchb phi2 phi2b phi2r phi2rb phi2rd phi2rdb
+ phi2v phi2vb phi2d vdda 0 clockgen

* ------------------------------------------------------------------------------
* Switch gate loads
* ------------------------------------------------------------------------------
xc_phi1   phi1   0 cap_cmim w=10u l=10u
xc_phi1b  phi1b  0 cap_cmim w=5u  l=6.67u
xc_phi1d  phi1d  0 cap_cmim w=8.16u l=8.16u
xc_phi1db phi1db 0 cap_cmim w=5u  l=6.67u
xc_latch  latch  0 cap_cmim w=6u  l=6.67u
xc_latchb latchb 0 cap_cmim w=5u  l=4u
xc_phi2   phi2   0 cap_cmim w=10u l=8u
xc_phi2b  phi2b  0 cap_cmim w=5u  l=6.67u
xc_phi2r  phi2r  0 cap_cmim w=8u  l=6.67u
xc_phi2rb phi2rb 0 cap_cmim w=6u  l=6.67u
* phi2r and phi2rb keep the loads they had before the comparator's input and
* tap switches moved to phi2rd, so this bench overstates their load and current.
xc_phi2rd  phi2rd  0 cap_cmim w=5u l=6u
xc_phi2rdb phi2rdb 0 cap_cmim w=5u l=5.33u
xc_phi2v  phi2v  0 cap_cmim w=8u  l=6.67u
xc_phi2vb phi2vb 0 cap_cmim w=8u  l=6.67u
xc_phi2d  phi2d  0 cap_cmim w=4u  l=3.33u

* Two bootstrap cells on phi1d and phi1db, nine 2u switch gates lumped on each
vin      vins   0      0.6
rinp     vins   vinp   100
rinn     vins   vinn   100
xbp vinp gatep phi1d phi1db vddb 0 bootstrap
xbn vinn gaten phi1d phi1db vddb 0 bootstrap
xswp vinp gatep vinp 0 sg13_lv_nmos w=18u l=0.13u as=6.12p ad=6.12p ps=36.68u pd=36.68u
xswn vinn gaten vinn 0 sg13_lv_nmos w=18u l=0.13u as=6.12p ad=6.12p ps=36.68u pd=36.68u

.options method=gear noopiter rshunt=1e12
.tran 100p 151n

.control
run

* measured on the fifth cycle, thresholds at 10, 50 and 90 percent of VDDA
let vlo = 0.1*v(vdda)[0]
let vmid = 0.5*v(vdda)[0]
let vhi = 0.9*v(vdda)[0]
let t0 = 100.5e-9

meas tran t_p2d_fall when v(phi2d)=$&vlo fall=1 td=$&t0
meas tran t_p1_rise  when v(phi1)=$&vlo  rise=1 td=$&t0
meas tran t_p1_fall  when v(phi1)=$&vmid fall=1 td=$&t0
meas tran t_p1d_fall when v(phi1d)=$&vlo fall=1 td=$&t0
meas tran t_p1d_mid  when v(phi1d)=$&vmid fall=1 td=$&t0
meas tran t_p2_rise  when v(phi2)=$&vlo  rise=1 td=$&t0
meas tran t_p2_fall  when v(phi2)=$&vmid fall=1 td=$&t0
meas tran t_p2d_mid  when v(phi2d)=$&vmid fall=1 td=$&t0
meas tran t_lat      when v(latch)=$&vmid rise=1 td=$&t0
meas tran t_p2r      when v(phi2r)=$&vmid rise=1 td=$&t0
meas tran t_p2v      when v(phi2v)=$&vmid rise=1 td=$&t0
meas tran t_p2r_fall when v(phi2r)=$&vmid fall=1 td=$&t0
meas tran t_p2rb_rise when v(phi2rb)=$&vmid rise=1 td=$&t0
meas tran t_p2rd     when v(phi2rd)=$&vmid rise=1 td=$&t0
meas tran t_p2rd_fall when v(phi2rd)=$&vmid fall=1 td=$&t0
meas tran t_p2rdb_rise when v(phi2rdb)=$&vmid rise=1 td=$&t0

meas tran e1r trig v(phi1) val=$&vlo rise=1 td=$&t0 targ v(phi1) val=$&vhi rise=1 td=$&t0
meas tran e1f trig v(phi1) val=$&vhi fall=1 td=$&t0 targ v(phi1) val=$&vlo fall=1 td=$&t0
meas tran e1dr trig v(phi1d) val=$&vlo rise=1 td=$&t0 targ v(phi1d) val=$&vhi rise=1 td=$&t0
meas tran e1df trig v(phi1d) val=$&vhi fall=1 td=$&t0 targ v(phi1d) val=$&vlo fall=1 td=$&t0
meas tran e2r trig v(phi2) val=$&vlo rise=1 td=$&t0 targ v(phi2) val=$&vhi rise=1 td=$&t0
meas tran e2f trig v(phi2) val=$&vhi fall=1 td=$&t0 targ v(phi2) val=$&vlo fall=1 td=$&t0
meas tran erdr trig v(phi2rd) val=$&vlo rise=1 td=$&t0 targ v(phi2rd) val=$&vhi rise=1 td=$&t0
meas tran erdf trig v(phi2rd) val=$&vhi fall=1 td=$&t0 targ v(phi2rd) val=$&vlo fall=1 td=$&t0
meas tran erdbr trig v(phi2rdb) val=$&vlo rise=1 td=$&t0 targ v(phi2rdb) val=$&vhi rise=1 td=$&t0
meas tran erdbf trig v(phi2rdb) val=$&vhi fall=1 td=$&t0 targ v(phi2rdb) val=$&vlo fall=1 td=$&t0

meas tran idd avg i(vdda) from=50.5n to=150.5n

let gap_a = t_p1_rise - t_p2d_fall
let gap_b = t_p2_rise - t_p1d_fall
let nonoverlap_ns = 1e9*((gap_a lt gap_b)*gap_a + (gap_a ge gap_b)*gap_b)
let phi2r_delay_ns = 1e9*(t_p2r - t_lat)
let phi2v_delay_ns = 1e9*(t_p2v - t_lat)
let phi2rd_delay_ns = 1e9*(t_p2rd - t_lat)
let phi2rd_rise_ns = 1e9*(t_p2rd - t_p2r)
let phi2rd_fall_ns = 1e9*(t_p2rd_fall - t_p2r_fall)
let phi2rd_after_phi2rb_ns = 1e9*(t_p2rd_fall - t_p2rb_rise)
let phi2rdb_fall_ns = 1e9*(t_p2rdb_rise - t_p2r_fall)
let phi1d_lag_ns = 1e9*(t_p1d_mid - t_p1_fall)
let phi2d_lag_ns = 1e9*(t_p2d_mid - t_p2_fall)
let edge = e1r
foreach name e1f e1dr e1df e2r e2f
  let edge = (edge gt $name)*edge + (edge le $name)*$name
end
let edge_ps = 1e12*edge
let edge_rd = erdr
foreach name erdf erdbr erdbf
  let edge_rd = (edge_rd gt $name)*edge_rd + (edge_rd le $name)*$name
end
let phi2rd_edge_ps = 1e12*edge_rd
let idd_ua = -1e6*idd

echo "nonoverlap_ns = $&nonoverlap_ns"
echo "phi2r_delay_ns = $&phi2r_delay_ns"
echo "phi2v_delay_ns = $&phi2v_delay_ns"
echo "phi2rd_delay_ns = $&phi2rd_delay_ns"
echo "phi2rd_rise_ns = $&phi2rd_rise_ns"
echo "phi2rd_fall_ns = $&phi2rd_fall_ns"
echo "phi2rd_after_phi2rb_ns = $&phi2rd_after_phi2rb_ns"
echo "phi2rdb_fall_ns = $&phi2rdb_fall_ns"
echo "phi2rd_edge_ps = $&phi2rd_edge_ps"
echo "phi1d_lag_ns = $&phi1d_lag_ns"
echo "phi2d_lag_ns = $&phi2d_lag_ns"
echo "edge_ps = $&edge_ps"
echo "idd_ua = $&idd_ua"
.endc

.end
