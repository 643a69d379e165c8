# egleakmon

egleakmon is an add-on library for sky130_fd_sc_hd that builds an all-digital
leakage and temperature monitor: a ring oscillator of topology-reconfigurable
inverters after Wide-Supply-Range All-Digital Leakage Variation Sensor for
On-Chip Process and Temperature Monitoring (Section IV). Each monitor
inverter puts a pMOS header and an nMOS footer, the devices under test, at
the rails behind a stack of k devices driven by A. The configuration bits C1
and C0 select the standard inverter (01), the nMOS leakage sense (00) or the
pMOS leakage sense (11).

The cells are drawn on the kit's unithd template by the project's own Magic
Tcl generators, abut kit cells, and are judged by `signoff`.

## 1 Cells

The cells drawn so far are listed below. The area is the figure
CELL.area_um2 that `signoff run` reports, and the kit's inverter of the
same drive is given beside it for scale (inv_1 and inv_2 are both 1.38 um
wide).

| cell | function | k | drive | size (um) | sites | area (um2) | kit inverter area (um2) |
|---|---|---|---|---|---|---|---|
| eg_lkmon_inv_1 | Y = !A in modes 01, 00, 11 | 2 | 1 | 5.06 x 2.72 | 11 | 13.763 | 3.754 |
| eg_lkmon_inv_s3_1 | as eg_lkmon_inv_1 | 3 | 1 | 6.90 x 2.72 | 15 | 18.768 | 3.754 |
| eg_lkmon_inv_2 | as eg_lkmon_inv_1 | 2 | 2 | 9.20 x 2.72 | 20 | 25.024 | 3.754 |
| eg_roen_nand2_1 | Y = !(A & B), B the ring enable | 1 | 1 | 4.14 x 2.72 | 9 | 11.261 | 3.754 |
| eg_lkmon_inv_s1_1 | as eg_lkmon_inv_1 | 1 | 1 | 3.68 x 2.72 | 8 | 10.010 | 3.754 |
| eg_lkmon_inv_lvtpu_1 | Y = !A in modes 01 and 11, Y = 1 in mode 00, lvt pull-up | 2 | 1 | 4.60 x 2.72 | 10 | 12.512 | 3.754 |
| eg_dlycfg_inv_1 | Y = !A, delay set by D1 D0 | n/a | 1 | 5.52 x 2.72 | 12 | 15.014 | 3.754 |
| eg_dlycfg_inv_2 | as eg_dlycfg_inv_1 | n/a | 2 | 5.52 x 2.72 | 12 | 15.014 | 3.754 |

The pull-up stack of the hvt monitor cells at drive 1 is four chains of k
gates at L 0.20 um, 1.00 um wide at k = 1 and 0.90 um at k = 2 and 3. The
gate length holds the off stack's leakage in mode 00 below the footer's
up to ff, 125 C, so the n sense crosses in the hot bench, and the four
chains keep the standard-mode tp ratio in its window (Central cells
schematic sizing, section 1.1). The chains share their Y and p1 drains on
one p row, with the n row under its right end.

eg_lkmon_inv_2 has two header and two footer fingers of the kit's inv_1
sizes, eight pull-up chains and two pull-down chains. The headers share one
p1 node, while each footer drives its own pull-down chain through its own
n1 node, because the footers' C0 bar leaves no li1 track to join the two.
The C0 bar is held below the A strap, so the pull-up gates above the
footers reach A through a raised poly link, and the pull-up gates leave a
gap only round the C0 contact.

eg_lkmon_inv_lvtpu_1 is a k = 2 monitor cell with its pull-up stack in
pfet_01v8_lvt, two chains of two gates 0.42 um wide at L 0.35 um, while the
header stays hvt. Its n stack devices are 0.18 um long, 0.42 um wide at Y
and 0.65 um wide beside the footer, so that the pull-down balances the lvt
pull-up. Only the bottom device is widened, because widening the device
at Y raises the off stack's leakage far more than its width, and at the
width that the window needs the stack would outleak the header in mode 11
at tt (Central cells schematic sizing, section 9). The generator draws a
diffusion step 0.25 um before the bottom gate (cell table key
nfet_bottom_w). The lvt gates sit at the foot of the p row and 0.74 um from
the header gate, and HVTP is cut back 0.38 um from their LVTN, with its
edges at the cell boundary those of the kit's inv_1. These spaces make the
cell three sites wider than the same two-chain row in hvt.

