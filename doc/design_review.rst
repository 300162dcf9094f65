Design review
=============

The design review of the plan found the faults below, each shown with a
failing case. The table gives each finding's severity, its fix or the reason
for none, and the test or run that covers it. Where nothing covers a finding
yet, ``open:`` names the part of the project that will.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - [[rebuilt]] compared each view with itself, so a stale committed LEF
       would never be seen
     - serious
     - Generators write build/views only, ``make update-views`` is the one
       writer of views/, and [[rebuilt]] pairs views/X with build/views/X.
       The .mag timestamp and the GDS dates are fixed.
     - fault lef_edit_rebuilt, caught by rebuilt
   * - R2
     - an ideal CLK source takes back on the fall what it gave on the rise,
       so a flop reads about half its clock energy
     - serious
     - Every CLK is driven by the kit's clkbuf_1 on its own supply, and the
       buffer's unloaded energy is subtracted. A negative energy fails.
     - clock_scff_1 drives each CLK through a kit clkbuf_1 and subtracts an
       unloaded one; tests/test_clock.py checks the buffer share against
       clk_cap_ff * vdd^2 on the extracted netlists (within 10%) and that a
       negative energy fails
   * - R3
     - one clock bench for every flop fails each row it feeds while scff_2
       is not drawn
     - serious
     - One bench per cell, each running its own references.
     - retention_scff_1 and clock_scff_1 ran in ``signoff run`` with
       scffm_1, ddcg_1 and scff_2 not drawn; clock_ddcg_1 and
       retention_ddcg_1 run now with scff_2 not drawn, each running its own
       references
   * - R4
     - the plan's CI budget summed to 79 min on 2 cores against 60, and
       nproc counts the host's cores inside a 2-CPU limit
     - serious
     - The budget is rebuilt from transient counts, and the pool is sized
       from os.sched_getaffinity and the cgroup quota. Each step's wall time
       is printed. The clock benches let ngspice step up to 10 ps where
       nothing moves (they had been held to their 2 ps print step) and run
       each setup search in one ngspice process, which took ``signoff
       run`` from 1,246 s to 368 s on 2 cores.
     - step times printed by .ci/run and ``make test`` (see Runs: with
       the characteriser, reg16 and clock_scff_1, 730 s on 8 cores and
       1,689 s under ``taskset -c 0,1``; with scffm_1 added, 3,177 s under
       ``taskset -c 0,1``; with the cheaper clock benches, 1,947 s, 27
       minutes inside the limit, of which char takes 1,300 s); the studies' and the
       characteriser's pools are sized from os.sched_getaffinity and the
       cgroup quota (tests/test_ngspice.py).
       ``make char`` prints each job's transients and ngspice CPU time:
       208 transients a corner for each row cell (19 to 20 s CPU at
       tt_025C_1v80, 46 to 50 s at ss_100C_1v60) and 770 for uvera_scff_1
       (570 s at tt, 1424 s at ss), 2,129 CPU-s for the three cells at two
       corners, 321 s on 8 cores. The flop's eight constraint searches take
       two thirds of it; nine cells at three corners at this rate would
       pass the plan's 1,700 CPU-s a corner, which is open until more flops
       are drawn
   * - R5
     - a device's aging share is the difference of two 1 ps bisections, so
       the ranking is noise
     - serious
     - CLK->Q push-out at a fixed D arrival is converted once through the
       measured slope, with the timestep capped at 0.1 ps on one time grid.
     - open: the aging benches and their repeat-run test
   * - R6
     - a 2 fF dynamic node at ss_100C_1v60 moves 0.5 V a microsecond while
       the clock is stopped
     - serious
     - Static storage is a design rule. The locked rows droop_pct <= 10 and
       q_ok >= 1 hold with CLK stopped 100 us low and high.
     - retention_scff_1 in ``signoff run`` on the extracted netlist at both
       corners (see Runs); the other flops: open with their cells
   * - R7
     - the device map finds no match or two for a folded driver and takes
       Magic's drain and source order as given
     - serious
     - Devices are keyed by type, gate net, unordered diffusion pair and
       bulk, with fingers grouped and W summed. Stress uses max(Vd, Vs) - Vg.
     - uvera/studies/devmap.py; tests/test_devmap.py (a two-finger device
       and a swapped source and drain, each in both orders, a finger sum
       just inside and just past 1%, missing, extra, ambiguous and garbled
       cases, and all 25 devices of the extracted uvera_scff_1)
   * - R8
     - every side state over the full grid makes chg4_1 alone 6,272
       transients a corner
     - serious
     - Every side state is run at two table corners and only the slowest is
       swept over the grid. Jobs are split by pin and sense, longest first.
     - uvera/char: one job for each input and sense, screening every side
       state at the smallest and largest table corner, and the slowest swept
       over 7 x 7 (tests/test_char.py: the pick with unequal values in both
       orders, the transient count bounded at 220 for a row cell and 800
       for a flop at each corner); signoff's arcs check passes every delay,
       slew and side state of the three cells at both corners
   * - R9
     - a fault built with ``make`` re-extracts and crashes on a cut node,
       so it counts as a crash, not a catch
     - serious
     - Every [[fault]] builds with ``make views CELL=...`` only, and signoff
       extracts the patched copy itself.
     - tests/test_faults.py
   * - R10
     - one loop of ``make test`` on 2 cores took 85 to 95 min, so an issue
       held one loop
     - serious
     - Per-cell and per-corner make targets, with ``signoff run --only``
       while working and the whole ``make test`` at the end.
     - ``make views CELL=...`` and ``make char CELL=... CORNER=...``
       (see Runs)
   * - R11
     - with M3 below the CLK pfet, M3 never conducts at CLK = 1, so removing
       the bridge changes little
     - serious
     - The reconstruction keeps M3 on when CLK = 1 and D = 0, and stress is
       inversion taken from the transient's node voltages.
     - uvera_scff_1's phase table puts M3 in inversion at CLK = 1, D = 0
       (DN = 1 on its drain through MR); stress_scff_1 on the extracted
       netlist gives M3 0.425 (tt) and 0.391 (ss), and the bridge edit
       alone brings it to 0.275 and 0.249 at schematic level
       (tests/cases/scffm/edits.txt); the inverter check in
       tests/test_stress.py; stress_scffm_1 on a drawn scffm_1 and the
       fault scffm_no_bridge: open
   * - R12
     - the retention bench never holds D equal to Q, so a node that floats
       only then passes
     - serious
     - Every combination of CLK, D and stored Q is held for the full 100 us
       (ddcg_1 also both enable values), and q_ok also needs the stored Q
       right before the next edge.
     - tests/test_retention.py (schedule holds all eight states, worst pick
       in both orders, a droop just past 10%); a planted patch that drops the
       keeper M2 makes the D = Q state CLK 1, D 0, Q 0 droop past 10% at
       ss_100C_1v60 (tests/test_scff_readings.py)
   * - R13
     - overhead_ratio names no data edge, so a rising-only bench reads 1.06
       where the true figure is 1.67
     - serious
     - CLK->Q and setup are measured for both data values. The ratio is the
       larger sum of the DUT over the larger sum of dfxtp_1.
     - clock_scff_1 prints tcq and setup for D rising and for D falling;
       tests/test_clock.py picks the larger sum with unequal sums in both
       orders. In clock_ddcg_1 D falling sets the overhead at tt_025C_1v80
       (534 + 261 = 795 ps against 423 + 348 = 771 ps for D rising)
   * - R14
     - the plan forbade M3 below the CLK pfet, the one static reading of the
       master
     - serious
     - The exclusion is removed, and the static storage rule comes first.
     - the reading with M3 below M1 is drawn; at schematic level it holds
       every storage node within 0.001% of vdd in all eight stopped states
       at both corners, where the rail reading drifts (tests/test_scff_readings.py)
   * - R15
     - scffm_1 as first read gives M3 a stress of 0.375 to 0.5 against the
       locked 0.35
     - serious
     - The modified master keeps both of M3's terminals low (or its gate
       high) for the whole high phase and is simulated at schematic level
       before layout.
     - the bridge edit alone, at schematic level with the stress bench's D
       timing: M3 0.275 and M6 0.298 at tt_025C_1v80, 0.249 and 0.270 at
       ss_100C_1v60, with no function error and 0.0005% droop
       (tests/cases/scffm/edits.txt); its held clock energy rises from
       8.8 to 20.0 fJ at tt, because MR and DNR or DIL swing every cycle.
       On the drawn uvera_scffm_1, stress_scffm_1 gives M3 0.332 and M6
       0.347 at tt_025C_1v80 (0.264 and 0.281 at ss_100C_1v60), under the
       0.35 rows; the fault scffm_no_bridge (M33 out of schematic and
       layout) gives M3 0.452 and fails the row, scffm_no_bridge_layout
       fails lvs (both caught in ``signoff run``)
   * - R16
     - with CLK high, scffm_1's slave node QN floats or sits at vdd - Vtn,
       44% low at ss_100C_1v60
     - serious
     - The transparent slave's forward path drives both levels fully while
       CLK = 1.
     - the slave_cut edit alone (the CLK pfets in series with M26 and M27,
       no added pull-up) loses data at schematic level: 14 function errors
       and 17% to 22% droop (tests/cases/scffm/edits.txt), the failing case
       itself. No version of this edit that drives both levels while
       CLK = 1 without contention has been found yet, so scffm_1 carries
       the bridge edit only; retention_scffm_1: open
   * - R17
     - 0.4 x dfxtp_1's held clock energy leaves ddcg_1 18 fJ, and a
       dlclkp_1-style gate costs about 40 fJ
     - serious
     - The gate is single-phase with no inner clock inverter: a
       transmission-gate XNOR of D and Q into a static latch that CLK closes
       (held high through GCKB, held low through CLK and ELB), a NAND and
       one inverter. Only four gates sit on CLK.
     - tests/cases/ddcg/gate.py (gate with an ideal core, schematic): 8.2 fJ
       held at tt_025C_1v80 against 18 fJ and 6.3 fJ at ss_100C_1v60
       against 14.2 fJ, CLK 2.66 and 2.60 fF; tests/test_ddcg.py runs the
       budget, the runt and the late-D cases at both corners. clock_ddcg_1
       on extracted netlists: 11.9 fJ held, 0.242 x dfxtp_1, at
       tt_025C_1v80 and 0.239 x at ss_100C_1v60 (``signoff run``)
   * - R18
     - with the double-height rows made first, pdn gives 6 of 13 VGND
       followpins VPWR
     - serious, probed
     - The standard row order is kept and rows are never recreated without
       removing the uvera_dbl rows around pdn. A check after the power grid
       and after placement compares every followpin with the rows and the
       flops' rails.
     - ``make block`` runs uvera.block.rails after the power grid and after
       detailed placement and stops on an error; on reg16 both pass (16
       rows, 12 followpins, 16 flop rail shapes). tests/test_rails.py: the
       committed dumps pass, and flipped unithd rows, a VSS followpin made
       VDD and a flop moved up one row each fail

