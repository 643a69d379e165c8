* ------------------------------------------------------------------------------
* sizing_cells.sp     sized schematics of the central cells
* ------------------------------------------------------------------------------

* Included by the sizing benches. Every w and l is a bare number in um,
* because the combined library sets .option scale=1.0u.
*
* Junction areas and perimeters follow the generator's row: a contacted
* diffusion is lc long beside the gate, an uncontacted one between stacked
* gates ls long. A diffusion between two gates is split evenly between them,
* so each side carries half the area and W + l of the perimeter (permod = 1
* counts the gate edge, and the model removes it again). Between the n stack
* and a wider footer the generator leaves a step 0.325 long instead of ls.
* A .param inside a subcircuit does not reach the kit's device subcircuits,
* so that length is written out in each expression.

.param lc = 0.29
.param ls = 0.21

* ------------------------------------------------------------------------------
* monitor inverter, k = 1, drive 1
* ------------------------------------------------------------------------------
* p row: VPWR, header, p1, chain a, Y, chain b, p1
.subckt mon_s1 A C1 C0 VGND VNB VPB VPWR Y pw=1.00 pl=0.15 nw=0.42 nl=0.18
Xheader  p1 C1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
+ ad={1.00*lc/2} pd={1.00+lc} as={1.00*lc} ps={2*(1.00+lc)}
Xpu1a    Y  A  p1   VPB sky130_fd_pr__pfet_01v8_hvt w={pw} l={pl}
+ ad={pw*lc/2} pd={pw+lc} as={pw*lc/2} ps={pw+lc}
Xpu1b    Y  A  p1   VPB sky130_fd_pr__pfet_01v8_hvt w={pw} l={pl}
+ ad={pw*lc/2} pd={pw+lc} as={pw*lc} ps={2*(pw+lc)}
Xpd1     Y  A  n1   VNB sky130_fd_pr__nfet_01v8 w={nw} l={nl}
+ ad={nw*lc} pd={2*(nw+lc)} as={nw*(ls+0.115*(nw<0.645))/2} ps={nw+(ls+0.115*(nw<0.645))}
Xfooter  n1 C0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad={0.65*(ls+0.115*(nw<0.645))/2} pd={0.65+(ls+0.115*(nw<0.645))} as={0.65*lc} ps={2*(0.65+lc)}
.ends

* ------------------------------------------------------------------------------
* monitor inverter, k = 2, drive 1
* ------------------------------------------------------------------------------
.subckt mon_s2 A C1 C0 VGND VNB VPB VPWR Y pw=1.00 pl=0.15 nw=0.42 nl=0.18
Xheader  p1 C1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
+ ad={1.00*lc/2} pd={1.00+lc} as={1.00*lc} ps={2*(1.00+lc)}
Xpu1a    p2 A  p1   VPB sky130_fd_pr__pfet_01v8_hvt w={pw} l={pl}
+ ad={pw*ls/2} pd={pw+ls} as={pw*lc/2} ps={pw+lc}
Xpu2a    Y  A  p2   VPB sky130_fd_pr__pfet_01v8_hvt w={pw} l={pl}
+ ad={pw*lc/2} pd={pw+lc} as={pw*ls/2} ps={pw+ls}
Xpu1b    p3 A  p1   VPB sky130_fd_pr__pfet_01v8_hvt w={pw} l={pl}
+ ad={pw*ls/2} pd={pw+ls} as={pw*lc} ps={2*(pw+lc)}
Xpu2b    Y  A  p3   VPB sky130_fd_pr__pfet_01v8_hvt w={pw} l={pl}
+ ad={pw*lc/2} pd={pw+lc} as={pw*ls/2} ps={pw+ls}
Xpd2     Y  A  n2   VNB sky130_fd_pr__nfet_01v8 w={nw} l={nl}
+ ad={nw*lc} pd={2*(nw+lc)} as={nw*ls/2} ps={nw+ls}
Xpd1     n2 A  n1   VNB sky130_fd_pr__nfet_01v8 w={nw} l={nl}
+ ad={nw*ls/2} pd={nw+ls} as={nw*(ls+0.115*(nw<0.645))/2} ps={nw+(ls+0.115*(nw<0.645))}
Xfooter  n1 C0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad={0.65*(ls+0.115*(nw<0.645))/2} pd={0.65+(ls+0.115*(nw<0.645))} as={0.65*lc} ps={2*(0.65+lc)}
.ends

