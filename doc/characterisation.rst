.. -----------------------------------------------------------------------------
.. characterisation.rst  Liberty and Verilog views of the library
.. -----------------------------------------------------------------------------

===============================================================================
egleakmon characterisation
===============================================================================

1 Design
========

The Liberty views are made by the project's characteriser in char/, a Tcl
package that writes the ngspice decks of each corner, runs them in the
corner's own folder under build/char/, and reads the printed measures back.
Each deck includes the netlist of every listed cell as `signoff extract` wrote it
(build/extracted/CELL.spice), so that the tables come from the same netlist
that signoff simulates. The arc deck steps through the 49 points of the
table with alterparam and reset, one transient a point. Two short decks
follow in the same folder: one transient at the capacitance point for the
input pins without an arc, and one operating point for leakage. Each deck
reads the model library once.

Each cell has one fixture for each side state of each arc, one for each input
pin without an arc, and one for each input state, and every fixture has its
own supply. A transient of the arc deck simulates every arc fixture of the
corner at once. The pin and leakage fixtures sit in their own decks, because
in the arc deck they only slowed every time step. The side states of an arc are those that its when
allows and in which the output follows the related pin. The slowest of them is
taken at each table point, with its own transition and energy.

The Verilog model of each cell is its hand-written body in cells/ with a
specify block added. Each path delay is read from the tt Liberty at the point
where a chain of the cell drives itself: the load is the cell's own input
capacitance, and the input slews are iterated until each edge's input slew
is the other edge's output transition.

2 Corners and tables
====================

The corners are given in Table 1. `make sim CORNER="tt ss"` names them by
process, and both sessions run in parallel.

Table 1. Corners

====== ============= =========================== ======== =======
name   library       models (libs.tech/combined) VDD (V)  T (C)
====== ============= =========================== ======== =======
tt     tt_025C_1v80  tt                          1.80     25
ss     ss_100C_1v60  ss                          1.60     100
====== ============= =========================== ======== =======

The tables are 7 by 7. Their input slews and loads are those of the cell_rise
table of the kit's inverter of the same drive in sky130_fd_sc_hd__tt_025C_1v80
(slews 0.01 to 1.5 ns, loads 0.5 to 181.3 fF at drive 1), read at run time.
The kit's ss tables reach 5 ns for inv_2 and are not used. The thresholds are
copied from the kit's library header: 50% for delay, 20% and 80% for
transitions, and a slew derate of 1. The driver is a straight ramp, whose full
swing takes the 20% to 80% slew divided by 0.6.

3 Measures
==========

Each point's input starts high, falls once, rises and falls again. Only the
last two edges are measured, so that the stack nodes start as they do in a
running ring. Each edge is followed by a settling time of a floor plus
160 ns for each pF of load per unit of drive, and the output must end
within 1% of its rail before the next edge, or the corner stops. The floor
is 2.0 ns in the main decks, because at 1.0 ns the four-chain
eg_lkmon_inv_s3_1 at ss ended short of that bound at the lightest load, and
1.0 ns in the delay-select decks (section 5.2). The run folder gets the kit's ngspice settings
(libs.tech/combined/spinit) as its .spiceinit. The transient uses Gear
integration with trtol 0.15 and a largest time step of one fifth of the
input slew, from 1 to 20 ps.

The figures are defined in Table 2.

Table 2. Figures

==================== ===========================================================
figure               definition
==================== ===========================================================
cell_rise, cell_fall input at 50% to output at 50%
transitions          output 20% to 80% (rise) or 80% to 20% (fall)
rise_power           supply energy of the edge less leakage and the load's CV2
fall_power           supply energy of the edge less leakage
pin capacitance      input charge of each edge over VDD, at slew 0.122 ns and
                     load 9.5 fF; C1 and C0 are swung with A low
leakage_power        VDD times the supply current at the operating point of
                     each of the 8 input states, with gmin at 1e-15 S
cell_leakage_power   mean of the states that the arcs' when allows
area                 the SIZE of the committed LEF
==================== ===========================================================

The A to Y arc of each monitor inverter carries when "!C1&C0" and has one
side state. C1 and C0 have a capacitance and no arc. The NAND has an arc
from A and one from B, both without a when. Of the two states of the other
pin only the high one lets the output follow, so each arc has one side
state. Every cell is dont_use. eg_lkmon_inv_2 takes the slews and loads of
the kit's inv_2 (loads 0.5 to 360.5 fF).

4 The cells beside the kit
==========================

