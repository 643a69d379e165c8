..
   ------------------------------------------------------------------------------
   sizing_inv_1.rst    schematic stack sizing of eg_lkmon_inv_1
   ------------------------------------------------------------------------------

=================================
eg_lkmon_inv_1 schematic sizing
=================================

1 Design
========

eg_lkmon_inv_1 is the stack-2 monitor inverter. A header and a footer DUT of
the sky130_fd_sc_hd__inv_1 sizes sit at the rails, and two A-gated devices are
stacked in series in each network. In standard mode (C1 = 0, C0 = 1) the cell
is an inverter, and the specification asks for a tpLH/tpHL ratio from 0.9 to
1.1 in an FO1 chain at both sign-off corners. This report is the first
schematic sweep of the cell, with two pull-up chains at L 0.15 um. The drawn
cell has four pull-up chains of W 0.90 um at L 0.20 um (Central cells
schematic sizing, section 1.1), and its header, footer and n stack have the
sizes of Table 1. The sizes chosen in the sweep are given in Table 1.

Table 1. Devices and sizes chosen in the sweep

=============== ============================ ============ ======= ===============
device          model                        W / L (um)   fingers nodes
=============== ============================ ============ ======= ===============
header DUT      sky130_fd_pr__pfet_01v8_hvt  1.00 / 0.15  1       VPWR, p1
pull-up stack   sky130_fd_pr__pfet_01v8_hvt  1.00 / 0.15  2       p1, p2 or p3, Y
pull-down stack sky130_fd_pr__nfet_01v8      0.42 / 0.18  1       Y, n2, n1
footer DUT      sky130_fd_pr__nfet_01v8      0.65 / 0.15  1       n1, VGND
=============== ============================ ============ ======= ===============

In the sweep each p finger was one series chain of two devices, and the two
chains ran in parallel from p1 to Y with their own middle nodes (p2, p3).

2 Choice of size
================

The chosen size gives a ratio of 1.129 at tt and 0.991 at ss, so it misses the
window at tt by 0.029. It is the closest of the candidates that keep the
layout rules of the row (p finger at most 1.0 um wide, n finger from 0.42 to
0.65 um, k = 2). The reasons are these:

- The n stack is already at its minimum width of 0.42 um. Every wider n stack
  raises the ratio further (Table 2).
- The n stack stays at L 0.18 because the halo implant of nfet_01v8 raises the
  off current above L 0.18. A longer gate does not slow the pull-down in these
  models either. At tt the ratio rises from 1.129 at L 0.18 to 1.150 at L 0.25
  (Table 3), so length is no lever for balance.
- A single-finger p stack (W 1.0) gives 1.334 at tt and 1.149 at ss, far
  outside the window, so two fingers are needed. Two fingers of 1.0 um are
  the widest two-finger stack.

Only a third p finger reaches the window. Three fingers of 0.80 um give 1.063
at tt and 0.944 at ss, 0.037 and 0.044 inside the limits. A third finger
widens the cell again and adds p diffusion on the output and stack nodes,
whose junction current competes with the DUT in both senses. The two-finger
layout of this sweep was seven sites wide, and a third chain with its own Y
drain would add about two sites. The choice between the two is left to the sizing
study of the central cells, which weighs the balance against r_leak and the
DUT share on extracted cells.

3 Candidates
============

The grid of the sweep is given in Table 2. The p stack is modelled there as
one device of the summed width (1.5 stands for 2 x 0.75 and 2.0 for 2 x 1.0).
The margin is the smaller distance of the two ratios inside the window, and
a negative margin is outside.

Table 2. Sweep grid, p stack L 0.15, one device of the summed width

========== ========== ========== ============ ============ ========
p W (um)   n W (um)   n L (um)   ratio tt     ratio ss     margin
========== ========== ========== ============ ============ ========
1.0        0.42       0.15       1.413        1.228        -0.313
1.5        0.42       0.15       1.289        1.127        -0.189
2.0        0.42       0.15       1.209        1.062        -0.109
1.0        0.50       0.15       1.484        1.326        -0.384
1.5        0.50       0.15       1.354        1.215        -0.254
2.0        0.50       0.15       1.270        1.143        -0.170
1.0        0.65       0.15       1.621        1.462        -0.521
1.5        0.65       0.15       1.478        1.339        -0.378
2.0        0.65       0.15       1.386        1.259        -0.286
1.0        0.42       0.18       1.334        1.149        -0.234
1.5        0.42       0.18       1.221        1.060        -0.121
2.0        0.42       0.18       1.148        1.001        -0.048
1.0        0.50       0.18       1.450        1.273        -0.350
1.5        0.50       0.18       1.325        1.170        -0.225
2.0        0.50       0.18       1.244        1.102        -0.144
1.0        0.65       0.18       1.587        1.460        -0.487
1.5        0.65       0.18       1.449        1.339        -0.349
2.0        0.65       0.18       1.360        1.260        -0.260
========== ========== ========== ============ ============ ========

