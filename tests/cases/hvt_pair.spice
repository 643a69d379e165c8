* ------------------------------------------------------------------------------
* hvt_pair.spice    two off hvt pfets in series, middle node floating
* ------------------------------------------------------------------------------

* Both gates sit at the well, so the pair holds only leakage. Each device
* is W 1.00 um and L 0.15 um, with the diffusion areas of a two-device
* chain at that size, and no drawn cell is modelled.
.subckt hvt_pair VPWR C1 VPB Y
X0 middle C1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.12 pd=1.24 as=0.14 ps=1.28 w=1 l=0.15
X1 Y C1 middle VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.12 ps=1.24 w=1 l=0.15
.ends