The kit's sky130_fd_sc_hd__inv_1 and __inv_2 are characterised in the same
corner sessions as the library, as reference cells, from the netlists that
`signoff extract` writes from the kit's layout. They go through the same
decks, measures and settling rules, and their Liberty is written to
build/lib/reference/CORNER/ and never into lib/. The kit's own Liberty was
not made with the models under libs.tech/combined, so the reference cells
are the like-for-like comparison, and the kit's Liberty is given beside them
for scale.

The figures are given in Table 3. They were printed by `make table` on the
build of section 6, from the committed lib/, the reference Liberty of that run
and the kit's Liberty at the same corner. The delays are at the first and
last points of each cell's own table, and the energy at its middle point
(slew 0.122 ns, load 9.5 fF at drive 1 and 12.9 fF at drive 2), so
eg_lkmon_inv_2 and the inverters of drive 2 are read at larger loads than
the drive-1 cells.

Table 3. Liberty figures

================================ ======== ======== ======== ======== ======== ======== ======== ========
figure                           inv_1    inv_s3_1 inv_2    nand2_1  ref      ref      kit      kit
                                                                     inv_1    inv_2    inv_1    inv_2
================================ ======== ======== ======== ======== ======== ======== ======== ========
area (um2)                       13.76    18.77    25.02    11.26    3.754    3.754    3.754    3.754
A capacitance, tt (fF)           11.84    17.13    23.92    3.619    2.423    4.7      2.302    4.459
A capacitance, ss (fF)           11.47    16.6     23.17    3.557    2.371    4.598    2.24     4.455
cell_rise, first point, tt (ps)  79.57    107.9    78.59    73.63    24.9     19.23    20.34    17.56
cell_rise, last point, tt (ps)   3425     4044     3201     4268     2054     1937     1697     1717
cell_fall, first point, tt (ps)  91.05    130.8    88.68    95.41    13.71    11.24    14.37    11.94
cell_fall, last point, tt (ps)   2931     3833     2746     4587     1166     1110     1202     1110
rise_power, tt (fJ)              34.35    49.69    69.24    10.09    6.679    11.67    22.07    32.85
fall_power, tt (fJ)              -16.49   -26.77   -34.36   0.5115   -0.7197  -2.888   -16.72   -24.94
both edges, tt (fJ)              17.86    22.93    34.87    10.6     5.959    8.777    5.345    7.913
cell leakage, tt (nW)            0.001042 0.001041 0.002087 0.001988 0.00146  0.002917 0.005327 0.004248
cell leakage, ss (nW)            0.002182 0.002182 0.004363 0.007587 0.005173 0.006791 4.026    4.574
================================ ======== ======== ======== ======== ======== ======== ======== ========

The egleakmon cells are named without their eg_lkmon_ or eg_roen_ prefix
and the kit's inverters without sky130_fd_sc_hd__ in the table head. The
monitor cells' leakage is the mean over the states of mode 01, and that of
the NAND and the inverters the mean over every input state.

The reference run shows how far the kit's Liberty lies from these models.
For inv_1 at tt the reference has 5% more input capacitance than the kit's
Liberty, its cell_rise is 22% longer at the first point and 21% at the last,
and its cell_fall 5% and 3% shorter. The leakage differs most: 0.27 times
the kit's figure at tt, and at ss 0.0052 nW against 4.03 nW, about 780
times less. A gap between the library and the kit's Liberty therefore says
little about the library, and the reference columns are the ones to read.

Set beside the reference inv_1 at tt, eg_lkmon_inv_1 has 3.7 times the
area and 4.9 times the input capacitance. Its cell_rise is 3.2 and 1.7
times as long at the first and last points and its cell_fall 6.6 and 2.5
times, because both networks are stacks behind a DUT. It takes 3.0 times
the energy of both edges. It leaks 0.71 times as much at tt and 0.42 times
at ss, because its off network is a stack.

The two characterisers share the load's energy between the edges in
different ways. Here the rising edge carries the whole C V^2 of the load
(Table 2). The kit's Liberty agrees with half of it on each edge: its
rise_power for inv_1 less 0.5 x 9.5 fF x (1.8 V)^2 = 15.4 fJ is 6.65 fJ,
against 6.68 fJ here, and its fall_power plus the same is -1.30 fJ, against
-0.72 fJ. The sum of both edges does not depend on the split and is the
figure to compare, 5.96 fJ here against 5.35 fJ in the kit's Liberty.