Findings of measurements
------------------------

Measurements on the drawn cells found the faults below. They are kept in
the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R19
     - the met1 of n_x and m in uvera_xor2_1 and uvera_dqcmp_1 crossed all
       six inner met1 tracks; a 288-instance block with 159 of these cells,
       routed by ORFS before the redraw, lost 54-60% of its global-route
       met1 capacity and took 2.5 x as long in detailed routing as with the
       kit's xor2_1 (that run was not repeated here)
     - serious
     - Both cells are redrawn on li1 and poly only (n_x over the N
       diffusion, m over the P diffusion below a short VPWR contact, the
       n_x gate contact left of out's li1 with a poly strap to its gate).
     - tests/test_layout.py (the row cells' met1 and mcon are exactly the
       rails'); drc, lvs, abutment and lef pass in ``signoff run``; the
       routed block: open with reg16
   * - R20
     - uvera_dqcmp_1 exists to load a flop's Q less than its D, but its
       extracted netlist gave Q 2.75 fF against D 2.63 fF
     - serious
     - Q drives the gates at the supply end of each stack, joined by the
       short poly bridge, so its wiring drops from 1.00 to 0.68 fF.
     - the committed Liberty gives Q 2.599 fF against D 2.846 fF at
       tt_025C_1v80 and 2.466 against 2.762 fF at ss_100C_1v60
       (tests/test_char.py); signoff's arcs check confirms both
       capacitances by charge over swing
   * - R21
     - a transient held 15 ns reads xor2_1's supply at 41 pA from VPWR and
       1.3 nA from VPB where the operating point gives 3.8 pA and 4.5 pA,
       because an internal node is still settling through off devices
     - serious
     - Leakage is taken from an operating point in every state; a flop's
       copies are first driven into their states by a transient whose node
       voltages become the operating point's .nodeset.
     - tests/test_char.py (each state against a plain operating point
       within 1%); signoff's arcs check gives the same leakage at its
       configured gmin
   * - R22
     - on the extracted netlist uvera_scff_1 needs 332 ps of setup for D
       rising at tt_025C_1v80, where the same search on its schematic
       netlist needs 197 ps: DN and DI carry about 2 fF of wiring each
     - serious
     - None yet. The Liberty holds the extracted figure, so a block sees
       it, and the overhead row still passes; a placement with shorter DN
       and DI runs is the fix when a flop needs the margin.
     - the Liberty's setup tables (signoff's arcs check: the cell works at
       the setup and is disturbed 30% short of it); clock_scff_1 gives
       overhead_ratio 1.170 at tt_025C_1v80 and 1.156 at ss_100C_1v60
       with it, under the 1.5 row
   * - R23
     - the second edit of scffm_1 (M2 and M7 gated by D and DB and fed
       from the CLK pfet's MR) leaves DN or DI with no keeper while CLK is
       high: 46.5% droop at tt_025C_1v80 and 50.2% at ss_100C_1v60
     - serious
     - The edit is not carried; scffm_1 keeps scff_1's M2 and M7. Its
       stress shares (M2 0.40, M7 0.45 at tt) are printed only.
     - tests/cases/scffm/edits.txt (each edit alone, both corners)
   * - R24
     - the drawn uvera_scffm_1 costs more clock than its rows allow:
       clock_scffm_1 gives e_held_ratio 0.784 and overhead_ratio 1.897 at
       tt_025C_1v80 (0.776 and 1.867 at ss_100C_1v60) against 0.7 and 1.5,
       with an 8.2 fF CLK pin and 592 ps of setup for D rising (``signoff
       run --only spec`` after the pin reroute of R25)
     - serious
     - None yet; both rows stand in signoff/pending with these figures.
       The extracted netlist puts 3.4 fF of wiring on CLK against scff_1's
       0.9 fF: CLK runs from the slave's gates across the upper half and
       down to the bridge in the lower half. A lower-half CLK contact on
       M1's poly, to feed the bridge from there, did not route (the router
       did not settle with CLK and the lower nets routed again, nor with
       the whole cell routed afresh), so the shorter CLK, smaller bridge
       devices and a shorter master path remain the next step.
     - clock_scffm_1 in ``signoff run``
   * - R25
     - met1 of QN and DB inside uvera_scffm_1 covers the mcon landings of
       its CLK, D and Q pins; with the cell on bits 4 to 7 of reg16, global
       routing stops at DRT-0073 (no access point for Q)
     - serious
     - The builder claims the met1 round each pin's landing for the pin
       before routing (3 lines in x, 2 rows in y, the landing with m1.2),
       and a stored route that reaches into it is routed again. D moved to
       the input inverter (line 54, row 9), where no other net's met1
       passes; D, QN and QD were routed again (``make route
       CELL=uvera_scffm_1 KEEP=1 AGAIN=QD``). With that alone Q still had
       no access point: the LEF wrote Q's own met1 as obstruction (R27).
     - tests/test_pins.py (no listed miss left);
       tests/test_layout.py::test_a_pin_keeps_other_met1_off_its_landing;
       ``make block`` with scffm_1 on bits 4 to 7 of reg16; routed in
       ``signoff run``
   * - R26
     - routing only the nets a stored route file no longer fits let a new
       met1 wire pass within 0.14 um of a kept via's 0.29 um landing and a
       new via sit within mcon.2 of a kept one (KLayout and Magic: m1.2,
       mcon.2 and ct.2 in uvera_scffm_1); and D's poly pad, set 20 nm off
       its line, left a li1 notch once the pin no longer filled it (li.3)
     - serious
     - The kept routes' vias now enter the negotiated router's halo and
       mcon.2 maps, and a via whose landing reaches met1 held before
       routing clashes. A pad set off its line takes the next line's nodes
       as part of its terminal.
     - tests/test_layout.py::test_a_kept_via_keeps_its_landing_from_new_met1
       (fails with the kept vias left out); drc of uvera_scffm_1 in
       ``signoff run``
   * - R27
     - the LEF writer put every met1 shape that is not a rail under OBS,
       the pins' own met1 too, so a router saw Q's landing walled in by an
       obstruction 115 nm away (DRT-0073 for scffm[4].bit_reg/Q)
     - serious
     - A pin's own met1 is written in its PORT, not under OBS.
     - tests/test_views.py::test_a_pins_met1_is_port_not_obstruction;
       lef in ``signoff run``; ``make block``

   * - R28
     - every static form of the three scffm_1 edits makes a node switch each
       cycle with D held (MR, G30, DNR or DIL, SPN or SPD): a device taken out
       of stress for half of each period needs its gate or a diffusion to
       move every cycle. The full variant takes 1.40 x dfxtp_1's held clock
       energy and 1.74 x its overhead at schematic level, against rows of
       0.7 and 1.5; the paper's literal recovery edit droops 46-50% and its
       literal slave cut loses data
     - serious
     - The cell carries the static forms: the bridge with one clamp on MR
       (M33), the recovery loop M2 and M7 on MR fed from SPN and SPD, and
       M30 on G30 = MR AND QD (M51 to M53). The rows are not eased; both
       stand in signoff/pending with the drawn figures, and the datasheet
       prices each edit from the schematic study.
     - clock_scffm_1, stress_scffm_1 and retention_scffm_1 in ``signoff
       run``; tests/cases/scffm/edits.txt (every edit and try at both
       corners)
   * - R32
     - ``make update-views`` ran ``rsync --delete`` from build/views, so on
       a clone where only one cell or one corner was rebuilt it deleted
       every other cell's committed views and the other Liberty corner
     - serious
     - ``uvera update-views`` refuses, naming what is missing, unless
       build/views holds every drawn cell's five views, the site LEF and
       every corner's Liberty with every drawn cell; views/ is then left as
       it was.
     - tests/test_update_views.py (each view kind, each corner and a
       library without one cell missing, a cell built alone, garbled files,
       no build folder: each refused with views/ byte for byte unchanged)
   * - R33
     - the clock bench took each flop's leakage from its initial operating
       point: at 0.9 V that point has dfxtp_1's slave at its balance point
       (2.96 nW, against 0.007 to 0.085 nW once an edge has settled it), so
       every ratio over dfxtp_1 would read about 5% low. Moved to 2 periods
       after the last edge, the window still saw 1.4 uA at 0.9 V, and at
       1.8 V the kit's flops show tails of a few tenths of a nA that last
       hundreds of ns
     - serious
     - Leakage is taken with the clock stopped low, 4 periods after the last
       edge of the warm-up (D = Q = 0) and of the held-1 segment (D = Q = 1),
       each for the segments in its state. A window is refused unless it
       opens a whole period after the first edge and its two halves agree
       within 10% or within what moves a cycle's energy by 1 aJ. The
       initial state is printed as leak_start_nw and not used.
     - tests/test_clock.py: dfxtp_1 at 0.9 V (16 ns period) before and after
       the first edge; a window opening 1 ps before a whole cycle, and at
       it; halves 10% apart either way; a 0.26 nW tail at 4 ns; the
       locked corners in clock_scff_1, clock_scffm_1 and clock_ddcg_1
   * - R35
     - the held-energy row allows 34.4 fJ extracted; the full variant takes
       31.06 fJ at schematic level, 34.12 fJ with scff_1's 0.95 fF of CLK
       wiring, 37.29 fJ with 0.3 fF more on each of MR, G30, SPN, SPD, DNR
       and DIL, and 41.7 fJ with the kit's junction areas; the list of
       switching nets had missed SPN and SPD
     - serious
     - Every candidate was run with these allowances before drawing
       (tests/cases/scffm/edits.py): no form with all three edits met the
       row (best 0.76 x at tt); only bridge and recovery without the slave
       edit did (0.58 x). The drawn form is the nearest with all three.
       Drawn, the allowances proved far too low (R49).
     - e_held_budget_fj of tests/cases/scffm/edits.txt; clock_scffm_1
   * - R36
     - the overhead row allows 648 ps extracted; the full variant adds 151
       ps over scff_1 at schematic level, so it lands near 657 ps if that
       does not grow in layout, and near 860 ps if it grows as the
       bridge-only cell's did; a cell that misses a row does not pass every
       check, and no other cell is drawn before the first five pass
     - serious
     - The drawn form is 1.32 x dfxtp_1 at schematic level and 1.38 x with
       the wiring allowance; extracted it is 2.72 x at tt_025C_1v80 and
       2.82 x at ss_100C_1v60. The row stands in signoff/pending, and no
       other cell was drawn. The conflict with the first-five rule is left
       to the next review with these figures.
     - overhead_budget_ps of tests/cases/scffm/edits.txt; clock_scffm_1
   * - R38
     - ``make update-views`` copied Verilog and datasheets that ``make
       views`` had built from the old committed Liberty, so the next CI
       rebuilt them from the new one and [[rebuilt]] failed
     - serious
     - The Liberty is copied into views/lib first, the views are rebuilt
       from it, and only then are the rest copied; a failed rebuild puts the
       old Liberty back.
     - tests/test_update_views.py: one delay of xor2_1 moved at tt, then
       ``signoff run --only rebuilt`` in a copy passes 23 of 23; the old
       order fails it on xor2_1's Verilog and datasheet
   * - R39
     - a flop took about 420 CPU-s at tt_025C_1v80 and 980 at ss_100C_1v60,
       three quarters of it in the four constraint searches (129 transients
       each): four flops, a third corner and the row cells would need about
       7,500 CPU-s, 62 min on 2 cores for characterisation alone. The
       seeded points of those searches also ended 1.3 to 5.4 ps wide, so
       a value could read that much above the truth
     - serious
     - The first row and column take their seed from a coarse pass on a
       50 ps time step and are halved 5 times in a 16 ps window; the inner
       points are halved around the sum of their two neighbours less the
       diagonal one; every point ends 0.5 ps wide or less, and a window end
       is run only where no halving landed beside it. A window that does not
       hold the answer fails the job. The constraint jobs take 25% to 43%
       less CPU side by side with the old search, and every value lies
       within 0.54 ps of a 20-halving reference; against the old values, 101
       of 216 points moved by more than 1 ps, each by less than the old
       search's own final step. CI is measured on 8 cores and on 2 cores
       (Runs).
     - tests/cases/char/compare.txt (before, after and reference at every
       point of the three flops at both corners, with transients and CPU);
       tests/test_char.py (windows just short at either end, ends run only
       when needed, each garbled or missing record line, halvings one short
       and one over, the transient bound)
   * - R40
     - uvera_ddcg_1 placed in 19 sites did not route: li1 finds no lane
       across the middle VPWR rail where P-row contacts sit every four or
       five lines in both halves (a lane needs three lines clear of every
       contact on each side), so D, DB, ENB and ELB had no path between the
       halves
     - serious
     - Every net that both halves need crosses the rail on a poly line, as
       the scff core's do: the GCKB, CLK and EL lines carry devices in both
       halves, the Q and QN lines reach up from the comparator to upper
       contacts, and the enable latch has its own CLK nfet (M43) so the
       NAND's inner node stays in one half. The cell takes 22 sites, 55.05
       um2 against the 45 um2 goal, which stands in signoff/pending. The
       row builder can now reach a contact in the half where a poly line has
       no gate.
     - drc, lvs (44 devices), pex, lef, original and abutment of
       uvera_ddcg_1 in ``signoff run``; tests/test_ddcg.py (the committed
       route file fits)
   * - R41
     - the met1 gap closer took two boxes of one polygon, joined by a via
       landing between them, for a gap, added the same fill each pass and
       stopped on "met1 gaps keep opening" (uvera_ddcg_1's DB)
     - serious
     - A pair whose space between is already the net's own met1 is no gap.
       uvera_scff_1's and uvera_scffm_1's views are unchanged by the fix.
     - tests/test_layout.py::test_boxes_joined_by_their_own_met1_leave_no_gap
       (and a real gap beside it is still closed); rebuilt in ``signoff run``
   * - R42
     - the testbenches wrote PWL times with seven significant digits, which
       past 1 ms round to 1 ns, so ddcg_1's longer retention schedule turned
       each 100 ps ramp into a step and read a false 99.9% droop on DN and
       DI at ss_100C_1v60
     - serious
     - A time keeps the short form where it is exact to 0.1 ps and gets 13
       digits otherwise; scff_1's decks are byte for byte unchanged.
     - tests/test_retention.py (a time 0.09 ps and 0.11 ps off the short
       form, a ramp past 1 ms)
   * - R43
     - ddcg_1's enable latch can be caught between its rails by a D change
       within a picosecond of the latest D the edge still takes: GCK then
       peaks at 10.8% of vdd at ss_100C_1v60 (schematic, D rising 212.3 ps
       before CLK against the 10% runt limit)
     - minor
     - None: every latch has such a window. The Liberty's setup (a 10%
       CLK->Q push-out) lies well before it, so a timed design never
       reaches it; no runt was seen with D moving at 10%, 50% and 90% of the
       high phase or from 60 ps before to 60 ps after the edge.
     - tests/test_ddcg.py::test_probes_within_a_picosecond_of_the_boundary,
       a listed miss (miss:ddcg_gate:boundary_runt)

   * - R44
     - ddcg_1 stores D only on an edge where D differs from Q, and the DC
       operating point leaves its slave between rails (Q at 1.30 V at
       ss_100C_1v60): the first edge then does not fire, Q settles to 0 by
       itself, and signoff's arcs saw no CLK->Q fall at a 224 ps CLK slew;
       the characteriser, started the same way, put a setup of 749 ps in the
       table where the cell needs about 1,290 ps (D slew 2.5 ns, ss)
     - serious
     - Every simulation of the cell starts it with QN at vdd (Q = 0), as a
       register settles long before its first clock edge: signoff's
       ``start`` for the cell, and an ``.ic`` in the characteriser's and the
       testbenches' decks (uvera.cells.POWER_UP). The datasheet says that a
       ddcg_1 whose Q is still between rails at its first edge may skip it.
     - arcs of uvera_ddcg_1 in ``signoff run`` at both corners;
       tests/test_ddcg.py::test_every_deck_of_the_cell_starts_it_defined

   * - R45
     - the break-even activity taken as the crossing of two straight lines
       from the held and toggling figures said 50.5% for ddcg_1 at
       tt_025C_1v80, but a run with random D at 50% (64 cycles, extracted)
       crossed at 37.8%: with D changing every cycle the enable latch's EL
       stays high, while each run of changes in random data raises and
       lowers it again
     - serious
     - The clock bench adds a segment with D changing every other cycle, so
       each change is a run of its own, and costs a cycle as the held mean,
       plus the toggling excess a change, plus that run cost times a(1 - a)
       runs a cycle. The gated reference gets an enable that is high
       exactly in the cycles that take a new D.
     - tests/test_clock.py::test_break_even_against_a_run_at_that_activity
       (model 40.1%, a random run at 40.6% crosses at 38.5%); the model's
       caps, a run cost on either side, and bad figures

   * - R46
     - one clocked foot shared by the slave's pull-downs (the study's lever
       F) joins QN and QD through M13 and M15 whenever DN and DI are both
       high in the low phase, which happens at every master flip: with two
       D changes in one low phase QD moves 86% of vdd off its rail at
       tt_025C_1v80 and 93% at ss_100C_1v60; the random-D function run
       samples Q only and missed it
     - serious
     - The slave keeps two feet (M14, M16). The study benches now hold every
       storage node and G30 to its rail with D moving twice in one low phase
       and at 10%, 50% and 90% of the high phase.
     - tests/test_scffm.py (the drawn form: random D, two D changes in one
       low phase, a change in the middle of the high phase);
       tests/cases/scffm/edits.txt (glitch and highphase at both corners)
   * - R47
     - with M1 at 0.42 um, MR sags during a write in the low phase and G30
       follows it through M53: 10.06% of vdd at tt_025C_1v80
     - moderate
     - M1 is 0.52 um (8.7%); 0.64 um gives 7.3%.
     - tests/cases/scffm/edits.txt (m1_520, m1_640)
   * - R48
     - under the recovery edit DI sags about 240 ps after CLK rises when a 1
       is taken, 11.4% of vdd at tt_025C_1v80, because SPD feeds M7 and M27
       at once from M19 alone; every form with the recovery edit and M50
       fails the high-phase case at tt
     - moderate
     - M50 is left out: M51 and M53 already hold G30, and without M50 the
       dip is 6.0%. M19 at 0.84 um would also do (4.5%).
     - tests/cases/scffm/edits.txt (no_m50, m19_840)
   * - R49
     - the R35 allowances undercount the drawn cell: extracted, scffm_1
       carries 3.87 fF of wiring on CLK and 3.39 fF on MR (scff_1: 0.94 and
       0.68), 1.35 fF on SPN, 1.95 fF on SPD and 1.32 fF on G30, so it takes
       62.7 fJ held at tt_025C_1v80 (1.274 x dfxtp_1) against the 37.5 fJ
       that the allowances gave the same form
     - serious
     - None in this release. The cell is 18 sites with MR and CLK spread over
       four poly lines each; the row stands with the drawn figures. A
       redraw would start from MR and CLK: M7 beside M2 with their MR gates
       joined by a strap, and the clocked devices of both halves around one
       column.
     - clock_scffm_1; the extracted netlist's capacitors by net
   * - R50
     - the recovery edit's relief of M2 and M7 depends on SPN or SPD falling
       below |Vth0| through the conducting keeper in the high phase; with the
       extracted rails they settle just above it, so M2 and M7 read 0.495
       and 0.507 at tt_025C_1v80 (schematic 0.314 and 0.337), no better
       than scff_1's 0.471 and 0.517; at ss_100C_1v60 they read 0.347 and
       0.379
     - serious
     - None in this release: M2 and M7 have stretch rows only, printed as
       missed. The edit still costs its clock energy.
     - stress_scffm_1 at both corners
   * - R51
     - in uvera_scff_1, D falling early in the high phase lets MR's charge
       reach DN through M3: DN moves 21% of vdd off its rail at
       tt_025C_1v80 and 22% at ss_100C_1v60 (schematic), recovering within
       the phase; Q keeps its value
     - moderate
     - None in this release; the drawn scff_1 is unchanged. In scffm_1 the
       bridge removes the path (M31 off, MR clamped). Listed as a miss in
       signoff/pending.
     - tests/cases/scffm/edits.txt (scff_1, highphase)

   * - R52
     - the characteriser changed D half a short period before each CLK->Q
       capture, inside the setup window of a flop whose setup is long:
       uvera_scffm_1's CLK->Q fall at ss_100C_1v60 read 967.4 ps at slew 28
       ps and 0.5 fF, against signoff's 901.6 ps from a settled D (+7.3%,
       5% allowed), so the arcs check failed
     - serious
     - D now settles a whole search reach (the clock and data ramps and the
       search margin, 2.5 ns at ss) before each capture.
     - tests/test_char.py::test_d_settles_a_search_reach_before_each_capture;
       arcs in ``signoff run``
   * - R53
     - frames shorter than scffm_1's write, and D moved right after the
       low-pulse reference's capture: CLK low pulse 18-27% short, tt hold
       53-122 ps off
     - serious
     - Every flop frame 1.6 or 2.4 ns longer, checked doubled; D moves later.
     - recheck_CELL rows
   * - R54
     - ddcg_1's D moved only with Q = 0: 6.35 against 11.07 fF with Q = 1,
       CLK low; CLK with D = Q only
     - serious
     - Each flop input walked through eight states of the other input and Q.
     - pincap_CELL rows
   * - R55
     - ddcg_1's datasheet priced D's driver from one capacitance state;
       README named no Q load for constraints
     - minor
     - Estimate withdrawn; README names 0.5 fF.
     - rebuilt reads the generated datasheet; README is text only
   * - R56
     - ddcg_1's CLK fall_power held a fired edge's fall (held cycle 17.6
       against 0.1 fJ); scff_1 missed high-phase writes
     - serious
     - CLK from held edges; writes in D, the fall after a capture in Q.
     - cycle_CELL rows
   * - R57
     - ddcg_1's least low pulse missed a 1 stored after a fired edge
       (329.3 against 352.4 ps); scff_1's D power missed low-phase changes
     - serious
     - Pulses store both values after held and fired edges; D power per
       CLK state.
     - recheck_CELL, cycle_CELL

