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
in the arc deck they only slowed every time step. With them, the tt session
of the four cells had reached 18 of the 49 points after about 13 minutes,
and without them the whole arc deck took 65 s, both at the earlier settling
time of section 3. The side states of an arc are those that its when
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

====== ============= ========================== ======== =======
name   library       models (libs.tech/combined) VDD (V)  T (C)
====== ============= ========================== ======== =======
tt     tt_025C_1v80  tt                         1.80     25
ss     ss_100C_1v60  ss                         1.60     100
====== ============= ========================== ======== =======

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
running ring. Each edge is followed by a settling time of 1 ns plus 120 ns
for each pF of load per unit of drive, and the output must end within 1% of
its rail before the next edge, or the corner stops. With 80 ns the rising
output of eg_lkmon_inv_s3_1 at ss ended at 1.573 V at slew 0.01 ns and the
sixth load, short of the 1% bound. The run folder gets the kit's
ngspice settings (libs.tech/combined/spinit) as its .spiceinit. The transient
uses Gear integration with trtol 0.15 and a largest time step of one fifth of
the input slew, from 1 to 20 ps.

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

The figures of the committed Liberty are given in Table 3 with those of the
kit's Liberty at the same corner. The input of eg_lkmon_inv_1 is 2.8 times
that of inv_1 because A drives four p fingers and two n devices, and its
delay at equal load is 2.1 to 2.8 times that of inv_1, since both networks
are stacks. The NAND's A drives two p fingers and one n device, and its B
input is 2.249 fF at tt. The cell_rise figures are at the first and last
points of each cell's own table, so eg_lkmon_inv_2 and kit inv_2 are read
at loads twice those of the drive-1 cells.

Table 3. Liberty figures

================================ ======== ======== ======== ======== ======== ========
figure                           inv_1    inv_s3_1 inv_2    nand2_1  kit      kit
                                                                     inv_1    inv_2
================================ ======== ======== ======== ======== ======== ========
area (um2)                       8.758    10.010   15.014   10.010   3.754    3.754
A capacitance, tt (fF)           6.418    9.030    12.591   3.544    2.302    4.459
A capacitance, ss (fF)           6.291    8.835    12.336   3.483    2.240    4.455
cell_rise, first point, tt (ps)  56.4     77.8     53.7     69.4     20.3
cell_rise, last point, tt (ps)   3603     4398     3358     4123     1697
cell leakage, tt (nW)            0.0027   0.0027   0.0054   0.0020   0.0053   0.0042
cell leakage, ss (nW)            0.0021   0.0021   0.0042   0.0064   4.03     4.57
================================ ======== ======== ======== ======== ======== ========

The egleakmon cells are named without their eg_lkmon_ or eg_roen_ prefix in
the table head. The monitor cells' leakage is the mean over the states of
mode 01 and the NAND's the mean over every input state.

signoff does not swing C1 and C0, so their capacitance was compared with a
hand figure: the full oxide capacitance of the gate each one drives (header
1.00 by 0.15 um, footer 0.65 by 0.15 um, toxe 4.23 and 4.148 nm) plus the
wiring capacitors of the net in the extracted netlist. The hand figures are
1.591 fF for C1 and 1.039 fF for C0. The Liberty gives 1.368 and 1.026 fF at
tt and 1.355 and 0.994 fF at ss, 0.85 to 0.99 of the hand figure, which is
an upper bound because the channel charge goes away over part of the swing.
A unit test holds each within 25% below it.

The leakage at ss is three orders below the kit's. The stacked n devices are
L 0.18, which at the ss corner falls in a model bin with a negative
subthreshold factor, so their off current is far below that of the kit's L
0.15 devices (sizing report, section 3).

5 Standard bench
================

benches/standard.sp is a chain of seven cells in standard mode for each
library cell (the NAND with B high) and for sky130_fd_sc_hd__inv_1 and
__inv_2, each stage loaded by the next. The cells are placed by position in
the .subckt order, so a cell whose ports move leaves standard mode and its
measure fails. The middle stage is measured on the second period of a 10 ns
input pulse. On the first period, where the stack nodes start from their DC
levels, eg_lkmon_inv_1 read 1.105 at tt and 1.010 at ss. The figures under
`signoff run` on the extracted cells are given in Table 4.

