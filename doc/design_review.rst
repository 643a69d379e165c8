.. -----------------------------------------------------------------------------
.. design_review.rst     plan review findings and their tests
.. -----------------------------------------------------------------------------

===============================================================================
egleakmon design review
===============================================================================

egleakmon adds a topology-reconfigurable monitor inverter and its companion
cells to sky130_fd_sc_hd, with a ring block that turns the leakage of a chosen
stage into a period. The plan was reviewed before design work began, for
ordinary operation, for limits, errors and mode changes, and for budgets. The
review found thirteen faults in the plan. Every one was accepted, and the plan
now carries its fix. A second reading of the plan found three more faults in
the block (findings 14 to 16), and a review of the change that fixed them
found three more (findings 17 to 19). A third review of the landed work
found findings 20 to 29, and a fourth review with a probe of the ring found
findings 30 to 38.

The figures of the failing cases come from hand calculations and schematic
ngspice probes at tt and ss, with gmin at 1e-15 S and 1e-18 S, made for the
review. They are not results of the project's benches, and the benches named
in section 2.3 will replace them.


-------------------------------------------------------------------------------
1  Parts of the work
-------------------------------------------------------------------------------

The work is split into parts, each an issue of the project's tracker. The parts
that this document refers to are given in Table 1. Until a part lands, what
it will bring is listed in signoff/pending with its reason.

.. list-table:: Table 1. Parts
   :header-rows: 1
   :widths: 12 88

   * - part
     - adds
   * - issue 2
     - Row template measured from the kit's inv_1 GDS, Magic Tcl layout
       generator, eg_lkmon_inv_1 (CDL, Verilog body, GDS, LEF, extracted
       netlist), per-cell eg::views, drawn checks (drc, abutment, lvs, pex,
       lef, original), faults swap_c1_c0_lvs, open_stack_node, wide_footer and
       stack_gate_vgnd_lvs, schematic FO1 bench at tt and ss, [[cell]] entry
       of eg_lkmon_inv_1
   * - issue 3
     - Characteriser, Liberty, Verilog from Liberty, standard bench, faults
       stack_gate_vgnd_logic and swap_c1_c0_function
   * - issue 4
     - Other central cells, sizing study on r_leak, enable bench
   * - issue 10
     - Ring block (register, decoder, prescaler, counter, read-out), Icarus
       testbench, routed check, CI order
   * - issue 35
     - Hot bench of the n sense at 125 C, hvt pull-ups at L 0.20 um in four
       chains (eight at drive 2), eg_roen_nand2_1 resized to nine sites,
       ring block die 190 x 150 um
   * - issue 36
     - lvtpu bench of S11's p sense between its ring neighbours and of its
       DC levels against its Verilog model, eg_lkmon_inv_lvtpu_1 n stack
       0.42 um at Y and 0.65 um beside the footer, model high in mode 00
   * - later
     - Leakage, thermal, ring, tap and trim benches, remaining cells


-------------------------------------------------------------------------------
2  Findings of the plan review
-------------------------------------------------------------------------------

2.1  Failing cases
==================

The thirteen findings are listed in Table 2 with the severity that the review
gave each and the case that shows the fault.