The same deck also runs the points of Table 3, with the fingers as parallel
devices of the finger width (m = fingers at each stack position) and the n
stack at W 0.42. Modelling two fingers of 1.0 um as one device of 2.0 um
reads 0.019 high at tt and 0.010 high at ss. The two widths fall in
different model bins (phighvt_model.40 and .32 at tt), and the threshold of
the model carries a width term.

Table 3. Points outside the grid, n stack W 0.42

========= ========== ============ ============ ========
p stack   n L (um)   ratio tt     ratio ss     margin
========= ========== ============ ============ ========
2 x 0.75  0.18       1.189        1.046        -0.089
2 x 0.80  0.18       1.175        1.032        -0.075
2 x 0.85  0.18       1.162        1.020        -0.062
2 x 1.00  0.18       1.129        0.991        -0.029
3 x 0.75  0.18       1.076        0.957        0.024
3 x 0.80  0.18       1.063        0.944        0.037
3 x 0.85  0.18       1.052        0.934        0.034
3 x 1.00  0.18       1.024        0.908        0.008
2 x 1.00  0.175      1.140        1.002        -0.040
2 x 1.00  0.185      1.134        1.039        -0.034
2 x 1.00  0.20       1.146        1.059        -0.046
2 x 1.00  0.25       1.150        1.085        -0.050
========= ========== ============ ============ ========

Note that the ss ratio steps from 0.991 to 1.039 between n L 0.18 and 0.185,
while tt moves by 0.005. nfet_01v8 at W 0.42 and L 0.18 falls in model bin
nshort_model.48 (L 0.15 to 0.18), for which ngspice reports Nfactor = -0.377
and Eta0 = -0.087 at the ss corner, at 25 C and at 100 C alike. At L 0.185 the
device falls in the next bin without a warning. The ss figures of the chosen
n stack therefore sit on a bin edge with a negative subthreshold factor. In a
separate operating-point probe at ss, 100 C and gmin 1e-18 S, the off current
of this device at Vds 0.9 V was 1.2 fA at L 0.18 against 62 fA at L 0.185.
The leakage benches at ss must be read with this in mind.

4 FO1 figures
=============

The schematic figures of the chosen cell beside the kit's inverters are given
in Table 4. Delays are 50% to 50% on stage 4 of a chain of 7 (each stage
loaded by one copy of itself, stage 7 by an eighth copy), and the slews are
20% to 80% on the input of stage 4.

Table 4. FO1 chain, schematic, ps

====================== ====== ======= ======= ======= =========== ===========
cell                   corner tpLH    tpHL    ratio   slew fall   slew rise
====================== ====== ======= ======= ======= =========== ===========
eg_lkmon_inv_1         tt     188.2   166.7   1.129   102.9       157.1
sky130_fd_sc_hd__inv_1 tt     31.2    21.8    1.433   14.3        28.0
sky130_fd_sc_hd__inv_2 tt     31.2    21.8    1.433   14.3        28.0
eg_lkmon_inv_1         ss     298.5   301.2   0.991   188.3       219.4
sky130_fd_sc_hd__inv_1 ss     45.3    34.1    1.330   20.7        37.3
sky130_fd_sc_hd__inv_2 ss     45.3    34.1    1.330   20.7        37.3
====================== ====== ======= ======= ======= =========== ===========

The kit netlist has no AS, AD or wiring, and inv_2 is exactly two inv_1 in
parallel, so in an FO1 schematic chain the two kit cells give identical
figures. They will differ only after extraction. The kit inv_1 ratio moves by
-7% from tt to ss here, and eg_lkmon_inv_1 by -12%.

5 Liberty comparison
====================

The kit inv_1 figures of Table 4 were checked against the kit's Liberty
(sky130_fd_sc_hd__tt_025C_1v80 and __ss_100C_1v60, cell
sky130_fd_sc_hd__inv_1). cell_rise was interpolated bilinearly at the falling
input slew of the bench and cell_fall at the rising one, both at a load equal
to the Liberty capacitance of pin A (2.302 fF at tt, 2.240 fF at ss). The
results are given in Table 5.

