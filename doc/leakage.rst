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
1e-22 S and reltol 1e-4 in every analysis, with one thread, and each log
prints the gmin as bench_gmin. Section 4.2 gives the choice of gmin. The
held-output decks print 12 digits (numdgt), so that the change of a rail
current with gmin is resolved. Every figure of this report uses the kit's
libs.tech/combined models, which signoff loads. Section 5 sets the k = 2
figures beside those of libs.tech/ngspice.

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
9, 17 and 25 on the p side for k = 1, 2 and 3, whose pull-ups have four
chains. eg_lkmon_inv_lvtpu_1, with two chains, counts 5 and 9. The gate
currents (A, C1 and C0) read exactly zero, because the models carry no gate
tunnelling.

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
itself and loaded by another, which stands for the next stage of the ring.
It runs from the input crossing VDD/2 to the load's output crossing VDD/2.
The sensing stage's own output is not used as the end, because near its
threshold the load switches first, and in the cold p sense the sensing
output never reaches VDD/2 (design review, finding 38). A first run starts
from DC and gives the DC-start value and the time of the load's crossing.
A second run repeats the first edge, returns the input to the other level
3 ns after that crossing (the time the rest of the ring takes), and brings
the slow-edge level again 3 ns later. The input is thus held at the level
of the slow edge for the whole first leakage edge, and the isolated stack
nodes start the measured edge where the first one left them, as in a
running ring.

Each run stops at the load's crossing, at the end of its window after its
last input edge, or at its count of time points. A pilot run from DC finds
the load's crossing, and the two runs take 1/500 of that time as their
largest step. A point stalls only when the load does not cross within the
window. The windows and limits of the two benches are given in Table 1b.
The thermal bench's window is the span that the block counts.

.. list-table:: Table 1b. t_leak windows and step limits
   :header-rows: 1
   :widths: 40 30 30

   * - limit
     - leakage bench
     - thermal bench
   * - window after the last input edge
     - 10 s
     - 400 s
   * - largest step of the pilot
     - 10 ms
     - 25 ms
   * - time points of the pilot, at most
     - 20,000
     - 40,000
   * - largest step of runs 1 and 2
     - 1/500 of the pilot's crossing
     - 1/500 of the pilot's crossing
   * - time points of runs 1 and 2, at most
     - 20,000
     - 20,000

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

The figures come from the leakage bench of the `make check` run of commit
f99997f (its `signoff run` step), at both corners, apart from those of
eg_lkmon_inv_lvtpu_1 (section 2.4). That run was made on six cores
outside CI. Every CI run prints every figure again, under `signoff run`.
Every point of both corners is a DC value, with its three
references within 0.11 mV and its KCL closure within 0.014%.

2.1 Ratios and shares
---------------------

The held-output ratios and shares are given in Table 2 (tt) and Table 3
(ss).

.. list-table:: Table 2. Held output at tt_025C_1v80, make check run of f99997f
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
     - 34.2
     - 49.1
     - 50.6
     - 2.04
     - 5.03
     - 6.42
   * - DUT share s
     - 1.01
     - 0.99
     - 0.98
     - 1.04
     - 0.55
     - 0.44
   * - r_dut
     - 18.7
     - 19.7
     - 17.8
     - 0.55
     - 0.57
     - 0.48
   * - gmin share (%)
     - 6.1e-7
     - 1.0e-6
     - 1.4e-6
     - 4.3e-5
     - 8.1e-5
     - 1.2e-4
   * - net current (fA)
     - 43.7
     - 44.4
     - 44.7
     - 1.82
     - 3.48
     - 4.29

.. list-table:: Table 3. Held output at ss_100C_1v60, make check run of f99997f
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
     - 2.29
     - 2.74
     - 3.12
     - 4.52
     - 6.54
     - 8.44
   * - DUT share s
     - 0.65
     - 0.50
     - 0.41
     - 0.076
     - 0.049
     - 0.036
   * - r_dut
     - 0.342
     - 0.300
     - 0.265
     - 0.051
     - 0.037
     - 0.029
   * - gmin share (%)
     - 2.0e-8
     - 3.3e-8
     - 4.6e-8
     - 2.7e-7
     - 5.1e-7
     - 7.5e-7
   * - net current (pA)
     - 1.88
     - 2.47
     - 3.01
     - 3.48
     - 5.46
     - 7.34

r_leak grows with k in both senses at both corners, so the four growth rows
are met: n 1.43 and 1.03, p 2.47 and 1.28 at tt, and n 1.20 and 1.14, p 1.44
and 1.29 at ss (k = 1 to 2 and k = 2 to 3). A share above 1 means that
the other currents oppose the DUT, so the output moves by less than the
DUT's own current.

2.2 What limits each sense
--------------------------