.. list-table:: Table 2. Findings and failing cases
   :header-rows: 1
   :widths: 4 24 8 64

   * - no.
     - finding
     - severity
     - failing case
   * - 1
     - Monitor cells fail the logic check in modes 00 and 11
     - high
     - eg_lkmon_inv_1 at tt, 25 C, with C1 C0 A = 0 0 1. Y crosses 0.9 V
       after about 97 ms and then stays above 0.18 V for more than 3 s,
       because the off hvt pull-up leaks about as much as the footer once Y
       is low. eg_lkmon_inv_lvtpu_1 never falls at all.
   * - 2
     - hom in mode 00 stops the ring
     - high
     - hom also selected S11. Its lvt stack drives 292 to 675 pA into Y
       against about 0.1 pA of pull-down (r_leak,n about 1e-4 at tt and 4e-4
       at ss), so Y never falls and every homogeneous n reading is 0.
   * - 3
     - The ring sum misses the slow-input delay of S5
     - high
     - S5 switches at 0.837 V instead of 0.9 V while S4's output falls at
       about 10 V/s. The missing 63 mV is about 9% of the period at tt,
       above the 5% limit.
   * - 4
     - Open-chain t_leak from a DC start is short
     - high
     - In the running ring the pull-down stack nodes still hold about 0.9 V
       when A rises. From a DC start they sit near 0 V and draw charge from
       Y, so the ramp starts about 80 mV lower and t_leak is 8% to 13%
       short. Only the first ring period agrees with the open chain.
   * - 5
     - The leakage ring row cannot see a sum of one edge per stage
     - medium
     - The standard edges are 5 ns of a 0.1 s leakage period, so halving
       them moves the sum by about 3e-6 %.
   * - 6
     - The C1/C0 swap is invisible to a check built from the cell's own port
       list
     - high
     - The swapped .subckt line moves the ports of the extracted netlist
       too, so a logic run built from it still drives the header from C1.
       A fault entry that fails nothing makes the faults check fail.
   * - 7
     - eg::views judged the whole library, and CI routed before every cell
       existed
     - medium
     - ``signoff run --only drc,lvs,pex,lef`` judges all nine cells, so a
       clean first cell reported eight missing layouts as failures. The
       block needs the GDS of every eg\_ cell, yet the other cells were
       built after routing, and make block read committed abstracts beside
       fresh GDS.
   * - 8
     - At -40 C the thermal bench would measure gmin
     - high
     - At 1e-15 S the n side carries 4.5 fA of gmin (5 junctions x 0.9 V x
       1e-15 S) against 0.093 fA of footer channel current, 98% of the
       discharge. At 1e-18 S, r_leak,n at -40 C is about 1, so the edge may
       never cross, and t_leak at -20 C is about 6 s.
   * - 9
     - r_leak counts junction current as signal, which misstates the
       accuracy read from equation 19
     - high
     - In the p sense at 25 C the header carries 1.9 fA of the 5.95 fA that
       charges the output (share 0.32), so sigma Vth read from r_leak,p
       comes out about 3.1 times too small. At 125 C r_leak,p is about 14.
       The flat 50 fA junction floor of the first probes came from
       schematics without AS/AD.
   * - 10
     - The 10% balance window is narrower than the tt to ss spread
     - medium
     - From tt_025C_1v80 to ss_100C_1v60 the kit's own tpLH/tpHL moves by
       -14% (inv_1) to -33% (nand3_1), and the window is 22% wide. A ratio
       of 1.08 at tt becomes about 0.85 at ss.
   * - 11
     - A 16-bit counter cannot span seven orders of period
     - medium
     - At 5.2 ns the count wraps after 340 us with no flag. A 97 ms leakage
       period gives 10 counts, plus or minus 1, in 1 s.
   * - 12
     - The counter was clocked from a stage that can be leakage-driven
     - high
     - With idx 12 the selected stage S14 was also the tap. Its output falls
       at about 11 V/s, a 0.1 s transition against 1.5 ns for the kit
       flops, so bit 0 can toggle several times a period.
   * - 13
     - RO_EN enabled the counter asynchronously to the ring
     - medium
     - RO_EN falls at any phase. A 0.3 ns window in a 5.2 ns period makes
       about 6% of stops load count + 1 into only some bits.

2.2  Fixes
==========

The fix of each finding is given in Table 3. No finding was left without one.

