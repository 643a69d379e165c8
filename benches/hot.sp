n-sense t_leak at 125 C of S1, S9 and S12 between their ring neighbours
* ------------------------------------------------------------------------------
* hot.sp            n-sense t_leak chains at 125 C
* ------------------------------------------------------------------------------

* Cells are instantiated by position in their .subckt order (A C1 C0 VGND
* VNB VPB VPWR Y, and A B VGND VNB VPB VPWR Y for eg_roen_nand2_1).
* char/bench.tcl puts one process's models and the cells after the title
* line, and runs the deck once at tt and once at ff.

.temp 125
.param vdd  = 1.8
.param edge = 100p

* t_leak drivers, one a chain. The first edge and the load's crossing in
* the run from the DC start are set by the control block, and the defaults
* keep a driver still. The crossing comes as whole milliseconds and the
* rest, because a vector reaches alterparam with six digits only.
.param stage1_first  = 1e3  stage1_cross_ms  = 1e6  stage1_cross_rest  = 0
.param stage9_first  = 1e3  stage9_cross_ms  = 1e6  stage9_cross_rest  = 0
.param stage12_first = 1e3  stage12_cross_ms = 1e6  stage12_cross_rest = 0
.param stage1_back  = {stage1_cross_ms*1m + stage1_cross_rest + 3n}    stage1_again  = {stage1_back + 3n}
.param stage9_back  = {stage9_cross_ms*1m + stage9_cross_rest + 3n}    stage9_again  = {stage9_back + 3n}
.param stage12_back = {stage12_cross_ms*1m + stage12_cross_rest + 3n}  stage12_again = {stage12_back + 3n}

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
* t_leak chains, each sensing stage in mode 00 between its ring neighbours
* ------------------------------------------------------------------------------
* Driver and load are in mode 01 as in block/eg_ring.v. The driver's input
* starts at the level that holds the sensing stage's output at VDD. The
* first edge brings the slow-edge level, the second one the other level,
* and the third the slow-edge level again.
Vpwr           vpwr          0 {vdd}
Vgnd           vgnd          0 0
Vdrive_stage1  drive_stage1  0 pwl(0 {vdd} {stage1_first} {vdd} {stage1_first+edge} 0 {stage1_back} 0 {stage1_back+edge} {vdd} {stage1_again} {vdd} {stage1_again+edge} 0)
Vdrive_stage9  drive_stage9  0 pwl(0 {vdd} {stage9_first} {vdd} {stage9_first+edge} 0 {stage9_back} 0 {stage9_back+edge} {vdd} {stage9_again} {vdd} {stage9_again+edge} 0)
Vdrive_stage12 drive_stage12 0 pwl(0 {vdd} {stage12_first} {vdd} {stage12_first+edge} 0 {stage12_back} 0 {stage12_back+edge} {vdd} {stage12_again} {vdd} {stage12_again+edge} 0)

* S1 after the enable stage, ro_en high
Xdrive_stage1  drive_stage1  vpwr vgnd vgnd vpwr vpwr in_stage1        eg_roen_nand2_1
Xsense_stage1  in_stage1     vgnd vgnd vgnd vgnd vpwr vpwr out_stage1  eg_lkmon_inv_1
Xload_stage1   out_stage1    vgnd vpwr vgnd vgnd vpwr vpwr load_stage1 eg_lkmon_inv_1

* S9 between S8 and S10
Xdrive_stage9  drive_stage9  vgnd vpwr vgnd vgnd vpwr vpwr in_stage9   eg_lkmon_inv_1
Xsense_stage9  in_stage9     vgnd vgnd vgnd vgnd vpwr vpwr out_stage9  eg_lkmon_inv_s1_1
Xload_stage9   out_stage9    vgnd vpwr vgnd vgnd vpwr vpwr load_stage9 eg_lkmon_inv_s3_1

* S12 between S11 and S13
Xdrive_stage12 drive_stage12 vgnd vpwr vgnd vgnd vpwr vpwr in_stage12   eg_lkmon_inv_lvtpu_1
Xsense_stage12 in_stage12    vgnd vgnd vgnd vgnd vpwr vpwr out_stage12  eg_lkmon_inv_2
Xload_stage12  out_stage12   vgnd vpwr vgnd vgnd vpwr vpwr load_stage12 eg_lkmon_inv_1

* ------------------------------------------------------------------------------
* measures
* ------------------------------------------------------------------------------
* Every name ends in the cell and the supply (at_1v60 for 1.60 V). The
* labels start with a letter, because ngspice reads a word that starts
* with a digit as a number.
*
* reset reloads the netlist and drops the options set here, so each reset
* is followed by the whole option line and by optran.
.control
set num_threads=1
set stages   = ( stage1 stage9 stage12 )
set cells    = ( eg_lkmon_inv_1 eg_lkmon_inv_s1_1 eg_lkmon_inv_2 )
set supplies = ( 1.6 1.8 1.95 )
set labels   = ( at_1v60 at_1v80 at_1v95 )