The per-terminal currents of eg_lkmon_inv_1 and the kit's inverter are
given in Table 4. For the kit's inverter the off device's current is
listed (A = 0 for the nfet, A = 1 for the pfet), with the output at VDD/2.
The rows read at VDD give the p-side currents as the ground reference reads
them, where VPWR and VPB sit at VDD.

.. list-table:: Table 4. Per-terminal currents, k = 2, make check run of f99997f (fA)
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
     - 0.622
     - 2664
     - 986
   * - I(VPWR)
     - 0.165
     - 1.897
     - 12.1
     - 265
   * - I(VPB)
     - 0.757
     - 2.445
     - 1407
     - 6183
   * - I(VPWR) read at VDD
     - 0.160
     - 1.898
     - 12.1
     - 265
   * - I(VPB) read at VDD
     - 0.520
     - 2.560
     - 1407
     - 6183
   * - kit inv_1 off device
     - 44.0
     - 1.90
     - 1226
     - 265

The DUTs are the kit's inv_1 devices at the same bias, so the footer and
the kit's off nfet carry the same current, and so do the header and the
kit's off pfet.

* n sense at tt: the footer's channel makes the discharge (s = 0.99), and
  the junction and pull-up currents are each 3% of it or less. The sense
  is channel-limited.
* n sense at ss: the junctions of the output-side n diffusions carry
  2.66 pA to VNB against 1.23 pA of footer channel, so the sense is
  junction-limited (s = 0.50) although r_leak is 2.7.
* p sense at tt: the header carries 1.90 fA and the p junctions 2.44 fA,
  and 0.86 fA flows the other way. The sense is shared between channel and
  junction (s = 0.55).
* p sense at ss: the p junctions carry 6.2 pA to VPB against 0.27 pA of
  header channel, so the sense is junction-limited (s = 0.05).
* gmin carries at most 1.2e-4% of the DUT current (p sense, k = 3, tt).

At tt the p-side currents read at VDD differ from those read at 0 V by up
to 5.6% in the p sense. In the n sense, where I(VPWR) and I(VPB) are below
1 fA, they differ by up to 31% (I(VPB) of k = 2). At ss the currents lie a
thousand times above the floor, and both readings agree within 0.4%.

2.3 t_leak and the sensitivity
------------------------------

t_leak of eg_lkmon_inv_1 and its sensitivity are given in Table 5.

.. list-table:: Table 5. t_leak and sensitivity, k = 2, make check run of f99997f
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - figure
     - n, tt
     - p, tt
     - n, ss
     - p, ss
   * - t_leak with the ring history
     - 217.5 ms
     - 1.698 s
     - 3.538 ms
     - 2.632 ms
   * - t_leak from the DC start
     - 218.3 ms
     - 1.615 s
     - 3.543 ms
     - 2.145 ms
   * - t_leak, threshold 10 mV up / down
     - 280.6 / 168.4 ms
     - 1.843 / 1.533 s
     - 3.948 / 3.138 ms
     - 2.664 / 2.592 ms
   * - n vT of the DUT (mV)
     - 37.6
     - 33.7
     - 46.2
     - 41.8
   * - sensitivity
     - 0.960
     - 0.310
     - 0.530
     - 0.057
   * - time points, second run
     - 1113
     - 1138
     - 953
     - 1304

Both t_leak rows are met, far inside 10 s. The ring history moves t_leak by
less than 6% from the DC start, except for the p sense at ss, where it is
23% longer.

The stretch rows on r_dut and on the sensitivity are missed, except the
sensitivity of the n sense at tt (0.960 against 0.9). They stand in
signoff/pending.

2.4 The lvt pull-up
-------------------

eg_lkmon_inv_lvtpu_1 has the held-output points of k = 2 in the same
bench, with its n stack 0.42 um wide at Y and 0.65 um wide beside the
footer (Central cells schematic sizing, section 9). Its figures are given
in Table 5a beside those of eg_lkmon_inv_1. They come from `signoff sim
signoff/egleakmon.toml leakage` on the cells of commit b76c42b, at gmin
1e-22 S, which gives the figures of eg_lkmon_inv_1 of the make check run of
f99997f again.

.. list-table:: Table 5a. eg_lkmon_inv_lvtpu_1 beside eg_lkmon_inv_1 (k = 2)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - n, tt
     - p, tt
     - n, ss
     - p, ss
   * - r_leak, lvtpu
     - 8.5e-5
     - 1.61
     - 3.4e-3
     - 1.79
   * - r_leak, k = 2
     - 49.1
     - 5.03
     - 2.74
     - 6.54
   * - DUT share s, lvtpu
     - -8.2e-5
     - 1.97
     - -9.4e-4
     - 0.34
   * - DUT share s, k = 2
     - 0.99
     - 0.55
     - 0.50
     - 0.049
   * - r_dut, lvtpu
     - 8.2e-5
     - 0.860
     - 9.3e-4
     - 0.106
   * - r_dut, k = 2
     - 19.7
     - 0.57
     - 0.300
     - 0.037