The reference inv_1's leakage at ss was compared once with a second
simulation by `make refleak`, which also runs in `make check`: an operating
point of the cell alone, at gmin 1e-15 S, once from its extracted netlist
and once from the kit's netlist as shipped. The check allows 5% between the
Liberty and the extracted netlist alone, and its unit tests catch a figure
twice or half as large and the two states exchanged. The results of the run
of section 6 are given in Table 4.

Table 4. sky130_fd_sc_hd__inv_1 leakage at ss_100C_1v60 (nW)

====== ========== ================= ===========
A      reference  extracted netlist kit netlist
       Liberty    alone             alone
====== ========== ================= ===========
low    0.006554   0.006554          0.004526
high   0.003791   0.003791          0.001107
====== ========== ================= ===========

The kit's netlist as shipped gives its devices no drain and source areas,
so it leaves out most of the junction current of the output diffusions. It
draws 0.69 times the extracted figure with A low and 0.29 times with A
high.

5 Standard bench
================

benches/standard.sp is a chain of seven cells in standard mode for each
library cell (the NAND with B high) and for sky130_fd_sc_hd__inv_1 and
__inv_2, each stage loaded by the next. The cells are placed by position in
the .subckt order, so a cell whose ports move leaves standard mode and its
measure fails. The middle stage is measured on the second period of a 10 ns
input pulse, because on the first the stack nodes start from their DC
levels. The bench steps at 4 ps at most. The figures under `signoff run` on
the extracted cells, in the make check run of f99997f, are given in Table 5.
The rows of eg_lkmon_inv_lvtpu_1 come from `signoff sim
signoff/egleakmon.toml standard` on the cells of commit b76c42b, in which
every other cell reads as in the make check run.

Table 5. FO1 chain, extracted cells

====================== ============ ======= ======= =========
cell                   corner       tpLH    tpHL    tp ratio
====================== ============ ======= ======= =========
eg_lkmon_inv_1         tt_025C_1v80 372.6   356.6   1.045
eg_lkmon_inv_s3_1      tt_025C_1v80 675.0   649.4   1.040
eg_lkmon_inv_2         tt_025C_1v80 379.0   362.4   1.046
eg_roen_nand2_1        tt_025C_1v80 215.5   211.0   1.022
eg_lkmon_inv_s1_1      tt_025C_1v80 166.4   154.0   1.080
eg_lkmon_inv_lvtpu_1   tt_025C_1v80 247.2   244.0   1.013
sky130_fd_sc_hd__inv_1 tt_025C_1v80 44.6    30.8    1.447
sky130_fd_sc_hd__inv_2 tt_025C_1v80 39.3    27.2    1.447
eg_lkmon_inv_1         ss_100C_1v60 575.8   600.5   0.959
eg_lkmon_inv_s3_1      ss_100C_1v60 1053.9  1098.5  0.959
eg_lkmon_inv_2         ss_100C_1v60 586.1   610.7   0.960
eg_roen_nand2_1        ss_100C_1v60 354.9   366.2   0.969
eg_lkmon_inv_s1_1      ss_100C_1v60 250.7   254.0   0.987
eg_lkmon_inv_lvtpu_1   ss_100C_1v60 389.6   415.1   0.939
sky130_fd_sc_hd__inv_1 ss_100C_1v60 66.1    49.4    1.337
sky130_fd_sc_hd__inv_2 ss_100C_1v60 57.7    43.2    1.338
====================== ============ ======= ======= =========

Delays are in ps. Every monitor cell and the NAND lie inside the
specification's 0.9 to 1.1 at both corners, the nearest 0.020 from a limit
(eg_lkmon_inv_s1_1 at tt). The delay-select inverters are given in
section 5.2.

`make ratio` runs the same bench at tt with ngspice alone and reads the tt
Liberty of each library cell at the bench's measured input slews and at the
Liberty capacitance of its pin A. `make check` makes the same comparison on
the tt log of signoff's own run of the bench, so the bench is not run twice.
The check allows 10%, and a cell past it is printed as a miss without its
Liberty delays. The results of the ratio step on the logs of the make check
run of f99997f are given in Table 6, with the row of eg_lkmon_inv_lvtpu_1
from `make ratio` on commit b85dacb, where every other row reads the same.

Table 6. Standard bench against the tt Liberty

==================== ============ ============ ============ ============
cell                 bench ratio  Liberty      difference   Liberty tpLH
                                  ratio                     / tpHL (ps)
