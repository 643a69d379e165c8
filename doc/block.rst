.. -----------------------------------------------------------------------------
.. block.rst       ring block datasheet
.. -----------------------------------------------------------------------------

===============================================================================
egleakmon ring block
===============================================================================

1 Design
========

The ring block turns the leakage of one chosen monitor stage into a ring
period and measures that period against a reference clock. It holds a ring of
21 inverting stages with its enable, a configuration register, a decoder, a
prescaler and a reciprocal counter. The ring and its stage selects are
instantiated by hand in block/eg_ring.v. The register, decoder, prescaler
and counter are RTL in block/eg_ring_ctrl.v, which Yosys maps to kit cells.

1.1 Pins
--------

The pins of the block are given in Table 1.

.. list-table:: Table 1. Pins
   :header-rows: 1
   :widths: 12 10 78

   * - pin
     - direction
     - use
   * - SCLK
     - in
     - serial clock, rising edge
   * - SDI
     - in
     - configuration data, sampled while CAP is low
   * - SDO
     - out
     - read-out data, changes on the SCLK rising edge
   * - CAP
     - in
     - capture request, held high through a read-out
   * - REF
     - in
     - reference clock of the counter, 50 MHz nominal
   * - RST_N
     - in
     - low clears the measurement and opens the configuration copy
   * - RO_EN
     - in
     - ring enable, acts on stage S0 alone
   * - VPWR, VGND
     - supply
     - 1.8 V and ground

1.2 Ring
--------

The ring stages are given in Table 2. The ring has 21 stages where the
specification names a 15-stage ring plus enable. The six fixed stages S13
to S18 keep the tap eight stages downstream of any selectable stage, so
that the slow edge of a leakage-driven stage is sharp again where the tap
leaves the ring, in mode 00 and in mode 11 alike.

.. list-table:: Table 2. Ring stages
   :header-rows: 1
   :widths: 14 30 56

   * - stage
     - cell
     - configuration
   * - S0
     - eg_roen_nand2_1
     - B is RO_EN
   * - S1 to S8
     - eg_lkmon_inv_1
     - a stage select each, the homogeneous group
   * - S9
     - eg_lkmon_inv_s1_1
     - stage select
   * - S10
     - eg_lkmon_inv_s3_1
     - stage select
   * - S11
     - eg_lkmon_inv_lvtpu_1
     - stage select
   * - S12
     - eg_lkmon_inv_2
     - stage select
   * - S13 to S18
     - eg_lkmon_inv_1
     - C1 C0 tied to 01 by sky130_fd_sc_hd__conb_1
   * - S19
     - eg_dlycfg_inv_1
     - D1 D0 from trim_a
   * - S20
     - eg_dlycfg_inv_2
     - D1 D0 from trim_b, drives S0 and the tap

S19 and S20 trim the ring period. D0 enables the weight-1 leg of each and D1
the weight-2 leg, and the period falls as the code rises. The delay of each
code is given in Table 2a, as the mean of tpLH and tpHL of the cell in an
FO1 chain of itself (the trim bench under `signoff run` in the make check
run of commit f99997f). In the ring S19 drives S20 and S20 drives S0 and the tap,
so their loads differ from the chain's, and the Liberty arc of each code
gives the delay at the routed load.

.. list-table:: Table 2a. Trim stage delay by code D1 D0, FO1 chain (ps)
   :header-rows: 1
   :widths: 16 24 15 15 15 15

   * - stage
     - corner
     - 00
     - 01
     - 10
     - 11
   * - S19
     - tt_025C_1v80
     - 85.2
     - 70.9
     - 65.9
     - 57.6
   * - S19
     - ss_100C_1v60
     - 139.3
     - 117.6
     - 109.3
     - 96.2
   * - S20
     - tt_025C_1v80
     - 59.1
     - 54.0
     - 51.8
     - 48.1
   * - S20
     - ss_100C_1v60
     - 96.5
     - 88.9
     - 85.2
     - 79.5

Until eg_stagesel_1 is drawn, each stage select is a sky130_fd_sc_hd__and2_1
(C1 = SEL & M1) and a sky130_fd_sc_hd__nand2b_1 (C0 = !SEL | M0). Every
stand-in is a row of signoff/pending. The tap passes through four
sky130_fd_sc_hd__inv_1 before it clocks the prescaler. With RO_EN low the
ring stops with S0's output high and the tap high.

1.3 Configuration register
--------------------------

The register is shifted in on SDI at the rising edge of SCLK while CAP is
low, most significant bit first. Its bits are given in Table 3.

.. list-table:: Table 3. Configuration register
   :header-rows: 1
   :widths: 10 14 76

   * - bits
     - name
     - use
   * - 3:0
     - idx
     - 1 to 12 select monitor stage S1 to S12, 0 selects none
   * - 4
     - hom
     - 1 selects S1 to S8
   * - 6:5
     - m1 m0
     - mode of the selected stages (01 standard, 00 n sense, 11 p sense)
   * - 8:7
     - trim_a
     - D1 D0 of S19
   * - 10:9
     - trim_b
     - D1 D0 of S20
   * - 14:11
     - div
     - the counter times 2^div ring periods