In the n sense the lvt chains push 534 pA (tt) and 1.31 nA (ss) into the
output against 44 fA and 1.23 pA of footer current, so the output never
falls and the share is negative. This is the stopped ring of the block's
mode 00 setting for S11.

In the p sense the header carries the same current as in eg_lkmon_inv_1,
1.90 fA at tt. The off n stack draws 1.03 fA from the output to VGND and
the n junctions 0.54 fA to VNB, while the p junctions add 0.64 fA from VPB,
so a net 0.96 fA charges the output. The n side opposes the header, so the
share is above 1. At ss the p junctions carry 1.50 pA from VPB and the n
junctions 0.98 pA to VNB, against 0.27 pA of header channel and 11 fA of n
stack, so the sense is junction-limited (s = 0.34).

The lvtpu bench runs S11 in mode 11 between S10 (eg_lkmon_inv_s3_1) and
S12 (eg_lkmon_inv_2), with the ring history of section 1.2, and solves the
cell's output at DC in modes 00 and 11 against its Verilog model. Its row
tleak_p_eg_lkmon_inv_lvtpu_1 allows the specification's 10 s, and
logic_sense_eg_lkmon_inv_lvtpu_1 allows no vector at which cell and model
differ. The figures of `signoff sim signoff/egleakmon.toml lvtpu` on the
cells of commit b76c42b are given in Table 5b.

.. list-table:: Table 5b. lvtpu bench, S11 between its ring neighbours
   :header-rows: 1
   :widths: 52 24 24

   * - figure
     - tt
     - ss
   * - t_leak, mode 11, with the ring history
     - 5.59 s
     - 28.5 ms
   * - Y at DC, mode 11, A = 0
     - 1.21 V
     - 1.56 V
   * - Y at DC, mode 00, A = 0 / A = 1
     - 1.80 / 1.80 V
     - 1.60 / 1.60 V

S11 senses in mode 11 at both corners. At tt t_leak from the DC start is
5.58 s, and the DC output in mode 11 settles above VDD/2. In mode 00 the
output stays at VDD for either level of A, and the cell's Verilog model
gives Y = 1 there.

3 Second methods
================

t_leak is compared with C x (VDD/2) / I, with C the output capacitance of
section 1.3 and I the held-output net current at VDD/2, within a factor of
1.5. The estimate keeps the swing VDD/2 although t_leak ends at the load's
crossing (section 1.2) and not where the sensing output reaches VDD/2. The
sensitivity is compared with the share s within 25%. On the thermal logs,
the fitted slope of ln(t_leak) over the whole sweep is compared with the
slope between the -40 C and 125 C points within 20%. `make check` runs the
three on the logs of its signoff run (char/run.tcl second). A comparison
that misses must stand in signoff/pending. The results of the `make check`
run of f99997f are given in Table 6.

.. list-table:: Table 6. Second methods, k = 2, make check run of f99997f
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - figure
     - n, tt
     - p, tt
     - n, ss
     - p, ss
   * - C (fF)
     - 10.04
     - 16.39
     - 10.28
     - 16.04
   * - C x (VDD/2) / I
     - 203.7 ms
     - 4.24 s
     - 3.329 ms
     - 2.350 ms
   * - t_leak with the ring history
     - 217.5 ms
     - 1.698 s
     - 3.538 ms
     - 2.632 ms
   * - t_leak over the estimate
     - 1.07
     - 0.40, missed
     - 1.06
     - 1.12
   * - sensitivity against s
     - -3.2%
     - -43.2%, missed
     - +6.8%
     - +18.0%
   * - fitted slope against the two-point slope (1/K)
     - not printed, missed
     - -0.0692 against -0.0631 (+9.8%)
     - not printed, missed
     - -0.0840 against -0.0756 (+11.0%)

Two of the misses are the p sense at tt. Its t_leak of 1.698 s is 0.40
times the estimate of 4.24 s. The sensitivity is taken over the whole edge
and the share s at VDD/2 alone, and the two differ most in this sense
(0.310 against 0.545). The other two misses are the n sense at both
corners, where the thermal bench prints no fitted slope because the -40 C
point stalls (section 4.1).

C is set beside a hand count of the load's gates. In the p sense the
load's eight pull-up devices are on, which gives 8 x 0.90 x 0.20 um of
gate, about 12 fF at 8.4 fF/um2, against the 16.4 fF (tt) and 16.0 fF (ss)
of Table 6. In the n sense the load's two on stack nfets (0.42 x 0.18 um
each) give about 1.3 fF, against 10.0 fF and 10.3 fF. The monitor's drains
and stack nodes, the overlap of the load's off devices and the wiring were
not counted item by item, so each hand figure bounds C from below only, and
both measured values lie above it.

