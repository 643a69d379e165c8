FO1 chains of eg_lkmon_inv_1 and kit inverters, schematic
* ------------------------------------------------------------------------------
* fo1_schematic.sp    FO1 tp ratio of schematic inverters
* ------------------------------------------------------------------------------

* Run from build/sizing/CORNER, where corner.spice holds the .lib section,
* .param vdd and .temp of the corner. The combined library sets
* .option scale=1.0u, which also turns the kit netlist's w=650000u into 0.65 um.
.include corner.spice
.include ../cells/eg_lkmon_inv_1.cdl
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* Supplies and ramp
* ------------------------------------------------------------------------------
Vpwr  vpwr 0 {vdd}
Vgnd  vgnd 0 0
Vin   ramp 0 pulse(0 {vdd} 1n 100p 100p 3n 10n)

* ------------------------------------------------------------------------------
* eg_lkmon_inv_1, standard mode (C1 = 0, C0 = 1)
* ------------------------------------------------------------------------------
Xm1 ramp                vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_1_y1 eg_lkmon_inv_1
Xm2 eg_lkmon_inv_1_y1   vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_1_y2 eg_lkmon_inv_1
Xm3 eg_lkmon_inv_1_y2   vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_1_y3 eg_lkmon_inv_1
Xm4 eg_lkmon_inv_1_y3   vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_1_y4 eg_lkmon_inv_1
Xm5 eg_lkmon_inv_1_y4   vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_1_y5 eg_lkmon_inv_1
Xm6 eg_lkmon_inv_1_y5   vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_1_y6 eg_lkmon_inv_1
Xm7 eg_lkmon_inv_1_y6   vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_1_y7 eg_lkmon_inv_1
Xm8 eg_lkmon_inv_1_y7   vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_1_y8 eg_lkmon_inv_1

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
Xa8 sky130_fd_sc_hd__inv_1_y7   vgnd vgnd vpwr vpwr sky130_fd_sc_hd__inv_1_y8 sky130_fd_sc_hd__inv_1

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
Xb8 sky130_fd_sc_hd__inv_2_y7   vgnd vgnd vpwr vpwr sky130_fd_sc_hd__inv_2_y8 sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* Stage 4 of each chain is measured. Its input y3 falls on the first edge of
* the ramp and rises on the second. The vectors are removed after each cell so
* that a failed measure cannot print the previous cell's value.
.control
set num_threads=1
tran 1p 8n
let half = 0.5*v(vpwr)[0]
let low  = 0.2*v(vpwr)[0]
let high = 0.8*v(vpwr)[0]
foreach cell eg_lkmon_inv_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2
  meas tran tplh trig v({$cell}_y3) val=$&half fall=1 targ v({$cell}_y4) val=$&half rise=1
  meas tran tphl trig v({$cell}_y3) val=$&half rise=1 targ v({$cell}_y4) val=$&half fall=1
  meas tran slew_fall trig v({$cell}_y3) val=$&high fall=1 targ v({$cell}_y3) val=$&low fall=1
  meas tran slew_rise trig v({$cell}_y3) val=$&low rise=1 targ v({$cell}_y3) val=$&high rise=1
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
