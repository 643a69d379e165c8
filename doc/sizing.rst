..
   ------------------------------------------------------------------------------
   sizing.rst          schematic sizing of the central cells
   ------------------------------------------------------------------------------

====================================
Central cells schematic sizing
====================================

1 Design
========

The central cells are the monitor inverters eg_lkmon_inv_s1_1,
eg_lkmon_inv_1 and eg_lkmon_inv_s3_1 (stack number k = 1, 2 and 3, drive 1),
eg_lkmon_inv_2 (k = 2, drive 2) and the ring enable NAND eg_roen_nand2_1. The
topologies are those of architecture, sections 1.1 and 1.2. The drawn sizes
are given in Table 1.

Table 1. Drawn sizes, W / L in um

================= ================ ============================= ============= =========================
cell              device           model                         W / L         fingers and series
================= ================ ============================= ============= =========================
eg_lkmon_inv_s1_1 header DUT       sky130_fd_pr__pfet_01v8_hvt   1.00 / 0.15   1
eg_lkmon_inv_s1_1 pull-up stack    sky130_fd_pr__pfet_01v8_hvt   1.00 / 0.20   4 chains of 1
eg_lkmon_inv_s1_1 pull-down stack  sky130_fd_pr__nfet_01v8       0.42 / 0.18   1 chain of 1
eg_lkmon_inv_s1_1 footer DUT       sky130_fd_pr__nfet_01v8       0.65 / 0.15   1
eg_lkmon_inv_1    header DUT       sky130_fd_pr__pfet_01v8_hvt   1.00 / 0.15   1
eg_lkmon_inv_1    pull-up stack    sky130_fd_pr__pfet_01v8_hvt   0.90 / 0.20   4 chains of 2
eg_lkmon_inv_1    pull-down stack  sky130_fd_pr__nfet_01v8       0.42 / 0.18   1 chain of 2
eg_lkmon_inv_1    footer DUT       sky130_fd_pr__nfet_01v8       0.65 / 0.15   1
eg_lkmon_inv_s3_1 header DUT       sky130_fd_pr__pfet_01v8_hvt   1.00 / 0.15   1
eg_lkmon_inv_s3_1 pull-up stack    sky130_fd_pr__pfet_01v8_hvt   0.90 / 0.20   4 chains of 3
eg_lkmon_inv_s3_1 pull-down stack  sky130_fd_pr__nfet_01v8       0.42 / 0.18   1 chain of 3
eg_lkmon_inv_s3_1 footer DUT       sky130_fd_pr__nfet_01v8       0.65 / 0.15   1
eg_lkmon_inv_2    header DUT       sky130_fd_pr__pfet_01v8_hvt   1.00 / 0.15   2 in parallel
eg_lkmon_inv_2    pull-up stack    sky130_fd_pr__pfet_01v8_hvt   0.90 / 0.20   8 chains of 2
eg_lkmon_inv_2    pull-down stack  sky130_fd_pr__nfet_01v8       0.42 / 0.18   2 chains of 2
eg_lkmon_inv_2    footer DUT       sky130_fd_pr__nfet_01v8       0.65 / 0.15   2 in parallel
eg_roen_nand2_1   Pon1             sky130_fd_pr__pfet_01v8_hvt   1.00 / 0.15   1
eg_roen_nand2_1   Pon2             sky130_fd_pr__pfet_01v8_hvt   0.67 / 0.15   2, each in series with PA
eg_roen_nand2_1   PA               sky130_fd_pr__pfet_01v8_hvt   0.67 / 0.16   2
eg_roen_nand2_1   PB               sky130_fd_pr__pfet_01v8_hvt   1.00 / 0.15   1
eg_roen_nand2_1   NA               sky130_fd_pr__nfet_01v8       0.42 / 0.42   1
eg_roen_nand2_1   NB               sky130_fd_pr__nfet_01v8       0.42 / 0.65   1
eg_roen_nand2_1   Non              sky130_fd_pr__nfet_01v8       0.65 / 0.15   1
================= ================ ============================= ============= =========================

The header, the footer and the n stacks were sized on schematics at both
sign-off corners so that the standard-mode tpLH/tpHL ratio in an FO1 chain
sits inside 0.9 to 1.1, as near the centre as the generator's floor plan and
the r_leak growth rows of the leakage bench allow (sections 2 to 6). The
leakage figures of architecture, section 1.1 are given beside each
candidate. That study modelled the p stack as two chains at L 0.15 um, and
its tables describe those stacks. The hvt pull-up stacks are drawn longer
and in more chains, as section 1.1 gives. The cell table holds one stack
entry for each k, with the same n stack in every entry.

The NAND was sized on extracted layouts (section 8) after the schematic
candidates of section 7 had shown the direction, and its PA and NB lengths
were then set against the four-chain monitor stage (section 1.1). The
schematic ratios of the two-chain sizes are given in Table 2. The
calibrated ratio adds the schematic-to-extracted offset of the two-chain
eg_lkmon_inv_1 (section 3), and the margin is the smaller distance of the
two corners inside the window.

Table 2. Two-chain sizes, FO1 tp ratio

================= ========= ========= ========= ========= ==========
cell              tt        ss        tt cal    ss cal    margin cal
================= ========= ========= ========= ========= ==========
eg_lkmon_inv_s1_1 1.048     0.934     1.060     0.982     0.040
eg_lkmon_inv_1    1.024     0.902     1.036     0.950     0.050
eg_lkmon_inv_s3_1 1.022     0.897     1.034     0.945     0.045
eg_lkmon_inv_2    1.024     0.902     1.036     0.950     0.050
================= ========= ========= ========= ========= ==========

For eg_lkmon_inv_1 the calibrated figures are the extracted ones by
construction. The NAND's floor plan differs from the monitor's, so no
offset is applied to it. It has no schematic row here, and its extracted
layouts are given in section 8.

1.1 Pull-up length and chain count
----------------------------------

The length of the hvt pull-up gates is set by the n sense at 125 C. In mode
00 the off pull-up stack leaks into the sensing output against the footer.
At L 0.15 um that stack leaks more than the footer at ff and 125 C, and for
k = 1 at tt and 125 C as well, so the output settles between the rails and
the next stage never switches. At L 0.20 um the off stack leaks far less at
high temperature. The hot bench of the sign-off judges the crossing for S1,
S9 and S12 between their ring neighbours, at tt and ff and at 1.60, 1.80
and 1.95 V.

The longer gates weaken the rising edge in standard mode, and the chain
count and width restore it for the tp ratio window of 0.9 to 1.1, which the
standard bench judges on the extracted cells. The drive-1 cells take four
chains, 1.00 um wide at k = 1 and 0.90 um wide at k = 2 and 3, and
eg_lkmon_inv_2 takes eight chains of 0.90 um.

The slower monitor stage also sets the NAND's PA at L 0.16 um and NB at
L 0.65 um, to hold its A to Y delay error in the enable bench within the
specification's 10%. The NAND is nine sites wide.

2 Benches
=========

Every candidate is one parse of its deck with the sizes set by alterparam.
It holds an FO1 chain of 7 copies in standard mode (C1 = 0, C0 = 1), driven
by the ramp of the standard bench, and two copies with the output held at
VDD/2 by an ideal source and every port on its own source. The delays are
50% to 50% on stage 4, on the second edges of the ramp as the standard
bench measures them, because the stack nodes then start as in a running
ring. The held-output copies are in the n sense (C1 C0 = 0 0, A = 1) and in
the p sense (C1 C0 = 1 1, A = 0). Their currents come from a DC operating
point at gmin 1e-18 S, which converged for every candidate, so no point was
taken from a transient.