3.1 p-side currents against the devices
---------------------------------------

`make second` also solves the p-sense fixture of eg_lkmon_inv_1 at tt 0 C in
a deck of the project's own on build/extracted, at the three references of
section 1.1, and prints each p device's drain, junction and gate-induced
drain leakage currents beside the sources. At 0 C the floor at a VDD node
is large against these currents, whereas at 25 C it is a small part of the
header current and a check there could not fail. I(VPWR) must lie within
2% of the header's drain current, and I(VPB) within 2% of the p devices'
bulk current, -(ibd + ibs) + igidl + igisl summed over every p device. The
results of the `make check` run of f99997f, at gmin 1e-22 S, are given in
Table 6a.

.. list-table:: Table 6a. p-sense fixture of eg_lkmon_inv_1 at tt 0 C, make check run of f99997f (A)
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
     - 9.175e-17
     - 9.175e-17 (+0.00%)
     - -3.053e-16 (-433%)

Both currents read at 0 V are met. `make second` prints the bulk current as
one sum, so its split into junction and gate-induced drain leakage is not
printed. Read at VDD, as the ground reference reads it, I(VPB) has the
wrong sign and is 3.3 times the bulk current in size.

3.2 gmin share against the rail current
---------------------------------------

`make second` also solves the p-sense fixture of eg_lkmon_inv_1 at tt 0 C,
as in section 3.1, at the gmin that the thermal bench prints (bench_gmin,
1e-22 S) and at one 1000 times lower (1e-25 S). It reads the current into
VPWR and VPB at the supply reference. The change of that current between the
two gmin values, times 100 and over the header's current at the bench's
gmin, must lie within 20% of the share that the thermal bench prints for
that point (gmin_pct_p_at_0). Only the supply reference must be a DC
solution at both gmin values, so the check holds although the point as a
whole need not be a DC value at 1e-25 S. The result is given in Table 6b.

.. list-table:: Table 6b. gmin share of the p sense at tt 0 C, make check run of f99997f
   :header-rows: 1
   :widths: 50 25 25

   * - share
     - value (%)
     - against the printed share
   * - printed by the thermal bench
     - 0.002184
     - reference
   * - from the rail current, 1e-22 S against 1e-25 S
     - 0.002182
     - -0.1%

The comparison is met.

4 Temperature
=============

The thermal bench is a command bench like the leakage bench. It solves the
held-output points of section 1.1 for k = 1, 2 and 3 and runs t_leak of
eg_lkmon_inv_1 with the ring history of section 1.2 (benches/thermal.sp) at
-40, -20, 0, 25, 50, 75, 100 and 125 C, at the process and supply of each
corner. The chain deck sets the temperature in the option line after every
reset, because a reset restores the corner's own temperature. The study
(study/thermal.py) then finds the monotonic range of each sense, fits
ln(t_leak) against T, takes the largest gmin share, reads the calibrations
and the crossings, and lists the temperatures with DC points. The figures
of this section come from the thermal bench of the `make check` run of
commit f99997f (its `signoff run` step), at both corners, unless a table
names another run.

4.1 t_leak against temperature
------------------------------

t_leak with the ring history is given in Table 7. Every point crosses
within the 400 s window except the n sense at -40 C, which stalls at both
corners. After 400 s from the DC start its sensing output stands at
0.806 V (tt) and 0.796 V (ss), below VDD/2, while the load's output stands
at 0.121 V and 0.0008 V, so the load has not switched. The pilot of that
point took 16,062 time points at tt and 16,060 at ss. The longest crossing
is 149.3 s (p sense, ss, -20 C). The t_leak runs of both senses start from
ngspice's transient fallback and not from a DC solution (op_from_tran_tleak
is 1) at 0 C and below at tt and at 25 C and below at ss, and from DC at
the higher temperatures.

.. list-table:: Table 7. t_leak of eg_lkmon_inv_1, make check run of f99997f
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - T (C)
     - n, tt
     - p, tt
     - n, ss
     - p, ss
   * - -40
     - stall
     - 10.21 s
     - stall
     - 97.43 s
   * - -20
     - 11.53 s
     - 11.63 s
     - 50.00 s
     - 149.3 s
   * - 0
     - 1.680 s
     - 10.12 s
     - 6.264 s
     - 45.66 s
   * - 25
     - 217.5 ms
     - 1.698 s
     - 704.6 ms
     - 4.337 s
   * - 50
     - 37.88 ms
     - 177.3 ms
     - 104.1 ms
     - 312.4 ms
   * - 75
     - 8.195 ms
     - 17.34 ms
     - 18.26 ms
     - 24.54 ms
   * - 100
     - 2.051 ms
     - 2.046 ms
     - 3.538 ms
     - 2.632 ms
   * - 125
     - 558.4 us
     - 309.3 us
     - 738.3 us
     - 370.8 us