Table 5. Kit inv_1, schematic FO1 against Liberty, ps

====== ================ ============= ============= ====== ====== =====
corner edge             schematic     Liberty       ratio  slew   load
====== ================ ============= ============= ====== ====== =====
tt     tpLH, cell_rise  31.2          33.0          0.945  14.3   2.302
tt     tpHL, cell_fall  21.8          27.0          0.806  28.0   2.302
ss     tpLH, cell_rise  45.3          50.8          0.892  20.7   2.240
ss     tpHL, cell_fall  34.1          48.8          0.698  37.3   2.240
====== ================ ============= ============= ====== ====== =====

The slew is in ps and the load in fF. Both edges are faster in the schematic,
as expected without junction and wiring capacitance, and the rising edge is
the slower one in both views, so the bench has no swapped edge and no factor
of 2. The falling edge at ss is 30% faster than Liberty, more than the 10% to
20% expected between a schematic and an extracted characterisation. The
Liberty ratio moves from 1.221 at tt to 1.042 at ss (-15%), twice the move of
the schematic (-7%), so the schematic spread of the monitor cell may also be
smaller than the extracted one. Using the pin's rise and fall capacitances
instead of its mean capacitance changes the Liberty delays by less than 2%.

6 Runs
======

Every figure in this report was made by `make sizing`, which runs
benches/sizing_inv_1.sp (Tables 2 and 3) and benches/fo1_schematic.sp
(Tables 4 and 5) in one ngspice session a deck and corner. The corners are
given in Table 6.

Table 6. Corners

====== ==================================== ======== ========
corner model library section                VDD (V)  T (C)
====== ==================================== ======== ========
tt     tt of libs.tech/combined             1.80     25
ss     ss of libs.tech/combined             1.60     100
====== ==================================== ======== ========

The runs used ngspice 45 with one thread and the default gmin, which is
adequate for delay. Each run folder build/sizing/CORNER holds a corner.spice
with the .lib line, vdd and temperature. The combined library sets
.option scale=1.0u, so the benches and the CDL give w and l as bare numbers
in um, and the kit netlist's w=650000u resolves to the same 0.65 um. A value
written as 0.42u would be scaled twice and finds no model. The commands for
one corner, from the repository root, are these::

    mkdir -p build/sizing/tt
    printf '%s\n' '.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt' \
        '.param vdd=1.80' '.temp 25' > build/sizing/tt/corner.spice
    cd build/sizing/tt && ngspice -b ../../../benches/sizing_inv_1.sp > sizing.log 2>&1
    cd build/sizing/tt && ngspice -b ../../../benches/fo1_schematic.sp > fo1_schematic.log 2>&1

`make sizing` now also copies the kit's spinit into each run folder as
.spiceinit (Central cells schematic sizing, section 11), and
benches/fo1_schematic.sp includes the cell's CDL, which holds the four-chain
cell, so a new run of these two decks no longer reproduces the figures of
this report. The figures that the kit's settings gave are in section 7.

The Liberty interpolation was done once with a short numpy script that is
not kept. The off-current figures of section 3 come from a one-off
operating-point probe, not from `make sizing`.

7 Open items
============

The following was not done:

- Every figure is from schematics without AS, AD or wiring. The standard
  bench runs on the netlist that `signoff extract` writes and decides the
  limit.
- These sizes were chosen for standard-mode balance alone. The sizing
  against r_leak is given in Central cells schematic sizing.
- The sweep did not vary the p stack length or the DUT sizes. The pull-up
  length of the drawn cell is set in Central cells schematic sizing,
  section 1.1.
- The effect of the ss bin edge of the n stack on the leakage benches was not
  studied beyond the single probe of section 3.
- The schematic ratio of the chosen size at tt (1.129) is above the 1.08 that
  an earlier schematic probe gave for the same nominal sizes. The cause was
  not found.
- The runs were made without the kit's ngspice settings
  (libs.tech/combined/spinit, which sets ngbehavior=hsa). With that file as
  the run folder's .spiceinit, `make sizing` gave an FO1 ratio of 1.129 at
  tt, unchanged, and 1.033 at ss in place of 0.991 (tpLH 292.6 ps, tpHL
  283.3 ps). The other tables were not run again that way. The characteriser
  and `signoff` both run with these settings.
- The first edge of each chain is measured here, from a DC start. On the
  extracted cell the standard bench measures the second edges, where the
  stack nodes start as they do in a running ring. On the two-chain cell it
  read 1.036 at tt and 0.950 at ss, and 1.105 and 1.010 from the first
  edge.