The decoder and the ring read a copy of the register, a latch that is open
only while RST_N is low. Shifting while RST_N is high, as a read-out does,
never changes the stages of a running measurement. The decoder raises SEL of
monitor stage i when hom is 1 and i is at most 8, or when idx equals i. An
unselected stage is held in mode 01, and a selected stage takes m1 m0.

S11 in mode 00 holds its output high, because its lvt pull-up leaks about
four orders more than its footer (r_leak,n 8.5e-5 at tt and 3.3e-3 at ss,
egleakmon leakage, section 2.4). The ring then stops, and the read-out gives
done = 0. This is the expected reading of that setting, and the cell's
Verilog model gives Y = 1 in mode 00. In mode 11, S11 senses its hvt
header, and between S10 and S12 its t_leak lies within the specification's
10 s at both corners (egleakmon leakage, section 2.4, Table 5b).

1.4 Prescaler and counter
-------------------------

The prescaler is a ripple divider of sixteen toggle flops in the ring
domain, cleared by RST_N. Its output is bit div of the divider, which
divides the tap by 2^(div+1), so that one toggle flop always stands between
the tap and the REF synchroniser. One high phase of that output lasts
exactly 2^div ring periods.

The first flop counts the falling edges of the tap. The stopped ring rests
with the tap high, and when RO_EN stops the ring in the low phase of the
tap, the tap rises early. A falling edge never comes early, so a stop never
ends a counted window short.

The output is synchronised into the REF domain by two flops. The counter
passes over the first high phase and counts REF cycles through the second,
because the first ring period starts from the stopped ring with its stack
nodes at their DC levels. At the end of the second high phase done is set.
The count has 32 bits and stops at full scale, where the overflow bit is
set. Both bits are sticky until RST_N. The ring period is then

    T_ring = count x T_REF / 2^div

to within one REF cycle over 2^div periods. A measurement takes about
4 x 2^div ring periods from the first tap edge. At 50 MHz the count spans
85.9 s.

Each phase of the divided output must last at least two REF cycles, or the
synchroniser aliases and a wrong count reads as valid. At 50 MHz, 2^div
ring periods must therefore last 40 ns or more at the fastest corner. No
ring bench has measured the ring period yet, so the smallest div is not
given here.

1.5 Read-out
------------

CAP is synchronised into the REF domain by two flops. Until it arrives
there, a capture register follows done, overflow and the count. From then
on it holds the value of the REF cycle in which CAP arrived, whatever done
is. The count is valid only when done is 1, so a stopped ring or a
measurement still running reads back as done = 0.

A read-out runs as follows:

1. CAP is raised, and SCLK stays idle for at least three REF cycles.
2. The first SCLK rising edge loads the 34-bit read-out register from the
   capture register. SDO then shows done.
3. Each further rising edge shifts the register, so that SDO shows
   overflow, then count bit 31 down to count bit 0. SDO is sampled between
   rising edges.
4. CAP is lowered, which makes the next read-out start with a load again.

While CAP is high, SCLK does not shift the configuration register.

1.6 Measurement
---------------

A measurement runs as follows:

1. With RO_EN low, RST_N is pulled low. The configuration is shifted in
   before or while RST_N is low.
2. RST_N is raised, and then RO_EN.
3. After about 4 x 2^div ring periods a read-out gives done = 1 and the
   count.

A second measurement of the same configuration needs only steps 1 and 2
without the shift.

2 Implementation
================

`make block` runs the flow of OpenROAD-flow-scripts in $FLOW_HOME on sky130hd
with block/config.mk. Synthesis and the flow read each cell's LEF, GDS and tt
Liberty from build/ (build/lef/CELL.lef, build/gds/CELL.gds and
build/lib/tt/CELL.lib), never the committed views. `make block` first redraws,
extracts or characterises whatever of these is missing or older than its
sources, and every cell is characterised in one tt session. After `make sim`
or `make check` it runs the flow alone. Each tt Liberty file of a cell has a
library name of its own (CELL__tt_025C_1v80), because OpenSTA warns on every
further file of a library name that it has already read. The library's cells
are on the flow's don't-use list, so that Yosys and the resizer never pick a
monitor cell as an inverter. The power grid (block/pdn.tcl) names the supplies
VPWR and VGND.

The die is 190 x 150 um, and the core is inset by 10 um on every side
(170 x 130 um), so that S0 to S20 fit in the middle row of the core with
the tap cells between them.