At tt 25 C and ss 100 C the thermal bench's t_leak lies within 0.01% of
Table 5, whose pilot takes steps of at most 10 ms.

The n sense has no t_leak at -40 C, so the bench prints no whole-sweep
slope and no r2 for it, and the rows ln_tleak_slope_n and ln_tleak_r2_n
stand in signoff/pending. The p sense crosses at every temperature. Its
slope is negative at both corners, as equation 16 of the 2015 paper has it,
which meets ln_tleak_slope_p, and its r2 misses the stretch row
ln_tleak_r2_p (at least 0.99), which stands in signoff/pending as well.
The study also fits each sense over its monotonic range, the temperatures
from 125 C down over which t_leak rises as the temperature falls. The fits
are given in Table 8. The bench prints no two-point slope over the range.

.. list-table:: Table 8. Fit of ln(t_leak) against T, make check run of f99997f
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - figure
     - n, tt
     - p, tt
     - n, ss
     - p, ss
   * - whole sweep, slope (1/K)
     - not printed
     - -0.0692
     - not printed
     - -0.0840
   * - whole sweep, r2
     - not printed
     - 0.950
     - not printed
     - 0.973
   * - two-point slope, -40 C to 125 C (1/K)
     - not printed
     - -0.0631
     - not printed
     - -0.0756
   * - monotonic range (C)
     - -20 to 125
     - -20 to 125
     - -20 to 125
     - -20 to 125
   * - slope over the range (1/K)
     - -0.0677
     - -0.0779
     - -0.0757
     - -0.0927
   * - r2 over the range
     - 0.989
     - 0.983
     - 0.993
     - 0.997

Each range ends at -20 C. Where and why each one ends, as the study prints
it, is given in Table 8a.

.. list-table:: Table 8a. End of the monotonic ranges, make check run of f99997f
   :header-rows: 1
   :widths: 14 86

   * - sense
     - the range ends at -20 C because
   * - n, tt
     - there is no t_leak at -40 C, the load does not cross within 400 s
       (sensing output at 0.806 V, load at 0.121 V at the end)
   * - p, tt
     - t_leak at -40 C (10.21 s) is not above the value at -20 C (11.63 s)
   * - n, ss
     - there is no t_leak at -40 C, the load does not cross within 400 s
       (sensing output at 0.796 V, load at 0.0008 V at the end)
   * - p, ss
     - t_leak at -40 C (97.43 s) is not above the value at -20 C (149.3 s)

ln(t_leak) is curved in T. From the values of Table 7, the local slope of
the n sense at tt runs from -0.096 per K (-20 C to 0 C) to -0.052 per K
(100 C to 125 C). From 25 C up the p sense is steeper, so it becomes faster
than the n sense between 75 C and 100 C at both corners (at tt the two lie
within 0.3% at 100 C). Below 25 C the p sense flattens. At tt its t_leak
rises by 15% from 0 C to -20 C and falls by 12% from -20 C to -40 C. At ss
it rises by a factor of 3.3 from 0 C to -20 C and falls by 35% to -40 C.
The bench prints no cause for this fold. The ring history lengthens the
p sense by 2% to 5% (tt) and 6% to 11% (ss) at 0 C and below, and by 10% to
16% (tt) and 19% to 28% (ss) from 50 C up, while the n sense moves by 1.0%
at most.

4.2 gmin and the cold operating points
--------------------------------------

`make gmin` solves the held-output points of every stack from -40 C to
125 C at gmin 1e-18 S to 1e-25 S, at both corners, on the extracted cells,
as the thermal bench solves them. It has not been run on the four-chain
cells. The number of DC points (of 48 a corner) and the points lost or
gained against 1e-18 S are given in Table 8b, from the `make gmin` run on
commit 1d9e556, whose cells had two-chain pull-ups at L 0.15 um. A point is
named by sense, stack and temperature (n_s2_at_0 is the n sense of k = 2
at 0 C).

.. list-table:: Table 8b. DC held-output points against gmin, two-chain cells, make gmin on commit 1d9e556
   :header-rows: 1
   :widths: 12 12 26 12 38

   * - gmin (S)
     - DC, tt
     - lost or gained, tt
     - DC, ss
     - lost or gained, ss
   * - 1e-18
     - 38
     - reference
     - 36
     - reference
   * - 1e-19
     - 39
     - gained p_s3_at_0
     - 36
     - none
   * - 1e-20
     - 37
     - lost n_s2_at_0
     - 36
     - none
   * - 1e-21
     - 39
     - gained p_s3_at_0
     - 36
     - none
   * - 1e-22
     - 39
     - gained p_s3_at_0
     - 37
     - gained p_s2_at_0
   * - 1e-23
     - 37
     - lost n_s2_at_0
     - 36
     - none
   * - 1e-24
     - 37
     - lost n_s2_at_0
     - 37
     - gained p_s2_at_0
   * - 1e-25
     - 36
     - lost n_s2_at_0 and p_s2_at_0
     - 36
     - none


