* ------------------------------------------------------------------------------
* eg_lkmon_inv_2.cdl  monitor inverter, stack 2, drive 2
* ------------------------------------------------------------------------------
* Header and footer are two fingers each of the drive 1 size. The headers
* share p1, which feeds eight pull-up chains of two, each with its own middle
* node. Each footer has its own n1 and its own pull-down chain of two.
.subckt eg_lkmon_inv_2 A C1 C0 VGND VNB VPB VPWR Y
Xheadera p1  C1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xheaderb p1  C1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xpu1a    p2  A  p1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpu2a    Y   A  p2   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpu1b    p3  A  p1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpu2b    Y   A  p3   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpu1c    p4  A  p1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpu2c    Y   A  p4   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpu1d    p5  A  p1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpu2d    Y   A  p5   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpu1e    p6  A  p1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpu2e    Y   A  p6   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpu1f    p7  A  p1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpu2f    Y   A  p7   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpu1g    p8  A  p1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpu2g    Y   A  p8   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpu1h    p9  A  p1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpu2h    Y   A  p9   VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.20
Xpd2a    Y   A  n2   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.18
Xpd1a    n2  A  n1a  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.18
Xfootera n1a C0 VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
Xpd2b    Y   A  n3   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.18
Xpd1b    n3  A  n1b  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.18
Xfooterb n1b C0 VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
.ends