set span      = 20
set coarse    = 40m
set divisions = 200
set points    = 20000
set idle      = 1e3
set idle_ms   = 1e6
let first_stop = 1n + $span
set first_stop = "$&first_stop"

* ------------------------------------------------------------------------------
* t_leak from the DC start and with the ring history
* ------------------------------------------------------------------------------
* t_leak ends where the load crosses VDD/2. Run 1 starts from DC and gives
* the load's crossing. Run 2 repeats it, brings the other level 3 ns after
* that crossing, as the rest of the ring would, and the slow-edge level 3 ns
* later. Every run stops at its crossing, 20 s after its last input edge,
* or after 20000 time points. Run 2 looks for its crossing from 1% of t_leak
* after the last input edge, because a time handed to stop carries six
* digits only.
*
* The charges on the slow nodes are far below chgtol, so the largest time
* step sets the accuracy. A pilot run from the DC start with steps of at
* most 40 ms finds the load's crossing, and runs 1 and 2 take 1/200 of it
* as their largest step. At 1/200 t_leak of the tt cases lies within 0.03%
* of its value at 1/500, the step of the leakage and thermal benches.
set chain = 1
while $chain <= 3
  set stage     = $stages[$chain]
  set cell      = $cells[$chain]
  set in_node   = in_{$stage}
  set out_node  = out_{$stage}
  set load_node = load_{$stage}

  set level = 1
  while $level <= 3
    set supply = $supplies[$level]
    set label  = $labels[$level]
    set name   = {$cell}_{$label}
    let half   = $supply/2
    set half   = "$&half"
    alterparam vdd = $supply

    * pilot
    foreach other stage1 stage9 stage12
      alterparam {$other}_first      = $idle
      alterparam {$other}_cross_ms   = $idle_ms
      alterparam {$other}_cross_rest = 0
    end
    alterparam {$stage}_first = 1n
    reset
    option gmin=$&bench_gmin reltol=1e-4
    optran 1 1 1 100m 100 0
    delete all
    stop when v($load_node) gt $half
    stop after $points
    tran 1n $first_stop 0 $coarse
    let last = length(time) - 1
    let points_pilot_{$name} = length(time)
    let op_from_tran_tleak_{$name} = v(marker)[0] lt 0.5
    print points_pilot_{$name} op_from_tran_tleak_{$name}
    set piloted = 0
    if v($load_node)[last] gt $half
      meas tran pilot_cross when v($load_node)=$half cross=1
      let step = pilot_cross/$divisions
      set step = "$&step"
      set piloted = 1
    else
      set limit = "$span s"
      if length(time) ge $points
        set limit = "$points time points"
      end
      let out_end  = v($out_node)[last]
      let load_end = v($load_node)[last]
      echo "tleak_{$name} stall: no crossing, the load at $&load_end V and the sensing output at $&out_end V after $limit from the DC start"
    end

    * run 1, DC start
    set crossed = 0
    if $piloted = 1
      reset
      option gmin=$&bench_gmin reltol=1e-4
      optran 1 1 1 100m 100 0
      delete all
      stop when v($load_node) gt $half
      stop after $points
      tran 1n $first_stop 0 $step
      let last = length(time) - 1
      let points_tleak_dc_{$name} = length(time)
      print points_tleak_dc_{$name}
      if v($load_node)[last] gt $half
        set crossed = 1
        meas tran tleak_dc_{$name} trig v($in_node) val=$half rise=1 targ v($load_node) val=$half rise=1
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
        set limit = "$span s"
        if length(time) ge $points
          set limit = "$points time points"
        end
        let out_end  = v($out_node)[last]
        let load_end = v($load_node)[last]
        echo "tleak_{$name} stall: no crossing in run 1, the load at $&load_end V and the sensing output at $&out_end V after $limit from the DC start"
      end
    end

    * run 2, ring history
    if $crossed = 1
      alterparam {$stage}_cross_ms   = $cross_ms
      alterparam {$stage}_cross_rest = $cross_rest
      reset
      option gmin=$&bench_gmin reltol=1e-4
      optran 1 1 1 100m 100 0
      delete all
      stop when time gt $watch when v($load_node) gt $half
      stop after $points
      tran 1n $second_stop 0 $step
      let last = length(time) - 1
      let points_tleak_{$name} = length(time)
      print points_tleak_{$name}
      if time[last] gt $watch and v($load_node)[last] gt $half
        meas tran tleak_{$name} trig v($in_node) val=$half rise=2 targ v($load_node) val=$half rise=1 td=$watch
      else
        let out_end  = v($out_node)[last]
        let load_end = v($load_node)[last]
        set limit = "$span s"
        if length(time) ge $points
          set limit = "$points time points"
        end
        echo "tleak_{$name} stall: no crossing with the ring history, the load at $&load_end V and the sensing output at $&out_end V after $limit"
      end
    end

    let next = $level + 1
    set level = "$&next"
  end

  let next = $chain + 1
  set chain = "$&next"
end
quit
.endc

.end