==================== ============ ============ ============ ============
eg_lkmon_inv_1       1.0449       0.9260       +12.8%       miss
eg_lkmon_inv_s3_1    1.0395       0.8866       +17.2%       miss
eg_lkmon_inv_2       1.0457       0.9318       +12.2%       miss
eg_roen_nand2_1      1.0215       0.9611       +6.3%        204.2 / 212.5
eg_lkmon_inv_s1_1    1.0805       0.9996       +8.1%        160.4 / 160.4
eg_lkmon_inv_lvtpu_1 1.0133       1.0633       -4.7%        253.6 / 238.5
==================== ============ ============ ============ ============

eg_lkmon_inv_1, eg_lkmon_inv_s3_1 and eg_lkmon_inv_2 miss the tolerance,
and the misses stand in signoff/pending as library:check:liberty_ratio.

The chain's ratio lies above the tables', and benches/tail.sp shows why.
It drives stage 3 of an FO1 chain of each cell in three ways: by stage 2 of
the chain with stage 4 as its load, as in the standard bench; by a straight
ramp with the 20% to 80% times of stage 2's edges and the same stage 4 as
its load; and by that ramp with a capacitor of the Liberty's pin A
capacitance as its load, as in the characteriser. `make tail` runs it at tt
and reads the tables at the chain's slews. The results of `make tail` on
commit 18337ca, which holds the same cells and Liberty as f99997f, are given
in Table 7.

Table 7. One chain stage at tt, driven and loaded three ways

================= ============ ============ ============ ============ ============ ============
cell              tpLH chain,  tpHL chain,  ratio chain, chain over   load share   tail share
                  ramp, lumped ramp, lumped ramp, lumped tables
                  (ps)         (ps)
================= ============ ============ ============ ============ ============ ============
eg_lkmon_inv_1    371.1        357.0        1.0395       +12.4%       +15.4%       -2.6%
                  340.8        319.5        1.0667
                  340.3        368.2        0.9244
eg_lkmon_inv_s3_1 670.8        650.3        1.0315       +16.8%       +17.1%       -0.4%
                  603.5        582.8        1.0355
                  595.5        673.4        0.8843
eg_lkmon_inv_2    377.4        362.8        1.0402       +11.8%       +15.0%       -2.5%
                  346.0        324.5        1.0665
                  347.2        374.4        0.9273
eg_roen_nand2_1   215.4        211.0        1.0210       +6.3%        +2.9%        +3.5%
                  191.1        193.7        0.9861
                  202.8        211.5        0.9587
================= ============ ============ ============ ============ ============ ============

The stage with the lumped load lies within 0.7% of the tables on both edges
of every cell, so the tables hold for the load that they assume. The step
from the lumped load to the real next stage is what lifts the ratio. The
next stage has drawn only part of its full-swing input charge when the
driving stage crosses 50%, and for eg_lkmon_inv_1 this shortens the driving
stage's falling edge (tpHL 13.2% shorter than with the lumped load) while
its rising edge stays within 0.2%. The driving stage's edges work the other
way, because they end slowly. Stage 2's falling edge of eg_lkmon_inv_1
takes 1145 ps from 20% of VDD to 10 mV, where the ramp takes 70 ps, and
that of eg_lkmon_inv_s3_1 takes 2059 ps. Driven by the chain, stage 3 is
slower on both edges than driven by the ramp, by 12% on tpHL and 9% on tpLH
for eg_lkmon_inv_1, so the chain's drive lowers the ratio of the monitor
cells by 0.4% to 2.6%. For the NAND it raises the ratio by 3.5%.

The bench therefore puts the gap on the chain's load. The load share is
+15.4%, +17.1% and +15.0% for eg_lkmon_inv_1, eg_lkmon_inv_s3_1 and
eg_lkmon_inv_2, and the tail share takes back 2.6%, 0.4% and 2.5% of it.
The tail share is the effect of the chain's whole edges against the ramp,
of which the slow end of the falling edge is one part. eg_lkmon_inv_s3_1
lies furthest from its tables, 16.8% in this bench and 17.2% in the ratio
step, because its load share is the largest and its tail share the
smallest. The unit tests show that a Liberty with cell_rise and cell_fall
exchanged, or with the two input slews exchanged, is caught.

5.1 Enable bench
----------------

benches/enable.sp places eg_roen_nand2_1, with B high, as stage 4 of a
chain of eg_lkmon_inv_1, where it sits between monitor stages as stage S0
does in the ring, and compares its A to Y delays with stage 4 of the plain
chain. roen_delay_error_pct is the larger of the two edge errors. The
NAND's own FO1 chain is printed beside it. The figures under `signoff run`
in the make check run of f99997f are given in Table 8.