The leakage figures follow architecture, section 1.1. Each current is
counted positive in the direction in Table 3, so the n-sense ratio is
r_leak,n = (I(VGND) + I(VNB)) / (I(VPWR) + I(VPB)) and the DUT share is
s_n = I(VGND) / (I(VGND) + I(VNB) - I(VPWR) - I(VPB)). r_dut divides the DUT
current by the sum of the magnitudes of every other port current, the gate
sources included. The p sense is the same with the roles exchanged, with
I(VPWR) as the DUT current.

Table 3. Current signs in the held-output benches

======== =============================== ==================================
port     positive direction              ngspice figure
======== =============================== ==================================
VGND     from the cell into the source   i(Vgnd)
VNB      from the cell into the source   i(Vnb)
VPWR     from the source into the cell   -i(Vpwr)
VPB      from the source into the cell   -i(Vpb)
======== =============================== ==================================

A share above 1 means that the currents other than the DUT's push the
output against the DUT, and a negative share or an r_leak below 1 means
that the output moves the wrong way in that sense.

Every device carries AS, AD, PS and PD estimated from the generator's row,
because a schematic without them gives a junction current that is an
artefact (architecture, section 1.3). The lengths used are given in
Table 4. A diffusion between two gates is split evenly between the two
devices. The models set permod = 1, so each perimeter includes the gate
edge.

Table 4. Diffusion lengths beside the gate, um

================================================ ======
diffusion                                        length
================================================ ======
contacted (VPWR, VGND, Y, p1)                    0.29
uncontacted between two stacked gates            0.21
n1, n stack narrower than the footer (step)      0.325
n1, n stack as wide as the footer                0.21
================================================ ======

eg_lkmon_inv_2 is modelled as two mirrored copies of the drive-1 row
sharing p1, n1 and Y, with twice the junction area. The NAND's PB sits on a
diffusion of its own with full contacted ends. The cells and wrappers are
in benches/sizing_cells.sp.

In the candidate tables of sections 4 to 6 the first column gives W/L of
one p finger and of one n stack device, in um. The margin columns follow
section 3, and the leakage columns r_leak, r_dut and s in both senses.

The corners are given in Table 5.

Table 5. Corners

====== ==================================== ======== ========
corner model library section                VDD (V)  T (C)
====== ==================================== ======== ========
tt     tt of libs.tech/combined             1.80     25
ss     ss of libs.tech/combined             1.60     100
====== ==================================== ======== ========

3 Calibration
=============

The two-chain eg_lkmon_inv_1, drawn and extracted, read 1.036 at tt and
0.950 at ss on the standard bench, second edges (eg_lkmon_inv_1 schematic
sizing, section 7). The schematic of the same size on these benches is
given in Table 6.

Table 6. Two-chain eg_lkmon_inv_1, schematic against extracted

====== ======= ======= ========= ========= ======
corner tpLH    tpHL    schematic extracted offset
====== ======= ======= ========= ========= ======
tt     181.5   177.3   1.024     1.036     +0.012
ss     291.5   323.1   0.902     0.950     +0.048
====== ======= ======= ========= ========= ======

Delays are in ps. The schematic ratio moves by 0.122 from tt to ss and the
extracted one by 0.086, so the extraction adds to the rising edge at ss
more than at tt. The k = 1 and k = 3 cells come from the same generator,
with the same rows, contacts and straps, so each candidate's calibrated
ratio is its schematic ratio plus the offset of its corner. The choices
below maximise the calibrated margin. Centring the bare schematic instead
would place the extracted figures about 0.03 higher on average (the mean
of the two offsets) and the tt figure near the top of the window.

4 eg_lkmon_inv_1 and eg_lkmon_inv_2
===================================

The k = 2 candidates are given in Table 7 (`make sizing`, deck
benches/sizing_stack.sp with the s2 candidates). The p stack is two chains of two in every row.

Table 7. k = 2, FO1 tp ratio

==================== ===== ===== ====== ====== ====== ==========
p / n (um)           tt    ss    margin tt cal ss cal margin cal
==================== ===== ===== ====== ====== ====== ==========
1.00/0.15  0.42/0.18 1.024 0.902 0.002  1.036  0.950  0.050
1.00/0.15  0.46/0.18 1.069 0.948 0.031  1.081  0.996  0.019
1.00/0.15  0.50/0.18 1.115 1.001 -0.015 1.127  1.049  -0.027
1.00/0.15  0.65/0.18 1.232 1.157 -0.132 1.244  1.205  -0.144
1.00/0.15  0.42/0.16 1.058 0.938 0.038  1.070  0.986  0.030
1.00/0.15  0.42/0.17 1.042 0.921 0.021  1.054  0.968  0.046
1.00/0.15  0.42/0.19 1.033 0.953 0.053  1.045  1.001  0.055
1.00/0.15  0.42/0.20 1.041 0.966 0.059  1.053  1.014  0.047
1.00/0.16  0.42/0.18 1.066 0.940 0.034  1.078  0.988  0.022
1.00/0.17  0.42/0.18 1.101 0.972 -0.001 1.113  1.020  -0.013
0.90/0.15  0.42/0.18 1.048 0.924 0.024  1.061  0.972  0.039
==================== ===== ===== ====== ====== ====== ==========

The leakage figures beside the ratio are given in Table 8 for tt and in
Table 9 for ss.

Table 8. k = 2 at tt

==================== ===== ======= ====== ===== ======= ====== ======
p / n (um)           ratio rleak n rdut n s n   rleak p rdut p s p
==================== ===== ======= ====== ===== ======= ====== ======
1.00/0.15  0.42/0.18 1.024 34.76   17.30  1.001 3.91    0.760  0.729
1.00/0.15  0.46/0.18 1.069 34.75   16.94  1.000 1.58    0.496  1.483
1.00/0.15  0.50/0.18 1.115 34.86   16.62  0.999 0.58    0.248  -0.747
1.00/0.15  0.65/0.18 1.232 34.84   16.55  0.999 0.44    0.197  -0.419
1.00/0.15  0.42/0.16 1.058 34.76   17.30  1.001 2.14    0.586  1.019
1.00/0.15  0.42/0.17 1.042 34.76   17.30  1.001 3.02    0.687  0.811
1.00/0.15  0.42/0.19 1.033 34.76   17.30  1.001 2.15    0.588  1.012
1.00/0.15  0.42/0.20 1.041 34.71   17.29  1.001 1.06    0.386  10.145
1.00/0.16  0.42/0.18 1.066 44.90   19.56  0.995 3.91    0.760  0.729
1.00/0.17  0.42/0.18 1.101 56.36   21.52  0.990 3.91    0.760  0.729
0.90/0.15  0.42/0.18 1.048 32.06   16.59  1.004 3.83    0.782  0.749
==================== ===== ======= ====== ===== ======= ====== ======

Table 9. k = 2 at ss

==================== ===== ======= ====== ===== ======= ====== =====
p / n (um)           ratio rleak n rdut n s n   rleak p rdut p s p
==================== ===== ======= ====== ===== ======= ====== =====
1.00/0.15  0.42/0.18 0.902 3.73    0.35   0.448 4.15    0.053  0.082
1.00/0.15  0.46/0.18 0.948 3.84    0.34   0.431 3.85    0.052  0.084
1.00/0.15  0.50/0.18 1.001 3.94    0.33   0.415 3.39    0.051  0.088
1.00/0.15  0.65/0.18 1.157 3.96    0.33   0.412 2.10    0.044  0.119
1.00/0.15  0.42/0.16 0.938 3.73    0.35   0.448 4.11    0.053  0.082
1.00/0.15  0.42/0.17 0.921 3.73    0.35   0.448 4.14    0.053  0.082
1.00/0.15  0.42/0.19 0.953 3.73    0.35   0.448 3.85    0.052  0.084
1.00/0.15  0.42/0.20 0.966 3.73    0.35   0.448 3.53    0.051  0.087
1.00/0.16  0.42/0.18 0.940 4.15    0.36   0.432 4.15    0.053  0.082
1.00/0.17  0.42/0.18 0.972 4.39    0.36   0.424 4.15    0.053  0.082
0.90/0.15  0.42/0.18 0.924 3.74    0.35   0.447 4.04    0.054  0.085
==================== ===== ======= ====== ===== ======= ====== =====