On those cells 1e-22 S was the lowest gmin at which every point that was a
DC value at 1e-18 S stayed one at both corners, and the benches run at
1e-22 S. At tt, 1e-23 S and below lost n_s2_at_0, and 1e-25 S lost
p_s2_at_0 as well. At ss no point was lost down to 1e-25 S. The set did not
change steadily with gmin, because 1e-20 S lost n_s2_at_0 at tt while
1e-21 S and 1e-22 S kept it, and p_s3_at_0 at tt and p_s2_at_0 at ss came
and went from decade to decade.

The temperatures at which each stack has a DC held-output point at
1e-22 S are given in Table 9a. Every point listed has its three references
within 0.78 mV of one another on every node (3e-5 mV or less for k = 1) and
its KCL closure within 0.25%.

.. list-table:: Table 9a. Temperatures with a DC held-output point, make check run of f99997f (C)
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
     - 25 to 125
     - 0 to 125
     - 25 to 125
     - 25 to 125
   * - k = 3
     - 25 to 125
     - 25 to 125
     - 25 to 125
     - 25 to 125

Below these temperatures at least one reference is no DC solution, except
for the p sense of k = 2 at -20 C (tt) and at 0 C (ss), whose references
disagree by 11.11 mV and 1.14 mV at the stack node n2. Newton, gmin and
source stepping do not converge at 1e-22 S there, and ngspice's transient
fallback leaves the marker near 0 V. Two off hvt pfets alone, with 0.9 V
across the pair, each W 1.00 um and L 0.15 um (tests/cases/hvt_pair.spice),
have a DC value at 25 C and 0 C and none from -10 C down (unit test
held-7.1, in held.test, whose 43 tests passed in the `make check` run of
f99997f). Of the cells, k = 1 solves everywhere, and k = 2 and k = 3 from
25 C (k = 2 from 0 C in the p sense at tt).

The gmin share of each point of eg_lkmon_inv_1 is given in Table 9. Where
the point has no DC value, the share comes from the t_leak run, with
C x VDD/2 / t_leak as the DUT current (marked t_leak). The n sense at -40 C
has neither a DC value nor a t_leak at either corner, so it enters no
figure and does not withhold the largest share. The bench therefore prints
gmin_share_pct at both corners, 0.00218% at tt from the DC point of the
p sense at 0 C and 0.00166% at ss from the t_leak of the p sense at -20 C,
against the limit of 10%.

.. list-table:: Table 9. gmin share of eg_lkmon_inv_1 at 1e-22 S, make check run of f99997f (%)
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - T (C)
     - n, tt
     - p, tt
     - n, ss
     - p, ss
   * - -40
     - none
     - 1.1e-4 (t_leak)
     - none
     - 1.09e-3 (t_leak)
   * - -20
     - 5.8e-5 (t_leak)
     - 1.2e-4 (t_leak)
     - 2.5e-4 (t_leak)
     - 1.66e-3 (t_leak)
   * - 0
     - 8.5e-6 (t_leak)
     - 2.18e-3
     - 3.2e-5 (t_leak)
     - 5.0e-4 (t_leak)
   * - 25
     - 1.0e-6
     - 8.1e-5
     - 3.6e-6
     - 1.0e-3
   * - 50 to 125
     - 1.9e-7 or less
     - 5.0e-6 or less
     - 5.9e-7 or less
     - 5.4e-5 or less

r_leak,n of k = 2 at -40 C, which the schematic sizing study could not
compute, has no DC value here either, so library:study:sizing_cold stays
pending.

4.3 Shares and ratios against temperature
-----------------------------------------

The held-output figures on the DC points of Table 9a are given in Table 10
(tt) and Table 11 (ss), each cell as k = 1 / 2 / 3. A dash is a point
without a DC value.