Table 4. FO1 chain, extracted cells

====================== ============ ======= ======= =========
cell                   corner       tpLH    tpHL    tp ratio
====================== ============ ======= ======= =========
eg_lkmon_inv_1         tt_025C_1v80 218.1   210.3   1.037
eg_lkmon_inv_s3_1      tt_025C_1v80 393.7   379.8   1.037
eg_lkmon_inv_2         tt_025C_1v80 218.6   210.3   1.039
eg_roen_nand2_1        tt_025C_1v80 173.1   172.2   1.005
sky130_fd_sc_hd__inv_1 tt_025C_1v80 44.5    30.9    1.442
sky130_fd_sc_hd__inv_2 tt_025C_1v80 39.2    27.2    1.441
eg_lkmon_inv_1         ss_100C_1v60 343.2   361.0   0.951
eg_lkmon_inv_s3_1      ss_100C_1v60 623.5   657.6   0.948
eg_lkmon_inv_2         ss_100C_1v60 344.2   361.0   0.953
eg_roen_nand2_1        ss_100C_1v60 281.3   291.7   0.964
sky130_fd_sc_hd__inv_1 ss_100C_1v60 66.0    49.4    1.336
sky130_fd_sc_hd__inv_2 ss_100C_1v60 57.7    43.2    1.337
====================== ============ ======= ======= =========

Delays are in ps. Every library cell lies inside the specification's 0.9 to
1.1 at both corners, the nearest 0.048 from a limit (eg_lkmon_inv_s3_1 at
ss).

`make ratio` runs the same bench at tt with ngspice alone and reads the tt
Liberty of each library cell at the bench's measured input slews and at the
Liberty capacitance of its pin A. The results are given in Table 5.

Table 5. Standard bench against the tt Liberty

================= ============ ============ ============ ============
cell              bench ratio  Liberty      difference   Liberty tpLH
                               ratio                     / tpHL (ps)
================= ============ ============ ============ ============
eg_lkmon_inv_1    1.0369       0.9801       +5.8%        204.8 / 209.0
eg_lkmon_inv_s3_1 1.0366       0.9526       +8.8%        359.1 / 376.9
eg_lkmon_inv_2    1.0393       0.9770       +6.4%        205.5 / 210.4
eg_roen_nand2_1   1.0053       1.0195       -1.4%        170.5 / 167.3
================= ============ ============ ============ ============

The rising edge is slower in the chain than in the tables because the stage
before it ends its falling edge with a long tail, and the hvt pull-up
conducts fully only near 0 V. In a one-off probe on the extracted
eg_lkmon_inv_1 at tt (not kept), a chain stage loaded by two copies fell
from 80% to 20% in 216 ps and then took 824 ps more to reach 10 mV, where a
straight ramp of the same slew takes 70 ps. A stage driven by that edge rose
in 277 ps, and one driven by the ramp in 247 ps (12% less), both from a DC
start. The effect grows with the stack, and eg_lkmon_inv_s3_1 lies 8.8%
from its tables, against a tolerance of 10%. The NAND, whose A path has a
single switching device in each network, lies 1.4% below. With cell_rise and
cell_fall exchanged the Liberty ratio of eg_lkmon_inv_1 is 0.788 (+31%),
and with the two input slews exchanged it is 1.269 (-18%), both of which
the unit tests show to be caught.

5.1 Enable bench
----------------

benches/enable.sp places eg_roen_nand2_1, with B high, as stage 4 of a
chain of eg_lkmon_inv_1, where it sits between monitor stages as stage S0
does in the ring, and compares its A to Y delays with stage 4 of the plain
chain. roen_delay_error_pct is the larger of the two edge errors. The
NAND's own FO1 chain is printed beside it. The figures under `signoff run`
are given in Table 6.

Table 6. Enable bench, extracted cells

============ ============ ============ ============ ============ ============
corner       monitor      NAND         monitor      NAND         error (%)
             tpLH (ps)    tpLH (ps)    tpHL (ps)    tpHL (ps)
