FO1 chains in standard mode, tp ratio of each inverting cell
* ------------------------------------------------------------------------------
* standard.sp       FO1 tp ratio of the library and kit inverters
* ------------------------------------------------------------------------------

* Cells are instantiated by position in the .subckt order of the library
* (A C1 C0 VGND VNB VPB VPWR Y, and A B VGND VNB VPB VPWR Y for the NAND), so
* a cell whose ports move no longer sits in standard mode and its measure
* fails.

* ------------------------------------------------------------------------------
* supplies and ramp
* ------------------------------------------------------------------------------
Vpwr  vpwr 0 {vdd}
Vgnd  vgnd 0 0
Vin   ramp 0 pulse(0 {vdd} 1n 100p 100p 4n 10n)

* ------------------------------------------------------------------------------
* eg_lkmon_inv_1, C1 = 0 and C0 = 1
* ------------------------------------------------------------------------------
Xm1 ramp                vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_1_y1 eg_lkmon_inv_1
Xm2 eg_lkmon_inv_1_y1   vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_1_y2 eg_lkmon_inv_1
Xm3 eg_lkmon_inv_1_y2   vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_1_y3 eg_lkmon_inv_1
Xm4 eg_lkmon_inv_1_y3   vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_1_y4 eg_lkmon_inv_1
Xm5 eg_lkmon_inv_1_y4   vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_1_y5 eg_lkmon_inv_1
Xm6 eg_lkmon_inv_1_y5   vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_1_y6 eg_lkmon_inv_1
Xm7 eg_lkmon_inv_1_y6   vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_1_y7 eg_lkmon_inv_1

* ------------------------------------------------------------------------------
* eg_lkmon_inv_s1_1, C1 = 0 and C0 = 1
* ------------------------------------------------------------------------------
Xk1 ramp                  vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_s1_1_y1 eg_lkmon_inv_s1_1
Xk2 eg_lkmon_inv_s1_1_y1  vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_s1_1_y2 eg_lkmon_inv_s1_1
Xk3 eg_lkmon_inv_s1_1_y2  vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_s1_1_y3 eg_lkmon_inv_s1_1
Xk4 eg_lkmon_inv_s1_1_y3  vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_s1_1_y4 eg_lkmon_inv_s1_1
Xk5 eg_lkmon_inv_s1_1_y4  vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_s1_1_y5 eg_lkmon_inv_s1_1
Xk6 eg_lkmon_inv_s1_1_y5  vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_s1_1_y6 eg_lkmon_inv_s1_1
Xk7 eg_lkmon_inv_s1_1_y6  vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_s1_1_y7 eg_lkmon_inv_s1_1

* ------------------------------------------------------------------------------
* eg_lkmon_inv_lvtpu_1, C1 = 0 and C0 = 1
* ------------------------------------------------------------------------------
Xv1 ramp                     vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_lvtpu_1_y1 eg_lkmon_inv_lvtpu_1
Xv2 eg_lkmon_inv_lvtpu_1_y1  vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_lvtpu_1_y2 eg_lkmon_inv_lvtpu_1
Xv3 eg_lkmon_inv_lvtpu_1_y2  vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_lvtpu_1_y3 eg_lkmon_inv_lvtpu_1
Xv4 eg_lkmon_inv_lvtpu_1_y3  vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_lvtpu_1_y4 eg_lkmon_inv_lvtpu_1
Xv5 eg_lkmon_inv_lvtpu_1_y4  vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_lvtpu_1_y5 eg_lkmon_inv_lvtpu_1
Xv6 eg_lkmon_inv_lvtpu_1_y5  vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_lvtpu_1_y6 eg_lkmon_inv_lvtpu_1
Xv7 eg_lkmon_inv_lvtpu_1_y6  vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_lvtpu_1_y7 eg_lkmon_inv_lvtpu_1

