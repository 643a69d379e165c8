t_leak and output capacitance of eg_lkmon_inv_1
* ------------------------------------------------------------------------------
* leakage.sp        t_leak chains of the leakage bench
* ------------------------------------------------------------------------------

* Cells are instantiated by position in their .subckt order (A C1 C0 VGND
* VNB VPB VPWR Y). The held-output points run in decks of their own, one
* cell a deck, which char/bench.tcl writes beside this one.

.param shift = 10m
.param edge  = 100p
.csparam half  = {vdd/2}
.csparam shift = {shift}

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
* reltol is 1e-4 in every analysis. With the default, a slow edge moves
* less per time step than the Newton tolerance, so t_leak drifts with the
* step count.
.control
set num_threads=1
option gmin=$&bench_gmin reltol=1e-4
optran 1 1 1 100m 100 0
set half  = "$&half"
set shift = "$&shift"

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
* t_leak ends where the load, the next stage of the ring, crosses VDD/2.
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
set in_edges   = ( rise fall )
set load_edges = ( rise fall )
set load_past  = ( gt lt )
set points_s2 = ( s2 s2_vth_up s2_vth_down )
set vths      = ( 0 1 -1 )
let first_stop = 1n + $span
set first_stop = "$&first_stop"

set side = 1
while $side <= 2
  set sense     = $senses[$side]
  set other     = $others[$side]
  set in_edge   = $in_edges[$side]
  set load_edge = $load_edges[$side]
  set load_cmp  = $load_past[$side]
  set in_node   = in_{$sense}
  set load_node = load_{$sense}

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
  option gmin=$&bench_gmin reltol=1e-4
  optran 1 1 1 100m 100 0
  delete all
  stop when v($load_node) $load_cmp $half
  stop after $points
  tran 1n $first_stop 0 $coarse
  let last = length(time) - 1
  let points_pilot_{$sense}_s2 = length(time)
  let op_from_tran_tleak_{$sense}_s2 = v(marker)[0] lt 0.5
  print points_pilot_{$sense}_s2 op_from_tran_tleak_{$sense}_s2
  set piloted = 0
  if v($load_node)[last] $load_cmp $half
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
      echo "tleak_dc_{$sense}_{$tail} stall: the load did not cross within $limit of the pilot from the DC start"
      echo "tleak_{$sense}_{$tail} stall: the load did not cross within $limit of the pilot from the DC start"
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
    option gmin=$&bench_gmin reltol=1e-4
    optran 1 1 1 100m 100 0
    delete all
    stop when v($load_node) $load_cmp $half
    stop after $points
    tran 1n $first_stop 0 $step
    let last = length(time) - 1
    let points_tleak_dc_{$name} = length(time)
    print points_tleak_dc_{$name}
    if v($load_node)[last] $load_cmp $half
      meas tran tleak_dc_{$name} trig v($in_node) val=$half {$in_edge}=1 targ v($load_node) val=$half {$load_edge}=1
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
      option gmin=$&bench_gmin reltol=1e-4
      optran 1 1 1 100m 100 0
      delete all
      stop when time gt $watch when v($load_node) $load_cmp $half
      stop after $points
      tran 1n $second_stop 0 $step
      let last = length(time) - 1
      let points_tleak_{$name} = length(time)
      print points_tleak_{$name}
      if time[last] gt $watch and v($load_node)[last] $load_cmp $half
        meas tran tleak_{$name} trig v($in_node) val=$half {$in_edge}=2 targ v($load_node) val=$half {$load_edge}=1 td=$watch
      else
        if length(time) ge $points
          echo "tleak_{$name} stall: the load did not cross within 20000 time points"
        else
          echo "tleak_{$name} stall: the load did not cross within 10 s after the ring history"
        end
      end
    else
      if length(time) ge $points
        echo "tleak_dc_{$name} stall: the load did not cross within 20000 time points"
      else
        echo "tleak_dc_{$name} stall: the load did not cross within 10 s from the DC start"
      end
      echo "tleak_{$name} stall: no ring history, as the DC start did not cross"
    end
    let next = $point + 1
    set point = "$&next"
  end

  let next = $side + 1
  set side = "$&next"
end
quit
.endc

.end
