.. -----------------------------------------------------------------------------
.. leakage.rst     leakage figures of the monitor inverters
.. -----------------------------------------------------------------------------

===============================================================================
egleakmon leakage
===============================================================================

1 Design
========

The leakage bench (benches/leakage.sp) runs under signoff on the extracted
netlists of eg_lkmon_inv_s1_1, eg_lkmon_inv_1 and eg_lkmon_inv_s3_1 (stack
number k = 1, 2 and 3) and of the kit's sky130_fd_sc_hd__inv_1, at
tt_025C_1v80 and ss_100C_1v60. gmin is 1e-18 S and reltol 1e-4 in every
analysis, with one thread.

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
     - I(VGND) + I(VNB) - I(VPWR) - I(VPB)
     - I(VPWR) + I(VPB) - I(VGND) - I(VNB)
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

Where Newton, gmin and source stepping all fail at 1e-18 S, ngspice takes
the operating point from a transient. The bench holds that transient for
100 s and reports it by a marker node, a 1 uA source into 1 MOhm and 1 F,
which reads 1 V from a true DC solution and about 0 V from the transient.
No point of either corner needed it.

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
corner on the tree that was committed with the bench. Each session took
about 42 s on one core. Every figure is printed again by every CI run,
under `signoff run`.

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
     - 10.7
     - 31.6
     - 36.6
     - 1.96
     - 3.98
     - 4.89
   * - DUT share s
     - 1.08
     - 1.00
     - 0.99
     - 1.13
     - 0.74
     - 0.62
   * - r_dut
     - 8.37
     - 16.0
     - 15.6
     - 0.58
     - 0.79
     - 0.68
   * - gmin share (%)
     - 0.006
     - 0.010
     - 0.014
     - 0.24
     - 0.43
     - 0.62
   * - net current (fA)
     - 40.8
     - 43.9
     - 44.3
     - 1.68
     - 2.57
     - 3.08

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
     - 3.93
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
are met: n 2.95 and 1.16, p 2.03 and 1.23 at tt, and n 1.36 and 1.16, p 1.13
and 1.19 at ss (k = 1 to 2 and k = 2 to 3). A share above 1 means that
the other currents oppose the DUT, so the output moves by less than the
DUT's own current.

2.2 What limits each sense
--------------------------

The per-terminal currents of eg_lkmon_inv_1 and the kit's inverter are
given in Table 4. For the kit's inverter the off device's current is
listed (A = 0 for the nfet, A = 1 for the pfet), with the output at VDD/2.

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
     - 0.24
     - 1226
     - 0.66
   * - I(VNB)
     - 1.31
     - 0.62
     - 2664
     - 986
   * - I(VPWR)
     - 0.77
     - 1.90
     - 84.3
     - 265
   * - I(VPB)
     - 0.67
     - 1.54
     - 905
     - 4028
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
* p sense at tt: the header carries 1.9 fA and the p junctions 1.5 fA, and
  0.86 fA flows the other way. The sense is shared between channel and
  junction (s = 0.74).
* p sense at ss: the p junctions carry 4.0 pA to VPB against 0.27 pA of
  header channel, so the sense is junction-limited (s = 0.08).
* gmin is below 1% of the DUT current everywhere (largest 0.62%, p sense,
  k = 3, tt).

Currents below about 1 fA lie near the numerical floor of the operating
point at gmin 1e-18 S. The same fixture read I(VPB) = 0.52 fA alone and
0.57 fA and 0.67 fA in two versions of the bench that differed only in
other fixtures, and 0.67 fA is exactly three units of double rounding
(3 x 2^-52). The tt figures whose denominators are such currents (r_leak
and r_dut of the n sense, r_leak of the p sense) therefore carry about
20% of numerical uncertainty. r_leak,n of k = 2 read 34.0 and 31.6 in
those two versions. The ss currents lie a thousand times above the floor.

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
     - 124.8 ms
     - 2.929 s
     - 1.737 ms
     - 2.085 ms
   * - t_leak over the estimate
     - 0.90
     - 0.54, missed
     - 1.06
     - 1.19
   * - sensitivity against s
     - -4%
     - -29%, missed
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

