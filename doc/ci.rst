.. -----------------------------------------------------------------------------
.. ci.rst          CI step times and first-release forecast
.. -----------------------------------------------------------------------------

===============================================================================
egleakmon CI times
===============================================================================

1 Design
========

The CI job, .ci/run, installs the packages of requirements.txt and runs
`make check`. Each step of `make check` appends its wall time and exit
status to build/steps.txt, and .ci/run prints that table at the end beside
the seconds of each signoff check from build/signoff/egleakmon/report.json.
The signoff checks run side by side, so their times overlap and add up to
more than the signoff step. The budget is 60 minutes on two cores
(architecture, section 8).

The steps are given in Table 1 in the order that `make check` runs them.

Table 1. Steps of make check

=============================== ===========================================
step                            work
=============================== ===========================================
cells and views                 every cell drawn, its GDS and LEF written,
                                and one `signoff extract` of every cell and
                                of the kit's inv_1 and inv_2
sim                             one ngspice session a corner, in parallel
unit tests beside verilog and   tests/all.tcl and the pytest checks of
block                           study/, run beside Verilog from the tt
                                Liberty, `make refleak` and `make block`,
                                the ring block placed and routed by the
                                flow in $FLOW_HOME
implant rules                   `make implant`, the project's hvtp, lvtn
                                and licon.9 rules on every cell and on the
                                routed block
signoff run                     `signoff run signoff/egleakmon.toml`, whole
ratio                           the standard and enable benches against the
                                tt Liberty, read from signoff's tt logs
=============================== ===========================================

The block is routed after the central cells are characterised, because the
flow reads their tt Liberty. The unit tests and the flow each hold one core
for most of their time, so they run side by side, and the unit tests'
output is printed when both have ended.

2 Measured run
==============

