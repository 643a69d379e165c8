* ------------------------------------------------------------------------------
* eg_lkmon_inv_1.cdl  monitor inverter, stack 2, drive 1
* ------------------------------------------------------------------------------
* The pull-up stack is four chains of two in parallel, each one finger wide.
* The chains share p1 but keep their middle nodes p2 to p5 apart.
.subckt eg_lkmon_inv_1 A C1 C0 VGND VNB VPB VPWR Y
Xheader  p1 C1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xpu1a    p2 A  p1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpu2a    Y  A  p2   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpu1b    p3 A  p1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpu2b    Y  A  p3   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpu1c    p4 A  p1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpu2c    Y  A  p4   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpu1d    p5 A  p1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpu2d    Y  A  p5   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpd2     Y  A  n2   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.18
Xpd1     n2 A  n1   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.18
Xfooter  n1 C0 VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
.ends