The delay-select inverters eg_dlycfg_inv_1 and _2 trim the ring period
(stages S19 and S20). Each is an inverter with two extra legs, and each leg
is an enable device at the rail in series with an A device at Y. D0
enables the weight-1 leg and D1 the weight-2 leg, through select inverters
inside the cell that give the p enables. Code 00 is the slowest and code 11
the fastest. Their port order is A D1 D0 VGND VNB VPB VPWR Y. Their device
sizes are held in the cell table (tcl/cells.tcl), and the CDL must agree
with them. The long n enables (L 1.00 um and 0.50 um) set the length of the
n row, so both drives take twelve sites. The EN p gates rest on their pads
above the D contacts, which limits them to 0.815 um at n 0.42 um. The
sizing study is section 10 of the Central cells schematic sizing report.

Liberty holds one A to Y arc for each code of a delay-select inverter,
under the whens "!D1&!D0", "!D1&D0", "D1&!D0" and "D1&D0", and the Verilog
model one conditioned specify path for each. D1 and D0 are static trim
bits, so they are inputs with a capacitance and no arc. A pin with several
arcs takes the capacitance of the slowest side state over all of its arcs,
as a pin with one arc takes that of its slowest state, so the capacitance
of A is the one of code 00.

The port order of every monitor inverter is A C1 C0 VGND VNB VPB VPWR Y.
Liberty describes mode 01 only, with the A to Y arc under when "!C1&C0",
and the leakage modes are judged by the project's benches. Every cell is
marked dont_use, so that synthesis never picks it as a plain inverter.

The ring-enable NAND eg_roen_nand2_1 has the port order A B VGND VNB VPB
VPWR Y. Its A path has the monitor's series count, with two always-on hvt
pfets over A's pfet and an always-on nfet under the B nfet, so that it
tracks a monitor stage from tt to ss. Its gates are tied to the rails
inside the cell. Liberty gives it an A and a B arc without a when. The
enable bench places it between eg_lkmon_inv_1 stages, as stage S0 sits in
the ring. The A pfets at L 0.16 um and the B nfet at L 0.65 um slow the
NAND to the four-chain monitor stage, to hold its A to Y delay error in the
enable bench within the specification's 10%.

The standard-mode figures of the FO1 chain, as the standard bench prints
them under `signoff run` on the extracted cells in the make check run of
commit f99997f, are given below with the kit's inverters beside them. The
row of eg_lkmon_inv_lvtpu_1 comes from `signoff sim signoff/egleakmon.toml
standard` on the cells of commit b76c42b, in which every other cell reads
as in that run. The bench steps at 4 ps at most. The specification asks for
a tp ratio from 0.9 to 1.1.

| cell | tp ratio tt_025C_1v80 | tp ratio ss_100C_1v60 | tpLH / tpHL at tt (ps) |
|---|---|---|---|
| eg_lkmon_inv_1 | 1.045 | 0.959 | 372.6 / 356.6 |
| eg_lkmon_inv_s3_1 | 1.040 | 0.959 | 675.0 / 649.4 |
| eg_lkmon_inv_2 | 1.046 | 0.960 | 379.0 / 362.4 |
| eg_roen_nand2_1 (B high) | 1.022 | 0.969 | 215.5 / 211.0 |
| eg_lkmon_inv_s1_1 | 1.080 | 0.987 | 166.4 / 154.0 |
| eg_lkmon_inv_lvtpu_1 | 1.013 | 0.939 | 247.2 / 244.0 |
| eg_dlycfg_inv_1, worst code | 1.095 (code 11) | 0.873 (code 00) | 60.2 / 54.9 (code 11) |
| eg_dlycfg_inv_2, worst code | 1.062 (code 11) | 0.900 (code 00) | 49.5 / 46.6 (code 11) |
| sky130_fd_sc_hd__inv_1 | 1.447 | 1.337 | 44.6 / 30.8 |
| sky130_fd_sc_hd__inv_2 | 1.447 | 1.338 | 39.3 / 27.2 |

A delay-select inverter is judged by the code whose ratio lies farthest
from 1. eg_dlycfg_inv_2 lies inside the window at every code. The eight
ratios of eg_dlycfg_inv_1 span 0.873 to 1.095, wider than the window, so
its row stands in signoff/pending. The trim bench (benches/trim.sp) prints
the delay of each code, the mean of tpLH and tpHL in the same FO1 chain, and
the smallest step between adjacent codes as a percent of the code-00 delay.
The specification asks for 1% at least. The figures of the same run are
given below (delays in ps).