4 Temperature
=============

The thermal bench (benches/thermal.sp) runs the held-output set of section
1.1 and t_leak of eg_lkmon_inv_1 with the ring history of section 1.2 at
-40, -20, 0, 25, 50, 75, 100 and 125 C, at the process and supply of each
corner. The temperature is set in the option line after every reset,
because a reset restores the corner's own temperature. Its post script
(study/thermal.py) fits ln(t_leak) against T, takes the largest gmin share
and reads the calibration error and the crossings. The figures of this
section come from `signoff sim signoff/egleakmon.toml thermal` at each
corner, which took 70 s (tt) and 61 s (ss).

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
     - 5.359 s
     - stall
     - stall
     - stall
   * - 0
     - 827.1 ms
     - stall
     - 3.139 s
     - stall
   * - 25
     - 112.1 ms
     - 1.571 s
     - 364.8 ms
     - 4.184 s
   * - 50
     - 20.53 ms
     - 135.1 ms
     - 54.71 ms
     - 309.1 ms
   * - 75
     - 4.758 ms
     - 13.26 ms
     - 9.552 ms
     - 24.38 ms
   * - 100
     - 1.347 ms
     - 1.520 ms
     - 1.836 ms
     - 2.490 ms
   * - 125
     - 415.1 us
     - 220.4 us
     - 388.1 us
     - 324.1 us

Because every sense stalls at -40 C, the bench prints no slope and no r2,
and the rows ln_tleak_slope_n, ln_tleak_slope_p, ln_tleak_r2_n and
ln_tleak_r2_p stand in signoff/pending with that cause. A least-squares fit
over the points that did cross, made by the line_fit function of the post
script on the logs of the two `signoff sim` runs above, gives the slopes of
Table 8. They are all negative, as equation 16 of the 2015
paper has it, and each lies within 1.1% of the slope between its end points.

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

At 0 C and below every operating point of both corners comes from ngspice's
transient fallback, because Newton does not converge at gmin 1e-18 S. The
bench flags each such point. Longer iteration limits, gmin and source
stepping, a smaller pivot tolerance, the KLU solver and a DC sweep over
temperature did not help. A hold of 1000 s instead of 100 s moved the p-side
DUT current at -40 C from -3.7e-18 A to +1.1e-18 A, so the p side is not
settled there, while the n-side DUT current stayed within 0.02%. The
currents of these points lie at or below the numerical floor (source
currents come in steps of 2^-52 A to 2^-56 A).

The gmin share of each point is given in Table 9. At -40 C the p-side DUT
current (about 4e-19 A) is smaller than gmin x VDD/2 of one junction, so
the share at tt is 1944%. At ss the p-side DUT current of the fallback
points is negative, so the largest share is not known and no figure is
printed. The row thermal_gmin_share stands in signoff/pending with these
values.

.. list-table:: Table 9. gmin share of eg_lkmon_inv_1 (%)
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - T (C)
     - n, tt
     - p, tt
     - n, ss
     - p, ss
   * - -40
     - 4.8
     - 1944
     - 24.2
     - -5.6
   * - -20
     - 0.52
     - 335
     - 2.3
     - -26
   * - 0
     - 0.077
     - 11.4
     - 0.31
     - -167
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

The -40 C point of k = 2 that the schematic sizing deck could not compute is
no better here. From the fallback, r_leak,n reads -2.0 at tt and 0.13 at ss,
because the pull-up currents that form its denominator lie at the floor,
so the point is not taken as a result and library:study:sizing_cold stays
pending.

4.3 Shares and ratios against temperature
-----------------------------------------

The held-output figures on the true DC points (25 C to 125 C) are given in
Table 10 (tt) and Table 11 (ss), each cell as k = 1 / 2 / 3.

