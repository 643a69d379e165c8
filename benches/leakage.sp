Held-output leakage, DUT sensitivity and t_leak of the monitor inverters
* ------------------------------------------------------------------------------
* leakage.sp        held-output leakage and t_leak of the monitor cells
* ------------------------------------------------------------------------------

* Cells are instantiated by position in their .subckt order (A C1 C0 VGND
* VNB VPB VPWR Y, and A VGND VNB VPB VPWR Y for the kit's inverter).

.param shift = 10m
.param edge  = 100p

* t_leak drivers. The first edge and the load's crossing in the run from
* the DC start are set by the control block, and the defaults keep a
* driver still. The crossing comes as whole milliseconds and the rest,
* because a vector reaches alterparam with six digits only.
.param n_first = 1e3  n_cross_ms = 1e6  n_cross_rest = 0  n_vth = 0
.param p_first = 1e3  p_cross_ms = 1e6  p_cross_rest = 0  p_vth = 0
.param n_back  = {n_cross_ms*1m + n_cross_rest + 3n}  n_again = {n_back + 3n}
.param p_back  = {p_cross_ms*1m + p_cross_rest + 3n}  p_again = {p_back + 3n}

* ------------------------------------------------------------------------------
* operating point marker
* ------------------------------------------------------------------------------
* A DC solution puts 1 V on marker. ngspice's transient fallback for the
* operating point starts the capacitor at 0 V, and its time constant of
* 1e6 s keeps it near 0 V.
Imarker 0      marker 1u
Rmarker marker 0      1meg
Cmarker marker 0      1

* ------------------------------------------------------------------------------
* held output, n sense, C1 C0 = 0 0 and A = 1
* ------------------------------------------------------------------------------
Va_n_s1     a_n_s1     0 {vdd}
Vc1_n_s1    c1_n_s1    0 0
Vc0_n_s1    c0_n_s1    0 0
Vgnd_n_s1   gnd_n_s1   0 0
Vnb_n_s1    nb_n_s1    0 0
Vpb_n_s1    pb_n_s1    0 {vdd}
Vpwr_n_s1   pwr_n_s1   0 {vdd}
Vy_n_s1     y_n_s1     0 {vdd/2}
Xn_s1 a_n_s1 c1_n_s1 c0_n_s1 gnd_n_s1 nb_n_s1 pb_n_s1 pwr_n_s1 y_n_s1 eg_lkmon_inv_s1_1

Va_n_s2     a_n_s2     0 {vdd}
Vc1_n_s2    c1_n_s2    0 0
Vc0_n_s2    c0_n_s2    0 0
Vgnd_n_s2   gnd_n_s2   0 0
Vnb_n_s2    nb_n_s2    0 0
Vpb_n_s2    pb_n_s2    0 {vdd}
Vpwr_n_s2   pwr_n_s2   0 {vdd}
Vy_n_s2     y_n_s2     0 {vdd/2}
Xn_s2 a_n_s2 c1_n_s2 c0_n_s2 gnd_n_s2 nb_n_s2 pb_n_s2 pwr_n_s2 y_n_s2 eg_lkmon_inv_1

Va_n_s3     a_n_s3     0 {vdd}
Vc1_n_s3    c1_n_s3    0 0
Vc0_n_s3    c0_n_s3    0 0
Vgnd_n_s3   gnd_n_s3   0 0
Vnb_n_s3    nb_n_s3    0 0
Vpb_n_s3    pb_n_s3    0 {vdd}
Vpwr_n_s3   pwr_n_s3   0 {vdd}
Vy_n_s3     y_n_s3     0 {vdd/2}
Xn_s3 a_n_s3 c1_n_s3 c0_n_s3 gnd_n_s3 nb_n_s3 pb_n_s3 pwr_n_s3 y_n_s3 eg_lkmon_inv_s3_1

* ------------------------------------------------------------------------------
* held output, p sense, C1 C0 = 1 1 and A = 0
* ------------------------------------------------------------------------------
Va_p_s1     a_p_s1     0 0
Vc1_p_s1    c1_p_s1    0 {vdd}
Vc0_p_s1    c0_p_s1    0 {vdd}
Vgnd_p_s1   gnd_p_s1   0 0
Vnb_p_s1    nb_p_s1    0 0
Vpb_p_s1    pb_p_s1    0 {vdd}
Vpwr_p_s1   pwr_p_s1   0 {vdd}
Vy_p_s1     y_p_s1     0 {vdd/2}
Xp_s1 a_p_s1 c1_p_s1 c0_p_s1 gnd_p_s1 nb_p_s1 pb_p_s1 pwr_p_s1 y_p_s1 eg_lkmon_inv_s1_1

Va_p_s2     a_p_s2     0 0
Vc1_p_s2    c1_p_s2    0 {vdd}
Vc0_p_s2    c0_p_s2    0 {vdd}
Vgnd_p_s2   gnd_p_s2   0 0
Vnb_p_s2    nb_p_s2    0 0
Vpb_p_s2    pb_p_s2    0 {vdd}
Vpwr_p_s2   pwr_p_s2   0 {vdd}
Vy_p_s2     y_p_s2     0 {vdd/2}
Xp_s2 a_p_s2 c1_p_s2 c0_p_s2 gnd_p_s2 nb_p_s2 pb_p_s2 pwr_p_s2 y_p_s2 eg_lkmon_inv_1

Va_p_s3     a_p_s3     0 0
Vc1_p_s3    c1_p_s3    0 {vdd}
Vc0_p_s3    c0_p_s3    0 {vdd}
Vgnd_p_s3   gnd_p_s3   0 0
Vnb_p_s3    nb_p_s3    0 0
Vpb_p_s3    pb_p_s3    0 {vdd}
Vpwr_p_s3   pwr_p_s3   0 {vdd}
Vy_p_s3     y_p_s3     0 {vdd/2}
Xp_s3 a_p_s3 c1_p_s3 c0_p_s3 gnd_p_s3 nb_p_s3 pb_p_s3 pwr_p_s3 y_p_s3 eg_lkmon_inv_s3_1

* ------------------------------------------------------------------------------
* held output, eg_lkmon_inv_1 with the DUT gate moved by 10 mV
* ------------------------------------------------------------------------------
* A threshold 10 mV higher is the same as 10 mV less gate drive, so the
* footer's C0 is lowered and the header's C1 raised for the vth_up points.
Va_n_up     a_n_up     0 {vdd}
Vc1_n_up    c1_n_up    0 0
Vc0_n_up    c0_n_up    0 {-shift}
Vgnd_n_up   gnd_n_up   0 0
Vnb_n_up    nb_n_up    0 0
Vpb_n_up    pb_n_up    0 {vdd}
Vpwr_n_up   pwr_n_up   0 {vdd}
Vy_n_up     y_n_up     0 {vdd/2}
Xn_up a_n_up c1_n_up c0_n_up gnd_n_up nb_n_up pb_n_up pwr_n_up y_n_up eg_lkmon_inv_1

Va_n_down   a_n_down   0 {vdd}
Vc1_n_down  c1_n_down  0 0
Vc0_n_down  c0_n_down  0 {shift}
Vgnd_n_down gnd_n_down 0 0
Vnb_n_down  nb_n_down  0 0
Vpb_n_down  pb_n_down  0 {vdd}
Vpwr_n_down pwr_n_down 0 {vdd}
Vy_n_down   y_n_down   0 {vdd/2}
Xn_down a_n_down c1_n_down c0_n_down gnd_n_down nb_n_down pb_n_down pwr_n_down y_n_down eg_lkmon_inv_1

Va_p_up     a_p_up     0 0
Vc1_p_up    c1_p_up    0 {vdd+shift}
Vc0_p_up    c0_p_up    0 {vdd}
Vgnd_p_up   gnd_p_up   0 0
Vnb_p_up    nb_p_up    0 0
Vpb_p_up    pb_p_up    0 {vdd}
Vpwr_p_up   pwr_p_up   0 {vdd}
Vy_p_up     y_p_up     0 {vdd/2}
Xp_up a_p_up c1_p_up c0_p_up gnd_p_up nb_p_up pb_p_up pwr_p_up y_p_up eg_lkmon_inv_1

Va_p_down   a_p_down   0 0
Vc1_p_down  c1_p_down  0 {vdd-shift}
Vc0_p_down  c0_p_down  0 {vdd}
Vgnd_p_down gnd_p_down 0 0
Vnb_p_down  nb_p_down  0 0
Vpb_p_down  pb_p_down  0 {vdd}
Vpwr_p_down pwr_p_down 0 {vdd}
Vy_p_down   y_p_down   0 {vdd/2}
Xp_down a_p_down c1_p_down c0_p_down gnd_p_down nb_p_down pb_p_down pwr_p_down y_p_down eg_lkmon_inv_1

* ------------------------------------------------------------------------------
* held output, sky130_fd_sc_hd__inv_1 with A = 0 and A = 1
* ------------------------------------------------------------------------------
Va_kit_n    a_kit_n    0 0
Vgnd_kit_n  gnd_kit_n  0 0
Vnb_kit_n   nb_kit_n   0 0
Vpb_kit_n   pb_kit_n   0 {vdd}
Vpwr_kit_n  pwr_kit_n  0 {vdd}
Vy_kit_n    y_kit_n    0 {vdd/2}
Xkit_n a_kit_n gnd_kit_n nb_kit_n pb_kit_n pwr_kit_n y_kit_n sky130_fd_sc_hd__inv_1

Va_kit_p    a_kit_p    0 {vdd}
Vgnd_kit_p  gnd_kit_p  0 0
Vnb_kit_p   nb_kit_p   0 0
Vpb_kit_p   pb_kit_p   0 {vdd}
Vpwr_kit_p  pwr_kit_p  0 {vdd}
Vy_kit_p    y_kit_p    0 {vdd/2}
Xkit_p a_kit_p gnd_kit_p nb_kit_p pb_kit_p pwr_kit_p y_kit_p sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* t_leak chains, eg_lkmon_inv_1 between standard-mode copies
* ------------------------------------------------------------------------------
* The driver's input starts at the level that holds the sensing stage's
* output at its rail. The first edge brings the slow-edge level, the second
* one the other level, and the third the slow-edge level again.
Vpwr     vpwr     0 {vdd}
Vgnd     vgnd     0 0
Vc0_lk_n c0_lk_n  0 {-n_vth*shift}
Vc1_lk_p c1_lk_p  0 {vdd+p_vth*shift}
Vdrive_n drive_n  0 pwl(0 {vdd} {n_first} {vdd} {n_first+edge} 0 {n_back} 0 {n_back+edge} {vdd} {n_again} {vdd} {n_again+edge} 0)
Vdrive_p drive_p  0 pwl(0 0 {p_first} 0 {p_first+edge} {vdd} {p_back} {vdd} {p_back+edge} 0 {p_again} 0 {p_again+edge} {vdd})

Xdrive_n drive_n vgnd vpwr    vgnd vgnd vpwr vpwr in_n   eg_lkmon_inv_1
Xsense_n in_n    vgnd c0_lk_n vgnd vgnd vpwr vpwr out_n  eg_lkmon_inv_1
Xload_n  out_n   vgnd vpwr    vgnd vgnd vpwr vpwr load_n eg_lkmon_inv_1

Xdrive_p drive_p vgnd    vpwr vgnd vgnd vpwr vpwr in_p   eg_lkmon_inv_1
Xsense_p in_p    c1_lk_p vpwr vgnd vgnd vpwr vpwr out_p  eg_lkmon_inv_1
Xload_p  out_p   vgnd    vpwr vgnd vgnd vpwr vpwr load_p eg_lkmon_inv_1

* ------------------------------------------------------------------------------
* output node capacitance, eg_lkmon_inv_1 between standard-mode copies
* ------------------------------------------------------------------------------
* The sensing stage's output is ramped by 0.1 VDD in 1 us around the middle
* of its leakage swing (0.75 VDD for n, 0.25 VDD for p). The displacement
* current then carries its drains, its wiring, the stack nodes behind the on
* stack and the load's input.
Vdrive_cn drive_cn 0 0
Xdrive_cn drive_cn vgnd vpwr vgnd vgnd vpwr vpwr in_cn   eg_lkmon_inv_1
Xsense_cn in_cn    vgnd vgnd vgnd vgnd vpwr vpwr out_cn  eg_lkmon_inv_1
Xload_cn  out_cn   vgnd vpwr vgnd vgnd vpwr vpwr load_cn eg_lkmon_inv_1
Vout_cn   out_cn   0 pwl(0 {0.70*vdd} 1u {0.70*vdd} 2u {0.80*vdd})

Vdrive_cp drive_cp 0 {vdd}
Xdrive_cp drive_cp vgnd vpwr vgnd vgnd vpwr vpwr in_cp   eg_lkmon_inv_1
Xsense_cp in_cp    vpwr vpwr vgnd vgnd vpwr vpwr out_cp  eg_lkmon_inv_1
Xload_cp  out_cp   vgnd vpwr vgnd vgnd vpwr vpwr load_cp eg_lkmon_inv_1
Vout_cp   out_cp   0 pwl(0 {0.20*vdd} 1u {0.20*vdd} 2u {0.30*vdd})

* ------------------------------------------------------------------------------
* measures
* ------------------------------------------------------------------------------
* Currents are counted positive from the cell into VGND and VNB and from
* VPWR and VPB into the cell, so i(Vgnd) and -i(Vpwr) in ngspice's sense.
* Gate currents are counted into the cell. Echo turns "name = value" into
* "name=value" when the line holds gnd, so figures are printed with print.
*
* gmin_pct counts gmin on every drain and source of the sense's own network
* (DUT and stack) that is not on a rail, at VDD/2 each. The counts are, for
* k = 1, 2 and 3, 3, 5 and 7 on the n side (the footer's n1 and two per
* stack device) and 5, 9 and 13 on the p side (the header's p1 and two per
* device of the two pull-up chains).
*
* Where Newton, gmin and source stepping all fail, ngspice takes the
* operating point from a transient that starts every node at 0 V. optran
* sets that transient to hold for 100 s before the point is read, and
* op_from_tran reports it.
*
* reltol is 1e-4 in every analysis. With the default, a slow edge moves
* less per time step than the Newton tolerance, so t_leak drifts with the
* step count. At 1e-5 the held operating point at tt no longer converges.
.control
set num_threads=1
option gmin=1e-18 reltol=1e-4
optran 1 1 1 100m 100 0

* held-output points
op
let op_from_tran = v(marker) lt 0.5
let half  = v(y_n_s2)
let shift = v(c0_n_down)
set op_from_tran = "$&op_from_tran"
set half  = "$&half"
set shift = "$&shift"

set stacks     = ( s1 s2 s3 )
set junction_n = ( 3 5 7 )
set junction_p = ( 5 9 13 )
set index = 1
while $index <= 3
  set k = $stacks[$index]
  foreach sense n p
    set tag = {$sense}_{$k}
    let ground = i(vgnd_{$tag})
    let nb     = i(vnb_{$tag})
    let pwr    = -i(vpwr_{$tag})
    let pb     = -i(vpb_{$tag})
    strcmp p_side $sense p
    if $p_side = 0
      let dut   = pwr
      let rleak = (pwr + pb)/(ground + nb)
      let net   = pwr + pb - ground - nb
      let rest  = abs(pb) + abs(ground) + abs(nb)
      let count = $junction_p[$index]
    else
      let dut   = ground
      let rleak = (ground + nb)/(pwr + pb)
      let net   = ground + nb - pwr - pb
      let rest  = abs(nb) + abs(pwr) + abs(pb)
      let count = $junction_n[$index]
    end
    let rleak_{$tag}    = rleak
    let share_{$tag}    = dut/net
    let rdut_{$tag}     = dut/rest
    let gmin_pct_{$tag} = 100*count*1e-18*$half/dut
    let i_vgnd_{$tag}   = ground
    let i_vnb_{$tag}    = nb
    let i_vpwr_{$tag}   = pwr
    let i_vpb_{$tag}    = pb
    let i_net_{$tag}    = net
    let i_a_{$tag}      = -i(va_{$tag})
    let i_c1_{$tag}     = -i(vc1_{$tag})
    let i_c0_{$tag}     = -i(vc0_{$tag})
    let op_from_tran_{$tag} = $op_from_tran
    print rleak_{$tag} share_{$tag} rdut_{$tag} gmin_pct_{$tag}
    print i_vgnd_{$tag} i_vnb_{$tag} i_vpwr_{$tag} i_vpb_{$tag} i_net_{$tag}
    print i_a_{$tag} i_c1_{$tag} i_c0_{$tag} op_from_tran_{$tag}
  end
  let next = $index + 1
  set index = "$&next"
end

* growth with the stack number
let rleak_n_growth_s1_s2 = rleak_n_s2/rleak_n_s1
let rleak_n_growth_s2_s3 = rleak_n_s3/rleak_n_s2
let rleak_p_growth_s1_s2 = rleak_p_s2/rleak_p_s1
let rleak_p_growth_s2_s3 = rleak_p_s3/rleak_p_s2
print rleak_n_growth_s1_s2 rleak_n_growth_s2_s3 rleak_p_growth_s1_s2 rleak_p_growth_s2_s3

* kit inverter
foreach sense n p
  set tag = kit_{$sense}
  let i_vgnd_{$tag} = i(vgnd_{$tag})
  let i_vnb_{$tag}  = i(vnb_{$tag})
  let i_vpwr_{$tag} = -i(vpwr_{$tag})
  let i_vpb_{$tag}  = -i(vpb_{$tag})
  let i_a_{$tag}    = -i(va_{$tag})
  print i_vgnd_{$tag} i_vnb_{$tag} i_vpwr_{$tag} i_vpb_{$tag} i_a_{$tag}
end
let kit_ioff_n = i_vgnd_kit_n
let kit_ioff_p = i_vpwr_kit_p
let op_from_tran_kit = $op_from_tran
print kit_ioff_n kit_ioff_p op_from_tran_kit

* n vT of each DUT from its held current
let i_dut_n_s2_vth_up   = i(vgnd_n_up)
let i_dut_n_s2_vth_down = i(vgnd_n_down)
let i_dut_p_s2_vth_up   = -i(vpwr_p_up)
let i_dut_p_s2_vth_down = -i(vpwr_p_down)
print i_dut_n_s2_vth_up i_dut_n_s2_vth_down i_dut_p_s2_vth_up i_dut_p_s2_vth_down
set nvt_n = 0
set nvt_p = 0
if i_dut_n_s2_vth_up gt 0 and i_dut_n_s2_vth_down gt 0
  let nvt_n_s2 = 2*$shift/abs(ln(i_dut_n_s2_vth_down) - ln(i_dut_n_s2_vth_up))
  print nvt_n_s2
  set nvt_n = "$&nvt_n_s2"
else
  echo "nvt_n_s2 fails: the held footer current is not positive at both offsets"
end
if i_dut_p_s2_vth_up gt 0 and i_dut_p_s2_vth_down gt 0
  let nvt_p_s2 = 2*$shift/abs(ln(i_dut_p_s2_vth_down) - ln(i_dut_p_s2_vth_up))
  print nvt_p_s2
  set nvt_p = "$&nvt_p_s2"
else
  echo "nvt_p_s2 fails: the held header current is not positive at both offsets"
end

* output node capacitance, held current subtracted
tran 1n 2u 0 10n
foreach sense n p
  meas tran held_{$sense} avg i(vout_c{$sense}) from=0.5u to=1u
  meas tran ramped_{$sense} avg i(vout_c{$sense}) from=1.5u to=2u
  let c_out_{$sense}_s2 = (held_{$sense} - ramped_{$sense})/(0.1*$half*2/1u)
  print c_out_{$sense}_s2
end

* ------------------------------------------------------------------------------
* t_leak from the DC start and with the ring history
* ------------------------------------------------------------------------------
* Run 1 starts from DC and gives the load's crossing. Run 2 repeats it,
* brings the other level 3 ns after that crossing, as the rest of the ring
* would, and the slow-edge level 3 ns later. The isolated stack nodes then
* start the second slow edge where the first one left them, as in a
* running ring. Every run stops at its crossing, 10 s after its last input
* edge, or after 20000 time points. Run 2 looks for its crossing from 1% of
* t_leak after the last input edge, because a time handed to stop carries
* six digits only.
*
* The charges on the slow nodes are far below chgtol, so the truncation
* error does not limit the time step and the largest step sets the
* accuracy. A pilot run from the DC start with 10 ms steps finds the load's
* crossing of each sense, and runs 1 and 2 take 1/500 of it as the largest
* step, the same for all three gate offsets.
set span      = 10
set coarse    = 10m
set divisions = 500
set points    = 20000
set idle      = 1e3
set idle_ms   = 1e6
set senses    = ( n p )
set others    = ( p n )
set in_edges  = ( rise fall )
set out_edges = ( fall rise )
set out_past  = ( lt gt )
set load_past = ( gt lt )
set points_s2 = ( s2 s2_vth_up s2_vth_down )
set vths      = ( 0 1 -1 )
let first_stop = 1n + $span
set first_stop = "$&first_stop"

set side = 1
while $side <= 2
  set sense     = $senses[$side]
  set other     = $others[$side]
  set in_edge   = $in_edges[$side]
  set out_edge  = $out_edges[$side]
  set out_cmp   = $out_past[$side]
  set load_cmp  = $load_past[$side]
  set in_node   = in_{$sense}
  set out_node  = out_{$sense}
  set load_node = load_{$sense}
  set ok_up   = 0
  set ok_down = 0

  * pilot
  alterparam {$other}_first      = $idle
  alterparam {$other}_cross_ms   = $idle_ms
  alterparam {$other}_cross_rest = 0
  alterparam {$other}_vth        = 0
  alterparam {$sense}_first      = 1n
  alterparam {$sense}_cross_ms   = $idle_ms
  alterparam {$sense}_cross_rest = 0
  alterparam {$sense}_vth        = 0
  reset
  option gmin=1e-18 reltol=1e-4
  optran 1 1 1 100m 100 0
  delete all
  stop when v($out_node) $out_cmp $half when v($load_node) $load_cmp $half
  stop after $points
  tran 1n $first_stop 0 $coarse
  let last = length(time) - 1
  let points_pilot_{$sense}_s2 = length(time)
  let op_from_tran_tleak_{$sense}_s2 = v(marker)[0] lt 0.5
  print points_pilot_{$sense}_s2 op_from_tran_tleak_{$sense}_s2
  set piloted = 0
  if v($out_node)[last] $out_cmp $half and v($load_node)[last] $load_cmp $half
    meas tran pilot_cross when v($load_node)=$half cross=1
    let step = pilot_cross/$divisions
    set step = "$&step"
    set piloted = 1
  else
    set limit = "10 s"
    if length(time) ge $points
      set limit = "20000 time points"
    end
    foreach tail $points_s2
      echo "tleak_dc_{$sense}_{$tail} stall: the pilot from the DC start did not cross within $limit"
      echo "tleak_{$sense}_{$tail} stall: the pilot from the DC start did not cross within $limit"
    end
  end

  set point = 1
  while $point <= 3 and $piloted = 1
    set vth  = $vths[$point]
    set tail = $points_s2[$point]
    set name = {$sense}_{$tail}

    * run 1, DC start
    alterparam {$sense}_cross_ms   = $idle_ms
    alterparam {$sense}_cross_rest = 0
    alterparam {$sense}_vth        = $vth
    reset
    option gmin=1e-18 reltol=1e-4
    optran 1 1 1 100m 100 0
    delete all
    stop when v($out_node) $out_cmp $half when v($load_node) $load_cmp $half
    stop after $points
    tran 1n $first_stop 0 $step
    let last = length(time) - 1
    let points_tleak_dc_{$name} = length(time)
    print points_tleak_dc_{$name}
    if v($out_node)[last] $out_cmp $half and v($load_node)[last] $load_cmp $half
      meas tran tleak_dc_{$name} trig v($in_node) val=$half {$in_edge}=1 targ v($out_node) val=$half {$out_edge}=1
      meas tran load_cross when v($load_node)=$half cross=1
      let cross_ms    = floor(load_cross*1e3)
      let cross_rest  = load_cross - cross_ms*1e-3
      let watch       = load_cross + 6n + tleak_dc_{$name}/100
      let second_stop = load_cross + 6n + $span
      set cross_ms    = "$&cross_ms"
      set cross_rest  = "$&cross_rest"
      set watch       = "$&watch"
      set second_stop = "$&second_stop"

      * run 2, ring history
      alterparam {$sense}_cross_ms   = $cross_ms
      alterparam {$sense}_cross_rest = $cross_rest
      reset
      option gmin=1e-18 reltol=1e-4
      optran 1 1 1 100m 100 0
      delete all
      stop when time gt $watch when v($out_node) $out_cmp $half
      stop after $points
      tran 1n $second_stop 0 $step
      let last = length(time) - 1
      let points_tleak_{$name} = length(time)
      print points_tleak_{$name}
      if time[last] gt $watch and v($out_node)[last] $out_cmp $half
        meas tran tleak_{$name} trig v($in_node) val=$half {$in_edge}=2 targ v($out_node) val=$half {$out_edge}=1 td=$watch
        let tleak = tleak_{$name}
        if $point = 2
          set t_up = "$&tleak"
          set ok_up = 1
        end
        if $point = 3
          set t_down = "$&tleak"
          set ok_down = 1
        end
      else
        if length(time) ge $points
          echo "tleak_{$name} stall: no crossing within 20000 time points"
        else
          echo "tleak_{$name} stall: no crossing within 10 s after the ring history"
        end
      end
    else
      if length(time) ge $points
        echo "tleak_dc_{$name} stall: no crossing within 20000 time points"
      else
        echo "tleak_dc_{$name} stall: no crossing within 10 s from the DC start"
      end
      echo "tleak_{$name} stall: no ring history, as the DC start did not cross"
    end
    let next = $point + 1
    set point = "$&next"
  end

  * sensitivity to the DUT threshold
  if $side = 1
    set nvt = $nvt_n
  else
    set nvt = $nvt_p
  end
  if $ok_up = 1 and $ok_down = 1 and $nvt gt 0
    let dut_share_{$sense}_s2 = $nvt*(ln($t_up) - ln($t_down))/(2*$shift)
    print dut_share_{$sense}_s2
  else
    echo "dut_share_{$sense}_s2 fails: t_leak or n vT is missing"
  end
  let next = $side + 1
  set side = "$&next"
end
quit
.endc

.end