The first row, the two-chain size of eg_lkmon_inv_1, has a calibrated
margin of 0.050, against 0.057 for a perfectly centred cell with the same
spread. The best row, n stack 0.42 / 0.19, would gain about 0.005 but lower
r_leak,p at tt from 3.91 to 2.15. The n stack 0.42 / 0.18 was therefore kept.

eg_lkmon_inv_2 (the d2 candidate of benches/sizing_stack.sp) reads 1.024 at tt and 0.902 at
ss, the same as eg_lkmon_inv_1, because the schematic is exactly two copies
in parallel loaded by the same. Its n stack was kept. Its leakage figures
are given in Table 10.

Table 10. eg_lkmon_inv_2, held-output figures

====== ===== ======= ====== ===== ======= ====== =====
corner ratio rleak n rdut n s n   rleak p rdut p s p
====== ===== ======= ====== ===== ======= ====== =====
tt     1.024 36.82   17.81  1.000 3.90    0.762  0.730
ss     0.902 3.73    0.35   0.448 4.15    0.053  0.082
====== ===== ======= ====== ===== ======= ====== =====

5 eg_lkmon_inv_s3_1
===================

The k = 3 candidates are given in Table 11 (`make sizing`, deck
benches/sizing_stack.sp with the s3 candidates), with the p stack as two chains of three.

Table 11. k = 3, FO1 tp ratio

==================== ===== ===== ====== ====== ====== ==========
p / n (um)           tt    ss    margin tt cal ss cal margin cal
==================== ===== ===== ====== ====== ====== ==========
1.00/0.15  0.42/0.18 1.022 0.897 -0.003 1.034  0.945  0.045
1.00/0.15  0.44/0.18 1.044 0.921 0.021  1.056  0.969  0.044
1.00/0.15  0.46/0.18 1.065 0.945 0.035  1.077  0.993  0.023
1.00/0.15  0.50/0.18 1.109 0.996 -0.009 1.121  1.044  -0.021
1.00/0.15  0.65/0.18 1.218 1.142 -0.118 1.230  1.190  -0.130
1.00/0.15  0.42/0.15 1.066 0.946 0.034  1.079  0.994  0.021
1.00/0.15  0.42/0.16 1.054 0.931 0.031  1.066  0.979  0.034
1.00/0.15  0.42/0.17 1.039 0.915 0.015  1.051  0.962  0.049
1.00/0.15  0.42/0.19 1.032 0.950 0.050  1.044  0.997  0.056
1.00/0.15  0.42/0.20 1.039 0.962 0.061  1.051  1.010  0.049
1.00/0.15  0.42/0.25 1.045 0.987 0.055  1.057  1.035  0.043
1.00/0.15  0.44/0.19 1.052 0.971 0.048  1.064  1.019  0.036
1.00/0.16  0.42/0.18 1.063 0.934 0.034  1.075  0.982  0.025
1.00/0.17  0.42/0.18 1.098 0.966 0.002  1.110  1.013  -0.010
0.80/0.15  0.42/0.18 1.075 0.943 0.025  1.087  0.991  0.013
0.90/0.15  0.42/0.18 1.046 0.918 0.018  1.058  0.966  0.042
==================== ===== ===== ====== ====== ====== ==========

The leakage figures are given in Table 12 for tt and in Table 13 for ss.

Table 12. k = 3 at tt

==================== ===== ======= ====== ===== ======= ====== ======
p / n (um)           ratio rleak n rdut n s n   rleak p rdut p s p
==================== ===== ======= ====== ===== ======= ====== ======
1.00/0.15  0.42/0.18 1.022 36.83   16.02  0.994 4.75    0.669  0.615
1.00/0.15  0.44/0.18 1.044 36.80   15.83  0.993 3.54    0.609  0.677
1.00/0.15  0.46/0.18 1.065 36.83   15.65  0.992 2.44    0.525  0.824
1.00/0.15  0.50/0.18 1.109 36.88   15.29  0.991 1.04    0.329  12.505
1.00/0.15  0.65/0.18 1.218 40.63   15.60  0.987 0.80    0.274  -1.890
1.00/0.15  0.42/0.15 1.066 36.83   16.02  0.994 2.28    0.509  0.865
1.00/0.15  0.42/0.16 1.054 40.47   16.70  0.991 3.13    0.582  0.713
1.00/0.15  0.42/0.17 1.039 36.93   16.04  0.994 3.98    0.634  0.648
1.00/0.15  0.42/0.19 1.032 36.93   16.04  0.994 3.12    0.581  0.714
1.00/0.15  0.42/0.20 1.039 36.93   16.04  0.994 1.76    0.448  1.128
1.00/0.15  0.42/0.25 1.045 36.93   16.04  0.994 0.16    0.073  -0.094
1.00/0.15  0.44/0.19 1.052 40.49   16.50  0.991 2.15    0.495  0.909
1.00/0.16  0.42/0.18 1.063 46.62   17.70  0.988 4.75    0.669  0.615
1.00/0.17  0.42/0.18 1.098 59.39   19.33  0.983 4.75    0.669  0.615
0.80/0.15  0.42/0.18 1.075 32.86   15.20  0.997 4.75    0.669  0.615
0.90/0.15  0.42/0.18 1.046 35.15   15.69  0.995 4.75    0.669  0.615
==================== ===== ======= ====== ===== ======= ====== ======

Table 13. k = 3 at ss

==================== ===== ======= ====== ===== ======= ====== =====
p / n (um)           ratio rleak n rdut n s n   rleak p rdut p s p
==================== ===== ======= ====== ===== ======= ====== =====
1.00/0.15  0.42/0.18 0.897 4.30    0.30   0.373 5.07    0.044  0.064
1.00/0.15  0.44/0.18 0.921 4.37    0.30   0.366 4.90    0.044  0.064
1.00/0.15  0.46/0.18 0.945 4.43    0.29   0.359 4.71    0.044  0.065
1.00/0.15  0.50/0.18 0.996 4.57    0.28   0.345 4.14    0.043  0.067
1.00/0.15  0.65/0.18 1.142 4.68    0.28   0.334 2.65    0.038  0.082
1.00/0.15  0.42/0.15 0.946 4.30    0.30   0.373 4.89    0.044  0.064
1.00/0.15  0.42/0.16 0.931 4.30    0.30   0.373 5.02    0.044  0.064
1.00/0.15  0.42/0.17 0.915 4.30    0.30   0.373 5.06    0.044  0.064
1.00/0.15  0.42/0.19 0.950 4.30    0.30   0.373 4.70    0.044  0.065
1.00/0.15  0.42/0.20 0.962 4.30    0.30   0.373 4.32    0.043  0.066
1.00/0.15  0.42/0.25 0.987 4.30    0.30   0.373 2.24    0.037  0.092
1.00/0.15  0.44/0.19 0.971 4.37    0.30   0.366 4.38    0.043  0.066
1.00/0.16  0.42/0.18 0.934 4.77    0.31   0.362 5.07    0.044  0.064
1.00/0.17  0.42/0.18 0.966 5.03    0.31   0.357 5.07    0.044  0.064
0.80/0.15  0.42/0.18 0.943 4.33    0.30   0.372 4.85    0.046  0.067
0.90/0.15  0.42/0.18 0.918 4.31    0.30   0.373 4.96    0.045  0.065
==================== ===== ======= ====== ===== ======= ====== =====