* ------------------------------------------------------------------------------
* eg_lkmon_inv_s3_1, C1 = 0 and C0 = 1
* ------------------------------------------------------------------------------
Xs1 ramp                  vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_s3_1_y1 eg_lkmon_inv_s3_1
Xs2 eg_lkmon_inv_s3_1_y1  vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_s3_1_y2 eg_lkmon_inv_s3_1
Xs3 eg_lkmon_inv_s3_1_y2  vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_s3_1_y3 eg_lkmon_inv_s3_1
Xs4 eg_lkmon_inv_s3_1_y3  vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_s3_1_y4 eg_lkmon_inv_s3_1
Xs5 eg_lkmon_inv_s3_1_y4  vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_s3_1_y5 eg_lkmon_inv_s3_1
Xs6 eg_lkmon_inv_s3_1_y5  vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_s3_1_y6 eg_lkmon_inv_s3_1
Xs7 eg_lkmon_inv_s3_1_y6  vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_s3_1_y7 eg_lkmon_inv_s3_1

* ------------------------------------------------------------------------------
* eg_lkmon_inv_2, C1 = 0 and C0 = 1
* ------------------------------------------------------------------------------
Xd1 ramp               vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_2_y1 eg_lkmon_inv_2
Xd2 eg_lkmon_inv_2_y1  vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_2_y2 eg_lkmon_inv_2
Xd3 eg_lkmon_inv_2_y2  vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_2_y3 eg_lkmon_inv_2
Xd4 eg_lkmon_inv_2_y3  vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_2_y4 eg_lkmon_inv_2
Xd5 eg_lkmon_inv_2_y4  vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_2_y5 eg_lkmon_inv_2
Xd6 eg_lkmon_inv_2_y5  vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_2_y6 eg_lkmon_inv_2
Xd7 eg_lkmon_inv_2_y6  vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_2_y7 eg_lkmon_inv_2

* ------------------------------------------------------------------------------
* eg_roen_nand2_1, B = 1
* ------------------------------------------------------------------------------
Xe1 ramp                vpwr vgnd vgnd vpwr vpwr eg_roen_nand2_1_y1 eg_roen_nand2_1
Xe2 eg_roen_nand2_1_y1  vpwr vgnd vgnd vpwr vpwr eg_roen_nand2_1_y2 eg_roen_nand2_1
Xe3 eg_roen_nand2_1_y2  vpwr vgnd vgnd vpwr vpwr eg_roen_nand2_1_y3 eg_roen_nand2_1
Xe4 eg_roen_nand2_1_y3  vpwr vgnd vgnd vpwr vpwr eg_roen_nand2_1_y4 eg_roen_nand2_1
Xe5 eg_roen_nand2_1_y4  vpwr vgnd vgnd vpwr vpwr eg_roen_nand2_1_y5 eg_roen_nand2_1
Xe6 eg_roen_nand2_1_y5  vpwr vgnd vgnd vpwr vpwr eg_roen_nand2_1_y6 eg_roen_nand2_1
Xe7 eg_roen_nand2_1_y6  vpwr vgnd vgnd vpwr vpwr eg_roen_nand2_1_y7 eg_roen_nand2_1