block/place_ring.tcl runs before global placement. It places S0 to S20 in
order in the middle row of the core, stepping over the tap cells already
there, and fixes them. Their nets and the four tap inverters are marked
don't-touch. The tap clock is defined on the last tap inverter, and without
that mark the flow's clock inverter repair replaces it by a clone, after
which clock tree synthesis crashes on the clock without a source.

The constraints (block/eg_ring_block.sdc) declare SCLK (100 ns), REF (20 ns)
and the tap (4 ns) as asynchronous clocks and disable timing from A to Y of
S0 to break the ring's loop. CAP, RST_N and RO_EN are static while the
clocks that read them run.

The figures of the block are given in Table 4. They come from the flow's
reports and signoff's routed check in the make check run of commit f99997f,
with the flow on two cores.

.. list-table:: Table 4. Block figures
   :header-rows: 1
   :widths: 50 50

   * - figure
     - value
   * - cells after synthesis
     - 408, 6361 um2
   * - cells placed, without fill and tap cells
     - 438, of which 156 are flip-flops or latches and 24 clock buffers
       and inverters
   * - area of those cells and the 294 tap cells
     - 7233 um2, 33% of the core
   * - instances with fill and tap cells
     - 2781
   * - worst setup slack at tt, by the flow's own timing report
     - 3.39 ns (signoff does not check the block's timing)
   * - signoff's routed check
     - drc by Magic and KLayout without violation, lvs with 7887 devices
       matched

The plan estimated about 1,800 um2 of cells. The 32-bit counter, the
34-bit capture and read-out registers and the 15-bit register with its copy
make up most of the 4169 um2 of sequential cells.

The flow's wall time and peak memory are given in the report egleakmon CI
times, with the CI run that made them.

3 Verification
==============

tests/block.test compiles the block's RTL with a behavioural ring in place of
block/eg_ring.v and runs each case under Icarus Verilog for a fixed stretch
of simulated time. The stand-in ring has 21 stages with their own rise and
fall delays, driven by RO_EN as S0 is, and a selected stage in mode 00 or 11
takes a leakage time for its slow edge, so that the tap carries a 2.6 ns
pulse once a period. A count passes when it lies within one REF cycle of
2^div x T / T_REF. The cases and their readings are given in Table 5. They
come from `tclsh tests/all.tcl block` on the tree that was committed with the
block, and the same file runs with the unit tests of every CI run. In the
make check run of commit f99997f all 14 cases passed.

.. list-table:: Table 5. Testbench cases
   :header-rows: 1
   :widths: 10 50 30 10

   * - test
     - case
     - reading
     - result
   * - block-1.1
     - standard mode, 7.5 ns ring, div 4, REF 50 MHz
     - done 1, count 6 (7.500 ns)
     - pass
   * - block-1.2
     - standard mode, 7 ns ring, div 4, REF 50 MHz
     - done 1, count 6 (7.500 ns, within T_REF / 16)
     - pass
   * - block-1.3
     - first periods 10% slow, 400 ns ring, div 0
     - done 1, count 20 (the first would read 22)
     - pass
   * - block-2.1
     - 2.6 ns pulse every 97 ms, div 0, REF 50 MHz
     - done 1, count 4850000
     - pass
   * - block-2.2
     - 2.6 ns pulse every 0.7 s, div 0, REF 1 MHz
     - done 1, count 700000
     - pass
   * - block-2.3
     - 2.6 ns pulse every 5 s, div 0, REF 1 MHz
     - done 1, count 5000000
     - pass
   * - block-3.1
     - stopped ring (S11 in mode 00)
     - done 0, count 0
     - pass
   * - block-3.2
     - SCLK idle from the shift to CAP, div 3
     - done 1, count 10
     - pass
   * - block-3.3
     - second measurement without a shift, CAP in mid-window
     - done 1, 0, 1 for the first, middle and last reading
     - pass
   * - block-3.4
     - count deposited at, one past and five below full scale
     - overflow 0, 1, 1, count FFFFFFFF each
     - pass
   * - block-3.5
     - RO_EN falling at 13 offsets across one ring period at the end of
       the counted window, 400 ns ring, div 1
     - done 0 for the 7 early offsets, done 1 with count 40 for the 6 late
       ones
     - pass
   * - block-4.1
     - register, 21 patterns, held while RST_N is high
     - 0 mismatches
     - pass
   * - block-4.2
     - decoder, idx 0 to 15 with hom 0 and 1
     - 0 mismatches, hom never raises SEL9 to SEL12
     - pass
   * - block-4.3
     - read-out of three deposited captures
     - 34 bits each, MSB first, 0 bit errors
     - pass

The first version of the prescaler counted rising edges of the tap, and
block-3.5 read done 1 with counts of 32, 35 and 37 instead of 40 when RO_EN
fell in the tap's low phase. The prescaler now counts falling edges
(section 1.4).

A one-flop synchroniser cannot be told from a two-flop one in RTL
simulation, and the routed netlist is not simulated yet.