| cell | corner | code 00 | code 01 | code 10 | code 11 | smallest step |
|---|---|---|---|---|---|---|
| eg_dlycfg_inv_1 | tt_025C_1v80 | 85.2 | 70.9 | 65.9 | 57.6 | 5.88% (01 to 10) |
| eg_dlycfg_inv_1 | ss_100C_1v60 | 139.3 | 117.6 | 109.3 | 96.2 | 5.99% (01 to 10) |
| eg_dlycfg_inv_2 | tt_025C_1v80 | 59.1 | 54.0 | 51.8 | 48.1 | 3.81% (01 to 10) |
| eg_dlycfg_inv_2 | ss_100C_1v60 | 96.5 | 88.9 | 85.2 | 79.5 | 3.88% (01 to 10) |

Both benches hand their logs to char/trim.tcl (the bench's post script),
which picks the worst ratio and the smallest step and fails on a missing,
repeated or garbled line.

The leakage bench holds each monitor cell's output at VDD/2 and measures
r_leak, the DUT's share of the current that moves the output, and t_leak
with the ring's history, in both senses at both corners. t_leak ends where
the next stage of the ring crosses VDD/2. The thermal bench repeats the
held-output figures and t_leak from -40 C to 125 C, each t_leak within a
window of 400 s, longer than the block's count span (2^32 REF cycles,
85.9 s at 50 MHz), and gives the range over which t_leak rises
as the temperature falls. Both run at gmin 1e-22 S and print it. Both are
command benches (char/bench.tcl): the held-output points run one cell to an
ngspice session, apart from the t_leak chains, and each current is read at
the source whose node sits nearest 0 V. A point counts only as a DC value
when its three references agree within 1 mV and its currents close KCL
within 1%. Every figure uses the kit's libs.tech/combined models, which
signoff loads. The figures are given in the report egleakmon leakage.

The lvtpu bench runs eg_lkmon_inv_lvtpu_1 as S11 in mode 11, between S10
(eg_lkmon_inv_s3_1) and S12 (eg_lkmon_inv_2) and with the ring's history,
and solves its output in modes 00 and 11 at DC against its Verilog model.
The row tleak_p_eg_lkmon_inv_lvtpu_1 allows the specification's 10 s, and
logic_sense_eg_lkmon_inv_lvtpu_1 allows no vector at which cell and model
differ. In mode 00 the off lvt pull-up outleaks the footer, so Y stays at
VDD for either level of A, and the model gives Y = 1. The figures are given
in the report egleakmon leakage (section 2.4).

The hot bench measures t_leak of the n sense at 125 C for
eg_lkmon_inv_s1_1, eg_lkmon_inv_1 and eg_lkmon_inv_2 (S9, S1 and S12), each
in mode 00 between the driver and load that it has in the ring block, with
the ring's history as in the leakage bench. It loads the tt and ff models
from the same library and sets the temperature and the supplies (1.60, 1.80
and 1.95 V) itself, so its rows are judged at tt_025C_1v80 alone. A cell's
figure is its longest t_leak of the six cases, and a cell with a case whose
load does not cross within 20 s prints none. Each row allows 10 s at most.
In the make check run of commit f99997f the longest t_leak was 0.955 ms for
eg_lkmon_inv_s1_1, 0.568 ms for eg_lkmon_inv_1 and 0.358 ms for
eg_lkmon_inv_2, each with the tt models at 1.95 V.

The cells, rows and faults that are not built yet are listed, each with its
reason, in signoff/pending.

## 2 Tools

The project needs these tools on the machine: Magic 8.3, netgen, KLayout,
ngspice 45, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts
under `$FLOW_HOME`, tclsh 8.6 with tcllib, GNU make, GNU time and `signoff`,
the sign-off command. The sky130A PDK must lie under `$PDK_ROOT`.

`signoff run signoff/egleakmon.toml` is the project's sign-off. Its last
line gives the verdict, and only SIGNOFF PASS on that line is signed off.
SIGNOFF OPEN means that every failing item stands in signoff/pending.

## 3 Use

On a fresh machine with the tools above:

    make          # draws every cell and writes its GDS, LEF and extracted netlist
    make check    # runs the unit tests, rebuilds the library and runs signoff

