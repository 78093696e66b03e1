# AFRA

AFRA is a library of NULL Convention Logic (NCL) threshold-gate cells for the IHP SG13G2 process. It holds the gates of a dual-rail NCL full adder in three rival circuit styles (static, semi-static, and Boolean gates with an SR latch), so that you can compare them as cells that are clean in the kit's DRC and LVS, work after extraction, abut, and route in a real block. The study behind it places and routes a 4-bit dual-rail ripple adder in each style and measures which one draws the quietest supply current.

Every cell is drawn by a Magic Tcl script on a tapless 8-track template (3.36 um high, 0.48 um sites), with afra_tap as the well tie and row end. The cells available now are:

| Cell | Function | Ports |
|---|---|---|
| afra_fill_1 | filler of 1 site, rails and wells only | none |
| afra_fill_2 | filler of 2 sites, rails and wells only | none |
| afra_inv_1 | Z = !A | A Z |
| afra_tap | NWell tie to VDD, substrate tie to VSS | none |
| afra_th22n_1 | TH22 (C-element) with active-high reset to NULL | A B RST Z |
| afra_th23s_1 | static TH23, Z = AB + AC + BC with hysteresis | A B C Z |
| afra_th34w2s_1 | static TH34w2, Z = AB + AC + AD + BCD, A weighted 2 | A B C D Z |
| afra_th23ss_1 | semi-static TH23, Z = AB + AC + BC with hysteresis held by a keeper | A B C Z |
| afra_th34w2ss_1 | semi-static TH34w2, Z = AB + AC + AD + BCD, A weighted 2, with hysteresis held by a keeper | A B C D Z |

Every cell also has the supply ports VDD and VSS. doc/cells.md gives each cell's size, and doc/design_review.rst lists the findings of the plan's review with the test or run that covers each.

## Set-up

You need the IHP SG13G2 kit under `$PDK_ROOT`, Magic 8.3, Netgen, KLayout, ngspice, OpenROAD, Icarus Verilog and tclsh with tcllib on your path. Two commands build and check the library:

    make         # draws and characterises every cell and writes its views
    make test    # runs the tests and the sign-off

`make` writes the layouts to build/mag/, characterises the cells, and copies the LEF abstracts into lef/, the Liberty files into lib/, the Verilog models into cells/NAME/NAME.v, the bench decks into benches/, the datasheets into doc/datasheets/, and the adder's netlists and its routed block's abstract LEF into blocks/, where they are committed. `make lef`, `make lib`, `make verilog`, `make benches` and `make datasheets` refresh one kind of view. `make test` builds the layouts, the netlists and the characterisation again from scratch in build/, runs the mapping proof and the tcltest suites in tests/ (their last line reads `N passed, N failed`) and then the sign-off, which holds every committed view equal to the one just built.

## Sign-off

The project needs the machine's sign-off command, `signoff`, which judges what the project has built: DRC and abutment in the kit's KLayout decks, LVS with Magic and Netgen against the schematics, Magic extraction, the LEF views, originality against the kit's cells, and, as the library grows, the logic, Liberty, timing arcs, benches and planted faults. Run it from the repository root:

    signoff run signoff/afra.toml

Only a last line that reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, the list of what is not built or not met yet. signoff/afra.limits.toml and signoff/pending are copies of the specification's locked files, and `signoff run` compares them with the originals.

## Liberty and Verilog

lib/afra_tt_1p20V_25C.lib and lib/afra_ss_1p08V_125C.lib hold the timing and power views at the two corners of the specification (mos_tt at 1.20 V and 25 C, mos_ss at 1.08 V and 125 C). They are written by char/liberty.tcl from a characterisation that char/characterise.tcl runs with ngspice on the netlists that `signoff extract` writes to build/extracted/, one ngspice thread per run and at most `nproc` runs at once.

| Item | Value |
|---|---|
| Delay and slew tables | 5 x 5, input slew 18.6, 96.6, 329.4, 1263 and 2507 ps by load 1, 23.4, 64.8, 180 and 300 fF |
| Thresholds | delay at 50%, slew from 20 to 80%, straight input ramps |
| Side state of an arc | the slowest that the statetable allows, picked by a run at 96.6 ps and 23.4 fF |
| Set-up before an edge | the side state held 7.5 ns + 25 ns/pF x load after the last input change or measured step, long enough for a keeper to pull X back to its rail; the first table point, run again with set-up twice as long, must give each delay and slew within 2% or 1 ps |
| Energy | from VDD over the output step, less leakage and the charge that the supply puts on the load |
| Leakage | one operating point for every state that the cell can rest in |
| Recovery and removal of RST | 3 x 3, slews 18.6, 329.4 and 2507 ps, against the falling edges of A and B with the other input high |

