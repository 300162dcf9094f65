# uvera

Standard cells for SKY130 that abut `sky130_fd_sc_hd`: single-phase
split-controlled flip-flops (the reference paper's SCFF and its
aging-mitigated variant), a data-driven clock-gated flop, and XOR, comparator
and change-detector cells, so that a block's registers stop loading the clock
when their data does not change. The reference paper is "Device and Circuit
Co-Optimization of Split-Controlled Flip-Flops Against Aging Towards
Low-Voltage Applications" (Micromachines, 2026).

Every cell is Python source (package `uvera`, with its own geometry core that
writes GDS and Magic `.mag`). Each ships CDL, `.mag`, LEF, Verilog with a
specify block, Liberty at tt_025C_1v80 and ss_100C_1v60 (views/lib) and a
datasheet (views/doc). The Liberty comes from the project's own ngspice runs
on the netlist that `signoff extract` writes, and the Verilog's specify delays
are read from the committed tt Liberty.

## Two commands

    make         # builds every view of every drawn cell, characterises them and routes reg16 into build/
    make test    # make, then pytest, then `signoff run signoff/uvera.toml`, then prints signoff/pending

Each sets itself up on a fresh machine (a venv in `.venv` from PyPI: numpy,
gdstk, klayout, pytest). They need the machine's Magic, Netgen, KLayout,
ngspice, Yosys and Icarus Verilog, the sky130A kit under `$PDK_ROOT`, and the
installed sign-off command `signoff`. Only a last line `SIGNOFF PASS` of
`signoff run signoff/uvera.toml` is signed off; `SIGNOFF OPEN` means every
failing item stands in `signoff/pending`, and no release is made while that
list holds a row.

CI runs `.ci/run`: it installs what it uses, then runs `make test` with an
empty HOME and prints each step's wall time. On an 8-core machine on
2026-12-21 it took 32 min, of which characterisation took 8.8, the block
2.9, pytest 10.3 and `signoff run` 9.5. Under `taskset -c 0,1`, beside a second
CI run on the other six cores, a run earlier that day, before the pin
capacitance and cycle energy benches, took 82 min (characterisation 39),
past the 60-minute limit, and signoff/pending lists that.

While working on one cell:

    make views CELL=uvera_dqcmp_1
    signoff run signoff/uvera.toml --only drc,lvs,lef
    make char CELL=uvera_dqcmp_1 CORNER=tt_025C_1v80
    signoff run signoff/uvera.toml --only liberty,arcs
    signoff sim signoff/uvera.toml retention_scff_1 --corner ss_100C_1v60
    make update-views        # the one writer of views/, for a commit

The library a corner gets is whole, so `make char CELL=...` needs the other
drawn cells' figures from an earlier whole `make char` of that corner; on a
fresh clone it stops and says so.

`make char` extracts the cells with `signoff extract`, runs one ngspice
process for each input and sense of a combinational cell and for each
constraint of a flop (in build/char/CORNER/CELL/JOB), as many at once as
this process may use cores, and writes whole libraries to
build/views/lib/uvera__CORNER.lib from the figures of every drawn cell. A
failed job names its cell, corner and job and leaves no library behind.
The grids are the kit's own: xor2_1 and dqcmp_1 take the indices of the
kit's xor2_1, scff_1 those of dfxtp_1. Delays are 50% to 50%, slews 20% to
80% of a straight-ramp input; setup, hold and the least pulse widths push
CLK->Q out by 10%, with Q on the smallest load of the delay tables (0.5 fF).

An input's capacitance is the charge into it over a rising and over a
falling ramp at the grid's fourth slew, over vdd, in every state of the
other inputs, and the Liberty keeps the largest state. A flop's CLK and D
are each moved with the other input at 0 and at 1 and with stored Q at 0
and at 1, after a CLK rise that moved Q and after one that held it. A
pin's eight states run in one transient, each step a settling span plus
1.6 ns (tt) or 2.4 ns (ss) long, and Q is read before every measured edge.

