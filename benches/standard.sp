FO1 chains in standard mode, tp ratio of each inverting cell
* ------------------------------------------------------------------------------
* standard.sp       FO1 tp ratio of the library and kit inverters
* ------------------------------------------------------------------------------

* Cells are instantiated by position in the .subckt order of the library
* (A C1 C0 VGND VNB VPB VPWR Y, and A B VGND VNB VPB VPWR Y for the NAND), so
* a cell whose ports move no longer sits in standard mode and its measure
* fails. The delay-select inverters (A D1 D0 VGND VNB VPB VPWR Y) have one
* chain for each code, with D1 and D0 tied to the rails, and char/trim.tcl
* prints the ratio of the code farthest from 1 after the run.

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
* eg_dlycfg_inv_1, D1 D0 = 00
* ------------------------------------------------------------------------------
Xf00_1 ramp                     vgnd vgnd vgnd vgnd vpwr vpwr eg_dlycfg_inv_1_d00_y1 eg_dlycfg_inv_1
Xf00_2 eg_dlycfg_inv_1_d00_y1   vgnd vgnd vgnd vgnd vpwr vpwr eg_dlycfg_inv_1_d00_y2 eg_dlycfg_inv_1
Xf00_3 eg_dlycfg_inv_1_d00_y2   vgnd vgnd vgnd vgnd vpwr vpwr eg_dlycfg_inv_1_d00_y3 eg_dlycfg_inv_1
Xf00_4 eg_dlycfg_inv_1_d00_y3   vgnd vgnd vgnd vgnd vpwr vpwr eg_dlycfg_inv_1_d00_y4 eg_dlycfg_inv_1
Xf00_5 eg_dlycfg_inv_1_d00_y4   vgnd vgnd vgnd vgnd vpwr vpwr eg_dlycfg_inv_1_d00_y5 eg_dlycfg_inv_1
Xf00_6 eg_dlycfg_inv_1_d00_y5   vgnd vgnd vgnd vgnd vpwr vpwr eg_dlycfg_inv_1_d00_y6 eg_dlycfg_inv_1
Xf00_7 eg_dlycfg_inv_1_d00_y6   vgnd vgnd vgnd vgnd vpwr vpwr eg_dlycfg_inv_1_d00_y7 eg_dlycfg_inv_1

* ------------------------------------------------------------------------------
* eg_dlycfg_inv_1, D1 D0 = 01
* ------------------------------------------------------------------------------
Xf01_1 ramp                     vgnd vpwr vgnd vgnd vpwr vpwr eg_dlycfg_inv_1_d01_y1 eg_dlycfg_inv_1
Xf01_2 eg_dlycfg_inv_1_d01_y1   vgnd vpwr vgnd vgnd vpwr vpwr eg_dlycfg_inv_1_d01_y2 eg_dlycfg_inv_1
Xf01_3 eg_dlycfg_inv_1_d01_y2   vgnd vpwr vgnd vgnd vpwr vpwr eg_dlycfg_inv_1_d01_y3 eg_dlycfg_inv_1
Xf01_4 eg_dlycfg_inv_1_d01_y3   vgnd vpwr vgnd vgnd vpwr vpwr eg_dlycfg_inv_1_d01_y4 eg_dlycfg_inv_1
Xf01_5 eg_dlycfg_inv_1_d01_y4   vgnd vpwr vgnd vgnd vpwr vpwr eg_dlycfg_inv_1_d01_y5 eg_dlycfg_inv_1
Xf01_6 eg_dlycfg_inv_1_d01_y5   vgnd vpwr vgnd vgnd vpwr vpwr eg_dlycfg_inv_1_d01_y6 eg_dlycfg_inv_1
Xf01_7 eg_dlycfg_inv_1_d01_y6   vgnd vpwr vgnd vgnd vpwr vpwr eg_dlycfg_inv_1_d01_y7 eg_dlycfg_inv_1

