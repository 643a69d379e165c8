Leakage of the kit's inverter alone
* ------------------------------------------------------------------------------
* kit_leakage.sp    sky130_fd_sc_hd__inv_1 leakage in both input states
* ------------------------------------------------------------------------------

* The deck that runs this bench includes one netlist of the cell, either the
* kit's as shipped or the one that signoff extract wrote. Each state has its
* own supply, and gmin is the characteriser's leakage value.

* ------------------------------------------------------------------------------
* fixtures, ports A VGND VNB VPB VPWR Y
* ------------------------------------------------------------------------------
Vlow  vlow  0 {vdd}
Vhigh vhigh 0 {vdd}
Vin   hi    0 {vdd}
Xlow  0  0 0 vlow  vlow  ylow  sky130_fd_sc_hd__inv_1
Xhigh hi 0 0 vhigh vhigh yhigh sky130_fd_sc_hd__inv_1

.control
set num_threads=1
option gmin=1e-15
op
let low_nw  = -v(vlow)*i(Vlow)*1e9
let high_nw = -v(vhigh)*i(Vhigh)*1e9
echo "leakage_a_low_nw = $&low_nw"
echo "leakage_a_high_nw = $&high_nw"
quit
.endc

.end