.. list-table:: Table 3. Fixes
   :header-rows: 1
   :widths: 4 96

   * - no.
     - fix
   * - 1
     - Every eg_lkmon\_* cell has the legal input set "!C1 & C0" with its
       reason written. Modes 00 and 11 are judged by the leakage, thermal and
       ring benches.
   * - 2
     - hom selects S1 to S8 only, and S9 to S12 are selected by idx alone.
       S11 in mode 00 reads no period, and the datasheet will state it.
   * - 3
     - S4 and S5 are measured as a pair in the open chain, from S4's input
       at 50% to S5's output at 50%. A hand check compares the pair's excess
       over t_leak with (VDD/2 - VM5) x C / I.
   * - 4
     - The input of the measured stage is held at the level that charges
       its output for t_leak, then at the other level for the time of the
       other stages, as in the ring. T_ring is taken from the third period,
       and the first over the steady period is printed.
   * - 5
     - An all-01 ring row is added, in which the standard edges make up the
       whole period.
   * - 6
     - The fault has two entries. The lvs half fails on port order. The
       functional half fails spec:tp_ratio_eg_lkmon_inv_1 on the standard
       bench, which places the cell by position, so the swapped cell sits in
       mode 10.
   * - 7
     - eg::views extracts its one cell with ``signoff extract`` and prints
       only that cell's drc items. CI draws and views every cell,
       characterises the central cells, routes, then characterises the
       rest. make block reads the views under build/.
   * - 8
     - Every leakage, thermal and ring bench sets gmin to 1e-18 S and takes
       its DC point from a transient where it does not converge. The gmin
       share is printed and held to 10%. A point that does not cross within
       10 s is printed as a stall, and its row is listed with the cause.
       The sizing aims at r_leak,n above 2 at -40 C.
   * - 9
     - r_leak and its growth rows stay, as the specification asks. DUT share,
       r_dut and a sensitivity from C0 or C1 moved by 10 mV are added, with
       stretch rows on r_dut and the sensitivity. Own-network diffusion is
       kept small.
   * - 10
     - Each cell is sized on schematics at both corners before layout and
       centred in the window. The enable NAND takes the monitor's series
       count. A cell that misses is listed.
   * - 11
     - A reciprocal counter counts REF cycles over a divided number of ring
       periods, in 24 bits, with a sticky overflow bit and a done bit.
   * - 12
     - The tap is taken from S14, a trim stage that is never leakage-driven,
       and eg_lkmon_inv_2 moves to S12. Four kit inverters buffer the tap
       before the prescaler.
   * - 13
     - RO_EN acts on S0 alone. The count is kept in the REF domain behind a
       two-flop synchroniser.

Note that findings 14, 15 and 17 of section 3 change the fixes of findings
12 and 11.

2.3  Tests and runs
===================

The test or run that must show each fix, and the part that adds it, are given
in Table 4. A row of issue 2 names what this part adds, and no row states a
result.