A flop's internal power is split the way a power tool sums it: CLK's pin
for every edge, D's for every D edge, and Q's arc from CLK for every
capture. CLK's rise_power and fall_power are its held edges, with D at Q.
D has a group for each CLK state. Its `when "!CLK"` group moves D with CLK
low, where the master writes within D's own window, and its `when "CLK"`
group moves D with CLK high, where the write comes at the next CLK fall and
is counted as that fall less a held one. Q's arc is the capture
edge less CLK's held rise, plus what the CLK fall after it takes above a
held fall: in uvera_ddcg_1 that is the fall of the inner clock after a
fired edge. Every figure is less leakage over its window, and a rising Q
less C x vdd^2 of its load.

A flop's master can take longer to write than those settling times allow,
so every frame of a flop job holds D and the clock phase before each
measured edge 1.6 ns (tt) or 2.4 ns (ss) longer, and a setup reference moves
D that much earlier too. The first grid point's reference is run once more
with twice that stretch, and a job whose reference CLK->Q moves by more than
1% or 1 ps there fails. In a pulse search D moves a whole settling span after
the latest edge that stores it. Each run stores 1 after an edge that held Q,
0 and 1 after edges that fired, and 0 after an edge that held Q, and its
slowest capture counts. After a fired edge, uvera_ddcg_1's master stays shut
until the inner clock falls, so a low pulse must also give it time to take
D.

A flop's setup or hold for one data edge is searched over the 3 x 3 grid of
CLK and D slews in one ngspice process. The first point is halved over the
whole reach of the two ramps 14 times, and for setup, whose window the
stretch widens, as many more as keep it ending no wider. The other points
of the first row and column take a seed from a coarse pass (50 ps time
steps, ended 2 ps wide), then are halved 5 times in a 16 ps window with the
real time step; the inner points are halved around the sum of their two
neighbours less their diagonal one. Every point ends 0.5 ps wide or less. An end of a window
is run only where no halving landed beside it, and a window that does not
hold the answer fails the job. Against the earlier search (11 halvings of a
window several ns wide, 2 to 5 ps final steps), every value moved by no more
than that step, and lies within 0.54 ps of a 20-halving reference; the four
constraint jobs of a flop take 25% to 43% less CPU (tests/cases/char/compare.txt).

`make update-views` is the one writer of views/. It refuses, and leaves views/
as it is, unless build/views holds the views of every drawn cell and a Liberty
of every corner that contains every drawn cell. It commits the Liberty first
and then rebuilds the other views from it, because the Verilog delays and the
datasheets are read from views/lib.