.. list-table:: Table 10. Held output against temperature at tt, k = 1 / 2 / 3, make check run of f99997f
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - T (C)
     - r_leak,n
     - s, n sense
     - r_leak,p
     - s, p sense
   * - -40
     - 27.2 / - / -
     - 1.04 / - / -
     - 20.0 / - / -
     - 0.004 / - / -
   * - -20
     - 159 / - / -
     - 1.00 / - / -
     - 1.80 / - / -
     - 0.28 / - / -
   * - 0
     - 116 / - / -
     - 1.00 / - / -
     - 1.01 / 3.66 / -
     - 49.5 / 0.60 / -
   * - 25
     - 34.2 / 49.1 / 50.6
     - 1.01 / 0.99 / 0.98
     - 2.04 / 5.03 / 6.42
     - 1.04 / 0.55 / 0.44
   * - 50
     - 11.7 / 15.8 / 16.3
     - 1.01 / 0.97 / 0.95
     - 3.55 / 6.34 / 7.70
     - 0.67 / 0.46 / 0.38
   * - 75
     - 4.94 / 6.41 / 6.77
     - 1.02 / 0.92 / 0.88
     - 4.89 / 7.26 / 8.76
     - 0.54 / 0.40 / 0.32
   * - 100
     - 2.62 / 3.38 / 3.69
     - 1.03 / 0.83 / 0.74
     - 5.77 / 7.93 / 9.63
     - 0.47 / 0.34 / 0.27
   * - 125
     - 1.74 / 2.26 / 2.55
     - 1.02 / 0.68 / 0.56
     - 6.27 / 8.41 / 10.3
     - 0.41 / 0.30 / 0.24

.. list-table:: Table 11. Held output against temperature at ss, k = 1 / 2 / 3, make check run of f99997f
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - T (C)
     - r_leak,n
     - s, n sense
     - r_leak,p
     - s, p sense
   * - -40
     - 219 / - / -
     - 1.00 / - / -
     - 18.8 / - / -
     - 0.004 / - / -
   * - -20
     - 224 / - / -
     - 1.00 / - / -
     - 2.30 / - / -
     - 0.103 / - / -
   * - 0
     - 70.5 / - / -
     - 0.99 / - / -
     - 2.38 / - / -
     - 0.139 / - / -
   * - 25
     - 19.6 / 21.5 / 22.0
     - 0.96 / 0.94 / 0.92
     - 3.14 / 4.76 / 6.13
     - 0.112 / 0.067 / 0.049
   * - 50
     - 7.19 / 8.03 / 8.46
     - 0.91 / 0.84 / 0.79
     - 3.73 / 5.45 / 7.03
     - 0.096 / 0.060 / 0.044
   * - 75
     - 3.55 / 4.11 / 4.51
     - 0.80 / 0.68 / 0.61
     - 4.17 / 6.04 / 7.79
     - 0.085 / 0.054 / 0.040
   * - 100
     - 2.29 / 2.74 / 3.12
     - 0.65 / 0.50 / 0.41
     - 4.52 / 6.54 / 8.44
     - 0.076 / 0.049 / 0.036
   * - 125
     - 1.77 / 2.18 / 2.55
     - 0.49 / 0.33 / 0.25
     - 4.82 / 6.97 / 9.00
     - 0.068 / 0.044 / 0.033

The crossing temperatures that the study reads on these points are given
in Table 12. Each series is read only over its own DC points, so k = 2 and
k = 3 start at 0 C or 25 C. r_dut follows the shares and is printed by the
bench.

.. list-table:: Table 12. Crossing temperatures on the DC points, k = 1 / 2 / 3, make check run of f99997f
   :header-rows: 1
   :widths: 40 30 30

   * - crossing
     - tt
     - ss
   * - s of the n sense falls below 0.5
     - none / none / none
     - 124 C / 100 C / 88 C
   * - s of the p sense crosses 0.5
     - -20 C (rising) and 89 C / 38 C / none
     - below 0.5 at every DC point
   * - r_leak,n falls below 2
     - 118 C / none / none
     - 114 C / none / none

In the n sense at tt the share of k = 1 stays between 1.00 and 1.04 from
-40 C to 125 C, so its off pull-up leaks slightly against the footer at
every temperature, while its r_leak,n falls below 2 at 118 C. The
pull-ups are drawn at L 0.20 um in four chains to hold the off stack below
the footer up to 125 C, and the hot bench of section 4.5 judges the n sense
there (Central cells schematic sizing, section 1.1). In the p sense at tt
0 C the net current of k = 1 is small (r_leak,p 1.01), so the share reads
49.5, and its rising crossing at -20 C comes from that point. The junction
currents of the output-side diffusions of k = 2 are the same at both
corners to three digits or better from 50 C up, so at ss, where the channel
currents are lower, they dominate both senses.

4.4 Calibration
---------------

The study reads the t_leak points through three calibrations, as a study
without a pass mark. The first is the paper's two-point line of ln(t_leak)
in T through 25 C and 75 C (equation 16). The second is a two-point line in
1/T through the same points, with T in kelvin, which is the Arrhenius form
of the subthreshold current. The third is a fit through 25 C, 75 C and
125 C, quadratic in 1/T. Each is read only on the monotonic range of its
sense (Table 8a), -20 C to 125 C in all four cases, so the -40 C points are
not read. The n sense has no t_leak there, and the p sense's t_leak at
-40 C lies below its value at -20 C. The temperature errors at every other
point of the range are given in Table 13, where "cal." marks a calibration
point. The 2015 paper measured -2.1 C to 1.2 C after a two-point
calibration at 15 C and 65 C for single nMOSFETs in 65 nm (Section VII).

