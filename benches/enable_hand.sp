Enable NAND output current and capacitance for a hand delay estimate
* ------------------------------------------------------------------------------
* enable_hand.sp    NAND drive current and output capacitance
* ------------------------------------------------------------------------------

* Y is held by a source in each fixture. With A and B high the pull-down
* sinks the current of the falling edge, and with A low and B high the
* pull-up sources that of the rising edge. The small-signal capacitance of
* Y is read at VDD/2 from the imaginary part of the source current at 1 GHz.
* A source's current is positive into its + node, so the signs below make
* every figure positive.

* ------------------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------------------
Vpwr  vpwr 0 {vdd}
Vgnd  vgnd 0 0

* ------------------------------------------------------------------------------
* falling edge, A = B = 1, Y at VDD and at VDD/2
* ------------------------------------------------------------------------------
Xf1   vpwr vpwr vgnd vgnd vpwr vpwr yf1 eg_roen_nand2_1
Vf1   yf1 0 {vdd}
Xf2   vpwr vpwr vgnd vgnd vpwr vpwr yf2 eg_roen_nand2_1
Vf2   yf2 0 {vdd/2} ac 1

* ------------------------------------------------------------------------------
* rising edge, A = 0 and B = 1, Y at 0 and at VDD/2
* ------------------------------------------------------------------------------
Xr1   vgnd vpwr vgnd vgnd vpwr vpwr yr1 eg_roen_nand2_1
Vr1   yr1 0 0
Xr2   vgnd vpwr vgnd vgnd vpwr vpwr yr2 eg_roen_nand2_1
Vr2   yr2 0 {vdd/2} ac 1

.control
set num_threads=1
op
let fall_start_ua = -1e6*i(Vf1)
let fall_half_ua = -1e6*i(Vf2)
let rise_start_ua = 1e6*i(Vr1)
let rise_half_ua = 1e6*i(Vr2)
echo "fall_current_at_vdd_ua = $&fall_start_ua"
echo "fall_current_at_half_ua = $&fall_half_ua"
echo "rise_current_at_0_ua = $&rise_start_ua"
echo "rise_current_at_half_ua = $&rise_half_ua"
ac lin 1 1e9 1e9
let fall_cap_ff = -1e15*imag(i(Vf2))/(2*pi*1e9)
let rise_cap_ff = -1e15*imag(i(Vr2))/(2*pi*1e9)
echo "output_cap_low_ff = $&fall_cap_ff"
echo "output_cap_high_ff = $&rise_cap_ff"
quit
.endc

.end