The chosen size (n stack 0.42 / 0.18) has a calibrated margin of 0.045. The
largest calibrated margin, 0.056, belongs to the n stack 0.42 / 0.19, which
centres the cell, but its r_leak,p at tt is 3.12, below the 3.91 of
eg_lkmon_inv_1, so the row rleak_p_growth_s2_s3 of the leakage bench
would read 0.80 and fail. With 0.42 / 0.18 the growth rows read as in
Table 14. The cost of the choice is 0.011 of margin. In return r_leak,p at
tt is 4.75 instead of 3.12, r_dut,p 0.669 instead of 0.581, and s_p 0.615
instead of 0.714. The n sense and the ss figures differ by less than 8%. The bare schematic at
ss reads 0.897, just outside the window, and the calibrated figure 0.945.

Table 14. r_leak growth of the chosen sizes, schematic

====== ============ ============ ============ ============
corner n, s1 to s2  n, s2 to s3  p, s1 to s2  p, s2 to s3
====== ============ ============ ============ ============
tt     3.18         1.06         2.21         1.21
ss     1.38         1.15         1.28         1.22
====== ============ ============ ============ ============

6 eg_lkmon_inv_s1_1
===================

The k = 1 candidates are given in Table 15 (`make sizing`, deck
benches/sizing_stack.sp with the s1 candidates), with the p stack as two single devices in parallel.

Table 15. k = 1, FO1 tp ratio

==================== ===== ===== ====== ====== ====== ==========
p / n (um)           tt    ss    margin tt cal ss cal margin cal
==================== ===== ===== ====== ====== ====== ==========
0.60/0.15  0.42/0.18 1.172 1.052 -0.072 1.184  1.100  -0.084
0.60/0.15  0.50/0.18 1.294 1.164 -0.194 1.306  1.212  -0.206
0.60/0.15  0.65/0.18 1.446 1.377 -0.346 1.458  1.425  -0.358
0.80/0.15  0.42/0.18 1.094 0.977 0.006  1.106  1.025  -0.006
0.80/0.15  0.50/0.18 1.206 1.080 -0.106 1.218  1.128  -0.118
0.80/0.15  0.65/0.18 1.346 1.274 -0.246 1.359  1.322  -0.259
1.00/0.15  0.42/0.18 1.048 0.934 0.034  1.060  0.982  0.040
1.00/0.15  0.50/0.18 1.154 1.030 -0.054 1.166  1.078  -0.066
1.00/0.15  0.65/0.18 1.288 1.213 -0.188 1.300  1.261  -0.200
1.00/0.16  0.42/0.18 1.101 0.976 -0.001 1.113  1.024  -0.013
1.00/0.18  0.42/0.18 1.160 1.017 -0.060 1.172  1.064  -0.072
1.00/0.20  0.42/0.18 1.253 1.106 -0.153 1.265  1.154  -0.165
1.00/0.25  0.42/0.18 1.460 1.267 -0.360 1.472  1.315  -0.372
1.00/0.15  0.42/0.15 1.113 0.988 -0.013 1.126  1.036  -0.026
1.00/0.15  0.42/0.16 1.092 0.972 0.008  1.104  1.020  -0.004
1.00/0.15  0.42/0.17 1.070 0.954 0.030  1.082  1.002  0.018
1.00/0.15  0.42/0.20 1.066 0.995 0.034  1.078  1.043  0.022
==================== ===== ===== ====== ====== ====== ==========

The leakage figures are given in Table 16 for tt and in Table 17 for ss.

Table 16. k = 1 at tt

==================== ===== ======= ====== ===== ======= ====== ======
p / n (um)           ratio rleak n rdut n s n   rleak p rdut p s p
==================== ===== ======= ====== ===== ======= ====== ======
0.60/0.15  0.42/0.18 1.172 7.80    6.53   1.122 1.67    0.662  1.585
0.60/0.15  0.50/0.18 1.294 7.82    6.46   1.120 0.13    0.078  -0.093
0.60/0.15  0.65/0.18 1.446 7.81    6.49   1.121 0.09    0.056  -0.063
0.80/0.15  0.42/0.18 1.094 9.04    7.40   1.100 1.72    0.644  1.482
0.80/0.15  0.50/0.18 1.206 9.06    7.30   1.098 0.13    0.078  -0.094
0.80/0.15  0.65/0.18 1.346 9.06    7.35   1.099 0.09    0.056  -0.064
1.00/0.15  0.42/0.18 1.048 10.93   8.64   1.077 1.77    0.623  1.378
1.00/0.15  0.50/0.18 1.154 10.95   8.51   1.075 0.14    0.077  -0.094
1.00/0.15  0.65/0.18 1.288 10.94   8.57   1.076 0.10    0.056  -0.064
1.00/0.16  0.42/0.18 1.101 20.64   13.96  1.028 1.77    0.623  1.378
1.00/0.18  0.42/0.18 1.160 34.48   19.31  1.008 1.77    0.623  1.378
1.00/0.20  0.42/0.18 1.253 66.61   26.68  0.993 1.77    0.623  1.377
1.00/0.25  0.42/0.18 1.460 115.17  32.25  0.987 1.77    0.623  1.378
1.00/0.15  0.42/0.15 1.113 10.93   8.64   1.077 0.27    0.145  -0.218
1.00/0.15  0.42/0.16 1.092 10.93   8.65   1.077 0.53    0.264  -0.684
1.00/0.15  0.42/0.17 1.070 10.93   8.65   1.077 1.01    0.433  50.241
1.00/0.15  0.42/0.20 1.066 10.93   8.64   1.077 0.30    0.163  -0.262
==================== ===== ======= ====== ===== ======= ====== ======

Table 17. k = 1 at ss

==================== ===== ======= ====== ===== ======= ====== =====
p / n (um)           ratio rleak n rdut n s n   rleak p rdut p s p
==================== ===== ======= ====== ===== ======= ====== =====
0.60/0.15  0.42/0.18 1.052 2.89    0.40   0.585 2.80    0.073  0.144
0.60/0.15  0.50/0.18 1.164 3.04    0.38   0.543 2.23    0.068  0.168
0.60/0.15  0.65/0.18 1.377 2.97    0.39   0.562 1.02    0.049  4.370
0.80/0.15  0.42/0.18 0.977 2.73    0.39   0.605 3.02    0.069  0.128
0.80/0.15  0.50/0.18 1.080 2.87    0.37   0.560 2.41    0.064  0.147
0.80/0.15  0.65/0.18 1.274 2.80    0.38   0.580 1.10    0.047  0.927
1.00/0.15  0.42/0.18 0.934 2.70    0.39   0.609 3.24    0.065  0.116
1.00/0.15  0.50/0.18 1.030 2.83    0.37   0.563 2.58    0.061  0.130
1.00/0.15  0.65/0.18 1.213 2.77    0.38   0.583 1.18    0.045  0.519
1.00/0.16  0.42/0.18 0.976 3.22    0.41   0.555 3.24    0.065  0.116
1.00/0.18  0.42/0.18 1.017 3.52    0.43   0.535 3.24    0.065  0.116
1.00/0.20  0.42/0.18 1.106 4.29    0.45   0.500 3.24    0.065  0.116
1.00/0.25  0.42/0.18 1.267 4.68    0.46   0.487 3.24    0.065  0.116
1.00/0.15  0.42/0.15 0.988 2.70    0.39   0.609 3.11    0.064  0.118
1.00/0.15  0.42/0.16 0.972 2.70    0.39   0.609 3.20    0.065  0.116
1.00/0.15  0.42/0.17 0.954 2.70    0.39   0.609 3.23    0.065  0.116
1.00/0.15  0.42/0.20 0.995 2.70    0.39   0.609 2.56    0.061  0.131
==================== ===== ======= ====== ===== ======= ====== =====

