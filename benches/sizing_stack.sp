Monitor stack sizes, FO1 ratio and held-output leakage
* ------------------------------------------------------------------------------
* sizing_stack.sp     stack sizing candidates of one monitor cell
* ------------------------------------------------------------------------------

* make copies this deck into build/sizing/CORNER with the words CANDIDATE,
* PREFIX, CELLS_PATH, the size lists (PW_LIST, PL_LIST, NW_LIST, NL_LIST,
* NB_LIST) and their first entries (PW_FIRST and so on) set for one cell.
* Sizes are given in 10 nm in the lists and in the result names
* (pw100_pl15_nw42_nl18: p fingers 1.00 / 0.15, n stack 0.42 / 0.18). NB is
* the width of the n device beside the footer, which only the lvt cell
* takes apart from the stack's, and a name carries it (_nb65) where it
* differs. Each point is one parse of
* the deck, an operating point at gmin 1e-18 S and a transient. The first
* parse takes the first candidate, because the lvt models have no bin
* below L 0.35.
.include corner.spice
.include CELLS_PATH
.option gmin=1e-18
.param pw = {PW_FIRST/100}  pl = {PL_FIRST/100}
.param nw = {NW_FIRST/100}  nl = {NL_FIRST/100}  nb = {NB_FIRST/100}

* ------------------------------------------------------------------------------
* supplies and ramp
* ------------------------------------------------------------------------------
Vpwr  vpwr 0 {vdd}
Vgnd  vgnd 0 0
Vin   ramp 0 pulse(0 {vdd} 1n 100p 100p 4n 10n)

* ------------------------------------------------------------------------------
* candidate
* ------------------------------------------------------------------------------
Xcand ramp vpwr vgnd CANDIDATE pw={pw} pl={pl} nw={nw} nl={nl} nb={nb}

* ------------------------------------------------------------------------------
* points
* ------------------------------------------------------------------------------
* Signs: ngspice counts a source current from its + node through the
* source, so a current entering the circuit from a supply reads negative.
* Each current below is turned to the sense of architecture, section 1.1,
* so that I(VGND) and I(VNB) leaving the output toward ground and I(VPWR)
* and I(VPB) entering it from the supply are positive. r_dut adds the
* magnitudes of every port current but the DUT's, gate sources included.
* The vectors are named ground rather than gnd, because an echo line built
* from a vector named with gnd printed without the spaces round its =.
.control
set num_threads=1
set prefix = PREFIX
set pw_list = ( PW_LIST )
set pl_list = ( PL_LIST )
set nw_list = ( NW_LIST )
set nl_list = ( NL_LIST )
set nb_list = ( NB_LIST )

set index = 1
while $index <= $#pw_list
  set pw = $pw_list[$index]
  set pl = $pl_list[$index]
  set nw = $nw_list[$index]
  set nl = $nl_list[$index]
  set nb = $nb_list[$index]
  alterparam pw = {$pw/100}
  alterparam pl = {$pl/100}
  alterparam nw = {$nw/100}
  alterparam nl = {$nl/100}
  alterparam nb = {$nb/100}
  reset
  set cand = {$prefix}_pw{$pw}_pl{$pl}_nw{$nw}_nl{$nl}
  if $nb ne $nw
    set cand = {$cand}_nb{$nb}
  end

  op
  let n_ground = i(v.xcand.vgnd_n)
  let n_nb     = i(v.xcand.vnb_n)
  let n_pwr    = -i(v.xcand.vpwr_n)
  let n_pb     = -i(v.xcand.vpb_n)
  let n_gate   = abs(i(v.xcand.va_n)) + abs(i(v.xcand.vc1_n)) + abs(i(v.xcand.vc0_n))
  let p_pwr    = -i(v.xcand.vpwr_p)
  let p_pb     = -i(v.xcand.vpb_p)
  let p_ground = i(v.xcand.vgnd_p)
  let p_nb     = i(v.xcand.vnb_p)
  let p_gate   = abs(i(v.xcand.va_p)) + abs(i(v.xcand.vc1_p)) + abs(i(v.xcand.vc0_p))
  let rleak_n = (n_ground + n_nb)/(n_pwr + n_pb)
  let share_n = n_ground/(n_ground + n_nb - n_pwr - n_pb)
  let rdut_n  = n_ground/(abs(n_nb) + abs(n_pwr) + abs(n_pb) + n_gate)
  let rleak_p = (p_pwr + p_pb)/(p_ground + p_nb)
  let share_p = p_pwr/(p_pwr + p_pb - p_ground - p_nb)
  let rdut_p  = p_pwr/(abs(p_pb) + abs(p_ground) + abs(p_nb) + p_gate)
  foreach current n_ground n_nb n_pwr n_pb p_pwr p_pb p_ground p_nb
    let value = $current*1e15
    echo "{$cand}_{$current}_fa = $&value"
  end
  foreach figure rleak_n rdut_n share_n rleak_p rdut_p share_p
    let value = $figure
    echo "{$cand}_{$figure} = $&value"
  end

  tran 1p 20n
  let half = 0.5*v(vpwr)[0]
  meas tran tplh trig v(xcand.y3) val=$&half fall=2 targ v(xcand.y4) val=$&half rise=2
  meas tran tphl trig v(xcand.y3) val=$&half rise=2 targ v(xcand.y4) val=$&half fall=2
  let tplh_ps = tplh*1e12
  let tphl_ps = tphl*1e12
  let ratio = tplh/tphl
  echo "{$cand}_tplh_ps = $&tplh_ps"
  echo "{$cand}_tphl_ps = $&tphl_ps"
  echo "{$cand}_tp_ratio = $&ratio"
  destroy all
  let next = $index + 1
  set index = "$&next"
end
quit
.endc

.end
