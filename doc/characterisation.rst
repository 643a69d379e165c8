.. -----------------------------------------------------------------------------
.. characterisation.rst  Liberty and Verilog views of the library
.. -----------------------------------------------------------------------------

===============================================================================
egleakmon characterisation
===============================================================================

1 Design
========

The Liberty views are made by the project's characteriser in char/, a Tcl
package that writes one ngspice deck for each corner, runs it in its own
folder under build/char/, and reads the printed measures back. The deck
includes the netlist of every listed cell as `signoff extract` wrote it
(build/extracted/CELL.spice), so that the tables come from the same netlist
that signoff simulates. It then steps through the 49 points of the table with
alterparam and reset, one transient a point, and ends with one operating
point for leakage. The model library is therefore read once a corner.

Each cell has one fixture for each side state of each arc, one for each input
pin without an arc, and one for each input state, and every fixture has its
own supply. A transient simulates every fixture of the corner at once. The
slowest side state that the arc's when allows is taken at each table point,
with its own transition and energy.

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
running ring. Each edge is followed by a settling time of 1 ns plus 80 ns for
each pF of load per unit of drive, and the output must end within 1% of its
rail before the next edge, or the corner stops. The run folder gets the kit's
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

The A to Y arc of eg_lkmon_inv_1 carries when "!C1&C0" and has one side
state. C1 and C0 have a capacitance and no arc, and every cell is dont_use.

4 eg_lkmon_inv_1 beside the kit
===============================

The figures of the committed Liberty are given in Table 3 with those of the
kit's Liberty at the same corner. The cell's input is 2.8 times that of inv_1
because A drives four p fingers and two n devices, and its delay at equal
load is 2.1 to 2.8 times that of inv_1, since both networks are stacks.

Table 3. Liberty figures

================================== ================ ============ ============
figure                             eg_lkmon_inv_1   kit inv_1    kit inv_2
================================== ================ ============ ============
area (um2)                         8.758            3.754        3.754
A capacitance, tt (fF)             6.414            2.302        4.459
A capacitance, ss (fF)             6.284            2.240        4.455
cell_rise at 0.01 ns, 0.5 fF, tt   56.4 ps          20.3 ps
cell_rise at 1.5 ns, 181 fF, tt    3602 ps          1697 ps
cell leakage, tt (nW)              0.0027           0.0053       0.0042
cell leakage, ss (nW)              0.0021           4.03         4.57
================================== ================ ============ ============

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

benches/standard.sp is a chain of seven cells in standard mode for each of
eg_lkmon_inv_1, sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__inv_2, each stage
loaded by the next. The cells are placed by position in the .subckt order,
so a cell whose ports move leaves standard mode and its measure fails. The
middle stage is measured on the second period of a 10 ns input pulse. On the
first period, where the stack nodes start from their DC levels, the cell read
1.105 at tt and 1.010 at ss. The figures under `signoff sim` on the
extracted cells are given in Table 4.

Table 4. FO1 chain, extracted cells

====================== ============ ======= ======= =========
cell                   corner       tpLH    tpHL    tp ratio
====================== ============ ======= ======= =========
eg_lkmon_inv_1         tt_025C_1v80 217.8   210.3   1.036
sky130_fd_sc_hd__inv_1 tt_025C_1v80 44.5    30.9    1.442
sky130_fd_sc_hd__inv_2 tt_025C_1v80 39.2    27.2    1.441
eg_lkmon_inv_1         ss_100C_1v60 343.1   361.0   0.950
sky130_fd_sc_hd__inv_1 ss_100C_1v60 66.0    49.4    1.336
sky130_fd_sc_hd__inv_2 ss_100C_1v60 57.7    43.2    1.337
====================== ============ ======= ======= =========

Delays are in ps. Both corners of eg_lkmon_inv_1 lie inside the
specification's 0.9 to 1.1, 0.064 and 0.050 from its limits.

`make ratio` runs the same bench at tt with ngspice alone and reads the tt
Liberty at the bench's measured input slews and at the Liberty capacitance of
pin A. The Liberty gives tpLH 204.6 ps and tpHL 209.0 ps, a ratio of 0.979,
against the bench's 1.036 (+5.8%). tpHL agrees within 1%. The rising edge is
slower in the chain because the stage before it ends its falling edge with a
long tail, and the hvt pull-up conducts fully only near 0 V. In a one-off
probe on the extracted cell at tt (not kept), a chain stage loaded by two
copies fell from 80% to 20% in 216 ps and then took 824 ps more to reach
10 mV, where a straight ramp of the same slew takes 70 ps. A stage driven by
that edge rose in 277 ps, and one driven by the ramp in 247 ps (12% less),
both from a DC start.
The check allows 10%. With cell_rise and cell_fall exchanged the Liberty
ratio is 0.788 (+31%), and with the two input slews exchanged it is 1.269
(-18%), both of which the unit tests show to be caught.

6 Runs
======

The figures of sections 4 and 5 come from the committed Liberty, which
`make check` rebuilds and signoff's rebuilt check compares, and from
`signoff sim signoff/egleakmon.toml standard` at each corner. The sessions of
the CI run on two cores are given in Table 5.

Table 5. Characterisation sessions, CI on two cores

====== =========== ============ ==============
corner transients  session (s)  measures
====== =========== ============ ==============
tt     49          107.7        694
ss     49          119.1        694
====== =========== ============ ==============

The two sessions ran at once, and the whole CI job took 353 s on two
cores. signoff's arcs check, run in the same job, compares each table at a grid point
and at a sharp bend with its own ngspice run, within 5% or 2 ps, together with
the A capacitance, three leakage states and the energy. It passed at both
corners. It did not simulate the capacitance of C1 and C0, because no input
sequence within the legal set "!C1 & C0" moves them.

7 Open items
============

The following was not done:

- C1 and C0 capacitances are the project's own figures only, and were not
  compared with a second method.
- The settling rule (1% of the rail) was not tried with a larger floor, so
  the energy's truncation error is not known beyond that bound.
- The corners of make sweep are not characterised.