* ------------------------------------------------------------------------------
* monitor inverter, k = 2, lvt pull-up, drive 1
* ------------------------------------------------------------------------------
* As mon_s2 with the pull-up stack in pfet_01v8_lvt. The header stays hvt,
* and nb is the width of the n device beside the footer.
.subckt mon_lvt A C1 C0 VGND VNB VPB VPWR Y pw=1.00 pl=0.35 nw=0.50 nl=0.18 nb=0.50
Xheader  p1 C1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
+ ad={1.00*lc/2} pd={1.00+lc} as={1.00*lc} ps={2*(1.00+lc)}
Xpu1a    p2 A  p1   VPB sky130_fd_pr__pfet_01v8_lvt w={pw} l={pl}
+ ad={pw*ls/2} pd={pw+ls} as={pw*lc/2} ps={pw+lc}
Xpu2a    Y  A  p2   VPB sky130_fd_pr__pfet_01v8_lvt w={pw} l={pl}
+ ad={pw*lc/2} pd={pw+lc} as={pw*ls/2} ps={pw+ls}
Xpu1b    p3 A  p1   VPB sky130_fd_pr__pfet_01v8_lvt w={pw} l={pl}
+ ad={pw*ls/2} pd={pw+ls} as={pw*lc} ps={2*(pw+lc)}
Xpu2b    Y  A  p3   VPB sky130_fd_pr__pfet_01v8_lvt w={pw} l={pl}
+ ad={pw*lc/2} pd={pw+lc} as={pw*ls/2} ps={pw+ls}
Xpd2     Y  A  n2   VNB sky130_fd_pr__nfet_01v8 w={nw} l={nl}
+ ad={nw*lc} pd={2*(nw+lc)} as={nw*(ls+0.115*(nb>nw))/2} ps={nw+ls+0.115*(nb>nw)}
Xpd1     n2 A  n1   VNB sky130_fd_pr__nfet_01v8 w={nb} l={nl}
+ ad={nb*(ls+0.115*(nb>nw))/2} pd={nb+ls+0.115*(nb>nw)} as={nb*(ls+0.115*(nb<0.645))/2} ps={nb+(ls+0.115*(nb<0.645))}
Xfooter  n1 C0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad={0.65*(ls+0.115*(nb<0.645))/2} pd={0.65+(ls+0.115*(nb<0.645))} as={0.65*lc} ps={2*(0.65+lc)}
.ends

* ------------------------------------------------------------------------------
* monitor inverter, k = 3, drive 1
* ------------------------------------------------------------------------------
.subckt mon_s3 A C1 C0 VGND VNB VPB VPWR Y pw=1.00 pl=0.15 nw=0.42 nl=0.18
Xheader  p1 C1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
+ ad={1.00*lc/2} pd={1.00+lc} as={1.00*lc} ps={2*(1.00+lc)}
Xpu1a    p2 A  p1   VPB sky130_fd_pr__pfet_01v8_hvt w={pw} l={pl}
+ ad={pw*ls/2} pd={pw+ls} as={pw*lc/2} ps={pw+lc}
Xpu2a    p4 A  p2   VPB sky130_fd_pr__pfet_01v8_hvt w={pw} l={pl}
+ ad={pw*ls/2} pd={pw+ls} as={pw*ls/2} ps={pw+ls}
Xpu3a    Y  A  p4   VPB sky130_fd_pr__pfet_01v8_hvt w={pw} l={pl}
+ ad={pw*lc/2} pd={pw+lc} as={pw*ls/2} ps={pw+ls}
Xpu1b    p3 A  p1   VPB sky130_fd_pr__pfet_01v8_hvt w={pw} l={pl}
+ ad={pw*ls/2} pd={pw+ls} as={pw*lc} ps={2*(pw+lc)}
Xpu2b    p5 A  p3   VPB sky130_fd_pr__pfet_01v8_hvt w={pw} l={pl}
+ ad={pw*ls/2} pd={pw+ls} as={pw*ls/2} ps={pw+ls}
Xpu3b    Y  A  p5   VPB sky130_fd_pr__pfet_01v8_hvt w={pw} l={pl}
+ ad={pw*lc/2} pd={pw+lc} as={pw*ls/2} ps={pw+ls}
Xpd3     Y  A  n3   VNB sky130_fd_pr__nfet_01v8 w={nw} l={nl}
+ ad={nw*lc} pd={2*(nw+lc)} as={nw*ls/2} ps={nw+ls}
Xpd2     n3 A  n2   VNB sky130_fd_pr__nfet_01v8 w={nw} l={nl}
+ ad={nw*ls/2} pd={nw+ls} as={nw*ls/2} ps={nw+ls}
Xpd1     n2 A  n1   VNB sky130_fd_pr__nfet_01v8 w={nw} l={nl}
+ ad={nw*ls/2} pd={nw+ls} as={nw*(ls+0.115*(nw<0.645))/2} ps={nw+(ls+0.115*(nw<0.645))}
Xfooter  n1 C0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad={0.65*(ls+0.115*(nw<0.645))/2} pd={0.65+(ls+0.115*(nw<0.645))} as={0.65*lc} ps={2*(0.65+lc)}
.ends

