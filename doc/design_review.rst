Design review
=============

The findings below come from the design reviews of the plan and from the work on each part. The first review came before any cell was drawn, the second from a reading of the plan and the specification after the repository was started, the fourth after the routed static adder had landed, the fifth after its supply figures had landed, and the sixth after the semi-static cells and the workload repair had landed. Each finding keeps the case that failed, its severity, the fix that the design now carries, and the test or run that covers it. Where the covering part is not built yet, the row says which part it comes with, and the part's row stays in signoff/pending until it passes.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With PMOS Activ up to y = 3.25 um, a gate's 0.18 um end cap reached 3.43 um and merged with the gate of the cell flipped across VDD.
     - blocking
     - Gates over Activ lie within 0.27 to 1.43 um (NMOS) and 2.05 to 3.09 um (PMOS), GatPoly ends 0.09 um and Activ 0.105 um inside the top and bottom edges, and the template refuses anything else.
     - tests/template.test (built cells, gate-past-top, gate-past-bottom, activ-past-bottom, activ-past-top), tests/build.test (gate-past-edge), signoff abutment (every pair in every flip), signoff routed (the kit's DRC on the routed static adder, which stacks cells in ten flipped rows).
   * - DR2
     - NWell kept 0.31 um back from the side edges left a tapless cell's well floating between taps (NW.b1, LU.a).
     - serious
     - NWell and the pSD band run the full cell width; the half-spacing rule covers Activ, GatPoly, Cont and Metal1 only.
     - tests/template.test (built cells, nwell-short, psd-short, psd-missing), signoff drc (each cell between taps) and abutment.
   * - DR3
     - ``tapcell -distance 30`` left rows without taps and devices 30 to 60 um from a tie, and a P+ Activ near a row end failed NW.c.
     - blocking
     - ``tapcell -distance 15`` with afra_tap as tap and end cell; afra_tap's ties keep 0.24 um (NW.e) from its sides, which the template's tie procedure enforces.
     - signoff drc (afra_tap and each row cell between taps) and signoff routed, which runs the kit's KLayout DRC decks and LVS on the routed static adder. The decks hold the latch-up rules LU.a (P+ Activ in an NWell to a tie in that well) and LU.b (N+ Activ to a substrate tie), each at 20 um (P14).
   * - DR4
     - A stand-in static adder at the slow corner needed 2.18 ns from DATA to the last register against a 2.0 ns half period.
     - blocking
     - A 6 ns period at tt and 10 ns at ss, the kit adder at the same period, and the bench prints the slowest latency.
     - wavefront_static at tt and ss, whose first wavefront is 15 + 0 + 1. The extracted static adder's slowest latency was 2.73 ns from DATA and 3.37 ns from NULL at ss against a 5 ns half period. tests/wavefront.test (data-just-in-time, data-too-late) holds a rail that completes 1 ps after the check to an error, and latency-against-liberty holds the first wavefront's simulated latencies at tt within 10% of the Liberty's path with the extracted wiring. The kit adder comes with its own issue.
   * - DR5
     - The skew sweep as sized and eight wavefront runs filled the whole sign-off budget.
     - blocking
     - 5 x 5 tables, a one-point pick of the slowest side state, 144 skew cases at tt, one thread per ngspice run.
     - The closing note of every issue gives ``taskset -c 0,1 bash .ci/run``. The characterisation runs both corners in one process with at most ``nproc`` ngspice runs at once (tests/char.test, char-missing-netlist and the runs of ``make test``).
   * - DR6
     - Magic's extraction holds wiring capacitance only, so an 8-stage chain integrated 61.8 fC against a hand figure of 7.2 fC.
     - serious
     - The hand check loads every stage with 100 fF (Q = N x C x VDD within 15%) and a doubled load must miss the old figure.
     - tests/wavefront.test (charge-chain) runs eight extracted afra_inv_1 stages with 100 fF each through ngspice at tt and the bench's charge procedure, and requires 960 fC within 15%. The same chain with 200 fF on each stage must miss that figure. doc/study.md gives the results and the run.
   * - DR7
     - RST of afra_th22n_1 falling against A or B rising ends in the same state in either order, so there is no limit to search.
     - serious
     - Recovery and removal of RST are measured against the falling edges of A and B with the other input high.
     - signoff arcs (recovery and removal of afra_th22n_1 at tt and ss), tests/char.test (search-recovery-inside, search-removal-inside, search-limit-near-end, search-limit-outside, search-never-works).
   * - DR8
     - A fault patch to a cell's Tcl left the copied .mag unchanged, so lvs still passed.
     - serious
     - Every [[fault]] entry rebuilds its cell with ``tclsh tech/build_cell.tcl NAME`` from relative paths.
     - signoff faults, hold_contact_removed (fails lvs:afra_th23s_1).
   * - DR9
     - Pins at site centres put their Metal2 pad 0.04 um from wires on both neighbouring tracks.
     - serious
     - Every signal pin holds a Via1 pad at x = 0.48k, k = 1 to n - 1, on a Metal1 track 2 to 6, and the template refuses a pin without one.
     - tests/template.test (built cells, pin-off-track, pin-off-column, pin-on-edge), tests/build.test (pin-off-grid), and the routed static adder, whose detailed routing ends with no violation (flow/route.tcl stops on any).
   * - DR10
     - A 3x keeper rule at L = 0.13 um needed a 5 um reset stack in semi-static TH34w2.
     - minor
     - Long keepers or two devices in series, the rule stated at VDD/2, and the skewed corners in the semi-static hysteresis runs. The keeper is 0.15/2.0 um with the reset stack on a full 1.04 um finger (K1).
     - benches/keeper.tcl, which ``make keeper`` and ``make test`` run on the schematics and the extracted netlists of both semi-static gates at tt and ss, hot and cold, and at mos_sf and mos_fs at -40 C, tests/keeper.test, and the faults keeper_widened_th23ss and keeper_widened_th34w2ss, one patch that widens both keepers, which fail logic:afra_th23ss_1 and logic:afra_th34w2ss_1. The hysteresis runs with mismatch and at the skewed corners come with the semi-static hysteresis bench.
   * - DR11
     - Two PWL rails overlapping between their vertices read 0.586 V instead of 0.615 V at a 100 ps step.
     - minor
     - The skew deck fixes a 5 ps maximum step and states the smallest overlap it resolves.
     - Comes with the skew sweep.
   * - DR12
     - ngspice's fft with its default window read a 1 mA line as 0.68 mA.
     - minor
     - Exactly 8 periods resampled to 8192 points with ``specwindow=none``.
     - tests/wavefront.test (spectrum-square, spectrum-ngspice) takes a 1 mA square wave through the bench's resampling and spectrum. Its line at the wavefront frequency, DC, third harmonic and share above 1 GHz lie within 1% of the Fourier series, and ngspice's fft with ``specwindow=none`` on the same 8192 samples reads every line over 1% of the fundamental within 1%. doc/study.md gives the results and the run.
   * - DR13
     - A 0.21 um Via1 pad on track 1 or 7 leaves 0.165 um to a 0.30 um rail.
     - minor
     - Pins offer their access points on tracks 2 to 6 only.
     - tests/template.test (built cells, pin-on-track1).
   * - DR14
     - A gap between two cells of a tapless row cuts the row's well, and the fill cells came after the first block.
     - serious
     - afra_fill_1 and afra_fill_2 come with the first routed block, and filler_placement fills every gap.
     - The fill cells pass signoff drc (each between taps), abutment, lvs and lef, and tests/template.test (filler-afra_fill_1, filler-afra_fill_2) holds their NWell, substrate and pSD band to the full width with no device. signoff routed runs the kit's DRC decks and LVS on the routed static adder, whose gaps filler_placement fills. LU.a grows each NWell tie only inside its own well, so a well segment that a gap cuts off from its taps fails there (P14).

Second review
-------------

These cases came from reading the plan and the specification. The parts they concern are not built yet, so each rule below belongs to that part's description, and the case is named in the reason of the part's row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - A semi-static gate whose reset stack cannot overturn its keeper keeps Z high after every input has fallen. The hysteresis bench as planned only checks Z before the last input falls and on sets below threshold from a fresh Z = 0, so it counts no error.
     - serious
     - After the last input falls, Z must drop below 10% of VDD within a stated settling time, and Z must be below 10% before each new set is applied. Every miss counts in errors, in every mismatch sample and at every corner.
     - hysteresis_static at tt and ss, and tests/hysteresis.test (settle-just-inside, settle-just-past, settle-never, settle-rises-again); the semi-static bench comes with those cells.
   * - R2.2
     - Only the output registers reset. If RST is released before NULL has rippled through the adder's threshold gates (up to 3.2 ns at ss), a register whose rail is still high sets with KI = 1 and the block emits false DATA.
     - serious
     - RST must stay high, with every input at NULL, until NULL has passed the whole adder; the port table states that time at ss, and the wavefront bench adds a reset from DATA with KI = 1.
     - wavefront_static at tt and ss resets the extracted adder from 15 + 0 + 1 with KI high and holds it to no rail above 10% of VDD for a period after the release. doc/adder4.md gives 4.5 ns at ss from the extracted adder's 2.80 ns (W1). tests/wavefront.test (early-case-fails) runs a copy of the deck that releases RST 0.2 ns after NULL and requires the registers that set again, and tests/reset.test and tests/proof.test (early-release) keep the schematic run and the proof's case.

Layout of afra_th34w2s_1
------------------------

This case came up while afra_th34w2s_1 was drawn. It changes the template, which gains Metal2 and Via1 procedures, and the pin test, which now reads the LEF's Metal2 obstructions.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Node X joins drains in both strips, and in the shared-column gate orders that were tried the input bars in the channel cut its way from the set drain to the inverter. A lane model of the template (eight Metal1 levels, contacts and poly contacts on fixed levels, straight gate columns, GatPoly straps above and below the rows) proved 1,060 of 1,078 arrangements (gate orders with their diffusion breaks and spacing, 16 to 22 sites) unroutable on Metal1 and GatPoly, left 18 undecided at their time limit, and found a route for none. The model is a search outside the project, not a proof about every possible geometry.
     - serious
     - A vertical Metal2 strap, 0.2 um wide and 2.4 um long, lifts X over the channel at x = 5.175 um, between the Metal2 columns at x = 4.80 and 5.28 um, which it closes over the cell's height. The architecture allows one such strap. Magic writes it into the LEF as an OBS. A signal pin counts as reachable only where its Via1 pad, and the column from the pad to the top or bottom edge, keep M2.b (0.21 um) from every Metal2 obstruction.
     - tests/template.test (built cells, obs-above-at-limit, obs-below-at-limit, obs-above-past, obs-both-ways, obs-beside-at-limit, obs-beside-past, obs-corner, obs-corner-past, obs-garbled, obs-unknown-line, obs-cut), signoff drc, lvs and lef, and the routed static adder, which routes its eight afra_th34w2s_1 with no violation.

Keeper sizing
-------------

This case came from the plan's review (P12) and was settled when the semi-static cells were sized. It sets the keeper and the reset stack of both semi-static gates.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The planned keeper of W/L = 0.15/1.0 um fell short of the rule that every path overturning it delivers three times its current with X at VDD/2 and Z at its level before the flip. A sweep on schematics with the static cells' stack widths gave least ratios of 2.7 (TH23) and 2.0 (TH34w2) at ss, always on the reset stack.
     - serious
     - The keeper is 0.15/2.0 um in both gates, the reset stack sits on the template's full 1.04 um PMOS finger and the set network keeps 0.50 um NMOS devices. The sizing run gives a least ratio of 4.24 for afra_th23ss_1 and 3.18 for afra_th34w2ss_1, both on the reset stack at mos_fs, 1.20 V and -40 C. No set path gives less than 15.9.
     - benches/keeper.tcl on both schematics and both extracted gates at six corners (``make keeper``, run by ``make test``), tests/keeper.test (ratios of 2.999 and 3.001, the least of unequal ratios in both orders, missing, garbled, repeated and wrongly signed output, a netlist without X, a widened keeper), and the keeper_widened patch, whose keeper of 0.74/0.13 um (NMOS) and 1.04/0.13 um (PMOS) in both semi-static gates gives ratios of 0.18 to 0.51 at tt and ss. Its two fault entries, keeper_widened_th23ss and keeper_widened_th34w2ss, must fail logic:afra_th23ss_1 and logic:afra_th34w2ss_1, so that signoff logic shows the catch in each gate (P17).

Characterisation
----------------

These cases came up while the Liberty views were built. They fix how the characteriser measures, and neither changes a cell.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - signoff arcs takes the slowest side state of an arc separately for its delay and for its output slew. In afra_th23s_1 the side state with the longest rising delay of A (B low, C high) is not the one with the longest rising slew (B high, C low), so a slew table swept only at the delay's side state can sit below the simulated slew.
     - minor
     - The one-point run at 96.6 ps and 23.4 fF picks both. Where the slowest slew is more than 1% longer than the slew at the delay's side state, the sweep runs that edge a second time at the slew's side state and the slew table comes from there.
     - tests/char.test (pick-first-slower, pick-second-slower, pick-slew-apart, pick-slew-close), signoff arcs.
   * - C2
     - The recovery of RST in afra_th22n_1 is positive and grows with the slew of the falling input, and its removal is negative. lib/afra_tt_1p20V_25C.lib, as ``make lib`` wrote it for this change, gives a recovery of 157 ps with both edges at 18.6 ps, 384 ps with A at 329.4 ps and 2.15 ns with A at 2507 ps, and removals against A of -117 to -715 ps. The hold0 PMOS gated by A starts to conduct once A is a threshold below VDD, ahead of A's 50% point, which would explain the sign; that reading was not simulated apart. A search centred on a small positive limit would miss these values.
     - minor
     - The searches run over 4 ns either side of the 50% point of A or B and stop with an error where the limit lies outside. The tables are 3 x 3 (slews 18.6, 329.4 and 2507 ps) to fit the characterisation budget, and a 1 fF load is used.
     - signoff arcs (each constraint works at its value and is disturbed 30% short of it), tests/char.test (search-limit-near-end, search-limit-outside, search-never-works).
   * - C3
     - At 300 fF and the slow corner Z is still settling when a measured step ends, so taking CV\ :sup:`2` off the supply's energy counts the load's missing charge as negative cell energy.
     - minor
     - The energy takes off VDD times the charge that the load holds at the end of the step, and the step must leave Z within 2% of its rail.
     - tests/char.test (end-inside, end-past, end-past-falling), signoff arcs (energy at 18.6 ps and 1 fF).

Hysteresis bench
----------------

These cases came up while the static hysteresis bench and the datasheets were built. The first adds a net label to three layouts, and neither changes a device.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - With hold1 cut off from X, afra_th23s_1 still held Z for 10 us at tt and about 6.5 us at ss on charge alone, so a bench with nanosecond holds passes it. A pull on X needs X's name, and in a layout whose LVS fails signoff's extraction names only the nets labelled in the top cell.
     - serious
     - A PWL current source pulls X by 2 uA away from the level that the expected Z asks of it, and each partial set is held for 10 ns. A driven X moved by under 15 mV at ss in a schematic probe. With the hold contact removed, the extracted X crossed VDD/2 about 2.8 ns into the step at both corners, so a floating X with under about three times that capacitance is caught. The layouts of afra_th22n_1, afra_th23s_1 and afra_th34w2s_1 carry a plain label X on the node, which changes no LEF.
     - signoff faults (hold_contact_removed_hysteresis fails spec:hysteresis_static with six errors at each corner), tests/hysteresis.test (disturb-sense, deck-reset).
   * - H2
     - signoff writes the spec table during its own run, after the build that the [[rebuilt]] entries compare with, so a datasheet made from that run's table could never be checked.
     - minor
     - ``make`` runs ``signoff sim signoff/afra.toml hysteresis_static`` on the extracted netlists before the sign-off and builds the datasheets from the table that it leaves. The bench then runs twice in ``make test``, at about 10 s on two cores. The per-cell margins and settling times are [[spec]] rows of signoff/afra.toml, so the table holds them beside the error count.
     - signoff rebuilt (doc/datasheets against build/datasheets).

Hysteresis bench repair
-----------------------

These cases come from a random draw of single-transistor faults in the extracted static gates, recorded as P5 in the plan's review. Both change the bench's checks and leave every cell as it was.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H3
     - A reset or hold0 PMOS tied on fights the hold1 network during a partial set. Z stays correct, so the bench, which judged Z alone, passed three such faults while the gate drew 33 to 44 uA for the whole step.
     - serious
     - Each gate has its own supply source. At the end of every step the mean current drawn over the last 1 ns before the next input edge must stay under 1.05 times the sum of the 2 uA pull and the current of the gate's highest leakage state in the Liberty of that corner. The pull is in the sum because it flows through the supply wherever X is held high. The highest leakage is 0.18 to 0.22 nA at tt and 0.87 to 1.31 nA at ss, which gives limits of 2100.2 nA at tt and 2100.9 to 2101.4 nA at ss. On the extracted gates the largest current was 2010.8 nA (afra_th34w2s_1 at ss), 0.5% above the pull. The cause of that excess was not traced, and the 5% margin is nine times as large, while the schematic with A's reset PMOS of afra_th23s_1 tied on draws 44.4 uA at tt and 25.2 uA at ss. The mean is taken because ngspice's trapezoidal integration rings by about 0.3 uA from one time point to the next on a supply current that is steady on average. Each spec row holds a gate to its tt limit, the lower of the two.
     - tests/hysteresis.test (quiescent-just-under, quiescent-just-over, quiescent-returned, quiescent-window, worst-quiescent, quiescent-gates-apart, quiescent-hand, limit-hand, limit-leakage-order, limit-corner-own-leakage, limits-in-spec, read-current, script-missing-current, fault-reset-tied-on), the quiescent rows of signoff/afra.toml.
   * - H4
     - With the hold1 device for A tied on, afra_th22n_1 settled at NULL about three times slower than unfaulted, 1.2 ns at tt and 1.6 ns at ss in the draw, and passed the common 2 ns settling time.
     - serious
     - Each gate has its own settling limit, 1.5 times the settling figure of the slower corner. That figure is the slowest fall delay of the gate at the bench's slew and load plus two thirds of its fall slew, the time that a straight edge with that 20 to 80% slew takes from 50% to 10% of VDD. The figures are 327.2 and 510.7 ps for afra_th22n_1, 389.8 and 616.5 ps for afra_th23s_1, and 518.5 and 820.4 ps for afra_th34w2s_1 at tt and ss, so the limits are 766.1, 924.7 and 1230.6 ps. A full set is judged from its rise limit, found in the same way from the rising arcs (779.4, 783.2 and 910.6 ps). The input ramps now take 161 ps, a 96.6 ps slew, so that the figures are read at an index point of the tables; the earlier 100 ps ramps had a 60 ps slew, which lies between index points. On the extracted gates the longest settling at ss was 71 to 73% of each limit, and the schematic with the hold1 device tied on settles in 1.41 ns at tt and 1.75 ns at ss.
     - tests/hysteresis.test (settle-just-inside, settle-just-past, settle-own-limit, hold-full, hold-full-rising, limit-hand, limit-slower-corner, limit-slower-input, limit-missing-arc, limit-off-index, limits-in-spec, fault-hold1-tied-on), the settling rows of signoff/afra.toml.

Routed static adder
-------------------

These cases came up while the static adder was placed and routed. Neither changes a cell.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Power straps on Metal2 and Metal3 left cells with Metal1 signal pins unplaced, and another platform's track file put most access points off the library's grid (plan review, P4).
     - serious
     - flow/pdn.tcl puts 1.0 um straps at a 20.16 um pitch on Metal4 and Metal5 only, and flow/floorplan.tcl makes the tracks of the kit's technology LEF.
     - ``make blocks`` (check_placement and zero detailed-route violations), signoff routed.
   * - B2
     - The router lands Via1 on the 0.16 um Metal1 fingers of the Z pins of afra_th22n_1 and afra_inv_1, off their designed pads. In the first routed adder this happened on all ten registers and both RST inverters, and the router reported no violation.
     - minor
     - None needed so far. The kit's DRC on the routed GDS finds no violation at these vias, so the pin shapes stay as drawn. They are to be mended, never the rule, if a later block shows one.
     - signoff routed (the kit's KLayout deck on the routed GDS).

Extracted static adder
----------------------

These cases came up while the routed static adder was extracted and driven through its wavefront bench. W1 changes the adder's reset rule, W2 the way the bench takes its period, and neither changes a cell or the routed block.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The reset rule of 4.0 ns came from a schematic run that measured 2.20 ns at ss (P9). The extracted adder, with wiring and real driving inverters, took 2.80 ns at ss from 15 + 0 + 1 to the last gate output below 10% of VDD with RST raised and KI high, which left 1.1 ns to the old rule.
     - minor
     - The rule is 4.5 ns, 1.5 times the extracted latency rounded up to the next 0.5 ns. The bench holds RST that long after a tenth DATA set, so that wavefronts 2 to 9 keep only the protocol's edges for the supply figures, and counts any rail above 10% of VDD in the period after the release, whether it set again or was never cleared.
     - wavefront_static at tt and ss (reset_null_ps and reset_margin_ps), tests/wavefront.test (reset-sets-again, reset-never-cleared, reset-at-limit, reset-latency, early-case-fails).
   * - W2
     - signoff refuses a second ``[[corner]]`` entry that adds ``params`` to a corner of the locked specification ("corner tt is an included file's: lib, extra_lib and rcx may be added to it, but not params"), so a deck bench cannot take a period for each corner.
     - minor
     - benches/wavefront.tcl holds the period (6 ns at tt, 10 ns at ss) and runs as a command bench. For each corner it writes a deck that includes signoff's header and netlist, ``.param period`` and the committed deck, and it refuses a corner that it has no period for.
     - wavefront_static (period_ns at each corner), tests/wavefront.test (unknown-corner, run-outside-signoff, run-bad-supply).

Fourth review
-------------

These findings came from the fourth review of the plan, after the routed static adder had landed. P14 removes a check of the project's own and changes no cell, layout or step that OpenROAD runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P14
     - The flow ran its own tie distance check after the fill step (flow/check_taps.tcl, with tests/taps.test and 16 DEF cases in tests/cases), which stopped ``make blocks`` where a point of a row lay more than 20 um from a tie in its own well. signoff routed already runs the kit's DRC decks on the routed GDS, whose LU.a and LU.b rules judge the same distance, so the project repeated a check that the sign-off makes.
     - minor
     - The script, its call in the Makefile, its test suite and the cases that only it read are removed. The adder's flow table no longer lists the step.
     - signoff routed (the kit's main and maximal KLayout DRC decks, LU.a and LU.b among them, on the routed static adder), signoff drc (each row cell between taps).

P13 needs no change in the project. A random fault draw left afra_th22n_1 with its RST pull-up open, so that RST can no longer clear a register that holds DATA, and the hysteresis bench passed it because it holds RST low. signoff logic steps each extracted cell through every input vector and state, so RST raised from A = B = Z = 1 must give Z = 0 there, and signoff arcs simulates the clear arc again. A fault of this class that changes a cell's function is therefore judged by signoff logic. The fault was not planted in a layout and run through that check here, and no score row was added for it.

Fifth review
------------

These findings came from the fifth review of the plan, after the static adder's supply figures had landed. P15 changes the wavefront bench's operands and with them every supply figure. P16 adds a routed block. Neither changes a cell or the routed static adder.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P15
     - The wavefront bench stands in for logic and arcs on the extracted adder, and its eight operand sets in wavefronts 2 to 9, drawn from seed 1913, gave each bit's full adder only 4 or 5 of its 8 input combinations. Bit 3 never saw 0 + 0 + 1, 0 + 1 + 0 or 1 + 0 + 0, so its carry gate co0 was only set by 0 + 0 + 0, where all three set paths conduct. In a seeded draw of single-transistor faults in the extracted adder, the open NMOS from VSS to xfa3_co0_n2 with gate Y0[3] passed the bench at tt with errors = 0.
     - serious
     - benches/wavefront.tcl derives wavefronts 2 to 9 so that every bit's full adder sees each combination of x, y and carry in exactly once, and needs no seed. Bit 0 takes x y c from the three bits of the set's index, and at every higher bit the four sets with carry 0 and the four with carry 1 each take x y = 00, 01, 10 and 11 in turn. The sets are 0 + 0 + 0, 0 + 14 + 1, 14 + 1 + 0, 4 + 5 + 1, 11 + 10 + 0, 1 + 14 + 1, 15 + 1 + 0 and 15 + 15 + 1. The generator refuses sets that miss or repeat a combination, and the run refuses a deck whose operands line is not the bench's. The 11 faults of the same draw in hold networks stay the row score:fault_draw_block:hold_networks, because no wavefront holds a partial input set. The hysteresis bench judges each cell's holds, and LVS ties every instance to its cell.
     - tests/wavefront.test (operands-cover, coverage-one-bit, coverage-repeated, coverage-missing, coverage-largest, coverage-garbled, deck-operands and run-stale-deck), signoff rebuilt (the committed deck equals the one just built) and signoff spec wavefront_static (errors = 0 at tt and ss). With the new operands, one run of the bench at tt on a copy of signoff's extraction of adder4_static with that NMOS removed gave errors = 2 (wavefront 4, 14 + 1 + 0, with S1[3] and CO0 under 90% of VDD at the DATA check), against errors = 0 for the unfaulted adder. That run was made outside CI, in the work tree of the change that brought the operands.
   * - P16
     - The library block of signoff's ``routed`` check and the adder4_static block that the wavefront bench measures were one routed GDS. A spare of each new row cell on the adder's nets would have loaded the measured adder and added its current to the supply figures, so that the styles' adders would no longer be the same circuit.
     - serious
     - library_block is routed in a run of its own (blocks/library_block.tcl and the Makefile's block rule). It holds every instance of adder4_static and one spare of each row cell drawn after it, with the spare's inputs on the adder's input nets and its output on a net that nothing reads. ``[routed]`` names its database and GDS, and adder4_static keeps its own cells only.
     - signoff routed on library_block (every row cell as now drawn, LVS and the kit's DRC), signoff rebuilt (the committed netlists and LEF of adder4_static equal the ones just built), tests/proof.test (the library-* cases) and tests/gatesim.test (library-block-passes, the 512 wavefronts on the routed library block).

Sixth review
------------

These findings came from the sixth review of the plan, after afra_th23ss_1, afra_th34w2ss_1 and the workload repair had landed. P17 changes only the fault entries of signoff/afra.toml. P18 adds two figures to the wavefront bench, each with a spec row. Neither changes a cell, a layout or the routed adder.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P17
     - Every [[fault]] entry named a whole check (``fails = "logic"``), so signoff ran all of that check on the faulted copy with one job. For keeper_widened that took in the item adder4_static/bench, for which the wavefront bench stands in at tt and ss, although the static adder holds no semi-static cell. In a fresh clone of main at 26ece91 under ``taskset -c 0,1``, .ci/run took 1315 s, the faults check 431 s of it and keeper_widened alone 412 s, while the catch came from the cells' own logic items. Every further adder would have added its wavefront runs to each such entry.
     - serious
     - Every entry names the item that its fault must fail, as CHECK:ITEM: hold_contact_removed fails lvs:afra_th23s_1, hold_contact_removed_hysteresis spec:hysteresis_static, and th34w2_weight_swapped logic:afra_th34w2s_1. The keeper_widened patch has two named entries, keeper_widened_th23ss for logic:afra_th23ss_1 and keeper_widened_th34w2ss for logic:afra_th34w2ss_1, so that the keeper is shown to hold each gate's set. No patch, cell or limit changed.
     - signoff faults, whose text for each entry names the item that caught it.
   * - P18
     - A seeded draw of 24 single-transistor faults in the extracted static adder (seed 20261226), each through the wavefront bench at tt, left a device tied on in a register's reset path that draws over 100 uA while RST is held. Every register still clears, so the bench, which judged rails and latencies only, gave errors = 0. The PMOS of reg_co1's RST inverter tied on gives the same figure, 137.1 uA at tt against 4.47 nA for the healthy adder.
     - serious
     - The bench runs two DC operating points with RST held and every input at NULL, with KI low and with KI high, and divides the current drawn at each by the cells' Liberty leakage in the states that they rest in there. rest_ratio_static holds both ratios between 0.8 and 1.25, a band that a factor of 2 either way leaves. The bench also takes the mean current over the 0.5 ns before each of the 19 source edges from DATA 2 to the RST release, and pre_edge_static holds the largest to 2000 nA, 15 times the healthy adder's tail. It refuses a window that begins before the last rail of the step before it crosses. doc/adder4.md gives both limits and their reasons.
     - wavefront_static at tt and ss (rest_ratio_static, pre_edge_static), tests/wavefront.test (rest-states-ki-low, rest-states-ki-high, rest-liberty-hand, rest-unknown-state, rest-garbled-condition, rest-band-low, rest-band-high, rest-band-factor-two, rest-limits-in-spec, rest-read and its five refusals, rest-figures-corner, rest-healthy, rest-register-reset-path, rest-reset-buffer, and the window-* cases). rest-register-reset-path and rest-reset-buffer run two extracted copies with a DC path that only RST held opens, and both ratios of each lie over 30,000. The same register fault through the whole bench at tt gave errors = 0, ratios of 30534 and 31648, and 137134 nA in the window before the RST release. That run was made once, outside CI, in the work tree of the change.

A healthy adder lies within 1% of its Liberty sum: 4.470 nA against 4.490 nA (KI low) and 4.291 nA against 4.332 nA (KI high) at tt, and 16.579 nA against 16.583 nA and 16.570 nA against 16.578 nA at ss, in ``signoff sim signoff/afra.toml wavefront_static`` in the work tree of the change. The score row for the class of P18 (score:fault_draw_block:quiescent_current) is dropped from signoff/pending, because both DC-path cases fail the bench as they must.

Repairs after the sixth review
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P19
     - afra_th34w2ss_1's light-load D rise lay 8% slow: set-up steps ended before the keeper returned X to VDD.
     - minor
     - Set-up holds 7.5 ns plus load; a rerun with doubled set-up must agree within 2% or 1 ps.
     - tests/char.test (reference-settled-rise, settled-*)
   * - P20
     - At power-up with RST low and KI high, both rails of three outputs came up high.
     - minor
     - doc/adder4.md: hold RST high while the supply comes up.
     - documents only