Table 8. Enable bench, extracted cells

============ ============ ============ ============ ============ ============
corner       monitor      NAND         monitor      NAND         error (%)
             tpLH (ps)    tpLH (ps)    tpHL (ps)    tpHL (ps)
============ ============ ============ ============ ============ ============
tt_025C_1v80 372.2        370.6        356.8        351.2        1.6
ss_100C_1v60 575.5        561.5        600.6        603.4        2.4
============ ============ ============ ============ ============ ============

The error is 1.6% at tt and 2.4% at ss, against the specification's 10%.
The NAND's own chain is 42.1% faster than the monitor's at tt and 39.0% at
ss, because its A input carries much less gate area than a monitor input.
The ratio step also reads the NAND's tt tables at the enable bench's input
slews and at the Liberty capacitance of eg_lkmon_inv_1's pin A: tpLH
349.1 ps against the bench's 370.6 ps (+6.2%) and tpHL 396.8 ps against
351.2 ps (-11.5%). The check allows 25%, and its unit tests catch a delay
twice or half as long.

One delay was also set against a first-order estimate, whose arithmetic was
evaluated once outside the project's scripts. `make hand`, run on the build
of section 6, gives at tt the pull-down current with A and B high as
41.69 uA with Y at 1.8 V and 39.20 uA at 0.9 V, the pull-up current with A
low as 46.77 uA at 0 V and 43.41 uA at 0.9 V, and the small-signal
capacitance of Y at 0.9 V as 2.38 fF and 2.25 fF in the two states. With the
11.84 fF of eg_lkmon_inv_1's pin A as the load, a step input would give
tpHL = (11.84 + 2.38) fF x 0.9 V / 40.44 uA = 316.6 ps and
tpLH = (11.84 + 2.25) fF x 0.9 V / 45.09 uA = 281.3 ps, against the bench's
351.2 ps and 370.6 ps, ratios of 1.11 and 1.32. The estimate leaves out the
input ramp, the charge of the NAND's inner nodes and the coupling from A to
Y, all of which slow the bench. A bench error of a factor of 2 would show
as a ratio near 2.5 or 0.6. A swapped edge would not show, because the
estimate puts tpLH 11% below tpHL where the bench puts it 5.5% above.

5.2 Delay-select inverters
--------------------------

eg_dlycfg_inv_1 and _2 carry one A to Y arc for each code of D1 and D0, so
each arc has exactly one side state, and D1 and D0 are inputs with a
capacitance and no arc. Their fixtures sit in three decks of their own
(char_dlycfg, pins_dlycfg and leakage_dlycfg), after those of the other
cells, because fixtures that share a deck share its time steps and
operating point and would move the figures of the cells already there. The
arc deck of the two cells took 344.8 s at tt and 333.4 s at ss in the make
check run of f99997f, against 334.3 s and 303.4 s for the arc deck of the
six other cells and the two references. The A capacitance of the Liberty
is that of code 00, the slowest state, and the other codes lie within 1.0%
of it (7.168 fF to 7.225 fF for eg_dlycfg_inv_1 at tt and 7.015 fF to
7.083 fF at ss).

The standard bench runs a chain of each cell at every code. Its figures in
the same run are given in Table 9.

Table 9. FO1 chain of the delay-select inverters, extracted cells

=============== ============ ==== ======= ======= =========
cell            corner       code tpLH    tpHL    tp ratio
=============== ============ ==== ======= ======= =========
eg_dlycfg_inv_1 tt_025C_1v80 00   81.3    89.1    0.912
eg_dlycfg_inv_1 tt_025C_1v80 01   71.0    70.9    1.002
eg_dlycfg_inv_1 tt_025C_1v80 10   66.3    65.5    1.013
eg_dlycfg_inv_1 tt_025C_1v80 11   60.2    54.9    1.095
eg_dlycfg_inv_1 ss_100C_1v60 00   129.8   148.7   0.873
eg_dlycfg_inv_1 ss_100C_1v60 01   113.5   121.7   0.933
eg_dlycfg_inv_1 ss_100C_1v60 10   106.2   112.4   0.945
eg_dlycfg_inv_1 ss_100C_1v60 11   96.3    96.2    1.001
eg_dlycfg_inv_2 tt_025C_1v80 00   57.5    60.8    0.945
eg_dlycfg_inv_2 tt_025C_1v80 01   54.1    54.0    1.002
eg_dlycfg_inv_2 tt_025C_1v80 10   52.0    51.6    1.008
eg_dlycfg_inv_2 tt_025C_1v80 11   49.5    46.6    1.062
eg_dlycfg_inv_2 ss_100C_1v60 00   91.4    101.6   0.900
eg_dlycfg_inv_2 ss_100C_1v60 01   86.1    91.8    0.938
eg_dlycfg_inv_2 ss_100C_1v60 10   82.8    87.6    0.945
eg_dlycfg_inv_2 ss_100C_1v60 11   78.8    80.2    0.982
=============== ============ ==== ======= ======= =========