* ------------------------------------------------------------------------------
* monitor inverter, k = 2, drive 2
* ------------------------------------------------------------------------------
* Two mirrored copies of the drive-1 row sharing p1, n1 and Y. The junction
* areas are twice those of mon_s2, so the contacts that a drawn cell would
* share between the copies are counted twice.
.subckt mon_s2_d2 A C1 C0 VGND VNB VPB VPWR Y pw=1.00 pl=0.15 nw=0.42 nl=0.18
Xheader  p1 C1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15 m=2
+ ad={1.00*lc/2} pd={1.00+lc} as={1.00*lc} ps={2*(1.00+lc)}
Xpu1a    p2 A  p1   VPB sky130_fd_pr__pfet_01v8_hvt w={pw} l={pl}
+ ad={pw*ls/2} pd={pw+ls} as={pw*lc/2} ps={pw+lc}
Xpu2a    Y  A  p2   VPB sky130_fd_pr__pfet_01v8_hvt w={pw} l={pl}
+ ad={pw*lc/2} pd={pw+lc} as={pw*ls/2} ps={pw+ls}
Xpu1b    p3 A  p1   VPB sky130_fd_pr__pfet_01v8_hvt w={pw} l={pl}
+ ad={pw*ls/2} pd={pw+ls} as={pw*lc} ps={2*(pw+lc)}
Xpu2b    Y  A  p3   VPB sky130_fd_pr__pfet_01v8_hvt w={pw} l={pl}
+ ad={pw*lc/2} pd={pw+lc} as={pw*ls/2} ps={pw+ls}
Xpu1c    p4 A  p1   VPB sky130_fd_pr__pfet_01v8_hvt w={pw} l={pl}
+ ad={pw*ls/2} pd={pw+ls} as={pw*lc/2} ps={pw+lc}
Xpu2c    Y  A  p4   VPB sky130_fd_pr__pfet_01v8_hvt w={pw} l={pl}
+ ad={pw*lc/2} pd={pw+lc} as={pw*ls/2} ps={pw+ls}
Xpu1d    p5 A  p1   VPB sky130_fd_pr__pfet_01v8_hvt w={pw} l={pl}
+ ad={pw*ls/2} pd={pw+ls} as={pw*lc} ps={2*(pw+lc)}
Xpu2d    Y  A  p5   VPB sky130_fd_pr__pfet_01v8_hvt w={pw} l={pl}
+ ad={pw*lc/2} pd={pw+lc} as={pw*ls/2} ps={pw+ls}
Xpd2a    Y  A  n2   VNB sky130_fd_pr__nfet_01v8 w={nw} l={nl}
+ ad={nw*lc} pd={2*(nw+lc)} as={nw*ls/2} ps={nw+ls}
Xpd1a    n2 A  n1   VNB sky130_fd_pr__nfet_01v8 w={nw} l={nl}
+ ad={nw*ls/2} pd={nw+ls} as={nw*(ls+0.115*(nw<0.645))/2} ps={nw+(ls+0.115*(nw<0.645))}
Xpd2b    Y  A  n3   VNB sky130_fd_pr__nfet_01v8 w={nw} l={nl}
+ ad={nw*lc} pd={2*(nw+lc)} as={nw*ls/2} ps={nw+ls}
Xpd1b    n3 A  n1   VNB sky130_fd_pr__nfet_01v8 w={nw} l={nl}
+ ad={nw*ls/2} pd={nw+ls} as={nw*(ls+0.115*(nw<0.645))/2} ps={nw+(ls+0.115*(nw<0.645))}
Xfooter  n1 C0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
+ ad={0.65*(ls+0.115*(nw<0.645))/2} pd={0.65+(ls+0.115*(nw<0.645))} as={0.65*lc} ps={2*(0.65+lc)}
.ends

