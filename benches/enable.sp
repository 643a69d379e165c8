Enable NAND against the monitor inverter in the FO1 chain
* ------------------------------------------------------------------------------
* enable.sp         roen_nand2_1 A to Y delay against eg_lkmon_inv_1
* ------------------------------------------------------------------------------

* The NAND takes the place of stage 4 in a chain of eg_lkmon_inv_1, as
* stage S0 sits between monitor stages in the ring, and its A to Y delays
* with B high are set against stage 4 of the plain chain. The NAND's own FO1
* chain is printed beside it for reference. Cells are instantiated by
* position in their .subckt order.

* ------------------------------------------------------------------------------
* supplies and ramp
* ------------------------------------------------------------------------------
Vpwr  vpwr 0 {vdd}
Vgnd  vgnd 0 0
Vin   ramp 0 pulse(0 {vdd} 1n 100p 100p 4n 10n)

* ------------------------------------------------------------------------------
* eg_lkmon_inv_1 chain, C1 = 0 and C0 = 1
* ------------------------------------------------------------------------------
Xm1 ramp  vgnd vpwr vgnd vgnd vpwr vpwr m1 eg_lkmon_inv_1
Xm2 m1    vgnd vpwr vgnd vgnd vpwr vpwr m2 eg_lkmon_inv_1
Xm3 m2    vgnd vpwr vgnd vgnd vpwr vpwr m3 eg_lkmon_inv_1
Xm4 m3    vgnd vpwr vgnd vgnd vpwr vpwr m4 eg_lkmon_inv_1
Xm5 m4    vgnd vpwr vgnd vgnd vpwr vpwr m5 eg_lkmon_inv_1
Xm6 m5    vgnd vpwr vgnd vgnd vpwr vpwr m6 eg_lkmon_inv_1
Xm7 m6    vgnd vpwr vgnd vgnd vpwr vpwr m7 eg_lkmon_inv_1

* ------------------------------------------------------------------------------
* the same chain with the NAND as stage 4, B = 1
* ------------------------------------------------------------------------------
Xe1 ramp  vgnd vpwr vgnd vgnd vpwr vpwr e1 eg_lkmon_inv_1
Xe2 e1    vgnd vpwr vgnd vgnd vpwr vpwr e2 eg_lkmon_inv_1
Xe3 e2    vgnd vpwr vgnd vgnd vpwr vpwr e3 eg_lkmon_inv_1
Xe4 e3    vpwr      vgnd vgnd vpwr vpwr e4 eg_roen_nand2_1
Xe5 e4    vgnd vpwr vgnd vgnd vpwr vpwr e5 eg_lkmon_inv_1
Xe6 e5    vgnd vpwr vgnd vgnd vpwr vpwr e6 eg_lkmon_inv_1
Xe7 e6    vgnd vpwr vgnd vgnd vpwr vpwr e7 eg_lkmon_inv_1

* ------------------------------------------------------------------------------
* NAND FO1 chain, B = 1
* ------------------------------------------------------------------------------
Xn1 ramp  vpwr      vgnd vgnd vpwr vpwr n1 eg_roen_nand2_1
Xn2 n1    vpwr      vgnd vgnd vpwr vpwr n2 eg_roen_nand2_1
Xn3 n2    vpwr      vgnd vgnd vpwr vpwr n3 eg_roen_nand2_1
Xn4 n3    vpwr      vgnd vgnd vpwr vpwr n4 eg_roen_nand2_1
Xn5 n4    vpwr      vgnd vgnd vpwr vpwr n5 eg_roen_nand2_1
Xn6 n5    vpwr      vgnd vgnd vpwr vpwr n6 eg_roen_nand2_1
Xn7 n6    vpwr      vgnd vgnd vpwr vpwr n7 eg_roen_nand2_1

* ------------------------------------------------------------------------------
* stage 4 of each chain, second edges
* ------------------------------------------------------------------------------
.control
set num_threads=1
tran 1p 20n
let half = 0.5*v(vpwr)[0]
foreach chain m e n
  meas tran tplh_{$chain} trig v({$chain}3) val=$&half fall=2 targ v({$chain}4) val=$&half rise=2
  meas tran tphl_{$chain} trig v({$chain}3) val=$&half rise=2 targ v({$chain}4) val=$&half fall=2
end

let low  = 0.2*v(vpwr)[0]
let high = 0.8*v(vpwr)[0]
meas tran slew_fall trig v(e3) val=$&high fall=2 targ v(e3) val=$&low fall=2
meas tran slew_rise trig v(e3) val=$&low rise=2 targ v(e3) val=$&high rise=2

let monitor_tplh_ps = tplh_m*1e12
let monitor_tphl_ps = tphl_m*1e12
let roen_tplh_ps = tplh_e*1e12
let roen_tphl_ps = tphl_e*1e12
let roen_in_slew_fall_ps = slew_fall*1e12
let roen_in_slew_rise_ps = slew_rise*1e12
let roen_own_tplh_ps = tplh_n*1e12
let roen_own_tphl_ps = tphl_n*1e12

* larger error of the two edges, in percent
let error = 100*abs(tplh_e/tplh_m - 1)
let error_hl = 100*abs(tphl_e/tphl_m - 1)
if error_hl > error
  let error = error_hl
end
let own_error = 100*abs(tplh_n/tplh_m - 1)
let own_error_hl = 100*abs(tphl_n/tphl_m - 1)
if own_error_hl > own_error
  let own_error = own_error_hl
end

echo "monitor_tplh_ps = $&monitor_tplh_ps"
echo "monitor_tphl_ps = $&monitor_tphl_ps"
echo "roen_tplh_ps = $&roen_tplh_ps"
echo "roen_tphl_ps = $&roen_tphl_ps"
echo "roen_own_chain_tplh_ps = $&roen_own_tplh_ps"
echo "roen_own_chain_tphl_ps = $&roen_own_tphl_ps"
echo "roen_in_slew_fall_ps = $&roen_in_slew_fall_ps"
echo "roen_in_slew_rise_ps = $&roen_in_slew_rise_ps"
echo "roen_delay_error_pct = $&error"
echo "roen_own_chain_delay_error_pct = $&own_error"
quit
.endc

.end