The size chosen here (p 2 x 1.00 / 0.15, n 0.42 / 0.18) has the largest
calibrated margin, 0.040, but it is not centred. Its tt figure lies 0.040
below the top of the window and its ss figure 0.082 above the bottom.
Every other size in the two-chain floor plan raises the tt ratio, because
the p fingers are at their widest and shortest and the n device at its
narrowest,
and the n length of 0.18 gives the weakest pull-down at tt. The n lengths
0.15, 0.16, 0.17 and 0.20 also drop r_leak,p at tt to 1.01 or less, so the
p sense of a k = 1 cell would barely move its output or move it the wrong
way. With the chosen size r_leak,n is 10.9 at tt and 2.70 at ss, and
r_leak,p 1.77 and 3.24.

7 eg_roen_nand2_1
=================

The NAND has the monitor's series count in both networks, but only PA and NA
switch with A. Pon1, Pon2, NB and Non are always on while the ring runs, so
their middle nodes stay at the rails, and its A input carries half the gate
area of a two-chain eg_lkmon_inv_1 input. With the provisional sizes it is
therefore much faster than that monitor stage. The candidates are given in
Table 18 (`make sizing`, deck benches/sizing_enable.sp). Pon1 is
1.00 / 0.15, Pon2 and PA are two fingers and every device not in the table
keeps its provisional size. nand1 is the provisional size.

Table 18. NAND candidates, W / L in um

========= =========== =========== =========== =========== ===========
candidate PA          PB          NA          NB          Non
========= =========== =========== =========== =========== ===========
nand1     1.00 / 0.15 1.00 / 0.15 0.42 / 0.18 0.42 / 0.18 0.65 / 0.15
nand2     1.00 / 0.15 0.42 / 0.15 0.42 / 0.18 0.42 / 0.18 0.65 / 0.15
nand3     1.00 / 0.25 1.00 / 0.15 0.42 / 0.18 0.42 / 0.18 0.65 / 0.15
nand4     1.00 / 0.25 1.00 / 0.15 0.42 / 0.18 0.42 / 0.18 0.42 / 0.15
nand5     1.00 / 0.22 1.00 / 0.15 0.42 / 0.18 0.42 / 0.18 0.42 / 0.25
nand6     1.00 / 0.24 1.00 / 0.15 0.42 / 0.18 0.42 / 0.30 0.42 / 0.30
nand7     1.00 / 0.24 1.00 / 0.15 0.42 / 0.18 0.42 / 0.36 0.42 / 0.36
nand8     1.00 / 0.24 1.00 / 0.15 0.42 / 0.18 0.42 / 0.50 0.42 / 0.50
nand9     1.00 / 0.23 1.00 / 0.15 0.42 / 0.18 0.42 / 0.33 0.42 / 0.33
nand10    1.00 / 0.23 1.00 / 0.15 0.42 / 0.18 0.42 / 0.34 0.42 / 0.34
nand11    1.00 / 0.22 1.00 / 0.15 0.42 / 0.18 0.42 / 0.33 0.42 / 0.33
nand12    1.00 / 0.24 1.00 / 0.15 0.42 / 0.18 0.42 / 0.33 0.42 / 0.33
========= =========== =========== =========== =========== ===========

The FO1 ratio of the NAND in its own chain with B high, and the A to Y
errors against eg_lkmon_inv_1 measured in the two ways, are given in
Table 19. "own" compares each cell in its own FO1 chain. "ring" compares the
NAND as stage 4 of an eg_lkmon_inv_1 chain, its place in the ring, with
stage 4 of the eg_lkmon_inv_1 chain. The enable bench (benches/enable.sp)
takes the ring comparison as roen_delay_error_pct and prints the own-chain
figure beside it. Each error is the larger of the tpLH and tpHL errors,
with its sign. The reference delays (tpLH and tpHL) are 181.7 and 177.2 ps
at tt and 291.6 and 323.1 ps at ss.

Table 19. NAND ratio and delay errors, percent

========= ======== ======== ========= ======== ======== =========
candidate tt ratio tt own % tt ring % ss ratio ss own % ss ring %
========= ======== ======== ========= ======== ======== =========
nand1     0.901    -44.4    -23.4     0.803    -42.2    -23.9
nand2     0.901    -47.9    -26.0     0.804    -46.0    -26.4
nand3     1.294    -25.5    -14.8     1.113    -23.8    -13.8
nand4     1.265    -20.9    +9.8      1.089    -18.7    +7.8
nand5     1.143    -20.2    -5.8      0.996    -18.5    -4.1
nand6     1.198    -12.3    +7.3      1.043    -11.0    +5.2
nand7     1.187    -7.4     +10.5     1.032    +8.5     +12.5
nand8     1.179    +18.8    +26.2     1.022    +22.1    +31.3
nand9     1.159    -10.9    +6.4      1.011    -9.3     +7.7
nand10    1.158    -10.1    +7.5      1.009    -8.3     +9.0
nand11    1.125    -12.0    +5.7      0.984    -10.5    +7.0
nand12    1.192    -9.8     +7.4      1.037    -8.0     +8.4
========= ======== ======== ========= ======== ======== =========

The delays behind Table 19 are given in Table 20, in ps.

Table 20. NAND delays, ps

========= ========= ========= ========== ========== ========= ========= ========== ==========
candidate tt own LH tt own HL tt ring LH tt ring HL ss own LH ss own HL ss ring LH ss ring HL
========= ========= ========= ========== ========== ========= ========= ========== ==========
nand1     101.1     112.3     139.1      139.5      168.7     210.1     221.8      259.7
nand2     94.8      105.2     134.6      134.7      157.6     195.9     214.7      250.0
nand3     170.9     132.1     199.0      150.9      273.9     246.2     313.8      278.6
nand4     177.3     140.2     199.6      161.6      286.1     262.7     314.4      300.5
nand5     161.7     141.4     183.3      167.0      262.2     263.3     288.2      309.8
nand6     186.1     155.4     195.0      183.7      299.8     287.5     306.8      336.9
nand7     194.9     164.1     195.4      195.9      316.4     306.7     307.4      363.4
nand8     215.8     183.1     196.3      223.6      355.9     348.4     308.4      424.0
nand9     183.0     157.9     189.6      188.6      296.3     293.1     298.2      347.8
nand10    184.4     159.3     189.7      190.6      299.0     296.3     298.3      352.2
nand11    175.4     155.9     183.9      187.4      284.6     289.3     289.2      345.7
nand12    190.5     159.8     195.2      189.8      308.1     297.1     307.1      350.1
========= ========= ========= ========== ========== ========= ========= ========== ==========

The best schematic candidate is nand12. Its largest errors are -9.8% (own,
tpHL) and +7.4% (ring, tpLH) at tt, and -8.0% (own, tpHL) and +8.4% (ring,
tpHL) at ss. Its own-chain ratio is 1.192 at tt and 1.037 at ss, so it
misses the 0.9 to 1.1 window at tt. As stage 4 of the eg_lkmon_inv_1 chain
it reads 1.029 at tt and 0.877 at ss. It was not drawn, because the
extracted layouts of section 8 reach both goals with more margin.

