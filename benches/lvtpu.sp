p-sense t_leak of S11, eg_lkmon_inv_lvtpu_1, between its ring neighbours
* ------------------------------------------------------------------------------
* lvtpu.sp          p-sense t_leak chain of eg_lkmon_inv_lvtpu_1
* ------------------------------------------------------------------------------

* Cells are instantiated by position in their .subckt order (A C1 C0 VGND
* VNB VPB VPWR Y). char/bench.tcl puts the corner's header and cells after
* the title line.

.param edge = 100p
.csparam half = {vdd/2}

* t_leak driver. The load's crossing in the run from the DC start is set by
* the control block, and the default keeps the last two edges away. The
* crossing comes as whole milliseconds and the rest, because a vector
* reaches alterparam with six digits only.
.param first = 1n  cross_ms = 1e6  cross_rest = 0
.param back  = {cross_ms*1m + cross_rest + 3n}  again = {back + 3n}

* DC vector, as fractions of VDD. The default is mode 01, A = 0, which
* holds the fixture still through the t_leak runs.
.param dc_c1 = 0  dc_c0 = 1  dc_a = 0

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
* t_leak chain, S11 in mode 11 between S10 and S12
* ------------------------------------------------------------------------------
* Driver and load are in mode 01 as in block/eg_ring.v. The driver's input
* starts at the level that holds the sensing stage's output at 0 V. The
* first edge brings the slow-edge level, the second one the other level,
* and the third the slow-edge level again.
Vpwr   vpwr  0 {vdd}
Vgnd   vgnd  0 0
Vdrive drive 0 pwl(0 0 {first} 0 {first+edge} {vdd} {back} {vdd} {back+edge} 0 {again} 0 {again+edge} {vdd})

Xdrive drive vgnd vpwr vgnd vgnd vpwr vpwr in   eg_lkmon_inv_s3_1
Xsense in    vpwr vpwr vgnd vgnd vpwr vpwr out  eg_lkmon_inv_lvtpu_1
Xload  out   vgnd vpwr vgnd vgnd vpwr vpwr load eg_lkmon_inv_2

* ------------------------------------------------------------------------------
* DC fixture, S11 loaded by S12
* ------------------------------------------------------------------------------
Vdc_c1  dc_c1 0 {dc_c1*vdd}
Vdc_c0  dc_c0 0 {dc_c0*vdd}
Vdc_a   dc_a  0 {dc_a*vdd}

Xdc_cell dc_a dc_c1 dc_c0 vgnd vgnd vpwr vpwr dc_y    eg_lkmon_inv_lvtpu_1
Xdc_load dc_y vgnd  vpwr  vgnd vgnd vpwr vpwr dc_load eg_lkmon_inv_2

* ------------------------------------------------------------------------------
* measures
* ------------------------------------------------------------------------------
* reset reloads the netlist and drops the options set here, so each reset
* is followed by the whole option line and by optran.
.control
set num_threads=1
set half = "$&half"
set name = p_lvtpu

* ------------------------------------------------------------------------------
* DC output at modes 00 and 11
* ------------------------------------------------------------------------------
* Each vector is solved after a reset, so that no solve starts from another
* one's solution. A vector that is no DC solution leaves marker near 0 V.
set vectors = ( m00_a0 m00_a1 m11_a0 m11_a1 )
set c1s     = ( 0 0 1 1 )
set c0s     = ( 0 0 1 1 )
set inputs  = ( 0 1 0 1 )
set vector = 1
while $vector <= 4
  alterparam dc_c1 = $c1s[$vector]
  alterparam dc_c0 = $c0s[$vector]
  alterparam dc_a  = $inputs[$vector]
  reset
  option gmin=$&bench_gmin reltol=1e-4
  optran 1 1 1 100m 100 0
  destroy all
  echo "dc begin $vectors[$vector]"
  op
  print dc_y marker
  echo "dc end $vectors[$vector]"
  let next = $vector + 1
  set vector = "$&next"
