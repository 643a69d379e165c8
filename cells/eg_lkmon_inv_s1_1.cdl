* ------------------------------------------------------------------------------
* eg_lkmon_inv_s1_1.cdl  monitor inverter, stack 1, drive 1
* ------------------------------------------------------------------------------
* The pull-up is four single devices in parallel, each one finger wide.
.subckt eg_lkmon_inv_s1_1 A C1 C0 VGND VNB VPB VPWR Y
Xheader  p1 C1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xpu1a    Y  A  p1   VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.20
Xpu1b    Y  A  p1   VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.20
Xpu1c    Y  A  p1   VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.20
Xpu1d    Y  A  p1   VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.20
Xpd1     Y  A  n1   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.18
Xfooter  n1 C0 VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
.ends