The provisional size (nand1) is 23% to 24% fast in the ring and 42% to 44%
in its own chain. A narrower PB (nand2) removes output capacitance and makes
it faster still, so PB stays 1.00 / 0.15. A longer PA slows the pull-up and
adds gate area to the A input, which narrows the gap between the own chain
and the ring. Weaker always-on devices (Non 0.42 wide, NB and Non longer)
slow the pull-down without touching the A input. The own chain stays 13% to
17% faster than the ring position on the falling edge, because its load is
the NAND's own A input, so both falling-edge errors can only sit near
-9% and +8%. A shorter PA (nand11, 0.22) lowers the tt ratio to 1.125 but
moves the own-chain error to -12.0%, and no candidate meets both goals at
tt.

8 eg_roen_nand2_1 on extracted layouts
======================================

The NAND was sized on its own layout, because its floor plan differs from
the monitor's and no offset carries over. Eight size sets were drawn by
eg::roen, extracted by `signoff extract` and run on the enable and standard
benches at tt and ss. The sweep was made by a one-off script that is not
kept. Its sets are given in Table 21, in the order they were run, with every
device not listed at its size of Table 1 and PB at 1.00 / 0.15.

Table 21. NAND layouts, W / L in um

==== =========== =========== =========== =========== =========== ======
set  Pon1        Pon2, PA    NA          NB          Non         sites
==== =========== =========== =========== =========== =========== ======
v1   1.00 / 0.15 0.67 / 0.15 0.42 / 0.50 0.42 / 0.18 0.65 / 0.15 9
v2   1.00 / 0.15 0.67 / 0.15 0.42 / 0.40 0.42 / 0.18 0.65 / 0.15 8
v3   1.00 / 0.15 0.67 / 0.15 0.42 / 0.35 0.42 / 0.25 0.65 / 0.15 8
v4   1.00 / 0.15 0.50, 0.67  0.42 / 0.50 0.42 / 0.18 0.65 / 0.15 9
v5   1.00 / 0.15 0.67 / 0.15 0.42 / 0.45 0.42 / 0.18 0.65 / 0.15 9
v6   0.85 / 0.15 0.67 / 0.15 0.42 / 0.45 0.42 / 0.18 0.65 / 0.15 9
v7   1.00 / 0.15 0.67 / 0.15 0.42 / 0.42 0.42 / 0.20 0.65 / 0.15 8
v8   0.85 / 0.15 0.67 / 0.15 0.42 / 0.40 0.42 / 0.18 0.65 / 0.15 9
==== =========== =========== =========== =========== =========== ======

In v4 Pon2 is 0.50 and PA 0.67. The results are given in Table 22. The
ratio is that of the NAND's own FO1 chain on the standard bench, and the
error is roen_delay_error_pct of the enable bench (the NAND as stage 4 of an
eg_lkmon_inv_1 chain). The eg_lkmon_inv_1 stage reads 218.1 ps (tpLH) and
210.3 ps (tpHL) at tt, and 343.1 ps and 361.0 ps at ss.

Table 22. NAND layouts, extracted

==== ======== ======== ========== ========== ======== ======== ========== ==========
set  tt ratio ss ratio tt LH (ps) tt HL (ps) tt error ss error ss LH (ps) ss HL (ps)
==== ======== ======== ========== ========== ======== ======== ========== ==========
v1   0.954    0.922    226.8      219.6      4.4      3.2      354.1      371.5
v2   1.021    0.978    220.2      193.1      8.2      9.4      343.2      327.1
v3   1.056    1.009    217.5      185.5      11.8     13.4     338.6      312.6
v4   0.991    0.957    249.2      220.3      14.3     14.0     391.0      372.6
v7   1.005    0.964    221.6      199.6      5.1      6.5      345.5      337.4
==== ======== ======== ========== ========== ======== ======== ========== ==========

v5 reached 0.985 and an error of 2.5% at tt, and v8 1.032 and 8.0%. Their ss
runs and those of v6 were not read, because the 9-site layouts (v1, v4, v5,
v6 and v8) fail signoff's drc item with tap and implant errors at the right
end of the p row (diff/tap.11, nsd.10b, psd.10b, licon.7), where the 8-site
layouts pass. v7 was drawn beside the two-chain monitor stage. It keeps
eight sites, its ratio lies 0.095 and 0.064 inside the window, and its error
is 5.1% at tt and 6.5% at ss. The drawn NAND is v7 with PA and NB lengthened
for the four-chain stage (section 1.1). The provisional layout (two fingers
of 1.00 in Pon2 and PA, NA and NB at 0.42 / 0.18) read 0.948 and 0.876 with
errors of 20.6% and 21.1% on the same benches.

The two-chain monitor cells were drawn with two pull-up chains of
1.00 / 0.15 um and the n stacks of Table 1. On their extracted netlists and
that of v7 the standard bench under `signoff run` gave the figures of
Table 23.

Table 23. FO1 tp ratio of the two-chain cells and v7, extracted

================= ======== ========
cell              tt       ss
================= ======== ========
eg_lkmon_inv_1    1.037    0.951
eg_lkmon_inv_s3_1 1.037    0.948
eg_lkmon_inv_2    1.039    0.953
eg_roen_nand2_1   1.005    0.964
================= ======== ========

The k = 3 cell reads within 0.002 of eg_lkmon_inv_1, where the calibrated
schematic of Table 2 predicted 1.034 and 0.945.

The drawn cells, with four-chain pull-ups at L 0.20 um (eight chains in
eg_lkmon_inv_2) and the lengthened NAND, read the figures of Table 23a on
the standard bench in the `make check` run of commit f99997f, apart from
eg_lkmon_inv_lvtpu_1. That cell, with the n stack of section 9, reads its
row under `signoff sim signoff/egleakmon.toml standard` on the cells of
commit b76c42b, in which every other cell reads as in the make check run.
Every ratio lies inside the window of 0.9 to 1.1. The NAND's delay error in
the enable bench of the make check run is 1.56% at tt and 2.43% at ss,
against 10%.

Table 23a. FO1 tp ratio of the drawn cells, extracted

==================== ======== ========
cell                 tt       ss
==================== ======== ========
eg_lkmon_inv_s1_1    1.080    0.987
eg_lkmon_inv_1       1.045    0.959
eg_lkmon_inv_s3_1    1.040    0.959
eg_lkmon_inv_2       1.046    0.960
eg_lkmon_inv_lvtpu_1 1.013    0.939
eg_roen_nand2_1      1.022    0.969
==================== ======== ========

9 eg_lkmon_inv_lvtpu_1
======================

eg_lkmon_inv_lvtpu_1 is a k = 2 monitor cell with two pull-up chains of
two in pfet_01v8_lvt at L 0.35 um. The header and the footer have the sizes
of the hvt cells. The specification fixes only the pull-up's device and
length, so the lvt finger width and the n stack are chosen. The cell is
drawn with lvt fingers of 0.42 um and an n stack at L 0.18 um whose device
at Y (Xpd2) is 0.42 um wide and whose device beside the footer (Xpd1) is
0.65 um wide.

The candidates come from the lvt decks of `make sizing`
(build/sizing/CORNER/sizing_lvt.log) on commit da29cdc, which run
benches/sizing_stack.sp on subcircuit mon_lvt of benches/sizing_cells.sp.
mon_lvt takes the width of the n device beside the footer as parameter nb,
and a candidate whose nb differs from the stack width carries it in its
name (_nb65). The wider lvt fingers, over an n stack of 0.42 um, are given
in Table 25, and the 0.42 um fingers in Table 26.

