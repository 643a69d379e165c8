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
