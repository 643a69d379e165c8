eg_lkmon_inv_1 stack sizing sweep, FO1 chain
* ------------------------------------------------------------------------------
* sizing_inv_1.sp     stack sizing sweep of eg_lkmon_inv_1
* ------------------------------------------------------------------------------

* Run from build/sizing/CORNER, where corner.spice holds the .lib section,
* .param vdd and .temp of the corner. The combined library sets
* .option scale=1.0u itself, so every w and l below is a bare number in um.
.include corner.spice

* ------------------------------------------------------------------------------
* Stack sizes (um)
* ------------------------------------------------------------------------------
.param fingers   = 2
.param wp_finger = 1.00  lp_stack = 0.15
.param wn_stack  = 0.42  ln_stack = 0.18

* ------------------------------------------------------------------------------
* Cell, k = 2
* ------------------------------------------------------------------------------
* The p fingers are m parallel devices at each stack position. Their chains
* share the middle node p2, which carries no current between identical chains.
* With fingers = 1, wp_finger also stands for a multi-finger stack modelled as
* one device of the summed width.
.subckt inv_1_sized A C1 C0 VGND VNB VPB VPWR Y
Xheader  p1 C1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xpu1     p2 A  p1   VPB sky130_fd_pr__pfet_01v8_hvt w={wp_finger} l={lp_stack} m={fingers}
Xpu2     Y  A  p2   VPB sky130_fd_pr__pfet_01v8_hvt w={wp_finger} l={lp_stack} m={fingers}
Xpd2     Y  A  n2   VNB sky130_fd_pr__nfet_01v8     w={wn_stack}  l={ln_stack}
Xpd1     n2 A  n1   VNB sky130_fd_pr__nfet_01v8     w={wn_stack}  l={ln_stack}
Xfooter  n1 C0 VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
.ends

* ------------------------------------------------------------------------------
* Supplies and ramp
* ------------------------------------------------------------------------------
Vpwr  vpwr 0 {vdd}
Vgnd  vgnd 0 0
Vin   y0   0 pulse(0 {vdd} 1n 100p 100p 3n 10n)

* ------------------------------------------------------------------------------
* FO1 chain, standard mode (C1 = 0, C0 = 1)
* ------------------------------------------------------------------------------
X1 y0 vgnd vpwr vgnd vgnd vpwr vpwr y1 inv_1_sized
X2 y1 vgnd vpwr vgnd vgnd vpwr vpwr y2 inv_1_sized
X3 y2 vgnd vpwr vgnd vgnd vpwr vpwr y3 inv_1_sized
X4 y3 vgnd vpwr vgnd vgnd vpwr vpwr y4 inv_1_sized
X5 y4 vgnd vpwr vgnd vgnd vpwr vpwr y5 inv_1_sized
X6 y5 vgnd vpwr vgnd vgnd vpwr vpwr y6 inv_1_sized
X7 y6 vgnd vpwr vgnd vgnd vpwr vpwr y7 inv_1_sized
X8 y7 vgnd vpwr vgnd vgnd vpwr vpwr y8 inv_1_sized

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
* Sizes are in nm so that they can form the measure names
* (pFxW_lpL_wnW_lnL, F p fingers of width W). Stage X4 (y3 to y4) is
* measured, and y3 falls on the first edge of the ramp.
.control
set num_threads=1
set lp_nm = 150
set pf_list = ( )
set pw_list = ( )
set nw_list = ( )
set nl_list = ( )

* grid, p stack as one device of the summed width
foreach ln_nm 150 180
  foreach wn_nm 420 500 650
    foreach wp_nm 1000 1500 2000
      set pf_list = ( $pf_list 1 )
      set pw_list = ( $pw_list $wp_nm )
      set nw_list = ( $nw_list $wn_nm )
      set nl_list = ( $nl_list $ln_nm )
    end
  end
end

* explicit p fingers at n 0.42 / 0.18
foreach pf 2 3
  foreach wp_nm 750 800 850 1000
    set pf_list = ( $pf_list $pf )
    set pw_list = ( $pw_list $wp_nm )
    set nw_list = ( $nw_list 420 )
    set nl_list = ( $nl_list 180 )
  end
end

* n stack length at p 2 x 1.00
foreach ln_nm 175 185 200 250
  set pf_list = ( $pf_list 2 )
  set pw_list = ( $pw_list 1000 )
  set nw_list = ( $nw_list 420 )
  set nl_list = ( $nl_list $ln_nm )
end

* points
set index = 1
while $index <= $#pf_list
  set pf = $pf_list[$index]
  set wp_nm = $pw_list[$index]
  set wn_nm = $nw_list[$index]
  set ln_nm = $nl_list[$index]
  alterparam fingers = $pf
  alterparam wp_finger = {$wp_nm/1000}
  alterparam lp_stack = {$lp_nm/1000}
  alterparam wn_stack = {$wn_nm/1000}
  alterparam ln_stack = {$ln_nm/1000}
  reset
  tran 1p 8n
  let half = 0.5*v(vpwr)[0]
  meas tran tplh trig v(y3) val=$&half fall=1 targ v(y4) val=$&half rise=1
  meas tran tphl trig v(y3) val=$&half rise=1 targ v(y4) val=$&half fall=1
  let tplh_ps = tplh*1e12
  let tphl_ps = tphl*1e12
  let ratio = tplh/tphl
  set point = p{$pf}x{$wp_nm}_lp{$lp_nm}_wn{$wn_nm}_ln{$ln_nm}
  echo "{$point}_tplh_ps = $&tplh_ps"
  echo "{$point}_tphl_ps = $&tphl_ps"
  echo "{$point}_tp_ratio = $&ratio"
  destroy all
  let next = $index + 1
  set index = "$&next"
end
quit
.endc

.end