.. list-table:: Table 4. Tests and runs
   :header-rows: 1
   :widths: 4 76 20

   * - no.
     - test or run
     - part
   * - 1
     - [[cell]] entry of eg_lkmon_inv_1 in signoff/egleakmon.toml with its
       legal set and the reason above it
     - issue 2
   * - 1
     - Logic check on the monitor cells
     - issue 3
   * - 1
     - tleak_n_s2 and tleak_p_s2 at tt and ss
     - issue 16, leakage bench
   * - 2
     - Decoder rule, and the Icarus test that hom never raises SEL9 to SEL12
     - issue 10
   * - 2
     - period_error_hom_pct at tt and ss
     - later, ring bench
   * - 3
     - period_error_pct below 5% at tt and ss with the pair term
     - later, ring bench
   * - 3
     - Hand check of the pair's excess within a factor of 1.5
     - later, ring bench
   * - 4
     - Both periods printed, period_error_pct with the history and the
       DC-start value beside it
     - issue 16 (t_leak with the history and from the DC start), later
       (ring bench)
   * - 5
     - period_error_std_pct at tt and ss, which a one-edge sum misses by
       about 50%
     - later, ring bench
   * - 6
     - [[fault]] swap_c1_c0_lvs, which must fail the lvs port order item of
       eg_lkmon_inv_1 in `signoff run`
     - issue 2
   * - 6
     - [[fault]] swap_c1_c0_function on the positional standard bench
     - issue 3
   * - 7
     - eg::views runs `signoff extract` on its one cell and prints only that
       cell's drc items (tests/views.test checks the item filter, and
       tests/cells.test that make cells on a clean tree draws exactly the
       cells of the table)
     - issue 2
   * - 7
     - CI step order and make block reading build/
     - issue 10
   * - 8
     - gmin 1e-18 S and a printed gmin share in every leakage, thermal and
       ring bench, and the thermal_gmin_share row at tt and ss
     - issue 16 (leakage bench), issue 17 (thermal bench), later (ring
       bench)
   * - 8
     - Thermal bench at -40 C, which must print a stall and not crash
     - issue 17, thermal bench
   * - 8
     - r_leak,n at -40 C (not reached in issue 4, whose sizing deck found no
       DC operating point at -40 C and gmin 1e-18 S)
     - issue 17, thermal bench (not reached there either)
   * - 9
     - Schematic r_leak, r_dut and DUT share of k = 1 to 3 in both senses at
       tt and ss, beside each candidate size (report central cells
       schematic sizing)
     - issue 4
   * - 9
     - dut_share and rdut rows at tt and ss
     - issue 16, leakage bench
   * - 9
     - Hand check of the sensitivity against s from the held-output currents
     - issue 16, leakage bench
   * - 9
     - The generator leaves every stack node between two gates uncontacted at
       the least poly spacing and contacts only Y, p1 and the rails. The
       two-finger pull-up that the balance needs still doubles the p stack
       diffusion, and the extracted dut_share and rdut figures will show
       its cost.
     - issue 2, figures later
   * - 10
     - Schematic FO1 bench of eg_lkmon_inv_1 at tt and ss (`make sizing`),
       with its figures in the report eg_lkmon_inv_1 schematic sizing
     - issue 2
   * - 10
     - Schematic sizing study of the central cells at tt and ss, each cell
       centred in the window as far as its floor plan allows, and the NAND
       sized on extracted layouts
     - issue 4
   * - 10
     - tp_ratio rows at tt and ss, kit inv_1 and inv_2 printed beside
     - issue 3 (eg_lkmon_inv_1), issue 4 (other central cells)
   * - 10
     - roen_delay_error at tt and ss
     - issue 4, enable bench
   * - 11
     - Icarus testbench with a 7 ns ring at div 4, 2.6 ns tap pulses every
       97 ms, 0.7 s and 5 s at div 0, and a count past the 32-bit range that
       must set the overflow bit
     - issue 10
   * - 12
     - Tap taken from S20 through four kit inverters (finding 14)
     - issue 10
   * - 12
     - tap_clock_transition_n_ns and _p_ns at most 1.5 and
       tap_toggles_n_per_period and _p_per_period exactly 1, with S12 in
       mode 00 and in mode 11
     - later, tap bench
   * - 13
     - Icarus test sweeping the fall of RO_EN across one ring period
     - issue 10
   * - 13
     - Gate-level run of the routed netlist
     - later


-------------------------------------------------------------------------------
3  Findings of the later reviews
-------------------------------------------------------------------------------

A second reading of the plan found findings 14 to 16 by reading alone. The
fix of finding 14 added six stages to the ring, and a review of that change
found findings 17 to 19 with hand calculations and schematic ngspice probes
(k = 2 with AS/AD, gmin 1e-18 S, tt). The six findings are given in Table 5.

.. list-table:: Table 5. Findings 14 to 19
   :header-rows: 1
   :widths: 4 30 8 58

   * - no.
     - finding
     - severity
     - failing case
   * - 14
     - The tap cannot follow S12 in both leakage senses
     - high
     - With S12 in mode 00 the edge of S14 moves only about 10 uV past S0's
       threshold before the ring turns it back. The first tap inverter
       switches only if its threshold lies above S0's, and in mode 11 only
       if it lies below, so one sense gives no clock or a runt.
   * - 15
     - At div = 0 the REF synchroniser misses the leakage ring's pulse
     - high
     - The tap is a pulse of about 2.6 ns every 0.1 s. Passed straight to
       flops that sample every 20 ns, about one pulse in eight is caught.
   * - 16
     - A stopped ring or an unfinished count cannot be read out
     - medium
     - CAP loaded the read-out only once done was set, so with S11 in mode
       00 SCLK shifted out the previous result and done never read 0.
   * - 17
     - A 24-bit counter cannot hold the p sense, the homogeneous ring or a
       cool n sense
     - high
     - 2^24 REF cycles at 50 MHz are 0.336 s, and a window of 2^(div+1)
       periods allows at most 0.168 s a period. The probe gives t_leak,n of
       82 ms at 25 C and 570 ms at 0 C, and t_leak,p of 0.70 s at 25 C.
   * - 18
     - done and overflow synchronised by SCLK go stale
     - high
     - SCLK is idle while a measurement runs. In standard mode at div 10, a
       CAP 1 ms after done rose loaded done = 0 beside a correct count, and
       a second measurement without a shift read a stale done = 1.
   * - 19
     - At div 0 and 1 a standard-mode window aliases and reads as valid
     - medium
     - With a 7 ns ring at div 0, the 7 ns phases sampled every 20 ns give
       a count of 20 to 30 ns with done = 1. At ff_n40C_1v95 (about 4 ns)
       div 2 aliases too.