* ------------------------------------------------------------------------------
* ring enable NAND
* ------------------------------------------------------------------------------
* p row as the monitor's, with Pon1 as header and Pon2, PA as the two chains,
* and PB on its own diffusion (VPWR, PB, Y). n row: Y, NA, m1, NB, m2, Non,
* VGND.
.subckt roen_nand2 A B VGND VNB VPB VPWR Y
+ won1=1.00 lon1=0.15 won2=1.00 lon2=0.15 wpa=1.00 lpa=0.15 wpb=1.00 lpb=0.15
+ wna=0.42 lna=0.18 wnb=0.42 lnb=0.18 wnon=0.65 lnon=0.15
Xpon1    u1 VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={won1} l={lon1}
+ ad={won1*lc/2} pd={won1+lc} as={won1*lc} ps={2*(won1+lc)}
Xpon2a   u2 VGND u1   VPB sky130_fd_pr__pfet_01v8_hvt w={won2} l={lon2}
+ ad={won2*ls/2} pd={won2+ls} as={won2*lc/2} ps={won2+lc}
Xpaa     Y  A    u2   VPB sky130_fd_pr__pfet_01v8_hvt w={wpa} l={lpa}
+ ad={wpa*lc/2} pd={wpa+lc} as={wpa*ls/2} ps={wpa+ls}
Xpon2b   u3 VGND u1   VPB sky130_fd_pr__pfet_01v8_hvt w={won2} l={lon2}
+ ad={won2*ls/2} pd={won2+ls} as={won2*lc} ps={2*(won2+lc)}
Xpab     Y  A    u3   VPB sky130_fd_pr__pfet_01v8_hvt w={wpa} l={lpa}
+ ad={wpa*lc/2} pd={wpa+lc} as={wpa*ls/2} ps={wpa+ls}
Xpb      Y  B    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wpb} l={lpb}
+ ad={wpb*lc} pd={2*(wpb+lc)} as={wpb*lc} ps={2*(wpb+lc)}
Xna      Y  A    m1   VNB sky130_fd_pr__nfet_01v8 w={wna} l={lna}
+ ad={wna*lc} pd={2*(wna+lc)} as={wna*ls/2} ps={wna+ls}
Xnb      m1 B    m2   VNB sky130_fd_pr__nfet_01v8 w={wnb} l={lnb}
+ ad={wnb*ls/2} pd={wnb+ls} as={wnb*(ls+0.115*(abs(wnb-wnon)>0.001))/2} ps={wnb+(ls+0.115*(abs(wnb-wnon)>0.001))}
Xnon     m2 VPWR VGND VNB sky130_fd_pr__nfet_01v8 w={wnon} l={lnon}
+ ad={wnon*(ls+0.115*(abs(wnb-wnon)>0.001))/2} pd={wnon+(ls+0.115*(abs(wnb-wnon)>0.001))} as={wnon*lc} ps={2*(wnon+lc)}
.ends

* ------------------------------------------------------------------------------
* candidate wrappers
* ------------------------------------------------------------------------------
* Each wrapper holds one size: an FO1 chain of 7 in standard mode, driven by
* ramp, and two cells with the output held at VDD/2 and every port on its own
* source, one in the n sense (C1 C0 = 0 0, A = 1) and one in the p sense
* (C1 C0 = 1 1, A = 0).