end
alterparam dc_c1 = 0
alterparam dc_c0 = 1
alterparam dc_a  = 0

set span      = 20
set coarse    = 40m
set divisions = 200
set points    = 20000
let first_stop = 1n + $span
set first_stop = "$&first_stop"

* ------------------------------------------------------------------------------
* t_leak from the DC start and with the ring history
* ------------------------------------------------------------------------------
* t_leak ends where the load falls through VDD/2. Run 1 starts from DC and
* gives the load's crossing. Run 2 repeats it, brings the other level 3 ns
* after that crossing, as the rest of the ring would, and the slow-edge
* level 3 ns later. Every run stops at its crossing, 20 s after its last
* input edge, or after 20000 time points. Run 2 looks for its crossing from
* 1% of t_leak after the last input edge, because a time handed to stop
* carries six digits only.
*
* The charges on the slow nodes are far below chgtol, so the largest time
* step sets the accuracy. A pilot run from the DC start with steps of at
* most 40 ms finds the load's crossing, and runs 1 and 2 take 1/200 of it
* as their largest step.

* pilot
reset
option gmin=$&bench_gmin reltol=1e-4
optran 1 1 1 100m 100 0
destroy all
stop when v(load) lt $half
stop after $points
tran 1n $first_stop 0 $coarse
let last = length(time) - 1
let points_pilot_{$name} = length(time)
let op_from_tran_tleak_{$name} = v(marker)[0] lt 0.5
print points_pilot_{$name} op_from_tran_tleak_{$name}
set piloted = 0
if v(load)[last] lt $half
  meas tran pilot_cross when v(load)=$half cross=1
  let step = pilot_cross/$divisions
  set step = "$&step"
  set piloted = 1
else
  set limit = "$span s"
  if length(time) ge $points
    set limit = "$points time points"
  end
  let out_end  = v(out)[last]
  let load_end = v(load)[last]
  echo "tleak_{$name} stall: no crossing, the load at $&load_end V and the sensing output at $&out_end V after $limit from the DC start"
end

* run 1, DC start
set crossed = 0
if $piloted = 1
  reset
  option gmin=$&bench_gmin reltol=1e-4
  optran 1 1 1 100m 100 0
  delete all
  stop when v(load) lt $half
  stop after $points
  tran 1n $first_stop 0 $step
  let last = length(time) - 1
  let points_tleak_dc_{$name} = length(time)
  print points_tleak_dc_{$name}
  if v(load)[last] lt $half
    set crossed = 1
    meas tran tleak_dc_{$name} trig v(in) val=$half fall=1 targ v(load) val=$half fall=1
    meas tran load_cross when v(load)=$half cross=1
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
    let out_end  = v(out)[last]
    let load_end = v(load)[last]
    echo "tleak_{$name} stall: no crossing in run 1, the load at $&load_end V and the sensing output at $&out_end V after $limit from the DC start"
  end
end

* run 2, ring history
if $crossed = 1
  alterparam cross_ms   = $cross_ms
  alterparam cross_rest = $cross_rest
  reset
  option gmin=$&bench_gmin reltol=1e-4
  optran 1 1 1 100m 100 0
  delete all
  stop when time gt $watch when v(load) lt $half
  stop after $points
  tran 1n $second_stop 0 $step
  let last = length(time) - 1
  let points_tleak_{$name} = length(time)
  print points_tleak_{$name}
  if time[last] gt $watch and v(load)[last] lt $half
    meas tran tleak_{$name} trig v(in) val=$half fall=2 targ v(load) val=$half fall=1 td=$watch
  else
    set limit = "$span s"
    if length(time) ge $points
      set limit = "$points time points"
    end
    let out_end  = v(out)[last]
    let load_end = v(load)[last]
    echo "tleak_{$name} stall: no crossing with the ring history, the load at $&load_end V and the sensing output at $&out_end V after $limit"
  end
end
quit
.endc

.end
