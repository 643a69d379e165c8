* ------------------------------------------------------------------------------
* eg_lkmon_inv_lvtpu_1.cdl  monitor inverter, lvt pull-up, drive 1
* ------------------------------------------------------------------------------
* As eg_lkmon_inv_1 with the pull-up stack in lvt at L 0.35. The header
* stays hvt and the footer keeps its size. The pull-down device beside the
* footer is widened to 0.65 um to balance the faster lvt pull-up, and the
* one at Y keeps 0.42 um, where the off stack leaks least.
.subckt eg_lkmon_inv_lvtpu_1 A C1 C0 VGND VNB VPB VPWR Y
Xheader  p1 C1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xpu1a    p2 A  p1   VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
Xpu2a    Y  A  p2   VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
Xpu1b    p3 A  p1   VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
Xpu2b    Y  A  p3   VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
Xpd2     Y  A  n2   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.18
Xpd1     n2 A  n1   VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.18
Xfooter  n1 C0 VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
.ends