* ------------------------------------------------------------------------------
* eg_dlycfg_inv_1, D1 D0 = 10
* ------------------------------------------------------------------------------
Xf10_1 ramp                     vpwr vgnd vgnd vgnd vpwr vpwr eg_dlycfg_inv_1_d10_y1 eg_dlycfg_inv_1
Xf10_2 eg_dlycfg_inv_1_d10_y1   vpwr vgnd vgnd vgnd vpwr vpwr eg_dlycfg_inv_1_d10_y2 eg_dlycfg_inv_1
Xf10_3 eg_dlycfg_inv_1_d10_y2   vpwr vgnd vgnd vgnd vpwr vpwr eg_dlycfg_inv_1_d10_y3 eg_dlycfg_inv_1
Xf10_4 eg_dlycfg_inv_1_d10_y3   vpwr vgnd vgnd vgnd vpwr vpwr eg_dlycfg_inv_1_d10_y4 eg_dlycfg_inv_1
Xf10_5 eg_dlycfg_inv_1_d10_y4   vpwr vgnd vgnd vgnd vpwr vpwr eg_dlycfg_inv_1_d10_y5 eg_dlycfg_inv_1
Xf10_6 eg_dlycfg_inv_1_d10_y5   vpwr vgnd vgnd vgnd vpwr vpwr eg_dlycfg_inv_1_d10_y6 eg_dlycfg_inv_1
Xf10_7 eg_dlycfg_inv_1_d10_y6   vpwr vgnd vgnd vgnd vpwr vpwr eg_dlycfg_inv_1_d10_y7 eg_dlycfg_inv_1

* ------------------------------------------------------------------------------
* eg_dlycfg_inv_1, D1 D0 = 11
* ------------------------------------------------------------------------------
Xf11_1 ramp                     vpwr vpwr vgnd vgnd vpwr vpwr eg_dlycfg_inv_1_d11_y1 eg_dlycfg_inv_1
Xf11_2 eg_dlycfg_inv_1_d11_y1   vpwr vpwr vgnd vgnd vpwr vpwr eg_dlycfg_inv_1_d11_y2 eg_dlycfg_inv_1
Xf11_3 eg_dlycfg_inv_1_d11_y2   vpwr vpwr vgnd vgnd vpwr vpwr eg_dlycfg_inv_1_d11_y3 eg_dlycfg_inv_1
Xf11_4 eg_dlycfg_inv_1_d11_y3   vpwr vpwr vgnd vgnd vpwr vpwr eg_dlycfg_inv_1_d11_y4 eg_dlycfg_inv_1
Xf11_5 eg_dlycfg_inv_1_d11_y4   vpwr vpwr vgnd vgnd vpwr vpwr eg_dlycfg_inv_1_d11_y5 eg_dlycfg_inv_1
Xf11_6 eg_dlycfg_inv_1_d11_y5   vpwr vpwr vgnd vgnd vpwr vpwr eg_dlycfg_inv_1_d11_y6 eg_dlycfg_inv_1
Xf11_7 eg_dlycfg_inv_1_d11_y6   vpwr vpwr vgnd vgnd vpwr vpwr eg_dlycfg_inv_1_d11_y7 eg_dlycfg_inv_1