Each threshold gate is a `statetable` with one internal state IQ, and Z's function is IQ. A recovery time is met when Z rises no more than 0.5% later than with RST released long before, and a removal time is met when Z stays below 5% of VDD. Both are searched by bisection to 1 ps inside 4 ns either side of the edge, and the search stops with an error where the limit lies outside that range.

The Verilog model of each cell is written by char/verilog.tcl. A threshold gate is a sequential UDP that holds Z until its inputs set or clear it, and the specify block takes each delay from the typical Liberty at 96.6 ps and 23.4 fF. Timing checks are not modelled in Verilog.

## Keeper sizing

A semi-static gate drives its internal node X with the set and reset networks alone and holds it between them with a keeper, a weak inverter from Z back onto X whose devices are 0.15 um wide and 2.0 um long. Every path that must overturn the keeper has to deliver at least three times the keeper's current. `make keeper` runs benches/keeper.tcl, which holds X at VDD/2 with a source and Z at its level before the flip, and compares the currents at six corners:

| Corner | Models | VDD | Temperature |
|---|---|---|---|
| tt_1p20V_125C, tt_1p20V_m40C | mos_tt | 1.20 V | 125 C, -40 C |
| ss_1p08V_125C, ss_1p08V_m40C | mos_ss | 1.08 V | 125 C, -40 C |
| sf_1p20V_m40C | mos_sf | 1.20 V | -40 C |
| fs_1p20V_m40C | mos_fs | 1.20 V | -40 C |

For the reset stack, Z is held at VDD with every input low, and the stack's current into X is set against the current that the keeper's NMOS draws out of it. For each minimal set, Z is held at 0 V with that set's inputs high, and the path's current out of X is set against the keeper PMOS's current into it. The keeper's own current comes from the same point with only input A high, where no path conducts. The bench runs on the schematics of both semi-static gates and on the extracted netlist of each one drawn, prints every ratio and the least at each corner, writes them to keeper.ratios in its run folder, and exits with an error if any ratio is under 3.

    tclsh benches/keeper.tcl run OUT_DIR schematic|extracted|NETLIST CELL ...

## Hysteresis bench and datasheets

benches/hysteresis_static.sp is the static hysteresis testbench that `signoff run` simulates on the extracted afra_th22n_1, afra_th23s_1 and afra_th34w2s_1 at tt and ss. It is written by `make benches` from benches/hysteresis.tcl, and the same script, run by signoff after each simulation, judges the waves and prints the figures.

Each gate is asserted from NULL with every minimal set that reaches its threshold, and the inputs are then released one at a time in every order. Every set below the threshold is then applied from Z low. Z drives 23.4 fF, the input ramps are straight with a 96.6 ps slew (20 to 80%), and each gate has a supply source of its own.

| Check | Error where |
|---|---|
| Full set | Z is below 90% of VDD from the gate's rise limit after the set's mid-point to the first release |
| Partial set, held 10 ns | Z falls below 90% of VDD |
| Last input released | Z is not below 10% of VDD from the gate's settling limit after the input's mid-point until the next set |
| Set below the threshold, held 10 ns, and the NULL after it | Z rises above 10% of VDD |
| Every step | the mean current drawn from the gate's supply over the last 1 ns before the next input edge reaches the gate's current limit |

A 2 uA current source pulls the internal node X of each gate away from the level that the expected Z asks of it. A driven X holds against it, whereas an X left floating is overturned within the 10 ns step, so the bench shows that the hold is static. The layouts label X for this reason.

The limits come from the committed Liberty views. A gate's settling limit is 1.5 times the settling figure of the slower corner, which is its slowest fall delay at the bench's slew and load plus two thirds of the fall slew, and its rise limit is found in the same way from the rising arcs. Its current limit at a corner is 1.05 times the pull plus the current of its highest leakage state there. `tclsh benches/hysteresis.tcl limits` prints every limit, and the settling and quiescent rows of signoff/afra.toml hold each gate to them (design review, section "Hysteresis bench repair").