.subckt cand_mon_s1 ramp vpwr vgnd pw=1.00 pl=0.15 nw=0.42 nl=0.18 nb=0.42
X1 ramp vgnd vpwr vgnd vgnd vpwr vpwr y1 mon_s1 pw={pw} pl={pl} nw={nw} nl={nl}
X2 y1   vgnd vpwr vgnd vgnd vpwr vpwr y2 mon_s1 pw={pw} pl={pl} nw={nw} nl={nl}
X3 y2   vgnd vpwr vgnd vgnd vpwr vpwr y3 mon_s1 pw={pw} pl={pl} nw={nw} nl={nl}
X4 y3   vgnd vpwr vgnd vgnd vpwr vpwr y4 mon_s1 pw={pw} pl={pl} nw={nw} nl={nl}
X5 y4   vgnd vpwr vgnd vgnd vpwr vpwr y5 mon_s1 pw={pw} pl={pl} nw={nw} nl={nl}
X6 y5   vgnd vpwr vgnd vgnd vpwr vpwr y6 mon_s1 pw={pw} pl={pl} nw={nw} nl={nl}
X7 y6   vgnd vpwr vgnd vgnd vpwr vpwr y7 mon_s1 pw={pw} pl={pl} nw={nw} nl={nl}
Vpwr_n pwr_n 0 {vdd}
Vpb_n  pb_n  0 {vdd}
Vgnd_n gnd_n 0 0
Vnb_n  nb_n  0 0
Va_n   a_n   0 {vdd}
Vc1_n  c1_n  0 0
Vc0_n  c0_n  0 0
Vy_n   y_n   0 {vdd/2}
Xn a_n c1_n c0_n gnd_n nb_n pb_n pwr_n y_n mon_s1 pw={pw} pl={pl} nw={nw} nl={nl}
Vpwr_p pwr_p 0 {vdd}
Vpb_p  pb_p  0 {vdd}
Vgnd_p gnd_p 0 0
Vnb_p  nb_p  0 0
Va_p   a_p   0 0
Vc1_p  c1_p  0 {vdd}
Vc0_p  c0_p  0 {vdd}
Vy_p   y_p   0 {vdd/2}
Xp a_p c1_p c0_p gnd_p nb_p pb_p pwr_p y_p mon_s1 pw={pw} pl={pl} nw={nw} nl={nl}
.ends

.subckt cand_mon_s2 ramp vpwr vgnd pw=1.00 pl=0.15 nw=0.42 nl=0.18 nb=0.42
X1 ramp vgnd vpwr vgnd vgnd vpwr vpwr y1 mon_s2 pw={pw} pl={pl} nw={nw} nl={nl}
X2 y1   vgnd vpwr vgnd vgnd vpwr vpwr y2 mon_s2 pw={pw} pl={pl} nw={nw} nl={nl}
X3 y2   vgnd vpwr vgnd vgnd vpwr vpwr y3 mon_s2 pw={pw} pl={pl} nw={nw} nl={nl}
X4 y3   vgnd vpwr vgnd vgnd vpwr vpwr y4 mon_s2 pw={pw} pl={pl} nw={nw} nl={nl}
X5 y4   vgnd vpwr vgnd vgnd vpwr vpwr y5 mon_s2 pw={pw} pl={pl} nw={nw} nl={nl}
X6 y5   vgnd vpwr vgnd vgnd vpwr vpwr y6 mon_s2 pw={pw} pl={pl} nw={nw} nl={nl}
X7 y6   vgnd vpwr vgnd vgnd vpwr vpwr y7 mon_s2 pw={pw} pl={pl} nw={nw} nl={nl}
Vpwr_n pwr_n 0 {vdd}
Vpb_n  pb_n  0 {vdd}
Vgnd_n gnd_n 0 0
Vnb_n  nb_n  0 0
Va_n   a_n   0 {vdd}
Vc1_n  c1_n  0 0
Vc0_n  c0_n  0 0
Vy_n   y_n   0 {vdd/2}
Xn a_n c1_n c0_n gnd_n nb_n pb_n pwr_n y_n mon_s2 pw={pw} pl={pl} nw={nw} nl={nl}
Vpwr_p pwr_p 0 {vdd}
Vpb_p  pb_p  0 {vdd}
Vgnd_p gnd_p 0 0
Vnb_p  nb_p  0 0
Va_p   a_p   0 0
Vc1_p  c1_p  0 {vdd}
Vc0_p  c0_p  0 {vdd}
Vy_p   y_p   0 {vdd/2}
Xp a_p c1_p c0_p gnd_p nb_p pb_p pwr_p y_p mon_s2 pw={pw} pl={pl} nw={nw} nl={nl}
.ends

