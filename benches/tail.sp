Chain edge against a straight ramp of the same slew, FO1 stage delays
* ------------------------------------------------------------------------------
* tail.sp           driver tail in the FO1 chain against a ramp
* ------------------------------------------------------------------------------

* Stage 3 of each chain is measured three times: driven by stage 2 of the
* chain and loaded by stage 4, as in the standard bench; driven by a straight
* ramp whose 20% to 80% times equal those of stage 2's edges and loaded by
* the same stage 4; and driven by that ramp and loaded by a capacitor of the
* Liberty's pin A capacitance, as in the characteriser. The ramp slews are
* set after the first transient from the chain's own edges. Each edge is the
* second of its kind, so the stack nodes start as they do in a running ring.
* Cells are instantiated by position in their .subckt order. The deck that
* runs this bench defines cap_CELL, the Liberty capacitance of each pin A.

* ------------------------------------------------------------------------------
* supplies and inputs
* ------------------------------------------------------------------------------
.param fall_m=100p rise_m=100p fall_s=100p rise_s=100p
.param fall_d=100p rise_d=100p fall_e=100p rise_e=100p
Vpwr   vpwr 0 {vdd}
Vgnd   vgnd 0 0
Vin    chain 0 pulse(0 {vdd} 1n 100p 100p 4n 10n)
Vramp1 eg_lkmon_inv_1_ramp_in    0 pulse({vdd} 0 1n {fall_m} {rise_m} 4n 10n)
Vramp2 eg_lkmon_inv_s3_1_ramp_in 0 pulse({vdd} 0 1n {fall_s} {rise_s} 4n 10n)
Vramp3 eg_lkmon_inv_2_ramp_in    0 pulse({vdd} 0 1n {fall_d} {rise_d} 4n 10n)
Vramp4 eg_roen_nand2_1_ramp_in   0 pulse({vdd} 0 1n {fall_e} {rise_e} 4n 10n)

* ------------------------------------------------------------------------------
* eg_lkmon_inv_1, C1 = 0 and C0 = 1
* ------------------------------------------------------------------------------
Xm1 chain  vgnd vpwr vgnd vgnd vpwr vpwr m1 eg_lkmon_inv_1
Xm2 m1     vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_1_chain_in eg_lkmon_inv_1
Xm3 eg_lkmon_inv_1_chain_in vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_1_chain_out eg_lkmon_inv_1
Xm4 eg_lkmon_inv_1_chain_out vgnd vpwr vgnd vgnd vpwr vpwr m4 eg_lkmon_inv_1
Xm5 m4     vgnd vpwr vgnd vgnd vpwr vpwr m5 eg_lkmon_inv_1
Xr3 eg_lkmon_inv_1_ramp_in  vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_1_ramp_out eg_lkmon_inv_1
Xr4 eg_lkmon_inv_1_ramp_out vgnd vpwr vgnd vgnd vpwr vpwr r4m eg_lkmon_inv_1
Xr5 r4m    vgnd vpwr vgnd vgnd vpwr vpwr r5m eg_lkmon_inv_1
Xc3 eg_lkmon_inv_1_ramp_in  vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_1_lump_out eg_lkmon_inv_1
Cc3 eg_lkmon_inv_1_lump_out 0 {cap_eg_lkmon_inv_1}

* ------------------------------------------------------------------------------
* eg_lkmon_inv_s3_1, C1 = 0 and C0 = 1
* ------------------------------------------------------------------------------
Xs1 chain  vgnd vpwr vgnd vgnd vpwr vpwr s1 eg_lkmon_inv_s3_1
Xs2 s1     vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_s3_1_chain_in eg_lkmon_inv_s3_1
Xs3 eg_lkmon_inv_s3_1_chain_in vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_s3_1_chain_out eg_lkmon_inv_s3_1
Xs4 eg_lkmon_inv_s3_1_chain_out vgnd vpwr vgnd vgnd vpwr vpwr s4 eg_lkmon_inv_s3_1
Xs5 s4     vgnd vpwr vgnd vgnd vpwr vpwr s5 eg_lkmon_inv_s3_1
Xt3 eg_lkmon_inv_s3_1_ramp_in  vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_s3_1_ramp_out eg_lkmon_inv_s3_1
Xt4 eg_lkmon_inv_s3_1_ramp_out vgnd vpwr vgnd vgnd vpwr vpwr t4s eg_lkmon_inv_s3_1
Xt5 t4s    vgnd vpwr vgnd vgnd vpwr vpwr t5s eg_lkmon_inv_s3_1
Xc4 eg_lkmon_inv_s3_1_ramp_in  vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_s3_1_lump_out eg_lkmon_inv_s3_1
Cc4 eg_lkmon_inv_s3_1_lump_out 0 {cap_eg_lkmon_inv_s3_1}