`make test` draws the cells and writes their GDS and LEF without calling
`signoff`, then runs the unit tests, one of which compares each built GDS
with the row template, and the pytest checks of study/. `make sizing` runs
the schematic sizing benches, and `make lef` copies the LEF just built over
the committed one after a layout change. The CI job, .ci/run, installs the
Python packages of requirements.txt, runs `make check` and prints the wall
time of each step and of each signoff check. The times of a CI run on two
cores, with a forecast for the first release, are given in the report
egleakmon CI times, section 2.

`make block` places and routes the ring block (egleakmon ring block
datasheet, section 2) with the flow in `$FLOW_HOME` on sky130hd, reading
each cell's LEF, GDS and tt Liberty under build/, and writes
build/block/6_final.odb and 6_final.gds, which signoff's routed check
judges. On a fresh clone it first draws and extracts the cells and runs the
tt session of the characteriser. After `make sim` or `make check` it runs
the flow alone. The block's testbench runs with the unit tests.

`make implant` checks the extent of the HVTP and LVTN boxes and the space
from poly contacts to PSDM, which signoff's drc does not judge. The kit's manufacturing deck holds hvtp.1,
hvtp.2, lvtn.1a and lvtn.2 only, and Magic reads both layers into device
types. The project's own deck, drc/implant.py, is run by tcl/implant.tcl on
each cell's build/gds/CELL.gds and on build/block/6_final.gds (top cell
eg_ring_block), and writes one report a design under build/implant/. It
rebuilds neither GDS, so `make layout` and `make block` must have run, and
`make check` runs it right after the block step. The rules are those of
the SkyWater SKY130 periphery rules, sections hvtp, lvtn and licon, and are given
in the table below. A gate is poly over diff, and a pfet gate is a gate
over psdm in nwell.

| rule | value | measured as |
|---|---|---|
| hvtp.3 | 0.18 um | enclosure of a pfet gate by hvtp, and a pfet gate across an hvtp edge |
| hvtp.4 | 0.18 um | space from hvtp to a pfet gate outside it |
| hvtp.5 | 0.265 um2 | area of each merged hvtp polygon |
| lvtn.3a | 0.18 um | space from lvtn to a gate outside it |
| lvtn.3b | 0.235 um | projected space from lvtn to the diffusion outline of the s/d of a pfet outside lvtn, and to the S/D edges of that pfet's gate |
| lvtn.4b | 0.18 um | enclosure of a gate by lvtn, and a gate across an lvtn edge |
| lvtn.9 | 0.38 um | space from lvtn to hvtp, and any overlap |
| lvtn.12 | 0.38 um | space from lvtn to nwell inside areaid.ce |
| lvtn.13 | 0.265 um2 | area of each merged lvtn polygon |
| licon.9 | 0.11 um | space from a poly contact (licon over poly, off diff) to psdm, and any overlap |

licon.9 was added when the first drawn delay-select inverters put the
contacts of their EN p pads 0.08 um into the template's full-width PSDM
and passed signoff's drc. The kit's KLayout deck leaves licon.9 uncoded,
and Magic checks a poly contact against p diffusion (0.235 um) rather than
against the PSDM that the hints draw. The generator now notches the PSDM
hint round each such contact, and the outline check admits a PSDM notch
that opens on the bottom edge, clear of the cell's sides and 0.38 um wide
at least.

`make check` draws the cells and extracts them once with `signoff extract`,
without the per-cell drc run of `make views`, because its final `signoff
run` judges drc for every cell. It compares the standard and enable
benches with the tt Liberty on the tt logs of that run, so neither bench
runs twice.

The characteriser (char/) is run as shown below. `make sim` runs one
ngspice session for each corner, in parallel, on the netlists that `signoff
extract` wrote, and writes build/lib/CORNER/CELL.lib and the corner library
build/lib/egleakmon__CORNER.lib. The kit's sky130_fd_sc_hd__inv_1 and
__inv_2 run in the same sessions as reference cells, and their Liberty goes
to build/lib/reference/CORNER/ only.

    make sim CORNER="tt ss"   # tt is tt_025C_1v80, ss is ss_100C_1v60
    make verilog              # build/verilog/CELL.v with the tt Liberty delays
    make lib                  # copies both over the committed lib/ and verilog/
    make table                # library, reference cells and kit Liberty side by side
    make refleak              # reference inv_1 leakage at ss against the cell alone
    make ratio                # standard and enable benches at tt against the tt Liberty
    make tail                 # one chain stage driven and loaded three ways, at tt
    make hand                 # NAND drive current and output capacitance for the hand check
    make second               # second methods of the leakage and thermal benches, on signoff's logs
    make models               # k = 2 held-output figures under libs.tech/combined and libs.tech/ngspice
    make gmin                 # DC held-output points of every stack at gmin 1e-18 S to 1e-25 S, both corners