Table 25. lvt finger width, n stack 0.42 / 0.18 um, FO1 tp ratio

==================== ===== ===== ======
p / n (um)           tt    ss    margin
==================== ===== ===== ======
0.50/0.35  0.42/0.18 0.863 0.756 -0.144
0.60/0.35  0.42/0.18 0.812 0.710 -0.190
0.80/0.35  0.42/0.18 0.737 0.638 -0.262
1.00/0.35  0.42/0.18 0.684 0.589 -0.311
==================== ===== ===== ======

The ratio falls as the fingers widen, because the lvt gates at L 0.35 um
load the driving stage more than they speed its rising edge. The least width
that the lvt models bin, 0.42 um, is therefore kept, and the pull-down is
strengthened instead. A uniform n stack costs the p sense, because the
off stack leaks more as its device at Y widens, by far more than its width,
although 0.42 um to 0.50 um lies within one model bin of nfet_01v8 (W
0.42 um to 0.52 um at L 0.18 um). In the nfet_01v8 models the off stack
leaks least with 0.42 um at Y, and widening only the device beside the
footer keeps its leakage near that of the 0.42 um stack while it still
lifts the pull-down. The n stacks at a pull-up of 0.42 / 0.35 um are given
with their r_leak,p in Table 26.

Table 26. eg_lkmon_inv_lvtpu_1, n device at Y / beside the footer, L 0.18 um

=========== ======== ======== ====== =========== ===========
n (um)      ratio tt ratio ss margin rleak p tt  rleak p ss
=========== ======== ======== ====== =========== ===========
0.42 / 0.42 0.916    0.808    -0.092 2.48        1.06
0.44 / 0.44 0.938    0.832    -0.068 1.64        1.03
0.46 / 0.46 0.961    0.857    -0.043 0.998       0.987
0.48 / 0.48 0.984    0.883    -0.017 0.599       0.934
0.50 / 0.50 1.007    0.909    0.009  0.367       0.869
0.52 / 0.52 1.031    0.935    0.035  0.233       0.795
0.55 / 0.55 1.067    0.975    0.033  0.127       0.675
0.60 / 0.60 1.095    1.039    0.005  0.192       0.497
0.42 / 0.50 0.953    0.851    -0.049 1.43        1.06
0.42 / 0.55 0.968    0.868    -0.032 1.31        1.06
0.42 / 0.60 0.979    0.880    -0.020 1.34        1.06
0.42 / 0.65 0.987    0.887    -0.013 1.39        1.06
0.44 / 0.65 1.004    0.903    0.003  0.798       1.03
=========== ======== ======== ====== =========== ===========

r_leak,n is 8.5e-5 at tt and 2.9e-3 to 3.2e-3 at ss for every candidate of
Table 26,
because the lvt chains outleak the footer by orders of magnitude in mode 00
(design review, finding 2). A uniform stack that keeps r_leak,p above 1 at
tt (0.44 um or less) leaves the ss ratio at 0.832 or below. The template's
n row holds 0.65 um at most. With the bottom device at that width, 0.44 um
at Y instead of 0.42 um lifts the ratio by 0.017 (tt) and 0.016 (ss) but
puts r_leak,p at tt at 0.798. Of the candidates with r_leak,p above 1 at
both corners, 0.42 / 0.65 um has the highest ratio, and it is the one
drawn.

Its extracted netlist reads 1.013 at tt and 0.939 at ss under the standard
bench (Table 23a), 0.026 and 0.052 above the schematic, so the nearest
limit of the window lies 0.039 away, at ss. Its extracted r_leak,p is 1.61
at tt and 1.79 at ss (Leakage report, section 2.4). It lies above the
schematic's 1.39 and 1.06, because the drawn junctions differ from the
deck's estimates.

10 eg_dlycfg_inv_1 and eg_dlycfg_inv_2
======================================

Each delay-select inverter is a main inverter with two legs beside it. A
leg is an enable device at the rail in series with an A device at Y, in
both networks, and select inverters give the p enables their active-low
level. D0 enables leg 1 and D1 leg 2. The A devices and the select
inverters are 0.15 um long, every n device is 0.42 um wide, and the legs
are weighted by the lengths of their enables and by the A widths. The
candidates are given in Table 27 (`make sizing`, deck
benches/sizing_dlycfg.sp, whose devices carry no junction areas). Leg 1 has
its A p device and its p enable at the widths shown, with the p enable at
L 0.30 um except in c3 (0.15 um), and leg 2 has its p enable at L 0.15 um.

Table 27. Delay-select candidates, W / L in um

==== ===== ======== ======== ========== ========== =========== ===========
cand drive main p   main n   leg 1 A p  leg 2 A p  enables p   n enables L
==== ===== ======== ======== ========== ========== =========== ===========
c1   1     2 x 0.80 1 x 0.42 0.42       1.00       0.75 / 0.75 0.60 / 0.15
c2   1     2 x 0.80 2 x 0.42 0.42       1.00       0.75 / 0.75 0.60 / 0.15
c3   1     2 x 0.80 1 x 0.42 0.60       1.00       0.75 / 0.75 0.30 / 0.15
c4   1     2 x 0.80 1 x 0.42 0.60       0.60       0.42 / 0.42 0.60 / 0.30
c5   1     2 x 0.80 1 x 0.42 0.60       1.00       0.75 / 0.75 1.00 / 0.50
c6   1     2 x 0.90 1 x 0.42 0.60       1.00       0.75 / 0.75 1.00 / 0.50
c7   1     2 x 1.00 1 x 0.42 0.60       1.00       0.75 / 0.75 1.00 / 0.50
c8   2     4 x 0.90 2 x 0.42 0.60       1.00       0.75 / 0.75 1.00 / 0.50
c9   2     4 x 1.00 2 x 0.42 0.60       1.00       0.75 / 0.75 1.00 / 0.50
==== ===== ======== ======== ========== ========== =========== ===========

The FO1 tp ratio of every code is given in Table 28. The ratio climbs with
the code at every candidate, by about 0.16 at tt and 0.11 at ss for drive
1, while the ss figures sit 0.04 to 0.10 below those at tt. A second n
finger in the main inverter (c2) lifts every code by 0.12 to 0.22. Weaker
p legs (c4) lift every code, and longer n enables (c5 against c3) shift
the step between codes 01 and 10 but leave the climb much as it was.

Table 28. Delay-select candidates, FO1 tp ratio by code D1 D0

==== ===== ===== ===== ===== ===== ===== ===== =====
cand tt 00 tt 01 tt 10 tt 11 ss 00 ss 01 ss 10 ss 11
==== ===== ===== ===== ===== ===== ===== ===== =====
c1   1.028 1.109 1.134 1.191 0.981 1.032 1.053 1.087
c2   1.249 1.297 1.311 1.347 1.149 1.177 1.189 1.208
c3   1.002 1.091 1.107 1.168 0.951 1.008 1.023 1.059
c4   1.055 1.137 1.144 1.206 1.005 1.052 1.059 1.093
c5   1.007 1.100 1.100 1.179 0.959 1.015 1.022 1.070
c6   0.984 1.076 1.075 1.153 0.940 0.995 1.001 1.048
c7   0.964 1.054 1.053 1.130 0.924 0.978 0.983 1.030
c8   1.004 1.058 1.056 1.105 0.952 0.984 0.987 1.016
c9   0.981 1.034 1.032 1.081 0.933 0.965 0.967 0.996
==== ===== ===== ===== ===== ===== ===== ===== =====

The schematic delays of the chosen candidates are given in Table 29.

Table 29. Chosen candidates, FO1 delay (mean of tpLH and tpHL), ps

