eg_roen_nand2_1 sizes, FO1 ratio and A to Y delays against eg_lkmon_inv_1
* ------------------------------------------------------------------------------
* sizing_enable.sp    enable NAND candidates against eg_lkmon_inv_1
* ------------------------------------------------------------------------------

* Run from build/sizing/CORNER. Each NAND candidate runs in an FO1 chain of
* itself with B high (nandN_own) and as stage 4 of an eg_lkmon_inv_1 chain
* (nandN_ring), beside the drawn eg_lkmon_inv_1 in its own FO1 chain.
* Sizes are given in 10 nm in the lists.
.include corner.spice
.include sizing_cells.sp
.option gmin=1e-18
.param won1 = 1.00
.param lon1 = 0.15
.param won2 = 1.00
.param lon2 = 0.15
.param wpa  = 1.00
.param lpa  = 0.15
.param wpb  = 1.00
.param lpb  = 0.15
.param wna  = 0.42
.param lna  = 0.18
.param wnb  = 0.42
.param lnb  = 0.18
.param wnon = 0.65
.param lnon = 0.15

* ------------------------------------------------------------------------------
* supplies and ramp
* ------------------------------------------------------------------------------
Vpwr  vpwr 0 {vdd}
Vgnd  vgnd 0 0
Vin   ramp 0 pulse(0 {vdd} 1n 100p 100p 4n 10n)

* ------------------------------------------------------------------------------
* eg_lkmon_inv_1 as drawn, FO1 chain
* ------------------------------------------------------------------------------
Xref1 ramp   vgnd vpwr vgnd vgnd vpwr vpwr ref_y1 mon_s2
Xref2 ref_y1 vgnd vpwr vgnd vgnd vpwr vpwr ref_y2 mon_s2
Xref3 ref_y2 vgnd vpwr vgnd vgnd vpwr vpwr ref_y3 mon_s2
Xref4 ref_y3 vgnd vpwr vgnd vgnd vpwr vpwr ref_y4 mon_s2
Xref5 ref_y4 vgnd vpwr vgnd vgnd vpwr vpwr ref_y5 mon_s2
Xref6 ref_y5 vgnd vpwr vgnd vgnd vpwr vpwr ref_y6 mon_s2
Xref7 ref_y6 vgnd vpwr vgnd vgnd vpwr vpwr ref_y7 mon_s2

* ------------------------------------------------------------------------------
* NAND candidate
* ------------------------------------------------------------------------------
Xown ramp vpwr vgnd cand_nand_own
+ won1={won1} lon1={lon1} won2={won2} lon2={lon2} wpa={wpa} lpa={lpa} wpb={wpb} lpb={lpb}
+ wna={wna} lna={lna} wnb={wnb} lnb={lnb} wnon={wnon} lnon={lnon}
Xring ramp vpwr vgnd cand_nand_ring
+ won1={won1} lon1={lon1} won2={won2} lon2={lon2} wpa={wpa} lpa={lpa} wpb={wpb} lpb={lpb}
+ wna={wna} lna={lna} wnb={wnb} lnb={lnb} wnon={wnon} lnon={lnon}

* ------------------------------------------------------------------------------
* points
* ------------------------------------------------------------------------------
.control
set num_threads=1
set won1_list = ( 100 100 100 100 100 100 100 100 100 100 100 100 )
set lon1_list = ( 15 15 15 15 15 15 15 15 15 15 15 15 )
set won2_list = ( 100 100 100 100 100 100 100 100 100 100 100 100 )
set lon2_list = ( 15 15 15 15 15 15 15 15 15 15 15 15 )
set wpa_list = ( 100 100 100 100 100 100 100 100 100 100 100 100 )
set lpa_list = ( 15 15 25 25 22 24 24 24 23 23 22 24 )
set wpb_list = ( 100 42 100 100 100 100 100 100 100 100 100 100 )
set lpb_list = ( 15 15 15 15 15 15 15 15 15 15 15 15 )
set wna_list = ( 42 42 42 42 42 42 42 42 42 42 42 42 )
set lna_list = ( 18 18 18 18 18 18 18 18 18 18 18 18 )
set wnb_list = ( 42 42 42 42 42 42 42 42 42 42 42 42 )
set lnb_list = ( 18 18 18 18 18 30 36 50 33 34 33 33 )
set wnon_list = ( 65 65 65 42 42 42 42 42 42 42 42 42 )
set lnon_list = ( 15 15 15 15 25 30 36 50 33 34 33 33 )

set index = 1
while $index <= $#won1_list
  alterparam won1 = {$won1_list[$index]/100}
  alterparam lon1 = {$lon1_list[$index]/100}
  alterparam won2 = {$won2_list[$index]/100}
  alterparam lon2 = {$lon2_list[$index]/100}
  alterparam wpa = {$wpa_list[$index]/100}
  alterparam lpa = {$lpa_list[$index]/100}
  alterparam wpb = {$wpb_list[$index]/100}
  alterparam lpb = {$lpb_list[$index]/100}
  alterparam wna = {$wna_list[$index]/100}
  alterparam lna = {$lna_list[$index]/100}
  alterparam wnb = {$wnb_list[$index]/100}
  alterparam lnb = {$lnb_list[$index]/100}
  alterparam wnon = {$wnon_list[$index]/100}
  alterparam lnon = {$lnon_list[$index]/100}
  reset
  tran 1p 20n
  let half = 0.5*v(vpwr)[0]
  if $index = 1
    meas tran tplh trig v(ref_y3) val=$&half fall=2 targ v(ref_y4) val=$&half rise=2
    meas tran tphl trig v(ref_y3) val=$&half rise=2 targ v(ref_y4) val=$&half fall=2
    let tplh_ps = tplh*1e12
    let tphl_ps = tphl*1e12
    let ratio = tplh/tphl
    echo "s2_pw100_pl15_nw42_nl18_tplh_ps = $&tplh_ps"
    echo "s2_pw100_pl15_nw42_nl18_tphl_ps = $&tphl_ps"
    echo "s2_pw100_pl15_nw42_nl18_tp_ratio = $&ratio"
    unlet tplh tphl tplh_ps tphl_ps ratio
  end
  foreach chain own ring
    meas tran tplh trig v(x{$chain}.y3) val=$&half fall=2 targ v(x{$chain}.y4) val=$&half rise=2
    meas tran tphl trig v(x{$chain}.y3) val=$&half rise=2 targ v(x{$chain}.y4) val=$&half fall=2
    let tplh_ps = tplh*1e12
    let tphl_ps = tphl*1e12
    let ratio = tplh/tphl
    echo "nand{$index}_{$chain}_tplh_ps = $&tplh_ps"
    echo "nand{$index}_{$chain}_tphl_ps = $&tphl_ps"
    echo "nand{$index}_{$chain}_tp_ratio = $&ratio"
    unlet tplh tphl tplh_ps tphl_ps ratio
  end
  destroy all
  let next = $index + 1
  set index = "$&next"
end
quit
.endc

.end