The ring has 21 stages where the specification names a 15-stage ring plus
enable. This follows the fix of finding 14, which puts six fixed
standard-mode stages (S13 to S18) between S12, the last selectable stage,
and the trim stages, so that the tap is eight stages downstream of any
selectable stage. A two-tap multiplexer would have kept 15 stages, but it
loads one monitor stage more than the others, and the regular placement of
the monitor stages exists to keep those loads equal. The six stages put
twelve more edges into every period, so the period sum of the ring bench
must include them, and the standard-mode period grows from about 5 ns to
about 7 ns at tt.

The fix of each finding and the test that shows it are given in Table 6.

.. list-table:: Table 6. Fixes and tests of findings 14 to 19
   :header-rows: 1
   :widths: 4 48 48

   * - no.
     - fix
     - test or run
   * - 14
     - Six fixed eg_lkmon_inv_1 stages S13 to S18, tied to 01, between S12
       and the trim stages. The tap leaves the ring after S20.
     - Tap bench with S12 in mode 00 and in mode 11, rows
       tap_clock_transition_n and _p and tap_toggles_n and _p (later, in
       signoff/pending)
   * - 15
     - The prescaler divides the tap by 2^(div+1), so one toggle flop always
       stands before the synchroniser.
     - Icarus case of a 2.6 ns pulse every 97 ms at div 0
   * - 16
     - CAP always captures done, overflow and the count. The count is valid
       only when done is 1.
     - Icarus case of a stopped tap, which must read done = 0
   * - 17
     - The window is one high phase of the divided output (2^div periods),
       and the counter has 32 bits, which span 85.9 s at 50 MHz.
     - Icarus cases of 2.6 ns pulses every 0.7 s and every 5 s at div 0
   * - 18
     - CAP is synchronised into the REF domain, where the capture register
       lives. SCLK loads it at least three REF cycles after CAP rises. RST_N
       clears every synchroniser, and the decoder reads a copy of the
       register that is loaded only while RST_N is low.
     - Icarus cases with SCLK idle through a whole measurement, and with a
       second measurement of the same configuration read in mid-window
   * - 19
     - Each phase of the divided output must last two REF cycles, so div is
       4 or more in standard mode at every corner, as the block's datasheet
       states.
     - Icarus case of a 7 ns ring at div 4

The results of these cases are given in the block's datasheet.


-------------------------------------------------------------------------------
4  Findings of the third review
-------------------------------------------------------------------------------

The third review read the landed work and probed the extracted cells
(findings 20 to 24). One reviewer of their fixes found five more from the
plan and a schematic probe (findings 25 to 29). The findings are given in
Table 7.