A flop's wiring comes from a negotiated router on a li1 and met1 grid. Its
result is committed beside the cell source (uvera/cells/routes), so `make
views` takes a second; after you change a flop's placement, `make route
CELL=uvera_scff_1` routes it afresh (about a minute) and rewrites that file.
Nets whose terminals have not moved keep their committed routes. `.venv/bin/python
-m uvera study` reruns the schematic readings and sizing of uvera_scff_1 and
the retention bench on its extracted netlist (a few minutes) and rewrites the
figures its datasheet prints.

## Cells

| cell | function | size (um) | gate area on each input (um2, LEF) | status |
|---|---|---|---|---|
| uvera_xor2_1 | X = A ^ B | 3.22 x 2.72 (7 sites, as the kit's xor2_1) | 0.495 | drawn, characterised at tt and ss |
| uvera_dqcmp_1 | CHG = D ^ Q, least load on Q | 3.22 x 2.72 | 0.234 | drawn, characterised at tt and ss |
| uvera_scff_1 | Q takes D on the rising edge of CLK | 5.52 x 5.44 (12 sites, double height) | | drawn, characterised at tt and ss |
| uvera_scffm_1 | Q takes D on the rising edge of CLK; the paper's three aging edits in static form | 8.28 x 5.44 (18 sites, double height) | | drawn, characterised at tt and ss, routed in reg16; clock rows not met; 45.04 um2 against a 40 um2 goal |
| uvera_ddcg_1 | Q takes D on the rising edge of CLK; the inner clock moves only while D differs from Q | 10.12 x 5.44 (22 sites, double height) | | drawn, characterised at tt and ss, routed in reg16; both clock rows met; 55.05 um2 against a 45 um2 goal |
| uvera_scff_2 | flop, double height | | | not drawn |
| uvera_xnor2_1, uvera_xor4_1, uvera_chg4_1 | comparators | | | not drawn |

The two row cells are a NOR2 into an AOI21 (ten devices); dqcmp_1 uses the
template's smallest devices (nfet 0.36 um, pfet 0.42 um) so a flop's Q that
drives it sees the least gate capacitance of that topology. Both are wired
on li1 and poly only, so met1 over them is left to the router apart from the
rails. In dqcmp_1, Q drives the gates at the supply end of each stack, which
share a short poly bridge and have the least li1. Its Liberty gives Q
2.599 fF against D 2.846 fF at tt_025C_1v80 (0.247 fF, 8.7% less) and
2.466 fF against 2.762 fF at ss_100C_1v60 (0.296 fF, 10.7% less), from
`make char` on the extracted netlist. uvera_scff_1 is
the reference paper's split-controlled flip-flop, reconstructed from its text:
its datasheet, views/doc/uvera_scff_1.md, gives the devices, the phases, the
reading chosen, the sizes and its Liberty figures beside dfxtp_1's. Its clock
energy against the kit's flops on extracted netlists is in reports/clock.md.

## The data-driven clock-gated flop

uvera_ddcg_1 compares D with its own Q and lets its inner clock GCK move
only when they differ. A transmission-gate XNOR gives ENB = XNOR(D, Q), a
static latch that CLK closes holds EL = D ^ Q while CLK is high, and a NAND
and an inverter give GCK = CLK AND EL to uvera_scff_1's core. CLK drives four
gates and nothing else, so a register whose data holds pays for little more
than its CLK pin. Its datasheet, views/doc/uvera_ddcg_1.md, gives the phase
table, why no runt reaches the core, and both cores simulated behind the gate.

The gate alone was simulated at schematic level with an ideal core behind it
(tests/cases/ddcg/gate.py, figures in gate.txt): 8.2 fJ of clock energy a
cycle with D held at tt_025C_1v80 against the 18 fJ that 0.4 x dfxtp_1's
held energy leaves, and no runt on GCK with D moving at 10%, 50% and 90% of
the high phase or from 60 ps before to 60 ps after the rising edge. Within a
picosecond of the latest D the edge takes, the latch can be caught between
its rails: at ss_100C_1v60 GCK then peaks at 10.8% of vdd, a listed miss in
signoff/pending. Behind the gate, the two cores of tests/cases/ddcg/cores.py
give 1.58 to 1.63 x dfxtp_1's CLK->Q + setup (uvera_scff_1's core) and 1.71 x
(a two-phase core) at schematic level, against the 2.0 row; their held clock
energy reads 0.39 to 0.40 x the schematic dfxtp_1, whose own figure is less
than half its extracted one. uvera_scff_1's core is drawn for its wider
overhead margin.

On the extracted netlists (clock_ddcg_1, `make study`), the cell takes
11.9 fJ of clock energy a cycle with D held at tt_025C_1v80, 0.242 x
dfxtp_1's 49.2 fJ against the 0.4 row, and 9.3 fJ (0.239 x) at
ss_100C_1v60. With D changing every cycle it takes 128.2 fJ (1.41 x), so it
saves clock energy over dfxtp_1 while D changes in fewer than 40.1% of the
cycles at tt (39.0% at ss). Its CLK->Q + setup is 794 ps at tt, 1.84 x
dfxtp_1's, against the 2.0 row. uvera_scff_1 takes about the same clock
energy with D held (11.8 fJ) and less when D changes (71.6 fJ), so ddcg_1
takes less than uvera_scff_1 only while D changes in fewer than 0.6% of the
cycles: reports/clock.md says where each way of clocking wins.

retention_ddcg_1 holds every stopped state for 100 us as the other flops'
benches do, and each CLK-high state twice: once after an edge that fired
(EL = 1, GCK high) and once after one that did not (EL = 0, GCK low). On the
extracted netlist the worst droop is 0.0017% of vdd at tt_025C_1v80 and
0.0008% at ss_100C_1v60, with q_ok = 1 (`signoff run`).

The cell has no reset and stores D only where D differs from Q, so a Q still
between rails at the first edge can make it skip that edge. The DC operating
point leaves its slave there (Q at 1.30 V at ss_100C_1v60), so every
simulation starts the cell with QN at VPWR (Q = 0): signoff's `start` for the
cell in signoff/uvera.toml, and an `.ic` in the characteriser's and the
testbenches' decks (`POWER_UP` in uvera/cells).

## The reg16 block

block/reg16 is a 16-bit register that a real flow places and routes with
the library's views: bits 0 to 3 on uvera_scff_1, a uvera_dqcmp_1 that
compares d[0] with q[0], and a uvera_xor2_1 on q[0] and q[1]. Bits 4 to 7
are uvera_scffm_1 and bits 8 to 11 uvera_ddcg_1. Bits 12 to 15 stand on the
kit's dfxtp_1 until scff_2 is drawn.
`make block` runs ORFS on sky130hd in build/block/work with the cells' LEF
and GDS, the committed tt Liberty and the extra site uvera_dbl, and copies
6_final.odb and 6_final.gds to build/block/reg16, where `signoff run`
checks them (routed: DRC, LVS and every drawn cell used). The uvera
instances are dont_touch, except while the power grid connects their rails
and the clock tree moves their CLK pins, so no repair step can swap them for
kit cells.

A flop's rails need the met1 followpins to carry VGND on both outer edges
of every uvera_dbl row and VPWR in its middle. The flow keeps ORFS's row
order (the unithd rows first), and `make block` stops unless
`uvera rails` passes after the power grid and after detailed placement: it
compares every followpin's net with the rows on both sides and every flop's
rail shapes with the followpins under them.

## The clock bench

clock_scff_1, clock_scffm_1 and clock_ddcg_1 each run their flop, dfxtp_1,
and dfxtp_1 behind a dlclkp_1 on their extracted netlists, each CLK driven
through a kit clkbuf_1, and print their clock energy with D held at 0 and
at 1, toggling every cycle and changing every other cycle, CLK capacitance,
CLK->Q and setup for each data value, and the break-even activity over
dfxtp_1. Leakage is subtracted as measured with the clock stopped 4 periods
after the flop has run, in each held state, and a window whose two halves
disagree fails the run. The break-even activity costs a cycle with random
D as the held mean, plus the toggling excess a change, plus a cost for each
run of changes (the enable of a gate rises and falls once a run), which the
every-other-cycle segment gives. `make study` writes the same figures for
every flop at both corners to reports/clock.md, with one dlclkp_1 shared by
4 and by 16 dfxtp_1 beside them, and to uvera/cells/figures/clock.toml for
the datasheets. Its transients print every 2 ps and let ngspice
step up to 10 ps where nothing moves; CLK->Q moves by 0.7 ps against a
2 ps cap on the step. Setup is searched in one ngspice process for each
flop and data value, with the control-language bisection of `make char`
(uvera/char/search.py): a reference with a whole period of setup, which
stands for the top of a window from -T/4 to T, then 14 halvings, and the
window's bottom only if no halving failed. You find each search's
record in its `setup.log` under the bench's folder (dut_d1, dfxtp_d0, ...).

## The stress bench

stress_scff_1 gives the share of time each device of uvera_scff_1 is under
bias temperature stress, NBTI for a pfet and PBTI for an nfet, on its
extracted netlist at each corner. D is random (fixed seed, a one with
p = 0.5) for 200 cycles after four warm-up cycles, CLK has a 50% duty cycle
at the period of the function bench (4 ns at tt, 8 ns at ss), D moves 10% of
a period after each rising edge and Q drives 2 fF. A pfet is stressed while
the higher of its drain and source sits more than |Vth0| of the pfet above
its gate; an nfet is stressed while its gate sits more than Vth0 of the nfet
above the lower of its drain and source. Each threshold is the |Vgs| at which
|Id| of a minimum device (W 0.42 um, L 0.15 um, source and bulk at ground)
reaches 100 nA x W/L with |Vds| at 50 mV, from its own DC sweep in the same
ngspice run at the corner: an hvt pfet (sky130_fd_pr__pfet_01v8_hvt) and an
nfet (sky130_fd_pr__nfet_01v8). The nfets narrower than 0.42 um are
special_nfet_01v8 devices (M5, M14, and scffm_1's M16, M30, M33, M51 and M52); they take
the plain nfet's threshold. The bench first checks that Q took every bit.

The extracted devices are found by schematic name with uvera/studies/devmap.py,
which matches type, gate, the pair of diffusion nets and bulk, and adds up
the widths of parallel fingers. Run the bench with

    signoff sim signoff/uvera.toml stress_scff_1 --corner ss_100C_1v60

It prints one `M<k> = share` line for each device, pfets and nfets in one
natural order, then `vth0_mv` (the pfet's |Vth0|) and `vth0n_mv` (the
nfet's Vth0). `make study` writes reports/stress.md, uvera_scff_1 beside
uvera_scffm_1 and uvera_ddcg_1 device by device at both corners, pfets
above nfets. stress_ddcg_1 prints its figures under no row.

uvera_scffm_1 (uvera/cells/scffm.py) is scff_1 with the reference paper's
three changes, each in a static, single-phase form: the bridge (M3 and M6
write DNR and DIL, passed by M31 and M32 while CLK is low, with MR clamped
low by M33 while CLK is high), the recovery loop (M2 and M7 gated by MR and
fed from the slave's rails SPN and SPD) and the slave edit (M30 gated by G30
= MR AND QD, from M51 to M53). tests/cases/scffm/edits.py runs every edit and
every sizing try at schematic level at both corners, with the wiring
allowances of design review R35, and writes edits.txt; the drawn form is the
one nearest to both clock rows that keeps every node on its rail. Drawn and
extracted, M3 and M6 read 0.281 and 0.311 at tt_025C_1v80 and M30 0.235,
but clock_scffm_1 gives 1.27 x dfxtp_1's held clock energy and 2.72 x its
overhead, against rows of 0.7 and 1.5, so both rows stand in
signoff/pending; the datasheet prices each edit.

## The constraint recheck

recheck_scff_1, recheck_scffm_1 and recheck_ddcg_1 search each flop's setup
and hold for both D edges and its two least pulse widths again, at the
smallest CLK and D slews with Q on 0.5 fF, on the netlist `signoff extract`
writes, and compare each with build/views/lib. Their frames are their own,
not the characteriser's. A pulse run stores 1 after an edge that held Q, 0
and 1 after edges that fired, and 0 after an edge that held Q, and its
slowest capture counts. D and the clock phase before every measured edge
settle 3 ns at tt_025C_1v80 and 6 ns at ss_100C_1v60, and each reference
is run again in a frame twice as long, which must move its CLK->Q by less
than 1% or the bench fails. A bench prints each searched value, the
Liberty's value and the share of the specification's 5% or 2 ps that their
difference takes, then `worst_error`, which the rows CELL_constraints hold
to 1. The worst shares in `signoff run` of 2026-12-21 are below.

| cell | tt_025C_1v80 | ss_100C_1v60 | worst figure |
|---|---|---|---|
| uvera_scff_1 | 0.019 | 0.027 | setup, D falling, at ss (0.5 ps) |
| uvera_scffm_1 | 0.059 | 0.066 | setup, D falling (1.8 ps at tt, 3.4 ps at ss) |
| uvera_ddcg_1 | 0.419 | 0.391 | hold, D rising (1.2 ps at tt, 1.9 ps at ss) |

## The pin capacitance bench

pincap_scff_1, pincap_scffm_1 and pincap_ddcg_1 move each flop's CLK and D,
on the netlist `signoff extract` writes, with the kit's smallest ramp
(10 ps, 20% to 80%) and Q on 0.5 fF, in eight states each: the other input
at 0 or 1, stored Q at 0 or 1, and the CLK rise that stored Q moving it or
holding it. Each state is a transient of its own, unlike the
characteriser's walk, and its steps settle 3 ns at tt_025C_1v80 and 6 ns at
ss_100C_1v60. The charge over half the window must agree within 1%, and Q
is read at every step. A bench prints every state, then each pin's rise,
fall and mean capacitance in build/views/lib against the largest state, as
a share of the specification's 5%, and `worst_error`, which the rows
CELL_pin_capacitance hold to 1. The figures below are from `signoff sim`
of each bench on 2026-12-21.

| cell | pin, largest state | tt_025C_1v80 (fF) | ss_100C_1v60 (fF) | worst share, tt / ss |
|---|---|---|---|---|
| uvera_scff_1 | CLK rising, D = 1, Q = 0 | 3.675 | 3.519 | 0.010 / 0.020 |
| uvera_scffm_1 | CLK rising, D = 1, Q = 0 | 8.839 | 8.546 | 0.029 / 0.017 |
| uvera_ddcg_1 | D rising, CLK = 0, Q = 1 | 11.074 | 11.041 | 0.037 / 0.059 |

In uvera_ddcg_1 with Q = 1 and CLK low, the comparator passes D onto the
enable and the gates of the enable latch, so D takes 11.07 fF against
6.3 to 6.5 fF in the states with Q = 0 (tt_025C_1v80).

## The cycle energy bench

cycle_scff_1, cycle_scffm_1 and cycle_ddcg_1 clock each flop from ideal
sources at the kit's smallest slew with a 4 ns period and Q on the delay
tables' third load (3.43 fF at tt_025C_1v80, 4.42 fF at ss_100C_1v60), on
the netlist `signoff extract` writes, and integrate the cell's VPWR and VPB
over whole periods. After three warm-up cycles, a run holds Q at 0 for two
cycles, lets D rise once, holds Q at 1 for two cycles and lets D fall
once, with D moving 0.1 of a period after a CLK rise (high phase) or after
a fall (low phase). The bench sets each figure against what a power tool
sums from build/views/lib: for a held cycle, CLK's rise_power and
fall_power and the leakage; for a change, also the mean of D's two edges
in the group whose `when` holds in the phase D moves in, the mean of Q's
two arcs from CLK, and half of C x vdd^2. The rows
CELL_cycle_energy hold the held cycle (the mean of Q at 0 and at 1) and
the two-cycle window of a change in each phase (the mean of both senses)
to the specification's 5%, with a floor of 1 fJ. The figures below, with
the energies at tt_025C_1v80, are from the cycle benches in the CI's
`signoff run` of 2026-12-21.

| cell | held cycle (fJ) | change, high phase (fJ) | change, low phase (fJ) | worst share, tt / ss |
|---|---|---|---|---|
| uvera_scff_1 | 0.00 against -0.00 | 62.59 against 62.66 | 56.63 against 57.29 | 0.24 / 0.19 |
| uvera_scffm_1 | 31.04 against 31.08 | 119.33 against 119.02 | 118.41 against 120.68 | 0.38 / 0.84 |
| uvera_ddcg_1 | 0.09 against 0.10 | 153.81 against 153.59 | 152.32 against 153.20 | 0.12 / 0.11 |

signoff's arcs check takes D's `when "CLK"` group over D's own edges with
CLK high, where the master is shut, and so leaves out the write at the next
CLK fall (46.9 fJ of uvera_scff_1's 65.9 fJ at tt_025C_1v80). Its D energy
items stand in signoff/pending with a reason that starts with `tool:`, and
this bench stands in for them. The bench also prints D changing on every one of
8 cycles, as a score with no row: a run of changes is not what the
Liberty's figures for one change describe. In uvera_ddcg_1 with D changing
every cycle in the high phase, the enable stays on from one edge to the
next, and the cell draws 120.4 fJ a cycle against the Liberty's 153.3 fJ.

`signoff/pending` lists what is open. `doc/design_review.rst` holds the design
review's findings and what covers each one.

## Layout

    uvera/tech     layer table, template (site, rails, wells), kit rule numbers
    uvera/geom     Rect/Label/Cell, own GDSII and .mag writers
    uvera/layout   frame (boundary, rails, wells, implants), stacks and contacts, transistor rows, router;
               the router keeps other nets' met1 off each pin's landing, and `make route CELL=.. KEEP=1`
               routes again only the nets a cell's route file no longer fits
    uvera/cells    one module a family: schematic (M1..Mn) and layout; routes/ and figures/ are generated
    uvera/views    CDL, LEF, Verilog, datasheet
    uvera/char     characteriser: ngspice decks, one class an analysis, Liberty reader and writer
    uvera/studies  testbenches: function, write contention, retention, clock energy and timing, the clock report,
               pfet and nfet stress and the device map
    uvera/block    the followpin check of a placed block
    block/reg16    the register block: Verilog, SDC, ORFS config and its hooks
    reports/       generated study reports
    views/         committed copies of the built views and Liberty (first line: their generator)
    signoff/       uvera.toml, the locked uvera.limits.toml, pending
    tests/         pytest; faults/ holds the deliberate test bugs of [[fault]], cases/ the project's own test inputs