Each corner runs three decks in its folder: the arcs at the 49 table
points, the input pins without an arc at one point, and the leakage of every
input state. A measure that fails, or a line that is missing or cannot be
read, stops its corner with the cell, pin, side state and table point named,
and `make sim` fails. The tables are 7 by 7 at the slews and loads of the kit's inverter of
the same drive, with the kit's thresholds and a straight-ramp driver. Each
input falls once before the two measured edges, so that the stack nodes
start as they do in a running ring. Leakage is given for every input state
with gmin at 1e-15 S. The run folder of each session gets the kit's ngspice
settings (libs.tech/combined/spinit) as its .spiceinit, which selects the
HSPICE-compatible mode that the models are written for.

The delay-select inverters run in three decks of their own (char_dlycfg,
pins_dlycfg and leakage_dlycfg), after the others. Every fixture of a deck
shares its time steps and operating point, so cells added to the main decks
would move the figures of every cell already there. `make ratio` reads each
code CC of a delay-select cell from the standard bench's CELL_dCC lines and
sets its mean of tpLH and tpHL against the arc of that code, at the bench's
input slews and the Liberty capacitance of A. The two must agree within
10%, the tolerance of the tp ratio check.

## 4 Interactive use in Magic

A cell can be drawn and viewed from a Magic session started with the kit's
rcfile. The lines below are typed at the Magic prompt, with the path of the
clone's tcl folder given to `lappend`.

    magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
    lappend auto_path /path/to/egleakmon/tcl
    package require eg
    eg::draw eg_lkmon_inv_1 -stack 2 -pullup hvt
    eg::views eg_lkmon_inv_1

eg::draw paints the cell, saves it as build/mag/CELL.mag in the clone and
leaves it loaded. Its options are -stack (1, 2 or 3), -pullup (hvt or lvt)
and -drive (1 or 2), and -drive may be left out for drive 1. The cell must
be in the cell table (tcl/cells.tcl), and a form that has no layout yet
(the lvt pull-up at drive 2) is refused with its reason. eg_roen_nand2_1 has its own
generator, `eg::roen eg_roen_nand2_1`, which takes no options and draws the
device sizes held at the top of tcl/roen.tcl. Each generator refuses a cell
that the table gives to another. The delay-select inverters are drawn by
`eg::dlycfg CELL -drive N`, which takes the sizes of the cell table and
refuses a size that the row or the band under the enable pads cannot take,
with the widest p device of that column named. eg::views writes
build/gds/CELL.gds and build/lef/CELL.lef, then runs `signoff extract` for
the extracted netlist and prints the cell's drc items.

eg::views prints "Mask-hint property number of values is not divisible by
four. Truncated." three times for each cell, as does `make`. Magic 8.3.629
prints it once for every MASKHINTS_ line that it reads from a .mag file, even
when the line holds a whole box of four values, and each cell holds three such
lines (NSDM, PSDM and HVTP). Nothing is truncated, and the GDS that the
session writes has the template's implant boxes. tests/session.test runs the
lines above followed by a second cell, and checks the count of the message,
the four values of every hint line and the boxes of both GDS files. Saving
the hints as dimension properties silences the message, but Magic 8.3.629
then crashes in `gds write`.

The cells carry the kit's nwell, nsdm, psdm, hvtp and areaid.standardc
boxes of the row template. Magic writes the cell boundary on prBoundary
235/4, where the kit's cells use 236/0, and both are taken as the
boundary.

## 5 Layout

| folder | holds |
|---|---|
| tcl/ | the eg Tcl package: row template, layout generators, cell table, views |
| cells/ | hand-written CDL schematics and Verilog model bodies |
| char/ | the characteriser: deck writer, measure reader, Liberty and Verilog writers, and the leakage, thermal and hot command benches |
| benches/ | ngspice benches: standard and enable (signoff), the t_leak chains of the leakage, thermal and hot benches, schematic sizing decks, the hand-check, tail and kit leakage decks |
| study/ | numpy scripts of the sizing runs and of the temperature study, with their pytest checks |
| lef/ | committed LEF abstracts, generated by eg::views |
| lib/ | committed corner Liberty, generated by char/run.tcl |
| verilog/ | committed Verilog models, generated by char/run.tcl |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, reports and CI times |
| tests/ | unit tests, test inputs in tests/cases, planted faults in tests/faults |