.. list-table:: Table 10. Held output against temperature at tt, k = 1 / 2 / 3
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - T (C)
     - r_leak,n
     - s, n sense
     - r_leak,p
     - s, p sense
   * - 25
     - 10.7 / 31.6 / 39.2
     - 1.08 / 1.00 / 0.99
     - 1.96 / 3.97 / 4.87
     - 1.13 / 0.74 / 0.62
   * - 50
     - 3.93 / 11.4 / 14.8
     - 1.24 / 1.00 / 0.96
     - 3.26 / 4.99 / 5.64
     - 0.75 / 0.62 / 0.54
   * - 75
     - 1.75 / 4.79 / 6.19
     - 1.90 / 0.98 / 0.89
     - 4.45 / 5.59 / 6.25
     - 0.61 / 0.54 / 0.47
   * - 100
     - 1.00 / 2.61 / 3.42
     - -155 / 0.95 / 0.76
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
   * - 25
     - 22.3 / 21.0 / 22.8
     - 0.96 / 0.94 / 0.92
     - 2.75 / 3.25 / 3.73
     - 0.137 / 0.112 / 0.092
   * - 50
     - 8.77 / 11.1 / 12.3
     - 0.88 / 0.81 / 0.76
     - 3.19 / 3.64 / 4.32
     - 0.120 / 0.101 / 0.081
   * - 75
     - 4.40 / 5.81 / 6.52
     - 0.74 / 0.63 / 0.56
     - 3.56 / 4.03 / 4.78
     - 0.106 / 0.090 / 0.072
   * - 100
     - 2.89 / 3.93 / 4.57
     - 0.56 / 0.42 / 0.35
     - 3.86 / 4.35 / 5.17
     - 0.094 / 0.080 / 0.064
   * - 125
     - 2.30 / 3.18 / 3.77
     - 0.38 / 0.26 / 0.21
     - 4.10 / 4.63 / 5.50
     - 0.084 / 0.072 / 0.058

The crossing temperatures that the post script reads on these points are
given in Table 12. r_dut follows the shares and is printed by the bench.

.. list-table:: Table 12. Crossing temperatures, 25 C to 125 C, k = 1 / 2 / 3
   :header-rows: 1
   :widths: 40 30 30

   * - crossing
     - tt
     - ss
   * - s of the n sense falls below 0.5
     - 75 C / none / none
     - 108 C / 90 C / 82 C
   * - s of the p sense falls below 0.5
     - 110 C / 90 C / 65 C
     - below 0.5 at 25 C already
   * - r_leak,n falls below 2
     - 72 C / 119 C / none
     - none

A share above 1 (k = 1 in the n sense at tt from 50 C) means that the
pull-up leaks against the footer, and at 100 C its r_leak,n of 1.00 makes
the net current nearly zero, so the share reads -155. The k = 1 cell
therefore cannot pull its output below VDD/2 in the n sense at tt from
about 100 C. Below 25 C the crossings are not read, since those points come
from the fallback. The junction currents of the output-side diffusions are
the same at both corners to four digits from 50 C up, so at ss, where the
channel currents are lower, they dominate both senses.

4.4 Two-point calibration
-------------------------

The line through the 25 C and 75 C points of ln(t_leak), read at every other
point that crossed, gives the temperature errors of Table 13. The 2015
paper measured -2.1 C to 1.2 C after a two-point calibration at 15 C and
65 C for single nMOSFETs in 65 nm (Section VII).

.. list-table:: Table 13. Temperature error after a calibration at 25 C and 75 C (C)
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - T (C)
     - n, tt
     - p, tt
     - n, ss
     - p, ss
   * - -20
     - -16.2
     - stall
     - stall
     - stall
   * - 0
     - -6.6
     - stall
     - -4.5
     - stall
   * - 50
     - 1.9
     - 0.7
     - 1.0
     - 0.3
   * - 100
     - -5.0
     - -2.3
     - -2.4
     - -2.8
   * - 125
     - -11.4
     - -7.1
     - -6.0
     - -8.0

Inside the calibration span the error stays within 2 C, near the paper's
figures. Outside it, the curvature of ln(t_leak) gives errors of 5 C to
16 C. The paper reads its errors over its own measured range, which this
comparison does not repeat, and it names the sensor's non-linearity as the
cause of its systematic error.