The run was `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a fresh
clone of main at commit ae754da, on two cores of the 8-core build machine,
with nothing else running on those cores. It ended with SIGNOFF OPEN and
exit 0 after 789 s. The steps are given in Table 2.

Table 2. Steps, two cores

=============================== ========
step                            seconds
=============================== ========
set-up                          3
cells and views                 12
unit tests                      60
sim                             156
verilog and reference leakage   15
signoff run                     542
ratio                           0
total                           789
=============================== ========

The signoff checks of the same run are given in Table 3.

Table 3. Signoff checks, two cores

=========== ======== ===========================================
check       seconds  work
=========== ======== ===========================================
drc         12       four cells
abutment    23       four cells beside themselves and kit cells
lvs, pex    5, 5     four cells
lef         4
original    2
liberty     3
logic       175      three monitor cells and the NAND, tt and ss
arcs        239      83 items at tt and ss
spec        238      standard and enable benches at tt and ss
faults      302      six planted faults
=========== ======== ===========================================

The same job on commit a4e8306, which changed documents and merged two
bench runners of char/run.tcl into one, took 873 s, with 65 s of unit
tests, 17 s of verilog and reference leakage and 619 s of signoff run
(faults 370 s). The work of the two runs is the same, so the gap shows the
spread between runs on this machine.

The sessions of the sim step took 132.4 s (tt) and 138.1 s (ss) for the 49
transients of the arc deck, 8.6 s and 7.9 s for the pin deck and 8.0 s and
8.9 s for the leakage deck.

Earlier runs of the same job on two cores took 19 min 44 s (the four central
cells, before this table existed) and 1389 s on a clone of 6656151, while
other simulations ran unpinned on the same machine. Two steps did work
twice and were cut. `make check` no longer runs the per-cell drc of `make
views`, which signoff's drc repeats, nor the standard and enable benches
for `make ratio`, which now reads signoff's tt logs of them. The KLayout
scripts of the template and outline tests run under a Python that has the
klayout module, which starts in well under a second against about 3.5 s for
`klayout -b`, so those two test files fell from 105 s to 19 s. The new test
of the README's Magic session (tests/session.test) takes 25 s.

2.1 Run with the ring block
---------------------------

The same job on commit ea3c04f, which added the ring block, its testbench
and the routed check, ended with SIGNOFF OPEN and exit 0 after 1189 s. Its
steps are given in Table 5 and its signoff checks in Table 6.

Table 5. Steps with the ring block, two cores

=============================== ========
step                            seconds
=============================== ========
cells and views                 9
unit tests                      198
sim                             147
verilog and reference leakage   17
block                           204
signoff run                     609
ratio                           0
=============================== ========

The flow of the block step took 160 s by its own step log on two cores, with
a peak of 604 MB in detailed routing, and GNU time gives 619 MB resident for
the whole flow.
Of the 198 s of unit tests, the block's testbench took about 130 s, most of
it in the two long leakage cases, which run side by side.

Table 6. Signoff checks with the ring block, two cores

=========== ========
check       seconds
=========== ========
drc         24
abutment    29
routed      224
logic       252
arcs        265
spec        275
faults      332
=========== ========

2.2 Run with the leakage and thermal benches
--------------------------------------------

The same job on commit 1c652a7, which added eg_lkmon_inv_s1_1 and the
leakage and thermal benches, ended with SIGNOFF OPEN and exit 0 after
1246 s. Its steps are given in Table 7 and its longest signoff checks in
Table 8.

Table 7. Steps with five cells and four benches, two cores

=============================== ========
step                            seconds
=============================== ========
cells and views                 12
unit tests                      164
sim                             140
verilog and reference leakage   15
block                           194
signoff run                     718
ratio                           0
second methods                  0
=============================== ========

Table 8. Longest signoff checks with five cells and four benches, two cores

=========== ========
check       seconds
=========== ========
abutment    162
routed      213
logic       280
arcs        372
spec        378
faults      338
=========== ========

The thermal bench took about 70 s a corner and the leakage bench about 42 s
in `signoff sim` runs on one core each. The abutment check took 162 s here
against 25 s in the run of Table 6 with four cells. A second run of the same
job, on commit ef61ce7, which changed documents only, took 1244 s with 16 s
of abutment, so the fifth cell does not account for it.

2.3 Run with the held-output decks
----------------------------------

The same job on commit 38f74a3, which split the held-output points of the
leakage and thermal benches into one ngspice session a cell, added the
device check of `make second` and made `make block` build its own
prerequisites, ended with SIGNOFF OPEN and exit 0 after 1005 s. Its steps
are given in Table 9 and its longest signoff checks in Table 10.

Table 9. Steps with the held-output decks, two cores

=============================== ========
step                            seconds
=============================== ========
cells and views                 11
unit tests                      130
sim                             113
verilog and reference leakage   11
block                           178
signoff run                     554
ratio                           0
second methods                  6
=============================== ========

Table 10. Longest signoff checks with the held-output decks, two cores

=========== ========
check       seconds
=========== ========
routed      53
logic       187
arcs        268
spec        266
faults      284
=========== ========

A run of the thermal bench at tt took 55 s on one core, against about 70 s
before, and the leakage bench about 14 s a corner, against 42 s, because
the held-output points no longer share an operating point with the t_leak
chains. The block step ran the flow alone, since the sim step had written
every per-cell tt Liberty file.

2.4 Run with eg_lkmon_inv_lvtpu_1
---------------------------------

The same job on commit 8c007e4, which added eg_lkmon_inv_lvtpu_1 as a sixth
cell and as S11 of the block, ended with SIGNOFF OPEN and exit 0 after
1731 s. Its steps are given in Table 11 and its longest signoff checks in
Table 12.

Table 11. Steps with six cells, two cores

=============================== ========
step                            seconds
=============================== ========
cells and views                 12
unit tests                      185
sim                             197
verilog and reference leakage   15
block                           206
signoff run                     1107
ratio                           0
second methods                  7
=============================== ========

Table 12. Longest signoff checks with six cells, two cores

=========== ========
check       seconds
=========== ========
routed      393
logic       502
arcs        512
spec        505
faults      592
=========== ========

The signoff step doubled against the run of Table 9. By the times of its
files, Magic's drc of the routed block took about 390 s here against about
50 s in the run of 38f74a3, and it holds one of the two cores while the
other checks run, which stretches them too. The block now holds the lvt
cell, whose LVTN rules the full drc style applies. That cause was not
isolated by a run without the cell. The sim step grew by the sixth cell
and by the longer settling time after each edge (160 ns for each pF
instead of 120 ns). The run stays within the 60-minute budget with 31
minutes to spare.

2.5 Run with the implant rules
------------------------------

The same job on commit 37d307e, which added the project's implant deck as a
step of its own and widened the n stack of eg_lkmon_inv_lvtpu_1, ended
with SIGNOFF OPEN and exit 0 after 949 s. Its steps are given in Table 13
and its longest signoff checks in Table 14.

Table 13. Steps with the implant rules, two cores

=============================== ========
step                            seconds
=============================== ========
cells and views                 11
unit tests                      140
sim                             132
verilog and reference leakage   13
block                           117
implant rules                   2
signoff run                     525
ratio                           0
second methods                  7
=============================== ========

Table 14. Longest signoff checks with the implant rules, two cores

=========== ========
check       seconds
=========== ========
routed      139
logic       180
spec        242
arcs        246
faults      278
=========== ========

The implant step runs the deck on six cells and on the routed block in
2 s. The signoff step took half the time of the run of Table 11 with the
same six cells, which shows how far the checks' times spread between runs
on this machine.

2.6 Run with the thermal repair
-------------------------------

The same job on commit ae8d576, which moved the leakage and thermal benches
to gmin 1e-22 S, ended t_leak at the load's crossing and widened the
thermal window to 400 s, ended with SIGNOFF OPEN and exit 0 after 1117 s.
Its steps are given in Table 15 and its longest signoff checks in
Table 16.

Table 15. Steps with the thermal repair, two cores

=============================== ========
step                            seconds
=============================== ========
cells and views                 10
unit tests                      144
sim                             144
verilog and reference leakage   11
block                           133
implant rules                   2
signoff run                     648
ratio                           0
second methods                  21
=============================== ========

Table 16. Longest signoff checks with the thermal repair, two cores

=========== ========
check       seconds
=========== ========
abutment    106
logic       145
faults      235
arcs        241
spec        412
=========== ========

By the times of its files, the thermal bench took 86 s at tt and 266 s at
ss. The ss run holds one core for most of that time, because the pilot of
the n sense at -40 C runs its whole 400 s window in 22,606 time points
without a crossing. The second methods grew by the two gmin-share decks.

2.7 Run with the delay-select inverters
---------------------------------------

The same job on commit 55952d8, which adds eg_dlycfg_inv_1 and _2 as S19 and
S20 of the block, their chains in the standard bench and the trim bench,
ended with SIGNOFF OPEN and exit 0 after 2464 s. Its steps are given in
Table 17 and its longest signoff checks in Table 18.

Table 17. Steps with the delay-select inverters, two cores

=============================== ========
step                            seconds
=============================== ========
cells and views                 14
unit tests                      133
sim                             367
verilog and reference leakage   17
block                           143
implant rules                   2
signoff run                     1759
ratio                           0
second methods                  27
=============================== ========

Table 18. Longest signoff checks with the delay-select inverters, two cores

=========== ========
check       seconds
=========== ========
routed      421
logic       567
arcs        784
faults      828
spec        928
=========== ========

The corner sessions grew by the three delay-select decks, whose arc deck
alone takes about 210 s a corner. By the times of its files the standard
bench took 396 s at tt and 435 s at ss, and the trim bench 164 s and 198 s.
The faults check runs the standard bench again for the swapped-port fault. The run leaves about 19 minutes of the budget.

2.8 Run with the four-chain cells
---------------------------------

The same job on commit f99997f, which draws the hvt monitor cells with four
pull-up chains at L 0.20 um (eight in eg_lkmon_inv_2), adds the hot bench,
steps the standard and trim benches at 4 ps and runs the unit tests beside
the block's flow, ended with SIGNOFF OPEN and exit 0 after 3222 s. Its
steps are given in Table 19 and its longest signoff checks in Table 20.

Table 19. Steps with the four-chain cells, two cores

=================================== ========
step                                seconds
=================================== ========
cells and views                     23
sim                                 638
unit tests beside verilog and block 353
implant rules                       5
signoff run                         2165
ratio                               1
second methods                      34
=================================== ========

Table 20. Longest signoff checks with the four-chain cells, two cores

=========== ========
check       seconds
=========== ========
abutment    333
routed      360
logic       362
faults      819
arcs        1291
spec        1344
=========== ========

The arc deck of the main cells took 272 s at tt and 268 s at ss, with
the four- and eight-chain cells and a settling floor of 2 ns. By the
times of its files the standard bench took 306 s at tt and 336 s at ss,
the trim bench 207 s at each corner and the hot bench 67 s. The run leaves
about 6 minutes of the budget.

2.9 Run with the lvtpu bench
----------------------------

The same job on commit 3595552, which adds the lvtpu bench and redraws the
n stack of eg_lkmon_inv_lvtpu_1, ended with SIGNOFF OPEN and exit 0 after
2908 s. Its steps are given in Table 21 and its longest signoff checks in
Table 22.

Table 21. Steps with the lvtpu bench, two cores

=================================== ========
step                                seconds
=================================== ========
cells and views                     19
sim                                 668
unit tests beside verilog and block 296
implant rules                       4
signoff run                         1891
ratio                               0
second methods                      26
=================================== ========

Table 22. Longest signoff checks with the lvtpu bench, two cores

=========== ========
check       seconds
=========== ========
abutment    40
routed      394
logic       483
faults      664
arcs        1104
spec        1225
=========== ========

By the times of its files the lvtpu bench took 5 s at tt and 4 s at ss.
The run leaves about 11 minutes of the budget. The signoff step took 274 s
less than in the run of Table 19, with the same checks and one more bench.

3 Forecast for the first release
================================

The first release adds five cells, the ring block and the leakage, thermal,
ring, tap and trim benches, and more faults. The forecast is given in
Table 4. It scales the measured steps by the work that each one gains, and
it is an estimate, not a run.

Table 4. Forecast, two cores

=============================== ======== ==================================================
step                            minutes  basis
=============================== ======== ==================================================
set-up, cells and views         0.5      9 cells at about 3 s each
unit tests                      3.5      measured with the block's testbench
sim                             8        about 23 arc fixtures against 7 now, in two
                                         stages (central cells, then the rest)
verilog and reference leakage   0.5      as now
block                           3.5      measured, 21 stages and the stand-ins
signoff drawn checks            1.5      9 cells
signoff logic and arcs          17       2.5 times the cells and side states of now,
                                         shared with the benches on two cores
signoff spec                    20       standard bench grown by half; leakage, thermal
                                         (16 points a corner), ring (three rows a
                                         corner), tap and trim benches
signoff faults                  8        about ten entries against six
signoff routed                  4        measured, beside the other checks
total                           66
=============================== ======== ==================================================

The forecast lies about 6 minutes over the budget, and the ring and thermal
benches, whose cost is least known, could move it most. The cheapest
levers are known. The standard bench runs with a largest time step of 1 ps
and takes about 3 minutes a corner on one core, where the characteriser
uses up to 20 ps. The two sim stages read the model library four times,
where one session a corner would read it twice. No check is dropped and no
limit moves by either.