.. list-table:: Table 13. Temperature error of the three calibrations on the monotonic range, line in T / line in 1/T / quadratic in 1/T, make check run of f99997f (C)
   :header-rows: 1
   :widths: 10 24 22 22 22

   * - T (C)
     - n, tt
     - p, tt
     - n, ss
     - p, ss
   * - -40
     - stall, not read
     - outside the range, not read
     - stall, not read
     - outside the range, not read
   * - -20
     - -15.6 / 0.8 / -4.6
     - 24.0 / 28.1 / 25.3
     - -13.3 / 2.2 / -9.6
     - 10.8 / 18.3 / 16.2
   * - 0
     - -6.2 / 0.5 / -1.7
     - 5.5 / 9.2 / 6.7
     - -4.9 / 1.4 / -3.0
     - 2.3 / 6.7 / 5.4
   * - 50
     - 1.7 / -0.3 / 0.4
     - -0.4 / -2.3 / -1.1
     - 1.2 / -0.8 / 0.5
     - 0.4 / -1.5 / -0.9
   * - 100
     - -3.9 / 1.6 / -0.4
     - -1.7 / 4.5 / 0.6
     - -2.5 / 3.4 / -0.3
     - -3.4 / 2.2 / 0.4
   * - 125
     - -9.0 / 5.5 / cal.
     - -6.1 / 10.2 / cal.
     - -6.1 / 10.1 / cal.
     - -9.5 / 4.7 / cal.

From 50 C to 100 C every calibration lies within 4.5 C in every sense, and
the quadratic in 1/T within 1.1 C. In the n sense at tt the line in 1/T
stays within 1.6 C from -20 C to 100 C and reads 5.5 C high at 125 C, while
the line in T misses by up to 15.6 C (at -20 C). At 125 C both two-point
lines miss in every sense, with opposite signs, the line in T by -6.1 C to
-9.5 C and the line in 1/T by 4.7 C to 10.2 C. At -20 C every calibration
reads the p sense 11 C to 28 C too warm at both corners, because its t_leak
rises by only 15% (tt) and a factor of 3.3 (ss) from 0 C to -20 C, against
a factor of 6.9 and 8.0 in the n sense. The n sense at ss reads -20 C
10 C to 13 C too cold under the line in T and the quadratic.

The paper reads its errors over its own measured range, which this
comparison does not repeat, and it names the sensor's non-linearity as the
cause of its systematic error.

4.5 The n sense at 125 C
------------------------

The hot bench (benches/hot.sp) runs the n-sense t_leak with the ring
history of section 1.2 at 125 C for eg_lkmon_inv_s1_1, eg_lkmon_inv_1 and
eg_lkmon_inv_2, each in mode 00 between its ring neighbours. char/bench.tcl
runs the deck once under the tt models and once under the ff models, each
at 1.60, 1.80 and 1.95 V. The longest t_leak of each cell over the six
cases must be at most 10 s. The 18 cases of the `make check` run of
f99997f are given in Table 13a.

.. list-table:: Table 13a. n-sense t_leak at 125 C, make check run of f99997f (ms)
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - cell
     - tt 1.60 V
     - tt 1.80 V
     - tt 1.95 V
     - ff 1.60 V
     - ff 1.80 V
     - ff 1.95 V
   * - eg_lkmon_inv_s1_1
     - 0.9315
     - 0.9520
     - 0.9545
     - 0.4262
     - 0.4063
     - 0.3897
   * - eg_lkmon_inv_1
     - 0.5367
     - 0.5585
     - 0.5681
     - 0.2369
     - 0.2328
     - 0.2281
   * - eg_lkmon_inv_2
     - 0.3386
     - 0.3520
     - 0.3579
     - 0.1484
     - 0.1458
     - 0.1428

Every case crosses, and the longest of each cell lies at tt 1.95 V
(0.955 ms, 0.568 ms and 0.358 ms), far inside 10 s.


5 Model sets
============

The kit ships two model sets, libs.tech/combined, which signoff loads and
every other figure of this report uses, and libs.tech/ngspice. `make models`
solves the held-output points of eg_lkmon_inv_1 at tt 25 C under each, as
the leakage bench solves them, on build/extracted. The figures are given in
Table 14, from a run on commit 6d77b25 at gmin 1e-18 S (both points are DC
values under both sets). They are of the two-chain eg_lkmon_inv_1 of that
commit, with pull-ups at L 0.15 um, and `make models` has not been run on
the four-chain cell or at 1e-22 S.

.. list-table:: Table 14. Held output of the two-chain eg_lkmon_inv_1 at tt 25 C under both model sets, commit 6d77b25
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
