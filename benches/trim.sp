FO1 chains of the delay-select inverters, delay at each code
* ------------------------------------------------------------------------------
* trim.sp           FO1 delay of each dlycfg code
* ------------------------------------------------------------------------------

* Cells are instantiated by position in their .subckt order (A D1 D0 VGND
* VNB VPB VPWR Y), with D1 and D0 tied to the rails. The chains, ramp, step
* and measures are those of the standard bench, so the tpLH and tpHL here
* match its own for the same code to within the solver's tolerance.

* ------------------------------------------------------------------------------
* supplies and ramp
* ------------------------------------------------------------------------------
Vpwr  vpwr 0 {vdd}
Vgnd  vgnd 0 0
Vin   ramp 0 pulse(0 {vdd} 1n 100p 100p 4n 10n)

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
* measures on stage 4, the middle of each chain
* ------------------------------------------------------------------------------
* char/trim.tcl reads the delay lines and prints the smallest step. The
* vectors are removed after each chain, so that a failed measure cannot
* print the previous chain's value. Against a largest step of 2 ps, the
* 4 ps step moved no delay by more than 0.05% on the extracted cells at tt.
.control
set num_threads=1
tran 4p 20n
let half = 0.5*v(vpwr)[0]
foreach cell eg_dlycfg_inv_1 eg_dlycfg_inv_2
  foreach code d00 d01 d10 d11
    meas tran tplh trig v({$cell}_{$code}_y3) val=$&half fall=2 targ v({$cell}_{$code}_y4) val=$&half rise=2
    meas tran tphl trig v({$cell}_{$code}_y3) val=$&half rise=2 targ v({$cell}_{$code}_y4) val=$&half fall=2
    let tplh_ps = tplh*1e12
    let tphl_ps = tphl*1e12
    let delay_ps = 0.5*(tplh_ps + tphl_ps)
    echo "{$cell}_{$code}_tplh_ps = $&tplh_ps"
    echo "{$cell}_{$code}_tphl_ps = $&tphl_ps"
    echo "{$cell}_{$code}_delay_ps = $&delay_ps"
    unlet tplh tphl tplh_ps tphl_ps delay_ps
  end
end
quit
.endc

.end