.subckt cand_mon_lvt ramp vpwr vgnd pw=1.00 pl=0.35 nw=0.50 nl=0.18 nb=0.50
X1 ramp vgnd vpwr vgnd vgnd vpwr vpwr y1 mon_lvt pw={pw} pl={pl} nw={nw} nl={nl} nb={nb}
X2 y1   vgnd vpwr vgnd vgnd vpwr vpwr y2 mon_lvt pw={pw} pl={pl} nw={nw} nl={nl} nb={nb}
X3 y2   vgnd vpwr vgnd vgnd vpwr vpwr y3 mon_lvt pw={pw} pl={pl} nw={nw} nl={nl} nb={nb}
X4 y3   vgnd vpwr vgnd vgnd vpwr vpwr y4 mon_lvt pw={pw} pl={pl} nw={nw} nl={nl} nb={nb}
X5 y4   vgnd vpwr vgnd vgnd vpwr vpwr y5 mon_lvt pw={pw} pl={pl} nw={nw} nl={nl} nb={nb}
X6 y5   vgnd vpwr vgnd vgnd vpwr vpwr y6 mon_lvt pw={pw} pl={pl} nw={nw} nl={nl} nb={nb}
X7 y6   vgnd vpwr vgnd vgnd vpwr vpwr y7 mon_lvt pw={pw} pl={pl} nw={nw} nl={nl} nb={nb}
Vpwr_n pwr_n 0 {vdd}
Vpb_n  pb_n  0 {vdd}
Vgnd_n gnd_n 0 0
Vnb_n  nb_n  0 0
Va_n   a_n   0 {vdd}
Vc1_n  c1_n  0 0
Vc0_n  c0_n  0 0
Vy_n   y_n   0 {vdd/2}
Xn a_n c1_n c0_n gnd_n nb_n pb_n pwr_n y_n mon_lvt pw={pw} pl={pl} nw={nw} nl={nl} nb={nb}
Vpwr_p pwr_p 0 {vdd}
Vpb_p  pb_p  0 {vdd}
Vgnd_p gnd_p 0 0
Vnb_p  nb_p  0 0
Va_p   a_p   0 0
Vc1_p  c1_p  0 {vdd}
Vc0_p  c0_p  0 {vdd}
Vy_p   y_p   0 {vdd/2}
Xp a_p c1_p c0_p gnd_p nb_p pb_p pwr_p y_p mon_lvt pw={pw} pl={pl} nw={nw} nl={nl} nb={nb}
.ends

