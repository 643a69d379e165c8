* ------------------------------------------------------------------------------
* eg_lkmon_inv_s3_1.cdl  monitor inverter, stack 3, drive 1
* ------------------------------------------------------------------------------
* The pull-up stack is four chains of three in parallel, each one finger
* wide. The chains share p1 but keep their middle nodes apart.
.subckt eg_lkmon_inv_s3_1 A C1 C0 VGND VNB VPB VPWR Y
Xheader  p1 C1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xpu1a    p2 A  p1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpu2a    p3 A  p2   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpu3a    Y  A  p3   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpu1b    p4 A  p1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpu2b    p5 A  p4   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpu3b    Y  A  p5   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpu1c    p6 A  p1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpu2c    p7 A  p6   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpu3c    Y  A  p7   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpu1d    p8 A  p1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpu2d    p9 A  p8   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpu3d    Y  A  p9   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpd3     Y  A  n3   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.18
Xpd2     n3 A  n2   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.18
Xpd1     n2 A  n1   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.18
Xfooter  n1 C0 VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
.ends