* ------------------------------------------------------------------------------
* eg_dlycfg_inv_2, D1 D0 = 00
* ------------------------------------------------------------------------------
Xg00_1 ramp                     vgnd vgnd vgnd vgnd vpwr vpwr eg_dlycfg_inv_2_d00_y1 eg_dlycfg_inv_2
Xg00_2 eg_dlycfg_inv_2_d00_y1   vgnd vgnd vgnd vgnd vpwr vpwr eg_dlycfg_inv_2_d00_y2 eg_dlycfg_inv_2
Xg00_3 eg_dlycfg_inv_2_d00_y2   vgnd vgnd vgnd vgnd vpwr vpwr eg_dlycfg_inv_2_d00_y3 eg_dlycfg_inv_2
Xg00_4 eg_dlycfg_inv_2_d00_y3   vgnd vgnd vgnd vgnd vpwr vpwr eg_dlycfg_inv_2_d00_y4 eg_dlycfg_inv_2
Xg00_5 eg_dlycfg_inv_2_d00_y4   vgnd vgnd vgnd vgnd vpwr vpwr eg_dlycfg_inv_2_d00_y5 eg_dlycfg_inv_2
Xg00_6 eg_dlycfg_inv_2_d00_y5   vgnd vgnd vgnd vgnd vpwr vpwr eg_dlycfg_inv_2_d00_y6 eg_dlycfg_inv_2
Xg00_7 eg_dlycfg_inv_2_d00_y6   vgnd vgnd vgnd vgnd vpwr vpwr eg_dlycfg_inv_2_d00_y7 eg_dlycfg_inv_2

* ------------------------------------------------------------------------------
* eg_dlycfg_inv_2, D1 D0 = 01
* ------------------------------------------------------------------------------
Xg01_1 ramp                     vgnd vpwr vgnd vgnd vpwr vpwr eg_dlycfg_inv_2_d01_y1 eg_dlycfg_inv_2
Xg01_2 eg_dlycfg_inv_2_d01_y1   vgnd vpwr vgnd vgnd vpwr vpwr eg_dlycfg_inv_2_d01_y2 eg_dlycfg_inv_2
Xg01_3 eg_dlycfg_inv_2_d01_y2   vgnd vpwr vgnd vgnd vpwr vpwr eg_dlycfg_inv_2_d01_y3 eg_dlycfg_inv_2
Xg01_4 eg_dlycfg_inv_2_d01_y3   vgnd vpwr vgnd vgnd vpwr vpwr eg_dlycfg_inv_2_d01_y4 eg_dlycfg_inv_2
Xg01_5 eg_dlycfg_inv_2_d01_y4   vgnd vpwr vgnd vgnd vpwr vpwr eg_dlycfg_inv_2_d01_y5 eg_dlycfg_inv_2
Xg01_6 eg_dlycfg_inv_2_d01_y5   vgnd vpwr vgnd vgnd vpwr vpwr eg_dlycfg_inv_2_d01_y6 eg_dlycfg_inv_2
Xg01_7 eg_dlycfg_inv_2_d01_y6   vgnd vpwr vgnd vgnd vpwr vpwr eg_dlycfg_inv_2_d01_y7 eg_dlycfg_inv_2

* ------------------------------------------------------------------------------
* eg_dlycfg_inv_2, D1 D0 = 10
* ------------------------------------------------------------------------------
Xg10_1 ramp                     vpwr vgnd vgnd vgnd vpwr vpwr eg_dlycfg_inv_2_d10_y1 eg_dlycfg_inv_2
Xg10_2 eg_dlycfg_inv_2_d10_y1   vpwr vgnd vgnd vgnd vpwr vpwr eg_dlycfg_inv_2_d10_y2 eg_dlycfg_inv_2
Xg10_3 eg_dlycfg_inv_2_d10_y2   vpwr vgnd vgnd vgnd vpwr vpwr eg_dlycfg_inv_2_d10_y3 eg_dlycfg_inv_2
Xg10_4 eg_dlycfg_inv_2_d10_y3   vpwr vgnd vgnd vgnd vpwr vpwr eg_dlycfg_inv_2_d10_y4 eg_dlycfg_inv_2
Xg10_5 eg_dlycfg_inv_2_d10_y4   vpwr vgnd vgnd vgnd vpwr vpwr eg_dlycfg_inv_2_d10_y5 eg_dlycfg_inv_2
Xg10_6 eg_dlycfg_inv_2_d10_y5   vpwr vgnd vgnd vgnd vpwr vpwr eg_dlycfg_inv_2_d10_y6 eg_dlycfg_inv_2
Xg10_7 eg_dlycfg_inv_2_d10_y6   vpwr vgnd vgnd vgnd vpwr vpwr eg_dlycfg_inv_2_d10_y7 eg_dlycfg_inv_2