.subckt cand_mon_s3 ramp vpwr vgnd pw=1.00 pl=0.15 nw=0.42 nl=0.18 nb=0.42
X1 ramp vgnd vpwr vgnd vgnd vpwr vpwr y1 mon_s3 pw={pw} pl={pl} nw={nw} nl={nl}
X2 y1   vgnd vpwr vgnd vgnd vpwr vpwr y2 mon_s3 pw={pw} pl={pl} nw={nw} nl={nl}
X3 y2   vgnd vpwr vgnd vgnd vpwr vpwr y3 mon_s3 pw={pw} pl={pl} nw={nw} nl={nl}
X4 y3   vgnd vpwr vgnd vgnd vpwr vpwr y4 mon_s3 pw={pw} pl={pl} nw={nw} nl={nl}
X5 y4   vgnd vpwr vgnd vgnd vpwr vpwr y5 mon_s3 pw={pw} pl={pl} nw={nw} nl={nl}
X6 y5   vgnd vpwr vgnd vgnd vpwr vpwr y6 mon_s3 pw={pw} pl={pl} nw={nw} nl={nl}
X7 y6   vgnd vpwr vgnd vgnd vpwr vpwr y7 mon_s3 pw={pw} pl={pl} nw={nw} nl={nl}
Vpwr_n pwr_n 0 {vdd}
Vpb_n  pb_n  0 {vdd}
Vgnd_n gnd_n 0 0
Vnb_n  nb_n  0 0
Va_n   a_n   0 {vdd}
Vc1_n  c1_n  0 0
Vc0_n  c0_n  0 0
Vy_n   y_n   0 {vdd/2}
Xn a_n c1_n c0_n gnd_n nb_n pb_n pwr_n y_n mon_s3 pw={pw} pl={pl} nw={nw} nl={nl}
Vpwr_p pwr_p 0 {vdd}
Vpb_p  pb_p  0 {vdd}
Vgnd_p gnd_p 0 0
Vnb_p  nb_p  0 0
Va_p   a_p   0 0
Vc1_p  c1_p  0 {vdd}
Vc0_p  c0_p  0 {vdd}
Vy_p   y_p   0 {vdd/2}
Xp a_p c1_p c0_p gnd_p nb_p pb_p pwr_p y_p mon_s3 pw={pw} pl={pl} nw={nw} nl={nl}
.ends

.subckt cand_mon_s2_d2 ramp vpwr vgnd pw=1.00 pl=0.15 nw=0.42 nl=0.18 nb=0.42
X1 ramp vgnd vpwr vgnd vgnd vpwr vpwr y1 mon_s2_d2 pw={pw} pl={pl} nw={nw} nl={nl}
X2 y1   vgnd vpwr vgnd vgnd vpwr vpwr y2 mon_s2_d2 pw={pw} pl={pl} nw={nw} nl={nl}
X3 y2   vgnd vpwr vgnd vgnd vpwr vpwr y3 mon_s2_d2 pw={pw} pl={pl} nw={nw} nl={nl}
X4 y3   vgnd vpwr vgnd vgnd vpwr vpwr y4 mon_s2_d2 pw={pw} pl={pl} nw={nw} nl={nl}
X5 y4   vgnd vpwr vgnd vgnd vpwr vpwr y5 mon_s2_d2 pw={pw} pl={pl} nw={nw} nl={nl}
X6 y5   vgnd vpwr vgnd vgnd vpwr vpwr y6 mon_s2_d2 pw={pw} pl={pl} nw={nw} nl={nl}
X7 y6   vgnd vpwr vgnd vgnd vpwr vpwr y7 mon_s2_d2 pw={pw} pl={pl} nw={nw} nl={nl}
Vpwr_n pwr_n 0 {vdd}
Vpb_n  pb_n  0 {vdd}
Vgnd_n gnd_n 0 0
Vnb_n  nb_n  0 0
Va_n   a_n   0 {vdd}
Vc1_n  c1_n  0 0
Vc0_n  c0_n  0 0
Vy_n   y_n   0 {vdd/2}
Xn a_n c1_n c0_n gnd_n nb_n pb_n pwr_n y_n mon_s2_d2 pw={pw} pl={pl} nw={nw} nl={nl}
Vpwr_p pwr_p 0 {vdd}
Vpb_p  pb_p  0 {vdd}
Vgnd_p gnd_p 0 0
Vnb_p  nb_p  0 0
Va_p   a_p   0 0
Vc1_p  c1_p  0 {vdd}
Vc0_p  c0_p  0 {vdd}
Vy_p   y_p   0 {vdd/2}
Xp a_p c1_p c0_p gnd_p nb_p pb_p pwr_p y_p mon_s2_d2 pw={pw} pl={pl} nw={nw} nl={nl}
.ends

