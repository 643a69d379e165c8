* two-input cell for the characteriser tests, B loading the input side alone
.subckt eg_test_side2 A B VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 VGND B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