* ------------------------------------------------------------------------------
* eg_lkmon_inv_2, C1 = 0 and C0 = 1
* ------------------------------------------------------------------------------
Xd1 chain  vgnd vpwr vgnd vgnd vpwr vpwr d1 eg_lkmon_inv_2
Xd2 d1     vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_2_chain_in eg_lkmon_inv_2
Xd3 eg_lkmon_inv_2_chain_in vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_2_chain_out eg_lkmon_inv_2
Xd4 eg_lkmon_inv_2_chain_out vgnd vpwr vgnd vgnd vpwr vpwr d4 eg_lkmon_inv_2
Xd5 d4     vgnd vpwr vgnd vgnd vpwr vpwr d5 eg_lkmon_inv_2
Xu3 eg_lkmon_inv_2_ramp_in  vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_2_ramp_out eg_lkmon_inv_2
Xu4 eg_lkmon_inv_2_ramp_out vgnd vpwr vgnd vgnd vpwr vpwr u4d eg_lkmon_inv_2
Xu5 u4d    vgnd vpwr vgnd vgnd vpwr vpwr u5d eg_lkmon_inv_2
Xc5 eg_lkmon_inv_2_ramp_in  vgnd vpwr vgnd vgnd vpwr vpwr eg_lkmon_inv_2_lump_out eg_lkmon_inv_2
Cc5 eg_lkmon_inv_2_lump_out 0 {cap_eg_lkmon_inv_2}

* ------------------------------------------------------------------------------
* eg_roen_nand2_1, B = 1
* ------------------------------------------------------------------------------
Xe1 chain  vpwr vgnd vgnd vpwr vpwr e1 eg_roen_nand2_1
Xe2 e1     vpwr vgnd vgnd vpwr vpwr eg_roen_nand2_1_chain_in eg_roen_nand2_1
Xe3 eg_roen_nand2_1_chain_in vpwr vgnd vgnd vpwr vpwr eg_roen_nand2_1_chain_out eg_roen_nand2_1
Xe4 eg_roen_nand2_1_chain_out vpwr vgnd vgnd vpwr vpwr e4 eg_roen_nand2_1
Xe5 e4     vpwr vgnd vgnd vpwr vpwr e5 eg_roen_nand2_1
Xv3 eg_roen_nand2_1_ramp_in  vpwr vgnd vgnd vpwr vpwr eg_roen_nand2_1_ramp_out eg_roen_nand2_1
Xv4 eg_roen_nand2_1_ramp_out vpwr vgnd vgnd vpwr vpwr v4e eg_roen_nand2_1
Xv5 v4e    vpwr vgnd vgnd vpwr vpwr v5e eg_roen_nand2_1
Xc6 eg_roen_nand2_1_ramp_in  vpwr vgnd vgnd vpwr vpwr eg_roen_nand2_1_lump_out eg_roen_nand2_1
Cc6 eg_roen_nand2_1_lump_out 0 {cap_eg_roen_nand2_1}

