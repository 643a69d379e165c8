* ------------------------------------------------------------------------------
* eg_roen_nand2_1.cdl  ring-enable NAND, B the enable
* ------------------------------------------------------------------------------
* The A path has the monitor inverter's series count: two always-on pfets
* over two chains of Pon2 and PA in parallel, each with its own middle node,
* and an always-on nfet under the nfet stack. Their gates are tied to the
* rails on li1 inside the cell, without a tie cell.
.subckt eg_roen_nand2_1 A B VGND VNB VPB VPWR Y
Xpon1    u1  VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xpon2a   u2a VGND u1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.67 l=0.15
Xpaa     Y   A    u2a  VPB sky130_fd_pr__pfet_01v8_hvt w=0.67 l=0.16
Xpon2b   u2b VGND u1   VPB sky130_fd_pr__pfet_01v8_hvt w=0.67 l=0.15
Xpab     Y   A    u2b  VPB sky130_fd_pr__pfet_01v8_hvt w=0.67 l=0.16
Xpb      Y   B    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xna      Y   A    m1   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.42
Xnb      m1  B    m2   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.65
Xnon     m2  VPWR VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
.ends