==== ===== ===== ===== ===== ===== ===== ===== =====
cand tt 00 tt 01 tt 10 tt 11 ss 00 ss 01 ss 10 ss 11
==== ===== ===== ===== ===== ===== ===== ===== =====
c7   63.7  52.8  48.6  42.2  102.4 86.2  79.2  69.5
c9   47.0  42.7  40.8  37.6  75.7  69.3  66.2  61.4
==== ===== ===== ===== ===== ===== ===== ===== =====

eg_dlycfg_inv_2 is drawn at c9. The drive 2 cell keeps the legs of drive
1 beside a main inverter of twice the strength, so its codes span about
half the ratio and half the delay range of drive 1. eg_dlycfg_inv_1 was
first drawn at c7. Its extracted netlist read 0.962 to 1.107 at tt and
0.921 to 1.012 at ss in a scratch chain measured on the first edges, and a
schematic probe of c7 put every code about 0.035 lower with the leg 1 A
pfet at 1.00 um instead of 0.60 um. The leg 1 A pfet was therefore widened
to 0.75 um, which centres those figures. The standard bench measures the
second period, where code 00 reads lower, and gives the extracted figures
of Table 30 (`signoff run` of `make check` on commit eee2520).

Table 30. Drawn delay-select inverters, extracted FO1 tp ratio

=============== ===== ===== ===== ===== ===== ===== ===== =====
cell            tt 00 tt 01 tt 10 tt 11 ss 00 ss 01 ss 10 ss 11
=============== ===== ===== ===== ===== ===== ===== ===== =====
eg_dlycfg_inv_1 0.912 1.002 1.013 1.095 0.873 0.933 0.945 1.001
eg_dlycfg_inv_2 0.945 1.002 1.008 1.062 0.901 0.938 0.946 0.982
=============== ===== ===== ===== ===== ===== ===== ===== =====

eg_dlycfg_inv_2 lies inside the window at every code and corner, 0.0005
from the lower limit at ss code 00. The eight figures of eg_dlycfg_inv_1
span 0.222, more than the window's 0.2, so no main or leg width centres
them, and its row is missed at ss code 00. Narrowing the span needs legs
that add to the pull-up and the pull-down in the same proportion as the
main inverter, or disabled legs whose inner nodes do not load Y.

11 Runs
=======

Every figure in this report comes from the logs of the sizing decks, each
run in build/sizing/CORNER by the command of its `sizing` rule in the
Makefile, with ngspice 45, one thread and gmin 1e-18 S. Each run folder build/sizing/CORNER holds the
corner.spice of Table 5 and the kit's libs.tech/combined/spinit as
.spiceinit, which sets ngbehavior=hsa as the characteriser and signoff do.
The decks, their candidates and the number of result lines that the
Makefile requires are given in Table 24. The enable deck prints the
reference chain once beside the two chains of every candidate, and the
leakage lines count r_leak,n and r_leak,p.

Table 24. Sizing decks

============================= ==================== ========== =========== =============
deck                          cell                 candidates ratio lines leakage lines
============================= ==================== ========== =========== =============
sizing_stack.sp, s1           eg_lkmon_inv_s1_1    17         17          34
sizing_stack.sp, s2           eg_lkmon_inv_1       11         11          22
sizing_stack.sp, s3           eg_lkmon_inv_s3_1    16         16          32
sizing_stack.sp, d2           eg_lkmon_inv_2       1          1           2
sizing_stack.sp, lvt          eg_lkmon_inv_lvtpu_1 17         17          34
sizing_enable.sp              eg_roen_nand2_1      12         25          0
sizing_dlycfg.sp              eg_dlycfg_inv_1, _2  9          36          0
============================= ==================== ========== =========== =============

The monitor candidates run through one deck, benches/sizing_stack.sp.
make writes a copy of it for each cell into build/sizing/CORNER, with the
candidate subcircuit and the size lists that the Makefile holds
(SIZING_STACKS), and runs that copy as sizing_s1.log and so on. The s1, s2,
s3 and d2 figures of this report equal those of the four decks that it
replaced.

Each monitor deck also prints the six leakage figures and the eight port
currents (fA) of every candidate. The tables of this report were made from
the logs by study/sizing_table.py, whose checks run with
`pytest study`::

    make -j2 sizing
    python3 study/sizing_table.py build/sizing

12 Open items
=============

The following points are open or missed:

- eg_dlycfg_inv_1 misses the tp ratio window at ss code 00 (0.873), and
  eg_dlycfg_inv_2 meets it with 0.0005 to spare at ss code 00 (section 10).

- Every figure is from schematics with estimated junction areas and no
  wiring. The calibration uses one extracted cell, the two-chain
  eg_lkmon_inv_1, and assumes that the k = 1 and k = 3 cells and
  eg_lkmon_inv_2 carry the same offset. The standard bench on their
  extracted netlists decides (Table 23a).
- The sizing decks model two pull-up chains at L 0.15 um, so this report
  has no schematic figure of the four-chain stacks, and the n stacks of
  sections 4 to 6 were not chosen again against them.
- The schematic NAND candidates of section 7 miss either the ratio window
  or the delay limit at tt. The drawn NAND was sized on extracted layouts
  instead (section 8), by a script that is not kept, so those figures
  cannot be made again by a make target.
- The nine-site layouts of section 8 failed signoff's drc item at the
  right end of the p row. The drawn nine-site NAND passed signoff's drc,
  lvs and abutment items in the make check run of f99997f.
- r_leak,n at -40 C (design review, finding 8) was not computed. The k = 2
  deck run at tt and -40 C did not converge in its DC operating point at
  gmin 1e-18 S, and the sizing decks have no transient fallback.
- The stretch rows of the leakage bench are missed on schematics at both
  corners. r_dut of eg_lkmon_inv_1 is 17.3 (n) and 0.76 (p) at tt and 0.35
  (n) and 0.053 (p) at ss, against 38.5. The DUT share is 1.00 (n) and 0.73
  (p) at tt and 0.45 (n) and 0.08 (p) at ss, against 0.9. At ss and 100 C the
  junction current of the diffusions on the output side exceeds the DUT's
  channel current in both senses, and in the p sense by more than ten times.
  No stack size in the floor plan changes this by more than a few percent.
- At tt the p-sense figures swing strongly with the n stack size, because
  the off current of nfet_01v8 at 25 C changes by orders of magnitude
  between model bins. For k = 1 every n length in Table 16 but 0.18 gives
  r_leak,p of 1.01 or less, and for every k an n stack 0.50 wide or wider
  gives at most 1.04. The chosen n stack 0.42 / 0.18 sits at the low end of
  that current, and at ss it sits on the bin edge noted in eg_lkmon_inv_1
  schematic sizing, section 3. There the n stack of eg_lkmon_inv_1 carries
  0.0008 fA in the p sense, against 1.0 pA of junction current into VNB.
- r_leak,n of eg_lkmon_inv_1 at tt is 34.8 here, against about 8 in the
  probe of architecture, section 1.3 (Table 5). The footer carries 44 fA
  here. The probe's settings (spinit, AS and AD) are not recorded, and the
  cause was not found.
- eg_lkmon_inv_2 is modelled with twice the junction area of
  eg_lkmon_inv_1, so its schematic ratio equals that of eg_lkmon_inv_1 by
  construction. Its drawn layout will share contacts and differ.
- The two older decks of `make sizing` (benches/sizing_inv_1.sp and
  benches/fo1_schematic.sp) were not run again with the kit's spinit.
- The crossover temperatures, the sensitivity from C0 or C1 moved by 10 mV
  and the gmin share were not computed here.