* ------------------------------------------------------------------------------
* measures
* ------------------------------------------------------------------------------
* The first transient gives the chain figures and each cell's slews, and
* the second one the ramp figures. The tail is the time from 20% of VDD to
* 10 mV on the falling input, where the hvt pull-up of the driven stage
* reaches its full drive. The largest time step is 5 ps, against 1 ps in the
* standard bench, because the two runs are compared with each other.
.control
set num_threads=1
tran 1p 20n 0 5p
let half  = 0.5*v(vpwr)[0]
let low   = 0.2*v(vpwr)[0]
let high  = 0.8*v(vpwr)[0]
let floor = 0.01
foreach cell eg_lkmon_inv_1 eg_lkmon_inv_s3_1 eg_lkmon_inv_2 eg_roen_nand2_1
  meas tran slew_fall trig v({$cell}_chain_in) val=$&high fall=2 targ v({$cell}_chain_in) val=$&low fall=2
  meas tran slew_rise trig v({$cell}_chain_in) val=$&low rise=2 targ v({$cell}_chain_in) val=$&high rise=2
  meas tran at_low when v({$cell}_chain_in)=$&low fall=2
  meas tran at_floor when v({$cell}_chain_in)=$&floor td=$&at_low fall=1
  let tail = at_floor - at_low
  meas tran chain_lh trig v({$cell}_chain_in) val=$&half fall=2 targ v({$cell}_chain_out) val=$&half rise=2
  meas tran chain_hl trig v({$cell}_chain_in) val=$&half rise=2 targ v({$cell}_chain_out) val=$&half fall=2
  let slew_fall_ps = slew_fall*1e12
  let slew_rise_ps = slew_rise*1e12
  let tail_ps      = tail*1e12
  let chain_lh_ps  = chain_lh*1e12
  let chain_hl_ps  = chain_hl*1e12
  echo "{$cell}_in_slew_fall_ps = $&slew_fall_ps"
  echo "{$cell}_in_slew_rise_ps = $&slew_rise_ps"
  echo "{$cell}_chain_tail_ps = $&tail_ps"
  echo "{$cell}_chain_tplh_ps = $&chain_lh_ps"
  echo "{$cell}_chain_tphl_ps = $&chain_hl_ps"
  let {$cell}_fall = slew_fall/0.6
  let {$cell}_rise = slew_rise/0.6
  unlet slew_fall slew_rise at_low at_floor tail chain_lh chain_hl slew_fall_ps slew_rise_ps tail_ps chain_lh_ps chain_hl_ps
end

* full-swing ramps with the chain's 20% to 80% times
alterparam fall_m=$&eg_lkmon_inv_1_fall
alterparam rise_m=$&eg_lkmon_inv_1_rise
alterparam fall_s=$&eg_lkmon_inv_s3_1_fall
alterparam rise_s=$&eg_lkmon_inv_s3_1_rise
alterparam fall_d=$&eg_lkmon_inv_2_fall
alterparam rise_d=$&eg_lkmon_inv_2_rise
alterparam fall_e=$&eg_roen_nand2_1_fall
alterparam rise_e=$&eg_roen_nand2_1_rise
reset
tran 1p 20n 0 5p
let half  = 0.5*v(vpwr)[0]
let low   = 0.2*v(vpwr)[0]
let floor = 0.01
foreach cell eg_lkmon_inv_1 eg_lkmon_inv_s3_1 eg_lkmon_inv_2 eg_roen_nand2_1
  meas tran ramp_lh trig v({$cell}_ramp_in) val=$&half fall=2 targ v({$cell}_ramp_out) val=$&half rise=2
  meas tran ramp_hl trig v({$cell}_ramp_in) val=$&half rise=2 targ v({$cell}_ramp_out) val=$&half fall=2
  meas tran lump_lh trig v({$cell}_ramp_in) val=$&half fall=2 targ v({$cell}_lump_out) val=$&half rise=2
  meas tran lump_hl trig v({$cell}_ramp_in) val=$&half rise=2 targ v({$cell}_lump_out) val=$&half fall=2
  meas tran at_low when v({$cell}_ramp_in)=$&low fall=2
  meas tran at_floor when v({$cell}_ramp_in)=$&floor td=$&at_low fall=1
  let ramp_tail = at_floor - at_low
  let ramp_lh_ps   = ramp_lh*1e12
  let ramp_hl_ps   = ramp_hl*1e12
  let ramp_tail_ps = ramp_tail*1e12
  let lump_lh_ps   = lump_lh*1e12
  let lump_hl_ps   = lump_hl*1e12
  echo "{$cell}_ramp_tail_ps = $&ramp_tail_ps"
  echo "{$cell}_ramp_tplh_ps = $&ramp_lh_ps"
  echo "{$cell}_ramp_tphl_ps = $&ramp_hl_ps"
  echo "{$cell}_lump_tplh_ps = $&lump_lh_ps"
  echo "{$cell}_lump_tphl_ps = $&lump_hl_ps"
  unlet ramp_lh ramp_hl ramp_tail ramp_lh_ps ramp_hl_ps ramp_tail_ps lump_lh lump_hl lump_lh_ps lump_hl_ps at_low at_floor
end
quit
.endc

.end
