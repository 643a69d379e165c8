.. -----------------------------------------------------------------------------
.. leakage.rst     leakage figures of the monitor inverters
.. -----------------------------------------------------------------------------

===============================================================================
egleakmon leakage
===============================================================================

1 Design
========

The leakage bench runs under signoff on the extracted netlists of
eg_lkmon_inv_s1_1, eg_lkmon_inv_1 and eg_lkmon_inv_s3_1 (stack number k = 1,
2 and 3), of eg_lkmon_inv_lvtpu_1 and of the kit's sky130_fd_sc_hd__inv_1, at tt_025C_1v80 and
ss_100C_1v60. It is a command bench (char/bench.tcl). The held-output points
run in one ngspice session for each cell, and the t_leak chains and the
output capacitance in a deck of their own (benches/leakage.sp). gmin is
1e-18 S and reltol 1e-4 in every analysis, with one thread. Every figure of
this report uses the kit's libs.tech/combined models, which signoff loads.
Section 5 sets the k = 2 figures beside those of libs.tech/ngspice.

1.1 Held output
---------------

Each cell sits alone with every port on its own source and Y held at VDD/2.
The n sense has C1 C0 = 0 0 and A = 1, and the p sense C1 C0 = 1 1 and
A = 0. Currents are counted out of the cell into VGND and VNB and into the
cell from VPWR and VPB. The figures of each sense are given in Table 1.

.. list-table:: Table 1. Held-output figures
   :header-rows: 1
   :widths: 18 41 41

   * - figure
     - n sense
     - p sense
   * - r_leak
     - (I(VGND) + I(VNB)) / (I(VPWR) + I(VPB))
     - (I(VPWR) + I(VPB)) / (I(VGND) + I(VNB))
   * - net current
     - current that leaves Y into the cell
     - current that enters Y from the cell
   * - DUT share s
     - I(VGND) over the net current
     - I(VPWR) over the net current
   * - r_dut
     - I(VGND) / (abs I(VNB) + abs I(VPWR) + abs I(VPB))
     - I(VPWR) / (abs I(VPB) + abs I(VGND) + abs I(VNB))
   * - gmin share
     - junction count x gmin x VDD/2 over the DUT current
     - the same

The junction count is the number of drain and source terminals of the
sense's own network that are not on a rail: 3, 5 and 7 on the n side and
5, 9 and 13 on the p side for k = 1, 2 and 3. The gate currents (A, C1 and
C0) read exactly zero, because the models carry no gate tunnelling.

A branch current of a source whose node sits at 1.8 V is resolved to no
better than about 1e-16 A, the last bit of the device currents summed at
that node. Each point is therefore solved three times, with every source
moved by the same shift, and each current is read where its own node sits
nearest 0 V. The references are given in Table 1a.

.. list-table:: Table 1a. References of a held-output point
   :header-rows: 1
   :widths: 16 24 60

   * - reference
     - shift of every source
     - currents read there
   * - ground
     - 0
     - I(VGND), I(VNB) and the low inputs
   * - supply
     - -VDD
     - I(VPWR), I(VPB) and the high inputs
   * - output
     - -VDD/2
     - the net current, with Y at 0 V