* ------------------------------------------------------------------------------
* eg_dlycfg_inv_2, D1 D0 = 11
* ------------------------------------------------------------------------------
Xg11_1 ramp                     vpwr vpwr vgnd vgnd vpwr vpwr eg_dlycfg_inv_2_d11_y1 eg_dlycfg_inv_2
Xg11_2 eg_dlycfg_inv_2_d11_y1   vpwr vpwr vgnd vgnd vpwr vpwr eg_dlycfg_inv_2_d11_y2 eg_dlycfg_inv_2
Xg11_3 eg_dlycfg_inv_2_d11_y2   vpwr vpwr vgnd vgnd vpwr vpwr eg_dlycfg_inv_2_d11_y3 eg_dlycfg_inv_2
Xg11_4 eg_dlycfg_inv_2_d11_y3   vpwr vpwr vgnd vgnd vpwr vpwr eg_dlycfg_inv_2_d11_y4 eg_dlycfg_inv_2
Xg11_5 eg_dlycfg_inv_2_d11_y4   vpwr vpwr vgnd vgnd vpwr vpwr eg_dlycfg_inv_2_d11_y5 eg_dlycfg_inv_2
Xg11_6 eg_dlycfg_inv_2_d11_y5   vpwr vpwr vgnd vgnd vpwr vpwr eg_dlycfg_inv_2_d11_y6 eg_dlycfg_inv_2
Xg11_7 eg_dlycfg_inv_2_d11_y6   vpwr vpwr vgnd vgnd vpwr vpwr eg_dlycfg_inv_2_d11_y7 eg_dlycfg_inv_2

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
* print the previous cell's value. The largest step is 4 ps, because at
* 2 ps the deck took half as long again with the four-chain cells. Against 2 ps
* on the extracted cells at tt, no ratio of a library cell moved by more
* than 0.06%, no ratio of the kit's inverters by more than 0.36% and no
* input slew by more than 0.8% (the kit's 19 ps falling slew).
.control
set num_threads=1
tran 4p 20n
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

foreach cell eg_dlycfg_inv_1 eg_dlycfg_inv_2
  foreach code d00 d01 d10 d11
    meas tran tplh trig v({$cell}_{$code}_y3) val=$&half fall=2 targ v({$cell}_{$code}_y4) val=$&half rise=2
    meas tran tphl trig v({$cell}_{$code}_y3) val=$&half rise=2 targ v({$cell}_{$code}_y4) val=$&half fall=2
    meas tran slew_fall trig v({$cell}_{$code}_y3) val=$&high fall=2 targ v({$cell}_{$code}_y3) val=$&low fall=2
    meas tran slew_rise trig v({$cell}_{$code}_y3) val=$&low rise=2 targ v({$cell}_{$code}_y3) val=$&high rise=2
    let tplh_ps = tplh*1e12
    let tphl_ps = tphl*1e12
    let ratio = tplh/tphl
    let slew_fall_ps = slew_fall*1e12
    let slew_rise_ps = slew_rise*1e12
    echo "{$cell}_{$code}_tplh_ps = $&tplh_ps"
    echo "{$cell}_{$code}_tphl_ps = $&tphl_ps"
    echo "{$cell}_{$code}_tp_ratio = $&ratio"
    echo "{$cell}_{$code}_in_slew_fall_ps = $&slew_fall_ps"
    echo "{$cell}_{$code}_in_slew_rise_ps = $&slew_rise_ps"
    unlet tplh tphl slew_fall slew_rise tplh_ps tphl_ps ratio slew_fall_ps slew_rise_ps
  end
end
quit
.endc

.end