============ ============ ============ ============ ============ ============
tt_025C_1v80 218.1        221.6        210.3        199.6        5.1
ss_100C_1v60 343.1        345.5        361.0        337.4        6.5
============ ============ ============ ============ ============ ============

The error is 5.1% at tt and 6.5% at ss, against the specification's 10%.
The NAND's own chain is 20.6% faster than the monitor's at tt and 19.2% at
ss, because its A input carries about half the gate area of a monitor
input. `make ratio`
also reads the NAND's tt tables at the enable bench's input slews and at the
Liberty capacitance of eg_lkmon_inv_1's pin A: tpLH 216.9 ps against the
bench's 221.6 ps (+2.2%) and tpHL 203.3 ps against 199.6 ps (-1.8%). The
check allows 25%, and its unit tests catch a delay twice or half as long.

One delay was also set against a first-order estimate, whose arithmetic was
evaluated once outside the project's scripts. `make hand` gives, at tt, the
pull-down current with A and B high as 61.36 uA with Y at 1.8 V and 57.04 uA
at 0.9 V, the pull-up current with A low as 48.45 uA at 0 V and 44.58 uA at
0.9 V, and the small-signal capacitance of Y at 0.9 V as 2.16 fF and 2.30 fF
in the two states. With the 6.418 fF of eg_lkmon_inv_1's pin A as the load,
a step input would give tpHL = (6.418 + 2.158) fF x 0.9 V / 59.20 uA = 130.4
ps and tpLH = (6.418 + 2.296) fF x 0.9 V / 46.51 uA = 168.6 ps. The ramp
input is added by the usual first-order approximation tp = sqrt(tstep^2 +
(tr/2)^2), with tr the 10% to 90% time of the bench's input (177.2 ps rising
and 135.4 ps falling). This gives 157.6 ps and 181.7 ps, against the bench's
199.6 ps and 221.6 ps, ratios of 1.27 and 1.22. The estimate leaves out the
charge of the NAND's inner nodes and the coupling from A to Y, both of which
slow the bench. A bench error of a factor of 2 would show as a ratio near
2.5 or 0.6. A swapped edge would not show, because the two edges of the NAND
differ by 11% in the bench and by 15% in the estimate.

6 Runs
======

The figures of sections 4 and 5 come from the committed Liberty, which
`make check` rebuilds and signoff's rebuilt check compares, from `signoff
run signoff/egleakmon.toml` in the CI job, and from `make ratio` and `make
hand` at tt. The sessions of the CI run on two cores are given in Table 7.
Each count of measures includes the line that marks the end of its run.

Table 7. Characterisation sessions, CI on two cores

====== ============== =========== ============ ==========
corner deck           transients  session (s)  measures
====== ============== =========== ============ ==========
tt     arcs           49          125.6        2451
tt     pins           1           12.2         13
tt     leakage        0           11.7         29
ss     arcs           49          124.2        2451
ss     pins           1           11.3         13
ss     leakage        0           12.0         29
====== ============== =========== ============ ==========

The two corners ran at once, and the whole CI job took 19 min 44 s on two
cores. signoff's arcs check, run in the same job, compares each table at a
grid point and at a sharp bend with its own ngspice run, within 5% or 2 ps,
together with the A capacitance (and B for the NAND), three leakage states
and the energy. It passed at both corners
for the four cells. It did not simulate the capacitance of C1 and C0,
because no input sequence within the legal set "!C1 & C0" moves them.

7 Open items
============

The following was not done:

- C1 and C0 capacitances are the project's own figures only, and were not
  compared with a second method.
- The settling rule (1% of the rail) was not tried with a larger floor, so
  the energy's truncation error is not known beyond that bound.
- eg_lkmon_inv_s3_1 lies 8.8% from its tables on the standard bench, close
  to the 10% that `make ratio` allows, because of the tail of the chain's
  falling edge (section 5).
- The C1 and C0 capacitances of eg_lkmon_inv_s3_1 and eg_lkmon_inv_2 were
  not compared with a hand figure. The unit test does so for
  eg_lkmon_inv_1 alone.
- The corners of make sweep are not characterised.
