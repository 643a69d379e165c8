Held-output leakage and t_leak of the monitor inverters from -40 C to 125 C
* ------------------------------------------------------------------------------
* thermal.sp        monitor leakage and t_leak over temperature
* ------------------------------------------------------------------------------

* Cells are instantiated by position in their .subckt order (A C1 C0 VGND
* VNB VPB VPWR Y).

.param edge = 100p

* t_leak drivers. The first edge and the load's crossing in the run from
* the DC start are set by the control block, and the defaults keep a
* driver still. The crossing comes as whole milliseconds and the rest,
* because a vector reaches alterparam with six digits only.
.param n_first = 1e3  n_cross_ms = 1e6  n_cross_rest = 0
.param p_first = 1e3  p_cross_ms = 1e6  p_cross_rest = 0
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
* t_leak chains, eg_lkmon_inv_1 between standard-mode copies
* ------------------------------------------------------------------------------
* The driver's input starts at the level that holds the sensing stage's
* output at its rail. The first edge brings the slow-edge level, the second
* one the other level, and the third the slow-edge level again.
Vpwr     vpwr     0 {vdd}
Vgnd     vgnd     0 0
Vdrive_n drive_n  0 pwl(0 {vdd} {n_first} {vdd} {n_first+edge} 0 {n_back} 0 {n_back+edge} {vdd} {n_again} {vdd} {n_again+edge} 0)
Vdrive_p drive_p  0 pwl(0 0 {p_first} 0 {p_first+edge} {vdd} {p_back} {vdd} {p_back+edge} 0 {p_again} 0 {p_again+edge} {vdd})

Xdrive_n drive_n vgnd vpwr vgnd vgnd vpwr vpwr in_n   eg_lkmon_inv_1
Xsense_n in_n    vgnd vgnd vgnd vgnd vpwr vpwr out_n  eg_lkmon_inv_1
Xload_n  out_n   vgnd vpwr vgnd vgnd vpwr vpwr load_n eg_lkmon_inv_1

Xdrive_p drive_p vgnd vpwr vgnd vgnd vpwr vpwr in_p   eg_lkmon_inv_1
Xsense_p in_p    vpwr vpwr vgnd vgnd vpwr vpwr out_p  eg_lkmon_inv_1
Xload_p  out_p   vgnd vpwr vgnd vgnd vpwr vpwr load_p eg_lkmon_inv_1

* ------------------------------------------------------------------------------
* measures
* ------------------------------------------------------------------------------
* Currents are counted positive from the cell into VGND and VNB and from
* VPWR and VPB into the cell, so i(Vgnd) and -i(Vpwr) in ngspice's sense.
* Echo turns "name = value" into "name=value" when the line holds gnd, so
* figures are printed with print. Every name ends in _at_ and the
* temperature (m40 for -40 C).
*
* reset reloads the netlist, which brings back the corner's .temp and drops
* the options set here. Each reset is therefore followed by the whole
* option line, temperature included, and by optran.
*
* gmin_pct counts gmin on the drains and sources of eg_lkmon_inv_1's own
* network that are not on a rail, at VDD/2 each (5 on the n side, 9 on the
* p side).
*
* Where Newton, gmin and source stepping all fail, ngspice takes the
* operating point from a transient that starts every node at 0 V. optran
* holds that transient for 100 s before the point is read, and
* op_from_tran reports it. At 0 C and below every point takes this path at
* both corners. The hold does not settle the floating stack nodes there,
* and currents under about 0.1 fA are not DC values.
.control
set num_threads=1
set temps  = ( -40 -20 0 25 50 75 100 125 )
set labels = ( m40 m20 0 25 50 75 100 125 )

set stacks     = ( s1 s2 s3 )
set junction_n = 5
set junction_p = 9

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
let first_stop = 1n + $span
set first_stop = "$&first_stop"

set sweep = 1
while $sweep <= 8
  set celsius = $temps[$sweep]
  set at      = $labels[$sweep]

  * held-output points
  reset
  option gmin=1e-18 reltol=1e-4 temp=$celsius
  optran 1 1 1 100m 100 0
  delete all
  op
  let op_from_tran_at_{$at} = v(marker) lt 0.5
  print op_from_tran_at_{$at}
  let half = v(y_n_s2)
  set half = "$&half"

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
        let count = $junction_p
      else
        let dut   = ground
        let rleak = (ground + nb)/(pwr + pb)
        let net   = ground + nb - pwr - pb
        let rest  = abs(nb) + abs(pwr) + abs(pb)
        let count = $junction_n
      end
      let rleak_{$tag}_at_{$at} = rleak
      let share_{$tag}_at_{$at} = dut/net
      let rdut_{$tag}_at_{$at}  = dut/rest
      print rleak_{$tag}_at_{$at} share_{$tag}_at_{$at} rdut_{$tag}_at_{$at}
      if $index = 2
        let i_vgnd_{$tag}_at_{$at} = ground
        let i_vnb_{$tag}_at_{$at}  = nb
        let i_vpwr_{$tag}_at_{$at} = pwr
        let i_vpb_{$tag}_at_{$at}  = pb
        let gmin_pct_{$sense}_at_{$at} = 100*count*1e-18*$half/dut
        print i_vgnd_{$tag}_at_{$at} i_vnb_{$tag}_at_{$at} i_vpwr_{$tag}_at_{$at} i_vpb_{$tag}_at_{$at}
        print gmin_pct_{$sense}_at_{$at}
      end
    end
    let next = $index + 1
    set index = "$&next"
  end