Delays are in ps. The ratio rises with the code at both corners. Code 00 of
eg_dlycfg_inv_1 falls outside the window at ss and code 11 lies 0.005 inside
it at tt.

`make ratio` sets each code's mean of tpLH and tpHL against the arc of that
code at the bench's input slews and the Liberty capacitance of A, which is
the second method of the trim figure. The results of the same run are
given in Table 10. Every code lies within 10%.

Table 10. Delay-select chain against the tt Liberty

=============== ==== ========== ============ ==========
cell            code bench mean Liberty mean difference
                     (ps)       (ps)
=============== ==== ========== ============ ==========
eg_dlycfg_inv_1 00   85.2       82.8         +3.0%
eg_dlycfg_inv_1 01   70.9       68.8         +3.1%
eg_dlycfg_inv_1 10   65.9       64.2         +2.6%
eg_dlycfg_inv_1 11   57.6       56.0         +2.9%
eg_dlycfg_inv_2 00   59.1       57.8         +2.3%
eg_dlycfg_inv_2 01   54.0       52.7         +2.5%
eg_dlycfg_inv_2 10   51.8       50.7         +2.2%
eg_dlycfg_inv_2 11   48.1       46.9         +2.5%
=============== ==== ========== ============ ==========

6 Runs
======

The figures of sections 4 and 5 come from the make check run of commit
f99997f on branch merge-trial, on six cores: the committed Liberty, which
`make check` rebuilds and signoff's rebuilt check compares, the reference
Liberty and `make refleak` of that run, and `signoff run
signoff/egleakmon.toml`. The ratio step was run on the tt logs of that
signoff run. `make table` and `make hand` were run after it on the same
build, and `make tail` on commit 18337ca, which holds the same cells and
Liberty. The tt session took 334.3 s for the 49 transients of the arc deck
and the ss session 303.4 s, with the two reference cells in both.

The delay-select entries of both corner libraries are byte-identical to
those of the Liberty that this run replaced, while those of the monitor
cells and the NAND changed.

signoff's arcs check, run in the same job, compares each table at a grid
point and at a sharp bend with its own ngspice run, within 5% or 2 ps,
together with the A capacitance (and B for the NAND), three leakage states
and the energy. It passed 231 of its 232 items. The leakage of
eg_lkmon_inv_2 at tt in state !A&!C1&C0 failed, with 0.01295 pW in the
Liberty against 0.008197 pW from signoff at gmin 1e-15 S (6.493 pW at its
configured gmin), so the run ended with SIGNOFF FAIL. The arcs check did
not simulate the capacitance of C1 and C0, because no input sequence within
the legal set "!C1 & C0" moves them, and it does not judge the reference
cells, which are not in the library.

7 Open items
============

The following was not done:

- C1 and C0 capacitances are the project's own figures only, and were not
  compared with a second method.
- The settling rule (1% of the rail) was not compared with a longer
  settling time, so the energy's truncation error is not known beyond that
  bound.
- eg_lkmon_inv_1, eg_lkmon_inv_s3_1 and eg_lkmon_inv_2 lie 12.8%, 17.2%
  and 12.2% from their tables on the standard bench, past the 10% that the
  ratio step allows, because a real next stage loads the output more than
  the Liberty capacitance does (section 5). The misses stand in
  signoff/pending as library:check:liberty_ratio.
- The leakage arc of eg_lkmon_inv_2 at tt in state !A&!C1&C0 misses
  signoff's arcs check (section 6), and the cause is not established.
- The tail bench runs at tt only.
- The C1 and C0 capacitances of eg_lkmon_inv_s3_1 and eg_lkmon_inv_2 were
  not compared with a hand figure. The unit test does so for
  eg_lkmon_inv_1 alone.
- The corners of make sweep are not characterised.