.. list-table:: Table 7. Findings 20 to 29
   :header-rows: 1
   :widths: 4 30 8 58

   * - no.
     - finding
     - severity
     - failing case
   * - 20
     - The p-side currents of the held-output fixtures sit on a
       floating-point floor
     - high
     - p-sense fixture of eg_lkmon_inv_1 at tt 0 C: I(VPWR) read at a node
       at VDD gives 6.94e-17 A against the header's own 7.006e-17 A, and
       I(VPB) moves from deck to deck by whole multiples of the last bit of
       a current at 1.8 V.
   * - 21
     - Held-output points in the cold come from the transient fallback
     - high
     - The thermal bench shared one operating point between the fixtures
       and the t_leak chains, so from 0 C down every point came from the
       transient, which is no DC solution. gmin_share_pct was printed as
       1944% from such a point.
   * - 22
     - A two-point calibration line in T does not follow the subthreshold
       current
     - medium
     - The n sense at tt through 25 C and 75 C reads -16.2 C at -20 C and
       -11.4 C at 125 C.
   * - 23
     - make block refuses on a fresh clone
     - low
     - After make, make block stopped because the tt Liberty was missing.
   * - 24
     - The kit's two model sets disagree on the header DUT
     - medium
     - The p-sense header carries 1.90e-15 A under libs.tech/combined and
       1.06e-14 A under libs.tech/ngspice at tt 25 C.
   * - 25
     - Newton can converge to a wrong held-output point, and cold points
       still fed figures
     - high
     - n-sense fixture at tt -40 C, ground reference: the p-stack middle
       node converged at 1.023 V where the shifted copy gives 1.788 V.
   * - 26
     - The second simulation of finding 20 at 25 C cannot fail
     - high
     - At tt 25 C the floor is 0.012% of the header current, so a 2% check
       passes with it in place.
   * - 27
     - CI is forecast over budget and no issue is held to it
     - high
     - 1246 s on 2 cores for five cells, against a forecast of 66 minutes
       for the first release.
   * - 28
     - The plan's CI order no longer matches the build, and make block on
       the corner library would characterise twice
     - medium
     - A prerequisite on the corner library starts a second tt session of
       every cell after make sim.
   * - 29
     - The 32-bit count at 50 MHz does not reach the cold end
     - medium
     - p sense at -20 C, about 150 s, and the homogeneous n sense at
       -40 C, about 8 x 44 s, overflow 85.9 s at div 0.

The fix of each finding and the test or run that shows it are given in
Table 8. Findings 27 and 29 are carried by later issues of the tracker: the
cell issues (eg_lkmon_inv_lvtpu_1, the dlycfg cells and eg_stagesel_1) each
hold CI within 60 minutes on 2 cores and report the step table, and the
eg_stagesel_1 issue widens the count.

.. list-table:: Table 8. Fixes and tests of findings 20 to 29
   :header-rows: 1
   :widths: 4 48 48

   * - no.
     - fix
     - test or run
   * - 20
     - Every current is read at the source whose node sits nearest 0 V:
       the n-side currents with the fixture referenced to VGND, the p-side
       currents with every source shifted by -VDD, and the output current
       with the output at 0 V. The bench prints the KCL closure of the
       three readings at every point, and a closure worse than 1% leaves
       the point without a DC value.
     - kcl_closure_pct lines of the leakage and thermal benches; tests
       held-3.3 and held-3.6; make second compares I(VPWR) and I(VPB) of
       the k = 2 p-sense fixture at tt 0 C with the devices' own currents
       within 2%
   * - 21
     - The held-output fixtures run apart from the t_leak chains, one cell
       to an ngspice session, each point solved after a reset. A point that
       has no DC value is printed as such and enters no figure.
     - dc lines and the list of DC temperatures of the thermal bench; test
       held-7.1 on the two-device deck tests/cases/hvt_pair.spice
   * - 22
     - study/thermal.py gives the line in T, the line in 1/T and the
       quadratic in 1/T side by side, as a study without a pass mark.
     - pytest cases of study/test_thermal.py on Arrhenius points and on a
       missing calibration point; Table 13 of the leakage report
   * - 23
     - make block depends on the per-cell views and tt Liberty files
       through make prerequisites.
     - unit test of make -n block in a clean tree (tests/plan.test)
   * - 24
     - Every leakage figure names its model set, and make models gives the
       k = 2 held-output figures under both sets.
     - make models; the model-set table of the leakage report
   * - 25
     - A point is a DC value only when the three references agree on every
       node within 1 mV. A point without one takes its gmin share from its
       t_leak, with C x VDD/2 / t_leak as the current.
     - node_agreement_mv and gmin_tleak_pct lines of the thermal bench;
       tests held-3.2 and held-3.4
   * - 26
     - The second simulation runs at tt 0 C on both p rails, in the
       project's own deck on build/extracted.
     - make second; the reading at the VDD node misses I(VPB) by +113%,
       and tests held-6.2 to held-6.4 hold the 2% limit
   * - 27
     - Each issue that adds a cell or bench keeps CI within 60 minutes on
       2 cores and makes a cut first.
     - CI step table in each closing note (later issues)
   * - 28
     - CI characterises every cell at tt and ss side by side and then
       routes the block, and make block reads per-cell files.
     - CI log order; tests/plan.test
   * - 29
     - A 40-bit count or a divided REF, so that 400 s reads without
       overflow.
     - Icarus case with a count past 2^32 (eg_stagesel_1 issue)