* ------------------------------------------------------------------------------
* sky130_fd_sc_hd__inv_1
* ------------------------------------------------------------------------------
Xa1 ramp                        vgnd vgnd vpwr vpwr sky130_fd_sc_hd__inv_1_y1 sky130_fd_sc_hd__inv_1
Xa2 sky130_fd_sc_hd__inv_1_y1   vgnd vgnd vpwr vpwr sky130_fd_sc_hd__inv_1_y2 sky130_fd_sc_hd__inv_1
Xa3 sky130_fd_sc_hd__inv_1_y2   vgnd vgnd vpwr vpwr sky130_fd_sc_hd__inv_1_y3 sky130_fd_sc_hd__inv_1
Xa4 sky130_fd_sc_hd__inv_1_y3   vgnd vgnd vpwr vpwr sky130_fd_sc_hd__inv_1_y4 sky130_fd_sc_hd__inv_1
Xa5 sky130_fd_sc_hd__inv_1_y4   vgnd vgnd vpwr vpwr sky130_fd_sc_hd__inv_1_y5 sky130_fd_sc_hd__inv_1
Xa6 sky130_fd_sc_hd__inv_1_y5   vgnd vgnd vpwr vpwr sky130_fd_sc_hd__inv_1_y6 sky130_fd_sc_hd__inv_1
Xa7 sky130_fd_sc_hd__inv_1_y6   vgnd vgnd vpwr vpwr sky130_fd_sc_hd__inv_1_y7 sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* sky130_fd_sc_hd__inv_2
* ------------------------------------------------------------------------------
Xb1 ramp                        vgnd vgnd vpwr vpwr sky130_fd_sc_hd__inv_2_y1 sky130_fd_sc_hd__inv_2
Xb2 sky130_fd_sc_hd__inv_2_y1   vgnd vgnd vpwr vpwr sky130_fd_sc_hd__inv_2_y2 sky130_fd_sc_hd__inv_2
Xb3 sky130_fd_sc_hd__inv_2_y2   vgnd vgnd vpwr vpwr sky130_fd_sc_hd__inv_2_y3 sky130_fd_sc_hd__inv_2
Xb4 sky130_fd_sc_hd__inv_2_y3   vgnd vgnd vpwr vpwr sky130_fd_sc_hd__inv_2_y4 sky130_fd_sc_hd__inv_2
Xb5 sky130_fd_sc_hd__inv_2_y4   vgnd vgnd vpwr vpwr sky130_fd_sc_hd__inv_2_y5 sky130_fd_sc_hd__inv_2
Xb6 sky130_fd_sc_hd__inv_2_y5   vgnd vgnd vpwr vpwr sky130_fd_sc_hd__inv_2_y6 sky130_fd_sc_hd__inv_2
Xb7 sky130_fd_sc_hd__inv_2_y6   vgnd vgnd vpwr vpwr sky130_fd_sc_hd__inv_2_y7 sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* measures on stage 4, the middle of each chain
* ------------------------------------------------------------------------------
* Its input y3 falls on the first ramp edge and rises on the second. The
* vectors are removed after each cell, so that a failed measure cannot
* print the previous cell's value.
.control
set num_threads=1
tran 1p 20n
let half = 0.5*v(vpwr)[0]
let low  = 0.2*v(vpwr)[0]
let high = 0.8*v(vpwr)[0]
foreach cell eg_lkmon_inv_s1_1 eg_lkmon_inv_1 eg_lkmon_inv_lvtpu_1 eg_lkmon_inv_s3_1 eg_lkmon_inv_2 eg_roen_nand2_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2
  meas tran tplh trig v({$cell}_y3) val=$&half fall=2 targ v({$cell}_y4) val=$&half rise=2
  meas tran tphl trig v({$cell}_y3) val=$&half rise=2 targ v({$cell}_y4) val=$&half fall=2
  meas tran slew_fall trig v({$cell}_y3) val=$&high fall=2 targ v({$cell}_y3) val=$&low fall=2
  meas tran slew_rise trig v({$cell}_y3) val=$&low rise=2 targ v({$cell}_y3) val=$&high rise=2
  let tplh_ps = tplh*1e12
  let tphl_ps = tphl*1e12
  let ratio = tplh/tphl
  let slew_fall_ps = slew_fall*1e12
  let slew_rise_ps = slew_rise*1e12
  echo "{$cell}_tplh_ps = $&tplh_ps"
  echo "{$cell}_tphl_ps = $&tphl_ps"
  echo "{$cell}_tp_ratio = $&ratio"
  echo "{$cell}_in_slew_fall_ps = $&slew_fall_ps"
  echo "{$cell}_in_slew_rise_ps = $&slew_rise_ps"
  unlet tplh tphl slew_fall slew_rise tplh_ps tphl_ps ratio slew_fall_ps slew_rise_ps
end
quit
.endc

.end