* ------------------------------------------------------------------------------
* enable NAND wrappers
* ------------------------------------------------------------------------------
* nand_own is an FO1 chain of 7 NANDs with B high. nand_ring is a chain of 7
* eg_lkmon_inv_1 (mon_s2 at its drawn size) with the NAND as stage 4, its
* place in the ring.
.subckt cand_nand_own ramp vpwr vgnd
+ won1=1.00 lon1=0.15 won2=1.00 lon2=0.15 wpa=1.00 lpa=0.15 wpb=1.00 lpb=0.15
+ wna=0.42 lna=0.18 wnb=0.42 lnb=0.18 wnon=0.65 lnon=0.15
X1 ramp vpwr vgnd vgnd vpwr vpwr y1 roen_nand2 won1={won1} lon1={lon1} won2={won2} lon2={lon2}
+ wpa={wpa} lpa={lpa} wpb={wpb} lpb={lpb} wna={wna} lna={lna} wnb={wnb} lnb={lnb} wnon={wnon} lnon={lnon}
X2 y1   vpwr vgnd vgnd vpwr vpwr y2 roen_nand2 won1={won1} lon1={lon1} won2={won2} lon2={lon2}
+ wpa={wpa} lpa={lpa} wpb={wpb} lpb={lpb} wna={wna} lna={lna} wnb={wnb} lnb={lnb} wnon={wnon} lnon={lnon}
X3 y2   vpwr vgnd vgnd vpwr vpwr y3 roen_nand2 won1={won1} lon1={lon1} won2={won2} lon2={lon2}
+ wpa={wpa} lpa={lpa} wpb={wpb} lpb={lpb} wna={wna} lna={lna} wnb={wnb} lnb={lnb} wnon={wnon} lnon={lnon}
X4 y3   vpwr vgnd vgnd vpwr vpwr y4 roen_nand2 won1={won1} lon1={lon1} won2={won2} lon2={lon2}
+ wpa={wpa} lpa={lpa} wpb={wpb} lpb={lpb} wna={wna} lna={lna} wnb={wnb} lnb={lnb} wnon={wnon} lnon={lnon}
X5 y4   vpwr vgnd vgnd vpwr vpwr y5 roen_nand2 won1={won1} lon1={lon1} won2={won2} lon2={lon2}
+ wpa={wpa} lpa={lpa} wpb={wpb} lpb={lpb} wna={wna} lna={lna} wnb={wnb} lnb={lnb} wnon={wnon} lnon={lnon}
X6 y5   vpwr vgnd vgnd vpwr vpwr y6 roen_nand2 won1={won1} lon1={lon1} won2={won2} lon2={lon2}
+ wpa={wpa} lpa={lpa} wpb={wpb} lpb={lpb} wna={wna} lna={lna} wnb={wnb} lnb={lnb} wnon={wnon} lnon={lnon}
X7 y6   vpwr vgnd vgnd vpwr vpwr y7 roen_nand2 won1={won1} lon1={lon1} won2={won2} lon2={lon2}
+ wpa={wpa} lpa={lpa} wpb={wpb} lpb={lpb} wna={wna} lna={lna} wnb={wnb} lnb={lnb} wnon={wnon} lnon={lnon}
.ends

.subckt cand_nand_ring ramp vpwr vgnd
+ won1=1.00 lon1=0.15 won2=1.00 lon2=0.15 wpa=1.00 lpa=0.15 wpb=1.00 lpb=0.15
+ wna=0.42 lna=0.18 wnb=0.42 lnb=0.18 wnon=0.65 lnon=0.15
X1 ramp vgnd vpwr vgnd vgnd vpwr vpwr y1 mon_s2
X2 y1   vgnd vpwr vgnd vgnd vpwr vpwr y2 mon_s2
X3 y2   vgnd vpwr vgnd vgnd vpwr vpwr y3 mon_s2
X4 y3   vpwr vgnd vgnd vpwr vpwr y4 roen_nand2 won1={won1} lon1={lon1} won2={won2} lon2={lon2}
+ wpa={wpa} lpa={lpa} wpb={wpb} lpb={lpb} wna={wna} lna={lna} wnb={wnb} lnb={lnb} wnon={wnon} lnon={lnon}
X5 y4   vgnd vpwr vgnd vgnd vpwr vpwr y5 mon_s2
X6 y5   vgnd vpwr vgnd vgnd vpwr vpwr y6 mon_s2
X7 y6   vgnd vpwr vgnd vgnd vpwr vpwr y7 mon_s2
.ends