-------------------------------------------------------------------------------
5  Findings of the fourth review
-------------------------------------------------------------------------------

The fourth review read the landed work at commit 2c0f825, ran signoff on
mutated copies of the cells and the kit's full KLayout deck, and probed the
extracted cells (findings 30 to 33). One reviewer of the plan for the ring
and tap benches, working with a ring of the six extracted cells, found
findings 34 to 38. The findings are given in Table 9.

.. list-table:: Table 9. Findings 30 to 38
   :header-rows: 1
   :widths: 4 30 8 58

   * - no.
     - finding
     - severity
     - failing case
   * - 30
     - signoff's drc does not judge the extent of HVTP and LVTN
     - high
     - Copies of eg_lkmon_inv_lvtpu_1 with LVTN grown by 0.2 um (0.18 um
       from HVTP) and shrunk by 0.1 um (0.08 um round the lvt gates) pass
       `signoff run --only drc,lvs,abutment`.
   * - 31
     - eg_lkmon_inv_lvtpu_1 misses its window because only its pull-up was
       sized
     - medium
     - tp ratio 0.941 at tt and 0.869 at ss, with the n stack at 0.42 um.
   * - 32
     - gmin 1e-18 S puts 11.6% on the p sense at tt 0 C
     - medium
     - I(VPB) of the p-sense fixture reads 7.49e-17 A at 1e-18 S and
       6.68e-17 A at 1e-20 S, against 7.006e-17 A in the header.
   * - 33
     - The thermal bench stops at 10 s while the block counts 400 s
     - high
     - A 400 s copy of the tt deck crosses in the p sense at -20 C and
       -40 C, and its t_leak folds below -20 C.
   * - 34
     - The hom sum cannot match the homogeneous ring
     - high
     - Eight S4 pairs give 1.09 s at tt against a hom period of 0.245 s.
   * - 35
     - The hom period is not steady and depends on the time step
     - high
     - At ss with a 3.68 us step successive periods read 5.5 to 2.2 ms,
       against 4.97 ms at 0.5 us.
   * - 36
     - T_ring read on S4's output is wrong at ss, and so is a tap count
       referenced to S12
     - high
     - S4's output crosses VDD/2 falling twice a period at ss, so fall 3 to
       fall 4 reads 0.102 ms against 1.94 ms.
   * - 37
     - The hand check of the S4 and S5 pair fails on a correct design
     - medium
     - (VDD/2 - VM5) x C / I misses by 2.9 times at tt and 4.9 times at ss.
   * - 38
     - The cold p sense runs in the ring, yet the thermal bench prints a
       stall
     - high
     - At tt 0 C the ring runs at 7.45 s with S4 in mode 11, while the bench
       waits for S4's output, which peaks at 0.827 V.

Findings 30 and 31 are fixed by the first repair issue of the fourth
review, and findings 32, 33 and 38 by the second, on the thermal bench.
Findings 34 to 37 are carried by the issue of the ring and tap benches. The fix of each
finding and the test or run that shows it are given in Table 10.