Each solve follows a reset, so that none starts from another's solution.
A point counts as a DC value only when all three solves are DC solutions,
agree on every node within 1 mV once the shift is removed, and close KCL
within 1% of the net current (the currents of the rails and inputs, each
from its own reference, against the output's). A marker node, 1 uA into
1 MOhm and 1 F, reads 1 V only from a DC solution, and a solve whose marker
is off by more than 1 uV, which is what ngspice's transient fallback
leaves, is none. A point without a DC value is printed as such, with its
cause, and enters no figure. The bench prints the node agreement
(node_agreement_mv) and the closure (kcl_closure_pct) of every point, and
the p-side currents as the ground reference reads them, at VDD, for
comparison.

1.2 t_leak and the ring history
-------------------------------

t_leak is measured on eg_lkmon_inv_1 driven by a standard-mode copy of
itself and loaded by another, from the input crossing VDD/2 to the output
crossing VDD/2. A first run starts from DC and gives the DC-start value and
the time at which the load's output crosses VDD/2. A second run repeats
the first edge, returns the input to the other level 3 ns after that
crossing (the time the rest of the ring takes), and brings the slow-edge
level again 3 ns later. The input is thus held at the level of the slow
edge for the whole first leakage edge, and the isolated stack nodes start
the measured edge where the first one left them, as in a running ring. Each
run stops at its crossing, 10 s of simulated time after its last input
edge, or after 20,000 time points. A pilot run from DC with 10 ms steps
sets the largest step of the two runs to 1/500 of the load's crossing time.

The sensitivity moves C0 (n sense) or C1 (p sense) by 10 mV each way, the
same as a 10 mV shift of the DUT's threshold. n vT comes from the held DUT
current at both offsets, and the sensitivity is n vT x d ln(t_leak) / dVth
from the two t_leak values with the ring history.

1.3 Output capacitance
----------------------

For the second method of section 3, the bench ramps the output of the same
driver, monitor and load set by 0.1 VDD in 1 us around the middle of its
leakage swing (0.75 VDD in the n sense and 0.25 VDD in the p sense) and
reads the capacitance from the displacement current. It carries the
monitor's drains and wiring, the stack nodes behind the on stack and the
load's input.

2 Results
=========

The figures come from `signoff sim signoff/egleakmon.toml leakage` at each
corner on the tree of commit 6d77b25, which gives the same figures as the
CI runs named in the closing note of the change. The whole bench took
about 14 s a corner on one core. Every figure is printed again by every CI
run, under `signoff run`. Every point of both corners is a DC value, with
its three references within 0.1 mV and its KCL closure within 0.03%.

2.1 Ratios and shares
---------------------

The held-output ratios and shares are given in Table 2 (tt) and Table 3
(ss).

.. list-table:: Table 2. Held output at tt_025C_1v80
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - figure
     - n, k = 1
     - n, k = 2
     - n, k = 3
     - p, k = 1
     - p, k = 2
     - p, k = 3
   * - r_leak
     - 11.0
     - 34.2
     - 44.4
     - 1.89
     - 4.06
     - 4.83
   * - DUT share s
     - 1.07
     - 1.00
     - 0.99
     - 1.22
     - 0.72
     - 0.63
   * - r_dut
     - 8.58
     - 16.7
     - 16.9
     - 0.60
     - 0.77
     - 0.70
   * - gmin share (%)
     - 0.006
     - 0.010
     - 0.014
     - 0.24
     - 0.43
     - 0.62
   * - net current (fA)
     - 40.9
     - 44.0
     - 44.5
     - 1.56
     - 2.64
     - 3.03

.. list-table:: Table 3. Held output at ss_100C_1v60
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - figure
     - n, k = 1
     - n, k = 2
     - n, k = 3
     - p, k = 1
     - p, k = 2
     - p, k = 3
   * - r_leak
     - 2.89
     - 3.94
     - 4.57
     - 3.86
     - 4.35
     - 5.17
   * - DUT share s
     - 0.56
     - 0.42
     - 0.35
     - 0.094
     - 0.080
     - 0.064
   * - r_dut
     - 0.374
     - 0.336
     - 0.294
     - 0.058
     - 0.053
     - 0.046
   * - gmin share (%)
     - 0.0002
     - 0.0003
     - 0.0005
     - 0.0015
     - 0.0027
     - 0.0039
   * - net current (pA)
     - 2.19
     - 2.90
     - 3.46
     - 2.82
     - 3.31
     - 4.11

r_leak grows with k in both senses at both corners, so the four growth rows
are met: n 3.10 and 1.30, p 2.15 and 1.19 at tt, and n 1.36 and 1.16, p 1.13
and 1.19 at ss (k = 1 to 2 and k = 2 to 3). A share above 1 means that
the other currents oppose the DUT, so the output moves by less than the
DUT's own current.

2.2 What limits each sense
--------------------------

The per-terminal currents of eg_lkmon_inv_1 and the kit's inverter are
given in Table 4. For the kit's inverter the off device's current is
listed (A = 0 for the nfet, A = 1 for the pfet), with the output at VDD/2.
The rows read at VDD give the p-side currents as the ground reference reads
them, where VPWR and VPB sit at VDD, which is how the bench read them
before.

.. list-table:: Table 4. Per-terminal currents, k = 2 (fA)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - current
     - n, tt
     - p, tt
     - n, ss
     - p, ss
   * - I(VGND)
     - 44.0
     - 0.241
     - 1226
     - 0.66
   * - I(VNB)
     - 1.31
     - 0.623
     - 2664
     - 986
   * - I(VPWR)
     - 0.763
     - 1.897
     - 84.3
     - 265
   * - I(VPB)
     - 0.559
     - 1.608
     - 904
     - 4027
   * - I(VPWR) read at VDD
     - 0.764
     - 1.897
     - 84.3
     - 265
   * - I(VPB) read at VDD
     - 0.576
     - 1.534
     - 905
     - 4027
   * - kit inv_1 off device
     - 44.0
     - 1.90
     - 1226
     - 265

The DUTs are the kit's inv_1 devices at the same bias, so the footer and
the kit's off nfet carry the same current, and so do the header and the
kit's off pfet.

* n sense at tt: the footer's channel makes the discharge (s = 1.00), and
  the junction and pull-up currents are each under 3% of it. The sense is
  channel-limited.
* n sense at ss: the junctions of the output-side n diffusions carry
  2.7 pA to VNB against 1.2 pA of footer channel, so the sense is
  junction-limited (s = 0.42) although r_leak is 3.9.
* p sense at tt: the header carries 1.9 fA and the p junctions 1.6 fA, and
  0.86 fA flows the other way. The sense is shared between channel and
  junction (s = 0.72).
* p sense at ss: the p junctions carry 4.0 pA to VPB against 0.27 pA of
  header channel, so the sense is junction-limited (s = 0.08).
* gmin is below 1% of the DUT current everywhere (largest 0.62%, p sense,
  k = 3, tt).

At tt the p-side currents read at VDD differ from those read at 0 V by up to
5% (I(VPB) in both senses), which moved r_leak,n of k = 2 from 31.6 in the
earlier bench to 34.2. At ss the currents lie a thousand times above the
floor, and both readings agree to three digits.

2.3 t_leak and the sensitivity
------------------------------

t_leak of eg_lkmon_inv_1 and its sensitivity are given in Table 5.

.. list-table:: Table 5. t_leak and sensitivity, k = 2
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - figure
     - n, tt
     - p, tt
     - n, ss
     - p, ss
   * - t_leak with the ring history
     - 112.1 ms
     - 1.571 s
     - 1.836 ms
     - 2.489 ms
   * - t_leak from the DC start
     - 112.7 ms
     - 1.544 s
     - 1.839 ms
     - 2.026 ms
   * - load output crossing, from the DC start
     - 135.7 ms
     - 1.124 s
     - 1.943 ms
     - 1.923 ms
   * - t_leak, threshold 10 mV up / down
     - 144.7 / 86.8 ms
     - 1.818 / 1.333 s
     - 2.018 / 1.653 ms
     - 2.540 / 2.428 ms
   * - n vT of the DUT (mV)
     - 37.6
     - 33.7
     - 46.2
     - 41.8
   * - sensitivity
     - 0.962
     - 0.523
     - 0.462
     - 0.094
   * - time points, second run
     - 1022
     - 1311
     - 922
     - 1198

Both t_leak rows are met, far inside 10 s. The ring history moves t_leak by
less than 2% from the DC start, except for the p sense at ss, where it is
23% longer. The plan expected the DC start to be about 10% short in every
case. The edge of A couples into Y and the stack nodes. A probe of the two
runs of the p sense at ss found Y 0.09 V below ground after that edge with
the history, and 0.08 V above it from the DC start.

In the p sense the load switches before the monitor's output reaches
VDD/2 (1.124 s against 1.544 s at tt), because the output slows as it
nears VDD/2, where the junction currents that oppose the header grow. In a
ring the next stage therefore turns the ring before this t_leak, and the
ring bench, which measures the leakage stage and the next one as a pair,
will give the delay that the period contains.

The stretch rows on r_dut and on the sensitivity are missed, except the
sensitivity of the n sense at tt (0.962 against 0.9). They stand in
signoff/pending with these values.

2.4 The lvt pull-up
-------------------

eg_lkmon_inv_lvtpu_1 has the held-output points of k = 2 in the same
bench. Its figures are given in Table 5a beside those of eg_lkmon_inv_1,
with the cell as first drawn (n stack 0.42 um) beside the balanced one
(n stack 0.50 um, Central cells schematic sizing, section 9). The 0.50 um
figures come from `signoff sim signoff/egleakmon.toml leakage` at both
corners on the extracted cell, and the 0.42 um figures from the leakage
bench of commit 2c0f825.

.. list-table:: Table 5a. eg_lkmon_inv_lvtpu_1 beside eg_lkmon_inv_1 (k = 2)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - n, tt
     - p, tt
     - n, ss
     - p, ss
   * - r_leak, lvtpu, n stack 0.50 um
     - 8.5e-5
     - 0.415
     - 3.4e-3
     - 1.30
   * - r_leak, lvtpu, n stack 0.42 um
     - 8.5e-5
     - 2.71
     - 3.3e-3
     - 1.79
   * - r_leak, k = 2
     - 34.2
     - 4.06
     - 3.94
     - 4.35
   * - DUT share s, lvtpu, n stack 0.50 um
     - -8.2e-5
     - -0.53
     - -9.4e-4
     - 0.65
   * - DUT share s, lvtpu, n stack 0.42 um
     - -8.2e-5
     - 1.18
     - -9.4e-4
     - 0.34
   * - DUT share s, k = 2
     - 1.00
     - 0.72
     - 0.42
     - 0.080
   * - r_dut, lvtpu, n stack 0.50 um
     - 8.2e-5
     - 0.280
     - 9.3e-4
     - 0.093
   * - r_dut, lvtpu, n stack 0.42 um
     - 8.2e-5
     - 1.20
     - 9.3e-4
     - 0.107
   * - r_dut, k = 2
     - 16.7
     - 0.77
     - 0.336
     - 0.053

In the n sense the lvt chains push 534 pA (tt) and 1.31 nA (ss) into the
output against 44 fA and 1.2 pA of footer current, so the output never
falls and the share is negative. This is the stopped ring of the block's
mode 00 setting for S11, and the wider n stack leaves it unchanged.

In the p sense the header carries the same current as in eg_lkmon_inv_1,
1.90 fA at tt. The off n stack at 0.50 um draws 5.24 fA from the output to
VGND at tt, several times its current at 0.42 um, although both widths
lie in one model bin of nfet_01v8. The output is therefore
pulled down at VDD/2, r_leak,p falls to 0.415 and the share turns
negative, so S11 in mode 11 no longer reaches VDD/2 at tt and the ring
stops there. At ss r_leak,p is still 1.30. The schematic sizing deck shows
the same trend, with r_leak,p at tt of 2.48 at 0.42 um, 1.00 at 0.46 um and
0.37 at 0.50 um. A width that keeps r_leak,p above 1 at tt (0.46 um or
less) puts the ss tp ratio at 0.917 or below by the extraction offset of
section 9 of the sizing report, within 0.02 of the window's edge or
outside it.

3 Second methods
================

t_leak is compared with C x (VDD/2) / I, with C the output capacitance of
section 1.3 and I the held-output net current at VDD/2, within a factor of
1.5. The sensitivity is compared with the share s within 25%. `make check`
runs both on the leakage logs of its signoff run (char/run.tcl second). A
comparison that misses must stand in signoff/pending, and the results are
given in Table 6.

.. list-table:: Table 6. Second methods, k = 2
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - figure
     - n, tt
     - p, tt
     - n, ss
     - p, ss
   * - C (fF)
     - 6.08
     - 8.38
     - 6.30
     - 8.62
   * - C x (VDD/2) / I
     - 124.4 ms
     - 2.855 s
     - 1.737 ms
     - 2.085 ms
   * - t_leak over the estimate
     - 0.90
     - 0.55, missed
     - 1.06
     - 1.19
   * - sensitivity against s
     - -4%
     - -27%, missed
     - +9%
     - +17%

Both misses are the p sense at tt. There the net current at VDD/2 is the
smallest of the swing, because the opposing junction currents grow as the
output rises, so the estimate at VDD/2 is long, and the sensitivity of the
whole edge is smaller than the share at its end.

C was set beside a hand count of the load's gates. In the p sense the
load's four pull-up devices are on, which gives 4 x 1.00 x 0.15 um of gate,
about 5 fF at 8.4 fF/um2, and the monitor's drains, stack nodes and wiring
can make up the other 3.4 fF. In the n sense the load's two on stack nfets
(0.42 x 0.18 um each) give about 1.3 fF. The rest of the 6.1 fF (the
overlap of the load's off pfets, the monitor's drains and stack nodes, and
the wiring) was not counted item by item, so the n sense figure is bounded
from below only.

3.1 p-side currents against the devices
---------------------------------------

`make second` also solves the p-sense fixture of eg_lkmon_inv_1 at tt 0 C in
a deck of the project's own on build/extracted, at the three references of
section 1.1, and prints each p device's drain, junction and gate-induced
drain leakage currents beside the sources. At 0 C the floor at a VDD node
is large against these currents, whereas at 25 C it is 0.012% of the
header current and a check there could not fail. I(VPWR) must lie within
2% of the header's drain current, and I(VPB) within 2% of the p devices'
bulk current, -(ibd + ibs) + igidl + igisl summed over every p device. The
results are given in Table 6a.

.. list-table:: Table 6a. p-sense fixture of eg_lkmon_inv_1 at tt 0 C (A)
   :header-rows: 1
   :widths: 28 24 24 24

   * - current
     - devices' own
     - read at 0 V
     - read at VDD
   * - I(VPWR)
     - 7.006e-17
     - 7.006e-17 (+0.00%)
     - 6.939e-17 (-1.0%)
   * - I(VPB)
     - 7.491e-17
     - 7.491e-17 (+0.00%)
     - 1.596e-16 (+113%)

The bulk current is 5.47e-17 A of junction current from the five p devices
and 2.02e-17 A of the header's gate-induced drain leakage. Read at VDD, as
the bench did before, I(VPB) misses it by more than a factor of 2.

4 Temperature
=============

The thermal bench is a command bench like the leakage bench. It solves the
held-output points of section 1.1 for k = 1, 2 and 3 and runs t_leak of
eg_lkmon_inv_1 with the ring history of section 1.2 (benches/thermal.sp) at
-40, -20, 0, 25, 50, 75, 100 and 125 C, at the process and supply of each
corner. The chain deck sets the temperature in the option line after every
reset, because a reset restores the corner's own temperature. The study
(study/thermal.py) then fits ln(t_leak) against T, takes the largest gmin
share, reads the calibrations and the crossings, and lists the
temperatures with DC points. The figures of this section come from
`signoff sim signoff/egleakmon.toml thermal` at each corner on commit
6d77b25. A run of the bench at tt took 55 s on one core.

4.1 t_leak against temperature
------------------------------

t_leak with the ring history is given in Table 7. A stall is a point whose
edge did not cross within 10 s of simulated time from the DC start. The
local slopes of the n sense at tt (about -0.093 per K from -20 C to 0 C)
put its -40 C point near 40 s.

.. list-table:: Table 7. t_leak of eg_lkmon_inv_1
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - T (C)
     - n, tt
     - p, tt
     - n, ss
     - p, ss
   * - -40
     - stall
     - stall
     - stall
     - stall
   * - -20
     - 5.356 s
     - stall
     - stall
     - stall
   * - 0
     - 828.2 ms
     - stall
     - 3.138 s
     - stall
   * - 25
     - 112.1 ms
     - 1.571 s
     - 364.8 ms
     - 4.185 s
   * - 50
     - 20.53 ms
     - 135.1 ms
     - 54.70 ms
     - 309.0 ms
   * - 75
     - 4.758 ms
     - 13.26 ms
     - 9.552 ms
     - 24.37 ms
   * - 100
     - 1.347 ms
     - 1.519 ms
     - 1.836 ms
     - 2.489 ms
   * - 125
     - 415.1 us
     - 220.3 us
     - 388.1 us
     - 324.0 us

Because every sense stalls at -40 C, the bench prints no slope and no r2,
and the rows ln_tleak_slope_n, ln_tleak_slope_p, ln_tleak_r2_n and
ln_tleak_r2_p stand in signoff/pending with that cause. A least-squares fit
over the points that did cross, made by the line_fit function of the post
script on the logs of the two `signoff sim` runs above, gives the slopes of
Table 8. They are all negative, as equation 16 of the 2015
paper has it, and each lies within 1.0% of the slope between its end points.

.. list-table:: Table 8. Fit over the points that crossed (not a sign-off figure)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - n, tt
     - p, tt
     - n, ss
     - p, ss
   * - points (C)
     - -20 to 125
     - 25 to 125
     - 0 to 125
     - 25 to 125
   * - slope (1/K)
     - -0.0646
     - -0.0889
     - -0.0716
     - -0.0950
   * - r2
     - 0.986
     - 0.998
     - 0.997
     - 0.998

ln(t_leak) is curved in T. The local slope of the n sense at tt runs from
-0.093 per K (-20 C to 0 C) to -0.047 per K (100 C to 125 C). The p sense
is steeper, so it becomes faster than the n sense between 100 C and 125 C
at both corners. The ring history lengthens the p sense more as the
temperature rises (about 11% at tt and 21% to 25% at ss from 75 C up),
while the n sense moves by 1.3% at most.

4.2 gmin and the cold operating points
--------------------------------------

The temperatures at which each stack has a DC held-output point are given
in Table 9a. Every point listed has its three references within 0.7 mV of
one another on every node (5e-4 mV or less for k = 1) and its KCL closure
within 0.05%.

.. list-table:: Table 9a. Temperatures with a DC held-output point (C)
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - stack
     - n, tt
     - p, tt
     - n, ss
     - p, ss
   * - k = 1
     - -40 to 125
     - -40 to 125
     - -40 to 125
     - -40 to 125
   * - k = 2
     - 0 to 125
     - 0 to 125
     - 25 to 125
     - 25 to 125
   * - k = 3
     - 25 to 125
     - 25 to 125
     - 25 to 125
     - 25 to 125

Below these temperatures at least one reference fails: Newton, gmin and
source stepping do not converge at 1e-18 S, and ngspice's transient
fallback leaves the marker near 0 V, or the references part by more than
1 mV (2.7 mV for k = 2 in the p sense at ss 0 C). In the case that was
probed (k = 2, n sense, tt -40 C) the ground reference fails with the
nodes of the off pull-up stack near VDD, where the transient leaves p1 at
1.800066 V, and the supply reference, which puts those nodes near 0 V,
converges. Two off hvt pfets alone, with 0.9 V across the pair and the
extracted cell's sizes (tests/cases/hvt_pair.spice), have a DC value at
25 C and 0 C and none from -10 C down (unit test held-7.1). The more such
nodes a cell has, the sooner it fails, so k = 1 solves everywhere and
k = 3 only from 25 C.

The gmin share of each point is given in Table 9. Where the point has no DC
value, the share comes from the t_leak run, with C x VDD/2 / t_leak as the
DUT current (marked t_leak). A point with neither, where t_leak stalls as
well, has no share, so the largest share is not known and the bench prints
no gmin_share_pct at either corner. Of the shares that exist, the p sense
at tt 0 C exceeds the 10% limit (11.6%). The row thermal_gmin_share stands
in signoff/pending with these values.

.. list-table:: Table 9. gmin share of eg_lkmon_inv_1 (%)
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - T (C)
     - n, tt
     - p, tt
     - n, ss
     - p, ss
   * - -40
     - none
     - none
     - none
     - none
   * - -20
     - 0.45 (t_leak)
     - none
     - none
     - none
   * - 0
     - 0.077
     - 11.6
     - 0.26 (t_leak)
     - none
   * - 25
     - 0.010
     - 0.43
     - 0.036
     - 5.3
   * - 50 to 125
     - 0.002 or less
     - 0.026 or less
     - 0.006 or less
     - 0.29 or less

r_leak,n of k = 2 at -40 C, which the schematic sizing study could not
compute, has no DC value here either, so library:study:sizing_cold stays
pending.

4.3 Shares and ratios against temperature
-----------------------------------------

The held-output figures on the DC points of Table 9a are given in Table 10
(tt) and Table 11 (ss), each cell as k = 1 / 2 / 3. A dash is a point
without a DC value.

.. list-table:: Table 10. Held output against temperature at tt, k = 1 / 2 / 3
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - T (C)
     - r_leak,n
     - s, n sense
     - r_leak,p
     - s, p sense
   * - -40
     - 2.27 / - / -
     - 1.74 / - / -
     - 12.9 / - / -
     - 0.004 / - / -
   * - -20
     - 17.9 / - / -
     - 1.05 / - / -
     - 1.97 / - / -
     - 0.22 / - / -
   * - 0
     - 30.9 / 69.7 / -
     - 1.03 / 1.01 / -
     - 0.98 / 3.21 / -
     - -26.7 / 0.70 / -
   * - 25
     - 11.0 / 34.2 / 44.4
     - 1.07 / 1.00 / 0.99
     - 1.89 / 4.06 / 4.83
     - 1.22 / 0.72 / 0.63
   * - 50
     - 3.94 / 11.5 / 14.8
     - 1.24 / 1.00 / 0.96
     - 3.26 / 4.99 / 5.63
     - 0.76 / 0.62 / 0.54
   * - 75
     - 1.75 / 4.80 / 6.20
     - 1.90 / 0.99 / 0.89
     - 4.45 / 5.59 / 6.25
     - 0.61 / 0.54 / 0.47
   * - 100
     - 1.00 / 2.61 / 3.42
     - -156 / 0.95 / 0.76
     - 5.22 / 5.99 / 6.72
     - 0.53 / 0.47 / 0.41
   * - 125
     - 0.72 / 1.81 / 2.41
     - -1.10 / 0.85 / 0.58
     - 5.62 / 6.24 / 7.05
     - 0.46 / 0.42 / 0.36

.. list-table:: Table 11. Held output against temperature at ss, k = 1 / 2 / 3
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - T (C)
     - r_leak,n
     - s, n sense
     - r_leak,p
     - s, p sense
   * - -40
     - 5.51 / - / -
     - 1.07 / - / -
     - 5.82 / - / -
     - 0.001 / - / -
   * - -20
     - 44.2 / - / -
     - 1.00 / - / -
     - 3.21 / - / -
     - 0.037 / - / -
   * - 0
     - 69.6 / - / -
     - 0.99 / - / -
     - 2.14 / - / -
     - 0.161 / - / -
   * - 25
     - 23.3 / 29.6 / 31.0
     - 0.96 / 0.93 / 0.91
     - 2.69 / 3.20 / 3.79
     - 0.142 / 0.115 / 0.091
   * - 50
     - 8.74 / 11.2 / 12.1
     - 0.88 / 0.81 / 0.76
     - 3.19 / 3.65 / 4.32
     - 0.120 / 0.101 / 0.081
   * - 75
     - 4.40 / 5.82 / 6.52
     - 0.74 / 0.63 / 0.56
     - 3.56 / 4.03 / 4.78
     - 0.106 / 0.090 / 0.072
   * - 100
     - 2.89 / 3.94 / 4.57
     - 0.56 / 0.42 / 0.35
     - 3.86 / 4.35 / 5.17
     - 0.094 / 0.080 / 0.064
   * - 125
     - 2.30 / 3.18 / 3.77
     - 0.38 / 0.26 / 0.21
     - 4.10 / 4.63 / 5.50
     - 0.084 / 0.072 / 0.058

The crossing temperatures that the study reads on these points are given
in Table 12. Each series is read only over its own DC points, so k = 2 and
k = 3 start at 0 C or 25 C. r_dut follows the shares and is printed by the
bench.

.. list-table:: Table 12. Crossing temperatures on the DC points, k = 1 / 2 / 3
   :header-rows: 1
   :widths: 40 30 30

   * - crossing
     - tt
     - ss
   * - s of the n sense falls below 0.5
     - 75 C / none / none
     - 108 C / 90 C / 82 C
   * - s of the p sense crosses 0.5
     - 24 C (rising) and 110 C / 90 C / 65 C
     - below 0.5 at every DC point
   * - r_leak,n falls below 2
     - 72 C / 119 C / none
     - none

A share above 1 (k = 1 in the n sense at tt from 50 C) means that the
pull-up leaks against the footer, and at 100 C its r_leak,n of 1.00 makes
the net current nearly zero, so the share reads -156. The k = 1 cell
therefore cannot pull its output below VDD/2 in the n sense at tt from
about 100 C. In the p sense at tt 0 C its net current is small and flows the
other way, so the share reads -26.7, and its rising crossing at 24 C comes
from that point. The junction currents of the output-side diffusions are
the same at both corners to four digits from 50 C up, so at ss, where the
channel currents are lower, they dominate both senses.

4.4 Calibration
---------------

The study reads the t_leak points through three calibrations, as a study
without a pass mark. The first is the paper's two-point line of ln(t_leak)
in T through 25 C and 75 C (equation 16). The second is a two-point line in
1/T through the same points, with T in kelvin, which is the Arrhenius form
of the subthreshold current. The third is a fit through 25 C, 75 C and
125 C, quadratic in 1/T. The temperature errors that each gives at every
other point that crossed are given in Table 13, where "cal." marks a
calibration point. The 2015 paper measured -2.1 C to 1.2 C after a
two-point calibration at 15 C and 65 C for single nMOSFETs in 65 nm
(Section VII).

.. list-table:: Table 13. Temperature error of the three calibrations, line in T / line in 1/T / quadratic in 1/T (C)
   :header-rows: 1
   :widths: 10 24 22 22 22

   * - T (C)
     - n, tt
     - p, tt
     - n, ss
     - p, ss
   * - -20
     - -16.2 / 0.4 / -1.2
     - stall
     - stall
     - stall
   * - 0
     - -6.7 / 0.2 / -0.5
     - stall
     - -4.5 / 1.7 / -2.7
     - stall
   * - 50
     - 1.9 / -0.1 / 0.1
     - 0.7 / -1.2 / -0.2
     - 1.0 / -0.9 / 0.3
     - 0.3 / -1.6 / -0.8
   * - 100
     - -5.0 / 0.0 / -0.7
     - -2.3 / 3.7 / 0.4
     - -2.4 / 3.6 / -0.1
     - -2.8 / 3.0 / 0.3
   * - 125
     - -11.4 / 1.8 / cal.
     - -7.1 / 8.5 / cal.
     - -6.0 / 10.2 / cal.
     - -8.0 / 7.1 / cal.

The n sense at tt, whose DUT share stays near 1, follows the Arrhenius form:
the line in 1/T stays within 1.8 C from -20 C to 125 C, where the line in T
misses by up to 16 C. Where the junction share grows with temperature (the
p sense at both corners and the n sense at ss) both two-point lines miss by
6 C to 10 C at 125 C, with opposite signs, because two mechanisms with
different activation energies add. The quadratic in 1/T, which takes the
125 C point as well, stays within 2.7 C at every point.

The paper reads its errors over its own measured range, which this
comparison does not repeat, and it names the sensor's non-linearity as the
cause of its systematic error.


5 Model sets
============

The kit ships two model sets, libs.tech/combined, which signoff loads and
every other figure of this report uses, and libs.tech/ngspice. `make models`
solves the held-output points of eg_lkmon_inv_1 at tt 25 C under each, as
the leakage bench solves them, on build/extracted. The figures are given in
Table 14, from a run on commit 6d77b25 (both points are DC values under
both sets).

.. list-table:: Table 14. Held output of eg_lkmon_inv_1 at tt 25 C under both model sets
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - libs.tech/combined
     - libs.tech/ngspice
     - ngspice over combined
   * - r_leak, n sense
     - 34.2
     - 8.13
     - 0.24
   * - DUT share s, n sense
     - 1.00
     - 1.10
     - 1.10
   * - r_dut, n sense
     - 16.7
     - 6.19
     - 0.37
   * - footer current (fA)
     - 44.0
     - 38.2
     - 0.87
   * - r_leak, p sense
     - 4.06
     - 14.1
     - 3.48
   * - DUT share s, p sense
     - 0.72
     - 0.94
     - 1.30
   * - r_dut, p sense
     - 0.77
     - 4.31
     - 5.61
   * - header current (fA)
     - 1.90
     - 10.6
     - 5.59

The header carries 5.6 times more under libs.tech/ngspice, which makes the
p sense channel-limited there (s = 0.94), while the n sense loses its
margin over the opposing pull-up currents (r_leak,n 8.1). The two sets
therefore disagree on which sense is junction-limited at 25 C. The
project's figures follow signoff's set, and the difference is a property of
the kit's models that this report does not resolve.