Runs
----

These runs were made on 2026-12-21 on an 8-core machine, with uvera_scffm_1
redrawn with all three edits and the CLK->Q stimulus of R52. Every run's
output was read in full; the CI run on a clean clone is reported in the
issue's closing note, not here.

.. list-table::
   :header-rows: 1
   :widths: 30 8 62

   * - run
     - cores
     - result
   * - ``signoff run signoff/uvera.toml`` in the work tree (the tree of
       commit cacc985)
     - 8
     - ``SIGNOFF OPEN``, every failing item under a pending row. uvera_scffm_1:
       drc, lvs (31 devices, 7 ports), pex (23.96 fF of wiring, equal to the
       sum of the extracted netlist's capacitors), lef, original and
       abutment pass; logic at both corners; arcs 201 of 209 (the other
       eight are the undrawn cells); spec 12 of 18 (scffm_1_e_held 1.274 and
       1.261, scffm_1_overhead 2.720 and 2.820, and the four rows of the
       undrawn scff_2); rebuilt 28 of 28; faults 5 of 5 (scffm_no_bridge by
       M3 at 0.474 and 0.449, scffm_no_bridge_layout by lvs).
   * - ``make char``, five cells at both corners, after R52
     - 8
     - 90 jobs in 549 s. The Liberty of scff_1 and ddcg_1 moved by less than
       1 ps; uvera_scffm_1's CLK->Q fall at ss came within the arcs check.
   * - ``make study`` (clock, then stress)
     - 8
     - reports/clock.md in 879 s, reports/stress.md in 110 s, with the
       wiring of CLK, MR, SPN, SPD and G30 of each drawn flop.
   * - ``make block`` with the redrawn uvera_scffm_1 on bits 4 to 7
     - 8
     - 285 s. 749 um2 of cells at 48% utilisation, no setup or hold
       violation at tt, 0 antenna violations; detailed routing went from 6
       violations to 4 (met3 spacing) and then to 0 after 22 iterations.
   * - ``uvera route`` of uvera_scffm_1, 18 sites
     - 1
     - Settled in 82 rounds, about 8 minutes. A 17-site plan with MR
       carried across the middle on li1 failed after 200 rounds (133 nodes
       clashing); about a dozen others of 18 to 24 sites were stopped with
       17 to 200 nodes clashing.
   * - tests/cases/scffm/edits.py
     - 6
     - 27 variants at both corners, 756 ngspice runs, 2,037 s; the figures
       in edits.txt (R35, R46 to R48, R51).
   * - the two fault builds of uvera_scffm_1
     - 1
     - 1.6 s and 2.4 s, each routing MR again.

These runs were made on 2026-12-20 on an 8-core machine, with uvera_ddcg_1
on bits 8 to 11 of reg16, its clock and stress benches, and the cheaper
constraint searches. Of the CI runs, the step times, the test count and
every signoff line were read; the other runs' output was read in full.

.. list-table::
   :header-rows: 1
   :widths: 30 8 62

   * - run
     - cores
     - result
   * - ``bash .ci/run`` on a clean clone (commit 84cbe85)
     - 8
     - Install 3 s, views 17 s, char 468 s, block 101 s, pytest 513 s (622
       passed), ``signoff run`` 267 s, 1,371 s in all, exit 0 with
       ``SIGNOFF OPEN``. rebuilt 28 of 28, faults 5 of 5, routed 8 of 12
       (the four others are the undrawn cells).
   * - ``taskset -c 0,1 bash .ci/run`` on a clean clone (commit 84cbe85)
     - 2
     - Install 3 s, views 18 s, char 1,740 s, block 123 s, pytest 688 s
       (622 passed), ``signoff run`` 706 s, 3,281 s (54.7 min) in all,
       exit 0 with ``SIGNOFF OPEN`` and the same items as on 8 cores: within
       the 60 minutes, with 5 to spare. A fourth flop or a third corner at
       today's rates would take it over.
   * - ``signoff run signoff/uvera.toml`` in the work tree (commit badcff3)
     - 8
     - ``SIGNOFF OPEN``, every failing item under a pending row. spec 12 of
       18: ddcg_1_e_held 0.242 x dfxtp_1 (tt) and 0.239 (ss) against 0.4,
       ddcg_1_overhead 1.839 and 1.803 against 2.0; the stretch rows print
       0.242 against 0.15, 1.839 against 1.3 and a CLK capacitance of 1.51 x
       against 1.0. routed passes uses/uvera_ddcg_1.
   * - ``make study`` (clock, then stress)
     - 8
     - reports/clock.md in 732 s (three flops, dfxtp_1, dlclkp_1 +
       dfxtp_1 and one dlclkp_1 shared by 4 and 16 at both corners),
       reports/stress.md in 100 s. The scff_1 and scffm_1 stress columns
       are the same to the last digit as before.
   * - ``make block`` with uvera_ddcg_1 on bits 8 to 11
     - 8
     - 46 cells (16 flops, 2 row cells, 3 clock buffers, a clock inverter,
       8 repair buffers) and 16 taps, 719 um2 of cells at 47% utilisation;
       detailed routing left 5, 2, 2 and then 0 violations; no setup or
       hold violation at tt. The rail check passes after the power grid
       (21 rows, 15 followpins) and after placement (40 rail shapes).
       ``signoff run --only routed``: 8 of 12, the others the undrawn cells.
   * - ``make char``, five cells at both corners, new searches
     - 8
     - 90 jobs, at most 5,404 transients planned, 444 s; 3,374 s of ngspice
       CPU (scff_1 261 and 572 s, scffm_1 335 and 641 s, ddcg_1 511 and
       975 s at tt and ss).
   * - tests/cases/char/compare.py, with the old and new searches run side
       by side on four cores and the old one again with 20 halvings
     - 4
     - The figures of tests/cases/char/compare.txt (R39).

Runs of 2026-12-20 with uvera_ddcg_1 first drawn. Of the CI run, the step
times, the test count and every signoff line were read; the other runs'
output was read in full.

.. list-table::
   :header-rows: 1
   :widths: 30 8 62

   * - run
     - cores
     - result
   * - ``bash .ci/run`` on a clean clone (commit fc4df6a)
     - 8
     - Install 4 s, views 19 s, char 598 s, block 61 s, pytest 321 s (520
       passed), ``signoff run`` 212 s, 1,218 s in all, exit 0 with
       ``SIGNOFF OPEN``. faults 5 of 5 (ddcg_d_clk_swapped caught by logic
       at tt_025C_1v80). No 2-core run was made with ddcg_1.
   * - ``signoff run signoff/uvera.toml`` in the work tree
     - 8
     - uvera_ddcg_1: drc, lvs (44 devices, 7 ports), pex (26.98 fF of
       wiring), lef, original and abutment (81 junctions in 13 rows of 5.44
       um) pass; logic passes at both corners; liberty 11 of 11 and arcs 38
       of 38 items pass; retention_ddcg_1 gives 0.0017% (tt) and 0.0008%
       (ss) with q_ok 1; rebuilt 28 of 28; the cell is 55.05 um2.
   * - ``make char`` (five cells, both corners) and ``make char
       CELL=uvera_ddcg_1``
     - 8
     - 90 jobs, 4,948 transients, 565 s; uvera_ddcg_1 686 transients a
       corner, 593 s of ngspice CPU at tt and 1,227 s at ss (scff_1: 309 s
       and 772 s).
   * - ``uvera route`` of uvera_ddcg_1 from uvera_scff_1's route file, with
       QD, SPN and SPD routed again
     - 8
     - 66 s; four variants (QD, SPN and SPD, each with DI, MR or DN added)
       all settled. A 19-site placement, routed the same way, failed (R40).
   * - tests/cases/ddcg/gate.py and cores.py
     - 8
     - The figures in gate.txt and cores.txt (schematic netlists), 2 min and
       1.5 min.

Earlier runs of 2026-12-20, after uvera_scffm_1 was routed again and put
into reg16. Of the CI runs, the step times, the test count and every signoff
line were read; the other runs' output was read in full.

.. list-table::
   :header-rows: 1
   :widths: 30 8 62

   * - run
     - cores
     - result
   * - ``bash .ci/run`` on a clean clone (commit 3ea7a2e, before the nfet
       stress), under ``taskset -c 0,1``
     - 2
     - Install 4 s, views 23 s, char 1,300 s, block 85 s, pytest 164 s
       (420 passed), ``signoff run`` 368 s, 1,947 s in all, exit 0 with
       ``SIGNOFF OPEN``. The 4-core run below shared the machine.
   * - ``bash .ci/run`` on a clean clone (commit 361d348), under
       ``taskset -c 2-5``
     - 4
     - Install 4 s, views 25 s, char 670 s, block 86 s, pytest 160 s (450
       passed), ``signoff run`` 298 s, 1,245 s in all, exit 0 with
       ``SIGNOFF OPEN``. rebuilt 23 of 23, faults 4 of 4, routed 7 of 12
       (the five others are the undrawn cells).
   * - ``make block`` with uvera_scffm_1 on bits 4 to 7
     - 8
     - 150 instances, 652 um2 of cells at 57% utilisation, no
       detailed-route violation after the second iteration. The rail check
       passes after the power grid (18 rows, 13 followpins) and after
       placement (28 rail shapes of 2 row cells and 8 flops). ``signoff run
       --only routed``: DRC (Magic, KLayout) and LVS pass, and reg16 uses
       scffm_1 as now drawn.
   * - ``make char CELL=uvera_scffm_1`` after the reroute
     - 8
     - 22 jobs, 1,372 transients, 234 s. CLK 7.70 fF, D 4.44 fF, setup
       611.5 ps for D rising at tt_025C_1v80.
   * - ``signoff run --only spec`` and ``--only faults``
     - 8
     - 111 s and 202 s. scffm_1: e_held_ratio 0.784 and 0.776,
       overhead_ratio 1.897 and 1.867 (tt, ss; pending), M3 0.332 and M6
       0.347 at tt (0.264, 0.281 at ss), retention 0.0008% worst with
       q_ok 1. All four faults are caught.
   * - ``make study``
     - 8
     - reports/clock.md in 563 s (949 s before the clock bench change);
       reports/stress.md with both flops' nfets beside their pfets.

Earlier runs of 2026-12-20, after the row cells were redrawn on li1 and
poly and the characteriser was written. Each run's output was read in full.

.. list-table::
   :header-rows: 1
   :widths: 30 8 62

   * - run
     - cores
     - result
   * - ``bash .ci/run`` on a clean clone with uvera_scffm_1 drawn and its
       benches, under ``taskset -c 2-7``
     - 6
     - Install 5 s, views 22 s, char 573 s, block 81 s, pytest 249 s (409
       passed), ``signoff run`` 581 s, 1,513 s in all, exit 0 with
       ``SIGNOFF OPEN``; the 2-core run below ran beside it on cores 0
       and 1. rebuilt 23 of 23, faults 4 of 4.
   * - ``bash .ci/run`` on a clean clone with uvera_scffm_1, under
       ``taskset -c 0,1``
     - 2
     - Install 4 s, views 23 s, char 1,508 s, block 113 s, pytest 280 s,
       ``signoff run`` 1,246 s, 3,177 s in all (53 min against the 60-min
       limit), exit 0 with ``SIGNOFF OPEN``. The 6-core run above shared
       the machine. The margin is 7 minutes: the next flop's
       characterisation and benches will pass the limit unless the flops'
       constraint searches and clock benches get cheaper, which is an open
       defect of the flow (R4).
   * - ``bash .ci/run`` on a clean clone, with reg16 and clock_scff_1
     - 8
     - Install 6 s, views 26 s, char 261 s, block 88 s, pytest 169 s
       (350 passed), ``signoff run`` 179 s (spec 174 s, mostly
       clock_scff_1 at both corners), 730 s in all. rebuilt passes, so the
       clone's Liberty equals the committed one; routed passes DRC and LVS
       of reg16 (621 devices); scff_1_e_held, scff_1_overhead, scff_1_droop
       and scff_1_retains pass. The last line is ``SIGNOFF OPEN`` and the
       exit code 0.
   * - ``bash .ci/run`` under ``taskset -c 0,1`` on a clean clone, with
       reg16 and clock_scff_1
     - 2
     - Install 4 s, views 21 s, char 802 s, block 87 s, pytest 196 s,
       ``signoff run`` 577 s, 1,689 s in all, exit 0 with ``SIGNOFF
       OPEN``. Other work ran on cores 2 to 7 at the same time.
   * - ``bash .ci/run`` on clean clones before reg16 and clock_scff_1
     - 8 and 2
     - 8 cores: install 6 s, make with characterisation 243 s, pytest
       115 s, ``signoff run`` 19 s, 386 s in all. Under ``taskset -c
       0,1``: install 4 s, make 815 s, pytest 112 s, ``signoff run`` 38 s,
       970 s in all. Both exit 0 with ``SIGNOFF OPEN``.
   * - ``make block`` (reg16 through ORFS on sky130hd)
     - 6
     - 81 s. 18 logic cells (4 scff_1, 12 dfxtp_1, dqcmp_1, xor2_1) in a
       963 um2 core (die 1,215 um2, 39% placed utilisation before the
       flow's buffers), 567 um of routed wire, no detailed-route violation
       after the second iteration. The rail check passes after the power
       grid (16 rows, 12 followpins) and after placement (16 flop rail
       shapes).
   * - ``signoff sim signoff/uvera.toml clock_scff_1`` and ``make study``
     - 6
     - tt_025C_1v80: e_held_ratio 0.241, overhead_ratio 1.170, in 2 min;
       ss_100C_1v60: 0.232 and 1.156. reports/clock.md (949 s, one
       dlclkp_1 for 16 flops takes most of it).
   * - ``make char`` (both corners, three cells)
     - 8
     - 46 jobs, 2,372 transients, 217 s. Transients and ngspice CPU time
       a cell: uvera_xor2_1 208 and 16 s at tt_025C_1v80, 208 and 35 s at
       ss_100C_1v60; uvera_dqcmp_1 208 and 14 s, 208 and 34 s;
       uvera_scff_1 770 and 416 s, 770 and 978 s.
   * - ``signoff run signoff/uvera.toml``
     - 8
     - liberty: OpenSTA and Yosys read both libraries with no complaint;
       pins, area, senses and completeness agree and every specify delay
       comes from Liberty for the three cells. arcs: every delay, slew,
       side state, setup, hold, pulse width, capacitance, leakage and
       energy item of the three cells passes at both corners. rebuilt
       passes 18 of 18, both faults are caught, and the only failing items
       are those of undrawn cells, the block and the clock and stress rows,
       each in signoff/pending.

Runs of 2026-12-20 before the characteriser, with uvera_scff_1 first drawn:

.. list-table::
   :header-rows: 1
   :widths: 30 8 62

   * - run
     - cores
     - result
   * - ``bash .ci/run`` on a clean clone
     - 8
     - Install 8 s and ``make test`` 149 s (make 20 s with the venv's first
       install, pytest 111 s with 265 passed, ``signoff run`` 17 s),
       157 s in all. The last line is ``SIGNOFF OPEN`` and the exit code 0.
   * - ``bash .ci/run`` under ``taskset -c 0,1`` on a clean clone
     - 2
     - Install 3 s, make 19 s, pytest 104 s, ``signoff run`` 28 s, 156 s in
       all, exit 0.
   * - ``signoff run signoff/uvera.toml``
     - 8
     - uvera_scff_1 passes drc (between the kit's taps, named as
       ``library.tap``), lvs (25 devices), pex, lef, original, abutment
       (23 junctions in rows of 5.44 um), logic at both corners and rebuilt;
       retention_scff_1 gives a worst droop of 0.0006% of vdd at both
       corners with q_ok = 1. Both faults are caught.
   * - ``uvera study`` (schematic and extracted runs of uvera_scff_1)
     - 8
     - The figures in views/doc/uvera_scff_1.md: reading (a) holds every
       storage node within 0.0005% of vdd, reading (b) drifts 8.8% in
       100 us; the drawn widths give 0.40 x dfxtp_1's held clock energy and
       1.17 x its CLK->Q + setup at tt_025C_1v80 (0.39 and 1.16 at
       ss_100C_1v60), against 0.36 and 1.62 at minimum widths.

Runs of 2026-12-19, with uvera_xor2_1 and uvera_dqcmp_1 drawn:

.. list-table::
   :header-rows: 1
   :widths: 30 8 62

   * - run
     - cores
     - result
   * - ``bash .ci/run`` on a clean clone
     - 8
     - Install 7 s and ``make test`` 48 s (make 25 s with the venv's first
       install, pytest 6 s, ``signoff run`` 16 s), 56 s in all. The last
       line is ``SIGNOFF OPEN`` and the exit code 0.
   * - ``bash .ci/run`` under ``taskset -c 0,1``
     - 2
     - Install 4 s with pip's cache warm, make 21 s, pytest 4 s and
       ``signoff run`` 21 s, 51 s in all. The exit code is 0.
   * - ``signoff run signoff/uvera.toml`` with both faults
     - 8
     - Both faults are caught. lef_edit_rebuilt fails rebuilt on
       views/lef/uvera_xor2_1.lef, and dqcmp_inner_cut fails lvs of
       uvera_dqcmp_1 (13 nets in the layout against 11 in the schematic,
       n_x unmatched).
   * - drawn checks of uvera_xor2_1 and uvera_dqcmp_1
     - 8
     - drc (KLayout deck and Magic's full rules), lvs (10 devices, 7
       ports), pex, lef, original (differs from all 1170 kit cells) and
       abutment (34 side-by-side junctions in 9 rows with tapvpwrvgnd_1,
       dlclkp_1 and fill_1) pass. logic passes at tt_025C_1v80 and
       ss_100C_1v60 against the Verilog model, 48 steps each.
   * - ``make views CELL=uvera_dqcmp_1``
     - 8
     - About 1 s once the venv exists.
   * - ``signoff run signoff/uvera.toml --only
       drc,lvs,lef,pex,abutment,logic``
     - 8
     - About 15 s.