.. list-table:: Table 10. Fixes and tests of findings 30 to 38
   :header-rows: 1
   :widths: 4 48 48

   * - no.
     - fix
     - test or run
   * - 30
     - The project's own KLayout deck, drc/implant.py, applies hvtp.3 to
       hvtp.5 and lvtn.3a, 3b, 4b, 9, 12 and 13 to every cell's GDS and to
       the routed block's GDS (`make implant`, a step of `make check`).
       The pending row library:tool:implant_extent names what signoff
       leaves out.
     - tests/implant.test: the built cells pass, a planted copy 5 nm past
       each rule fails with that rule alone, a copy at each limit passes,
       and a missing GDS or cell and an empty or unreadable report fail;
       the two copies of the failing case fail lvtn.9 and lvtn.3b, and
       lvtn.4b; `make implant` on the routed block in CI
   * - 31
     - The n device of eg_lkmon_inv_lvtpu_1 beside the footer is widened
       from 0.42 um to 0.65 um, while the one at Y keeps 0.42 um, where the
       off stack leaks least (Central cells schematic sizing, section 9).
     - standard bench under `signoff sim` at both corners on the cell of
       commit b76c42b, 1.013 at tt and 0.939 at ss
   * - 32
     - Each leakage and thermal deck runs at the lowest gmin at which its
       points are DC values, a decade at least under the limit's level,
       and prints it.
     - make gmin, the DC points of every stack at gmin 1e-18 S to 1e-25 S
       at both corners; make second, the printed share of the p sense at
       tt 0 C (0.001156%) against the rail-current change between 1e-22 S
       and 1e-25 S (0.001155%); tests held-8.1 to held-8.6
   * - 33
     - The thermal bench's window is 400 s, longer than the block's count
       span (85.9 s at 50 MHz), and the range over which t_leak rises
       monotonically is printed for each sense and corner.
     - thermal rows at both corners: every point crosses within 400 s but
       the n sense at -40 C, whose output settles above the load's
       threshold; the monotonic ranges are printed, and the study's tests
       cover a fold in both orders
   * - 34
     - The hom sum comes from an open chain S0 to S9 in the hom
       configuration with the ring's history.
     - ring_period_error_hom at both corners (ring bench)
   * - 35
     - The hom T_ring is the mean of eight periods after the fourth, with
       the largest step halved until the mean moves by less than 1%.
     - the bench prints the mean at two steps (ring bench)
   * - 36
     - T_ring is timed on the leakage stage's input, S3 for the ring rows
       and S11 for the tap rows.
     - ring and tap rows at ss (ring and tap benches)
   * - 37
     - S5's input charge Q5 is added to the numerator of the hand check,
       with a factor of 2 allowed.
     - the hand check at both corners in make second (ring bench)
   * - 38
     - t_leak ends where the next stage's output crosses VDD/2, in the
       leakage and thermal benches alike.
     - thermal rows at 0 C and below in the p sense, which cross at both
       corners (7.12 s at tt 0 C)

The fix of finding 31 must also keep the p sense of eg_lkmon_inv_lvtpu_1,
which no limit of the specification covers. A uniform n stack wide enough
for the window leaks more than the header at tt, so only the device beside
the footer is widened, and r_leak,p then stays above 1 at both corners
(Leakage report, section 2.4, Table 5a). The rows tleak_p_eg_lkmon_inv_lvtpu_1 and
logic_sense_eg_lkmon_inv_lvtpu_1 of the lvtpu bench judge S11 in mode 11
between its ring neighbours, and the cell's DC levels in modes 00 and 11
against its Verilog model.

-------------------------------------------------------------------------------
6  Not covered here
-------------------------------------------------------------------------------

This document does not cover the following:

* Measured figures and pass or fail results. These belong to the datasheet,
  the report eg_lkmon_inv_1 schematic sizing and signoff's own report.
* The points that the review checked and found sound (stage select, ring
  parity, start-up, mode changes while running, the nwell box, the footer
  fault width, the leakage comparison at both gmin values, the
  characterisation method and the block area).
* What the plan leaves to the design: cell widths, the lvt stack sizes, the
  gate-level structure of the prescaler and counter, and the datasheet
  layout.
* Faults that answer no finding (open_stack_node, wide_footer,
  stack_gate_vgnd_lvs and stack_gate_vgnd_logic).
* The pass-gate-pair cell and the 127-stage array of the next release.