The script prints errors, the count of steps, and for each gate the least hold margin, the least margin below 10% of VDD, the longest settling time, the largest quiescent current and the two limits. It writes every step with its margin and current to hysteresis_static.steps in the run's folder.

doc/datasheets/NAME.md is the one-page datasheet of each cell, written by study/datasheets.tcl from the Liberty, the LEF and the spec table that `signoff sim signoff/afra.toml hysteresis_static` leaves. `make datasheets` refreshes the committed pages.

## The 4-bit adder

doc/adder4.md describes adder4, the 4-bit dual-rail ripple adder with output registers that proves the cells in a block, with its ports and its reset rule. `make netlists` writes its structural Verilog and SPICE netlists into blocks/ from the full adder mapping in proof/full_adder.map. `make proof` runs the mapping proof, which walks every sequence of input sets through one full adder and all 512 operand sets through the 4-bit adder and then compares both netlists with the proven mapping. Its last line reads `PROOF PASS` or `PROOF FAIL`, and `make test` runs it before the tests. `make reset` measures the adder's NULL latency at ss on the schematic netlist.

`make blocks` places and routes the static adder with OpenROAD from the scripts in flow/ and writes its GDS and abstract LEF with Magic into build/flow/adder4_static/. In a run of its own it routes library_block, the static adder with one spare of each row cell drawn after it, and the sign-off's `routed` check runs the kit's DRC and LVS on that block. The sign-off also takes the routed adder as a block of its own, runs DRC, LVS and Magic extraction on it, and simulates the extraction in the wavefront bench (benches/wavefront.tcl). The bench drives nine DATA and NULL wavefronts and a reset from DATA through the extracted adder at tt and ss, checks every registered sum and every return to NULL, and prints the latency of each half period. From the adder's own supply current over wavefronts 2 to 9 it also prints the peak current drawn and returned, the charge per wavefront and the spectrum's main lines, which doc/study.md sets side by side for the styles. It also holds the adder's supply current at rest, at DC with RST held against the cells' Liberty leakage and before each source edge against a fixed bound, so that a DC path that leaves every rail correct still fails. `make benches` writes its deck, and the port table's RST time comes from its reset step at ss. doc/adder4.md gives the flow's steps, the block's size and the bench.

## Layout

A cell's layout comes from cells/NAME/NAME.tcl, which you build with

    tclsh tech/build_cell.tcl NAME

The script draws with the procedures of tech/afra_template.tcl, which stop with an error on a device or pin outside the template. Pins are Metal1 shapes that hold a Via1 landing pad on a Metal2 column (x = 0.48k) and a Metal1 track 2 to 6 (y = 0.42t), so that the router reaches every pin from the grid. The schematic cells/NAME/NAME.spice is written by hand and never extracted.

Internal wiring is Metal1 and GatPoly, so that the Metal2 columns stay free for the router. The one exception is afra_th34w2s_1, whose node X crosses the channel on a vertical Metal2 strap at x = 5.175 um, because no gate order closed on Metal1 alone. The strap lies between the Metal2 columns at x = 4.80 and 5.28 um and closes both of them from y = 0.6 to 3.0 um. Its LEF gives the strap as an obstruction, and tests/template.test checks that every signal pin stays reachable past it (doc/design_review.rst, L1).

afra_th23ss_1 shares one NMOS and one PMOS diffusion between its output inverter, its keeper and its set and reset networks. The keeper's 2.0 um gate spans both rows at x = 1.06 to 3.06 um, and its 0.15 um channels widen to contacts 0.07 um beyond the gate edge. Node X runs back from the second set drain over the reset stack, so that the channel between the rows stays open for the input wires.

afra_th34w2ss_1 is drawn the same way in 14 sites, also on Metal1 and GatPoly alone, and both semi-static gates take their output inverter, keeper and the wiring of X and Z at the left edge from the template's afra::semistatic_output. From the keeper's drain at x = 3.28 um the NMOS row runs A, B, C and D over the parallel devices of node n1, then D, C and B down the series chain to a second drain of X at x = 6.45 um. The first four gate columns cross the PMOS row as the reset stack. The two halves of node n1 are joined below the NMOS row. The VSS source between them therefore has no way down, so a bar above the row takes it to the next VSS source, which meets the rail. X runs back from its second drain over the reset stack. The first gate order tried closed, so the cell has no Metal2.