* ------------------------------------------------------------------------------
* t_leak from the DC start and with the ring history
* ------------------------------------------------------------------------------
* Run 1 starts from DC and gives the load's crossing. Run 2 repeats it,
* brings the other level 3 ns after that crossing, as the rest of the ring
* would, and the slow-edge level 3 ns later. Every run stops at its
* crossing, 10 s after its last input edge, or after 20000 time points.
* Run 2 looks for its crossing from 1% of t_leak after the last input
* edge, because a time handed to stop carries six digits only.
*
* The charges on the slow nodes are far below chgtol, so the largest time
* step sets the accuracy. A pilot run from the DC start with 10 ms steps
* finds the load's crossing, and runs 1 and 2 take 1/500 of it as their
* largest step.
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
    set name      = {$sense}_at_{$at}

    * pilot
    alterparam {$other}_first      = $idle
    alterparam {$other}_cross_ms   = $idle_ms
    alterparam {$other}_cross_rest = 0
    alterparam {$sense}_first      = 1n
    alterparam {$sense}_cross_ms   = $idle_ms
    alterparam {$sense}_cross_rest = 0
    reset
    option gmin=1e-18 reltol=1e-4 temp=$celsius
    optran 1 1 1 100m 100 0
    delete all
    stop when v($out_node) $out_cmp $half when v($load_node) $load_cmp $half
    stop after $points
    tran 1n $first_stop 0 $coarse
    let last = length(time) - 1
    let points_pilot_{$name} = length(time)
    let op_from_tran_tleak_{$name} = v(marker)[0] lt 0.5
    print points_pilot_{$name} op_from_tran_tleak_{$name}
    set piloted = 0
    if v($out_node)[last] $out_cmp $half and v($load_node)[last] $load_cmp $half
      meas tran pilot_cross when v($load_node)=$half cross=1
      let step = pilot_cross/$divisions
      set step = "$&step"
      set piloted = 1
    else
      set limit = "$span s"
      if length(time) ge $points
        set limit = "$points time points"
      end
      echo "tleak_dc_{$name} stall: the pilot from the DC start did not cross within $limit"
      echo "tleak_{$name} stall: the pilot from the DC start did not cross within $limit"
    end

    * run 1, DC start
    if $piloted = 1
      alterparam {$sense}_cross_ms   = $idle_ms
      alterparam {$sense}_cross_rest = 0
      reset
      option gmin=1e-18 reltol=1e-4 temp=$celsius
      optran 1 1 1 100m 100 0
      delete all
      stop when v($out_node) $out_cmp $half when v($load_node) $load_cmp $half
      stop after $points
      tran 1n $first_stop 0 $step
      let last = length(time) - 1
      let points_tleak_dc_{$name} = length(time)
      print points_tleak_dc_{$name}
      set crossed = 0
      if v($out_node)[last] $out_cmp $half and v($load_node)[last] $load_cmp $half
        set crossed = 1
      end
      if $crossed = 1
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
      else
        if length(time) ge $points
          echo "tleak_dc_{$name} stall: no crossing within $points time points"
        else
          echo "tleak_dc_{$name} stall: no crossing within $span s from the DC start"
        end
        echo "tleak_{$name} stall: no ring history, as the DC start did not cross"
      end

      * run 2, ring history
      if $crossed = 1
        alterparam {$sense}_cross_ms   = $cross_ms
        alterparam {$sense}_cross_rest = $cross_rest
        reset
        option gmin=1e-18 reltol=1e-4 temp=$celsius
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
        else
          if length(time) ge $points
            echo "tleak_{$name} stall: no crossing within $points time points"
          else
            echo "tleak_{$name} stall: no crossing within $span s after the ring history"
          end
        end
      end
    end

    let next = $side + 1
    set side = "$&next"
  end

  let next = $sweep + 1
  set sweep = "$&next"
end
quit
.endc

.end
