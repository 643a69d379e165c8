* a cell whose .subckt line lacks VNB
.subckt eg_lkmon_inv_1 A C1 C0 VGND VPB VPWR Y
.ends
