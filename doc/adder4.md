# adder4: 4-bit dual-rail ripple adder

adder4 adds two 4-bit dual-rail operands and a dual-rail carry in. Four full adders, each of two TH23 gates for the carry rails and two TH34w2 gates for the sum rails, form a ripple chain, and every output rail passes through an afra_th22n_1 register whose second input is KI. The block therefore holds 16 threshold gates and ten registers. KI and RST reach the ten registers through a pair of afra_inv_1 each, which stand in for afra_buf_2 until that cell is drawn.

Each dual-rail signal is NULL with both rails low, DATA0 with its 0-rail high and DATA1 with its 1-rail high. Both rails must never be high at once.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| X0[3:0], X1[3:0] | input | operand X, 0-rails and 1-rails |
| Y0[3:0], Y1[3:0] | input | operand Y, 0-rails and 1-rails |
| CI0, CI1 | input | carry in |
| KI | input | request from the next stage, high for DATA and low for NULL |
| RST | input | active high, forces every register to NULL; hold it high at power-up, and at least 4.5 ns after the inputs reach NULL (see Reset) |
| S0[3:0], S1[3:0] | output | registered sum rails |
| CO0, CO1 | output | registered carry-out rails |
| VDD, VSS | supply | 1.20 V at tt, 1.08 V at ss |

## Operation

The adder follows the four-phase NULL Convention Logic protocol. With KI high and every input at NULL, you apply a DATA set. The outputs are complete only once every input has arrived, because each sum rail needs all three inputs of its full adder. When every output is DATA, the next stage lowers KI, and you return every input to NULL. The registers hold their DATA while KI is low and the inputs are still DATA, and they return to NULL once both KI and their rail are low. KI rises again only when every output is NULL.

## Reset

Hold RST high, with every input at NULL, while the supply comes up, and release it as below. A register that powers up with KI high keeps whatever level the supply ramp leaves it, so without a reset both rails of an output can come up high.

RST clears the ten registers and nothing else. The threshold gates have no reset, and they return to NULL only when NULL reaches them through the carry chain. You must therefore hold RST high, with every input at NULL, until NULL has passed the whole adder. If RST falls earlier while KI is high, a register whose rail is still high sets again and the adder leaves reset with a stale DATA.

| Item | Value |
|---|---|
| Required RST high time at ss, after the inputs reach NULL | 4.5 ns |
| NULL latency of the gates at ss, extracted adder, from 15 + 0 + 1 | 2.80 ns, last rail s0_3 |
| NULL latency of the gates at ss, schematic netlist, from 15 + 0 + 1 | 2.20 ns, last rail s0_3 |
| Logic depth of the NULL wavefront | at most 5 gate levels (4 carries and 1 sum) |

The required time is 1.5 times the extracted latency, rounded up to the next 0.5 ns. The extracted latency is the figure wavefront_static.reset_null_ps at ss (2803.8 ps) from the reset step of the wavefront bench below, in the CI run at commit 4667aff, which gave the same figure as the run at the change that added the bench. It is measured from the 50% point of the drivers' source edge, so it includes the two driving inverters, until the last of the 16 gate outputs falls below 10% of VDD, with RST raised and KI held high. The same step at tt gives 1.75 ns. In that run the bench holds RST for 4.5 ns at both corners and no register sets again. A copy of the deck that releases RST 0.2 ns after NULL is applied (tests/cases/wavefront_early_release.sp) sets S0[0] to S0[3] and CO1 again at tt, and tests/wavefront.test requires those errors.

The schematic latency comes from `make reset`, which runs `tclsh benches/reset.tcl ss`: ngspice at mos_ss, 1.08 V and 125 C on the generated SPICE netlist with the cells' schematics, the inputs moving from 15 + 0 + 1 to NULL with a 96.6 ps slew while RST rises, and KI held high. Latency is measured from the inputs' 50% point until the last of the 16 gate outputs falls below 10% of VDD. The schematic run drives the adder's pins directly and its netlist holds no wiring, so its figure is 0.6 ns lower than the extracted one, inverters and wiring together. It was the basis of the earlier 4.0 ns rule, which would have left 1.1 ns over the extracted latency.

The gate depth comes from the mapping proof below. NULL falls through a carry gate only where that gate's carry-in rail was high, so 144 of the 512 operand sets reach the full depth of 5.

## Netlists

`make netlists` writes blocks/adder4_static.v (structural Verilog for placement and routing) and blocks/adder4_static.spice (the schematic for LVS and simulation) with `tclsh blocks/adder4.tcl static build/blocks`. The script reads the full adder mapping from proof/full_adder.map and the cells of the chosen style, and refuses a mapping that lacks a rail or whose gates do not match the style's cells. The semi-static and SR-latch styles give the same netlist with their own cells, once those cells are drawn.

| Instance | Cell | Count |
|---|---|---|
| faN_co0, faN_co1 | afra_th23s_1 | 8 |
| faN_s0, faN_s1 | afra_th34w2s_1 | 8 |
| reg_s0_N, reg_s1_N, reg_co0, reg_co1 | afra_th22n_1 | 10 |
| ki_inv0, ki_inv1, rst_inv0, rst_inv1 | afra_inv_1 | 4 |

## Mapping proof

`make proof` runs `tclsh proof/prove.tcl proof/full_adder.map` on both generated netlists. The proof models every gate with hysteresis (a gate sets at its threshold and clears only when all its inputs are low) and judges every gate firing against the full adder truth table, rail exclusion and input completeness.

For one full adder it walks each of the 8 DATA values through all 13 orders in which the three inputs can arrive, in single steps or together, and all 13 orders in which they can leave, which makes 1352 walks. Between input steps the gates fire one at a time in every order that some set of delays allows. The outputs must not complete before every input is DATA, must not all return to NULL before every input is NULL, and must never fall during DATA or rise during NULL. From any state of its four gates with the inputs at NULL, the full adder must come to rest at NULL.

For the 4-bit adder with its registers it applies all 512 operand sets in turn with a NULL wavefront between each pair. The input rails arrive and leave one at a time in an order drawn from a fixed seed, with a few gates firing in between. The registered result must equal X + Y + CI, the registers must hold while KI falls, and every gate must return to NULL. Every gate that moves must also be observed: held back, it must keep the outputs from completing.

Each generated netlist is then read back and compared with the proven mapping rail by rail, with inverter pairs taken out, and driven through the same 512 wavefronts. The last line reads `PROOF PASS` or `PROOF FAIL` with the count of failures. `make test` runs the proof before the test suites and the sign-off.

## Placement and routing

`make blocks` places and routes adder4_static with OpenROAD from the generated Verilog and the committed LEF views, and Magic then writes the block's GDS and its abstract LEF. Each step is a short Tcl script in flow/ that reads the database of the step before it from build/flow/adder4_static/.

| Step | Script | What it does |
|---|---|---|
| Floorplan | flow/floorplan.tcl | reads the kit's technology LEF and the library's LEF, makes rows of afra_site and the routing tracks of the technology LEF, and places the pins |
| Taps | flow/tapcell.tcl | `tapcell -distance 15` with afra_tap as tap and row end |
| Power | flow/pdn.tcl | Metal1 follow-pins on the cells' rails, Metal4 and Metal5 straps |
| Placement | flow/place.tcl | global and detailed placement |
| Fill | flow/fill.tcl | afra_fill_2 and afra_fill_1 in every gap, then writes 5_fill.def |
| Routing | flow/route.tcl | global and detailed routing on Metal2 to Metal5, and stops on any violation |
| GDS | flow/gds.tcl | Magic reads the routed DEF with the cells' layouts and writes adder4_static.gds and adder4_static.lef |

The routing tracks are those of the kit's technology LEF (Metal1 at 0.42 um horizontal, Metal2 at 0.48 um vertical, and so on up), on which every pin of the library has its access point. The power straps are 1.0 um wide at a 20.16 um pitch on Metal4 and Metal5, and the block's supply pins are the Metal5 straps. No strap runs on Metal2 or Metal3, because OpenROAD's detailed placer keeps a cell with Metal1 signal pins out from under a Metal2 strap. Inputs are placed on the left edge and outputs on the right, all on Metal3.

| Item | Value |
|---|---|
| Die | 41.28 x 47.04 um |
| Core | 31.68 x 33.60 um, 10 rows of 66 sites |
| Logic cells | 30, 622.5 um² |
| afra_tap (taps and row ends) | 32, 103.2 um² |
| Fill cells | 114, 338.7 um² |
| Utilisation of the core | 58.5% by the logic cells, 68% with the taps |
| Detailed routing | no violation, 1475 um of wire on Metal2 and Metal3 |

These figures come from `make blocks` (build/flow/adder4_static/route.log) at the change that added the flow. Every step runs with one thread, and two runs gave the same DEF, netlist and LEF.

In this run the router lands Via1 on the 0.16 um Metal1 fingers of the Z pins of all ten afra_th22n_1 registers and both RST inverters rather than on their pads. The kit's DRC on the routed GDS finds no violation there, so the pin shapes are unchanged.

blocks/adder4_static.lef is the block's abstract, which Magic writes with every inner shape hidden under an obstruction. `make blocks` copies it from the build, and the sign-off holds it equal to the one just built.

## Library block

signoff's `routed` check needs a routed block that contains every row cell as it is now drawn, and it runs the kit's DRC and LVS on that block's GDS. That block is library_block, which `make blocks` routes apart from adder4_static in build/flow/library_block/. Cells that only the check needs are thereby kept out of the adders that the benches measure.

library_block contains every instance of adder4_static with the same ports and net names, and one spare of each row cell drawn after the static adder. The inputs of a spare are on the adder's input nets in pin order (X0[0], Y0[0], CI0, X1[0] and so on), because the library has no tie cell yet. The output of a spare is on a separate net, named spare_CELL_z, which nothing reads.

| Spare | Inputs | Output net |
|---|---|---|
| afra_th23ss_1 | A on X0[0], B on Y0[0], C on CI0 | spare_afra_th23ss_1_z |
| afra_th34w2ss_1 | A on X0[0], B on Y0[0], C on CI0, D on X1[0] | spare_afra_th34w2ss_1_z |

`tclsh blocks/library_block.tcl build/blocks` writes library_block.v and library_block.spice. You add a spare to the `spares` list at the top of the script once the cell has its layout script, its schematic and its logic model in char/model.tcl. The script refuses a spare that is not a cell of the library, that lacks one of these, that is a physical cell, or that is listed twice. The `routed` check builds its LVS netlist from the routed database and the cells' schematics, so it does not read library_block.spice, and neither netlist is committed.

The flow steps are those of adder4_static on a core of 72 sites by 10 rows, and the run ends with the gate-level simulation below, with library_block as the top module. Because the spares' outputs reach no port, the simulation shows only that the spares leave the adder's function intact.

| Item | Value |
|---|---|
| Die | 44.16 x 47.04 um |
| Core | 34.56 x 33.60 um, 10 rows of 72 sites |
| Logic cells | 32, 666.1 um² |
| afra_tap (taps and row ends) | 32, 103.2 um² |
| Fill cells | 128, 391.9 um² |
| Utilisation of the core | 57.4% by the logic cells, 66.2% with the taps |
| Detailed routing | no violation, 1608 um of wire |
| Sign-off `routed` | every row cell as drawn, LVS of 563 devices and KLayout DRC clean |

These figures come from `make blocks` (build/flow/library_block/route.log) and `signoff run signoff/afra.toml --only routed` with the spares afra_th23ss_1 and afra_th34w2ss_1.

The kit's DRC decks hold the latch-up rules LU.a and LU.b, so the `routed` check also judges the distance from every device to a well or substrate tie, and the flow has no tie distance step of its own.

## Gate-level simulation

`make blocks` ends each run with `tclsh blocks/gatesim.tcl NETLIST [TOP] [RUNDIR]`, which simulates the routed netlist in Icarus Verilog with the cells' Verilog models and their typical delays. The testbench blocks/adder4_tb.v resets the adder at power-up, sets every register from 15 + 0 + 1 with KI high, and resets it again from that DATA with KI still high, so that only RST can clear the registers. It then applies all 512 operand sets, each as a DATA wavefront followed by a NULL wavefront, and compares each registered sum with X + Y + CI.

| Error | Counted where |
|---|---|
| timeouts | the outputs are not complete, or not NULL, within 20 ns of simulated time, or not NULL after a reset |
| sums | a complete result differs from X + Y + CI |
| exclusion | both rails of an output are high |
| rises | a rail rises while the inputs are NULL, or on the wrong side of the present DATA set |
| falls | a rail falls while its DATA set is still applied |
| unknown | a rail goes to x or z after the reset |

The last line reads `GATESIM PASS 512 wavefronts` or `GATESIM FAIL` with the count of each kind, and a failure stops `make blocks`. The models carry no wire delays, so the simulation checks connectivity and function, not timing. tests/gatesim.test also runs the routed library block, the schematic netlist and three broken copies of the routed adder, with bit 0's carry rails swapped, with one register's KI input cut, and with one register's RST tied low.

## Extraction

signoff/afra.toml lists adder4_static as a block (`row = false`) with the routed GDS as its layout, blocks/adder4_static.spice as its schematic and blocks/adder4_static.lef as its abstract. The sign-off runs its DRC, LVS and Magic extraction on it, and `signoff extract signoff/afra.toml adder4_static` writes build/extracted/adder4_static.spice, a flat netlist with the schematic's port order and net names. Inside it a gate output keeps its schematic name (co1_3), and a net inside a cell takes its instance's name in front (xfa3_co1_x). A block has no Liberty and its own Verilog is not a cell model, so the entry takes the library's Verilog away and names the wavefront bench below as the stand-in for the logic and arc checks.

The extraction holds wiring capacitance, coupling between nets included, and no wire resistance (`parasitics = "c"`, signoff's default). The cells' Liberty tables come from capacitance-only extractions of the cells, so the block is simulated in the same way as the cells were characterised. Wire resistance changes the latencies by about 1% and makes the simulation 14 times as slow. In a probe at the change that added the bench, the committed deck was cut after the first wavefront and run at ss on the block extracted with `parasitics = "rc"`, which held 1653 resistors. The slowest DATA latency moved from 2661.2 to 2690.0 ps and the slowest NULL latency from 3349.0 to 3367.0 ps, and ngspice took 558 s against 40 s for the same deck on the "c" netlist. A whole run at ss would then take well over an hour.

| Item | Value |
|---|---|
| Transistors | 536 |
| Wiring capacitors | 2580, 408.3 fF in all |
| Resistors | none |

## Wavefront bench

The wavefront bench drives the extracted adder through nine DATA and NULL wavefronts and a reset from DATA, and judges every registered output rail. The adder has its own supply source (vadder), so that the current it draws can be measured apart from the environment. Every input, KI and RST is driven from a straight 161 ps ramp (96.6 ps slew) through a pair of extracted afra_inv_1 on a second supply (vdrive), so that the adder sees a real cell's edges. Each output rail is loaded with 23.4 fF.

| Time in the period | Environment | Check |
|---|---|---|
| 0 | KI rises, a DATA set is applied | |
| half period | KI falls, NULL is applied | every rail that the sum raises is at or above 90% of VDD, and the other rails have stayed at or below 10% of VDD since the DATA set |
| period | next wavefront | every rail is at or below 10% of VDD |

The first wavefront is 15 + 0 + 1, which ripples the carry through every bit. The next eight are the workload that every adder of the study is measured on, and in them each bit's full adder sees each of its 8 combinations of x, y and carry in exactly once: 0 + 0 + 0, 0 + 14 + 1, 14 + 1 + 0, 4 + 5 + 1, 11 + 10 + 0, 1 + 14 + 1, 15 + 1 + 0 and 15 + 15 + 1. The bench derives them and needs no seed. Bit 0 takes x, y and CI from the three bits of the set's number (0 to 7). The carry into every higher bit is then 1 in exactly four sets, and at that bit the four sets with carry 0 take x y = 00, 01, 10 and 11 in turn, as do the four with carry 1.

The bench stands in for the logic check on the extracted adder, so every gate must be set in some wavefront by each input combination that can set it. A TH23 carry gate with two of its inputs high conducts through one set path only, and an open device in that path then leaves its rail low at the check. Eight sets drawn from a seed gave each bit only 4 or 5 of its combinations, and such an open passed (design review P15). The generator refuses sets that miss or repeat a combination at any bit, and the run refuses a committed deck whose operands line differs from the bench's.

A tenth DATA set of 15 + 0 + 1 follows, and at its half period RST rises and NULL is applied while KI stays high. RST is held for the 4.5 ns of the Reset section and then released, and every output rail must stay at or below 10% of VDD for the next period, whether it would set again or was never cleared. The reset follows the ninth wavefront rather than replacing its NULL, so that wavefronts 2 to 9 hold the protocol's own edges only.

Each miss counts once in wavefront_static.errors, which the specification holds at 0 at tt and ss. The bench also prints the latency of every half period, from the 50% point of the drivers' source edge to the last output rail passing 90% of VDD (data_ps_N) or 10% of VDD (null_ps_N), the least margin between the last crossing and the check (data_margin_ps, null_margin_ps), and the gates' NULL latency under reset (reset_null_ps). build/signoff/afra/spec/wavefront_static/CORNER/wavefront.steps lists each half period with its slowest rail. From the adder's supply current over wavefronts 2 to 9 the bench prints the peak current drawn and returned, the charge per wavefront and the spectrum's main lines, which doc/study.md defines and compares between the styles.

| Figure | tt | ss | tt, seeded sets | ss, seeded sets |
|---|---|---|---|---|
| Period | 6 ns | 10 ns | 6 ns | 10 ns |
| Slowest DATA latency | 1704.5 ps (wavefront 7, S0[3]) | 2728.5 ps (wavefront 7, S0[3]) | 1705.7 ps (wavefront 3, S0[3]) | 2730.4 ps (wavefront 3, S0[3]) |
| Slowest NULL latency | 2087.1 ps (wavefront 3, S1[3]) | 3350.9 ps (wavefront 3, S1[3]) | 2094.8 ps (wavefront 3, S0[3]) | 3365.0 ps (wavefront 3, S0[3]) |
| Least margin to the DATA check | 1215.0 ps | 2191.0 ps | 1213.8 ps | 2189.1 ps |
| Least margin to the NULL check | 832.4 ps | 1568.6 ps | 824.7 ps | 1554.5 ps |
| Gates' NULL latency under reset | 1748.8 ps | 2803.8 ps | 1748.8 ps | 2803.8 ps |
| Errors | 0 | 0 | 0 | 0 |

The first two columns come from `signoff run signoff/afra.toml`, run by `make test` in the CI run (`taskset -c 0,1 bash .ci/run` on a fresh clone) at commit 4667aff. The last two are those of the eight seeded sets that the bench used before (design review P15), with the same 30-cell netlist and the deck that the CI run at commit f04fb97 measured. They are taken from the CI run at commit da2dcda, which ran that deck again and gave the same supply figures as f04fb97 to the last digit. The slowest wavefronts are now 15 + 1 + 0 (7) and 0 + 14 + 1 (3), whose carries ripple through bits 1 to 3. The period of 6 ns at tt and 10 ns at ss is held by benches/wavefront.tcl, because signoff refuses parameters on a corner of the locked specification. The bench is therefore a command bench. `tclsh benches/wavefront.tcl run static` writes a deck for SIGNOFF_CORNER in the run's folder that includes signoff's model header, the extracted adder and inverter, `.param period` and the committed deck benches/wavefront_static.sp, runs ngspice with one thread and a 5 ps maximum step, and prints the figures. `make benches` writes the committed deck with `tclsh benches/wavefront.tcl deck static`, and the sign-off holds it equal to the one just built. In the CI run at commit 4667aff, ngspice took 157 s at tt and 235 s at ss, the two corners side by side on the two cores.

tests/wavefront.test judges written waves for the bench's own checks: unequal latencies of two rails in both orders, a rail passing 90% of VDD 1 ps before and 1 ps after the DATA check, a rail at 10% of VDD and 1 mV above it at the NULL check, a sum one bit wrong, a register that sets again, one that is never cleared and one at the 10% level after the release, and missing, garbled, short and incomplete wave files. It holds the committed deck's operands to the bench's and to every combination at every bit, and it requires the generator's check to refuse a bit that misses one combination and repeats another, a ninth set that repeats one at every bit, seven sets that miss one, an operand of 16 and a garbled operand, each with the bit or wavefront named. It also runs the early-release case through ngspice at tt on the extracted adder, and sets the first wavefront's latencies from that run beside a second figure. Summing the tt Liberty's delays along the path of 15 + 0 + 1 (the driver pair on CI1, the 1-rail carries of bits 0 to 3, the 0-rail sum of bit 3 and its register), with each net loaded by its fanout's pins and its extracted wiring, gives 1760 ps rising and 2165 ps falling against the simulated 1664 ps from DATA and 2086 ps from NULL. The test requires each within 10% of its own edge's path and outside 10% of the other's.

## Resting supply current

A DC path that leaves every rail correct passes every check above. In a fault draw on the extracted adder, a device tied on in a register's reset path drew 137 uA for as long as RST was held, and every register still cleared (design review P18). The bench therefore holds the adder's supply current at rest in two ways, each with a spec row of its own at tt and ss.

**Resting points.** Before the transient, the bench runs two DC operating points of the same circuit with RST held high and every input rail low, first with KI low, which is the state at the deck's own t = 0, and then with KI high. At each point it divides the current drawn from vadder by the sum of the cells' Liberty leakage in the states that they rest in there, each state's leakage power taken from the committed Liberty of the run's corner and divided by that Liberty's voltage. The bench settles the gate network of blocks/adder4_static.spice with those inputs to find the states, which are the following.

| Cells | State with KI low | State with KI high |
|---|---|---|
| 8 afra_th23s_1 (faN_co0, faN_co1) | !A&!B&!C&!Z | !A&!B&!C&!Z |
| 8 afra_th34w2s_1 (faN_s0, faN_s1) | !A&!B&!C&!D&!Z | !A&!B&!C&!D&!Z |
| 10 afra_th22n_1 (the registers) | !A&!B&RST&!Z | !A&B&RST&!Z |
| ki_inv0 and ki_inv1 | !A&Z and A&!Z | A&!Z and !A&Z |
| rst_inv0 and rst_inv1 | A&!Z and !A&Z | A&!Z and !A&Z |

The driver pairs are on their own supply and are not counted. rest_ratio_static holds both ratios between 0.8 and 1.25. The Liberty's leakage comes from the same extracted cells at the same corner, and the block's extraction adds only capacitance, so a healthy adder lies within 1% of its sum. Its ratios are slightly under 1 because an input pin that a driver holds high (RST, and KI at the second point) draws its gate leakage, about 20 pA at tt, from the drivers' supply, while the Liberty counts it in the cell's own. The band leaves room for that and for rounding, and a factor of 2 either way falls outside it. An extra current of a quarter of the sum, 1.1 nA at tt and 4.1 nA at ss, already leaves the band. A ratio under 0.8 means that the adder draws less than its cells leak, which points to a cell that has lost its supply.

**Windows before the edges.** The resting points see the reset state only, and a DC path that opens only under some DATA set shows only in the transient. The bench therefore also takes the mean current drawn over the 0.5 ns before each source edge from DATA 2 to the RST release, 19 windows in all, and pre_edge_static holds the largest of them to 2000 nA. Inside a wavefront the cells' inner nodes still relax through leakage, so these means are a slowly falling tail rather than the resting current, from 22.5 to 133.0 nA at tt and from 45.5 to 119.9 nA at ss. The bound clears that tail 15 times over, while a device tied on against a hold network draws tens of microamperes (33 to 44 uA in a single gate, design review P5).

A window ends at its source edge, which the driver pairs delay further before the adder sees it, and it must begin after the last rail of the step before it has crossed its level. A 0.5 ns window leaves 332 ps to the least NULL margin at tt (832.4 ps). The bench stops with an error where a window would begin before that crossing, or where the gates have not returned to NULL by the RST release, because the window would then hold switching current. Where the step before has missed its check, which errors already counts, the window is left out and the report says so.

| Figure | Bench name | tt | ss |
|---|---|---|---|
| Current drawn at rest, KI low | rest_na_ki_low | 4.470 nA | 16.579 nA |
| Liberty sum, KI low | rest_liberty_na_ki_low | 4.490 nA | 16.583 nA |
| Ratio, KI low | rest_ratio | 0.9955 | 0.9998 |
| Current drawn at rest, KI high | rest_na_ki_high | 4.291 nA | 16.570 nA |
| Liberty sum, KI high | rest_liberty_na_ki_high | 4.332 nA | 16.578 nA |
| Ratio, KI high | rest_ratio | 0.9906 | 0.9995 |
| Largest mean before an edge | pre_edge_na | 133.0 nA, before DATA 3 | 119.9 nA, before DATA 8 |

These figures come from `signoff sim signoff/afra.toml wavefront_static` on the extracted adder, run in the work tree of the change that added the two rows. The bench prints rest_ratio once for each point, and the row judges both. It writes the operating points' deck and output to rest/ in its run folder, and it adds each point and each window to wavefront.steps. Every later adder's bench carries the same two rows with the same limits.

tests/wavefront.test holds the resting states at both points, the Liberty sum against a count read from the Liberty's text at tt and ss, ratios just outside and just inside each end of the band, a state that the Liberty lacks, garbled conditions, and missing, garbled and malformed operating-point output. It runs ngspice at the resting points only, at tt, on the extracted adder and on two copies with a DC path that only RST held opens: the PMOS of reg_co1's RST inverter tied on (tests/faults/rest_register_reset_pmos_on.patch, the class of P18) and the NMOS of rst_inv1 tied on (tests/faults/rest_reset_buffer_nmos_on.patch). The healthy adder lies inside the band at both points, and the copies draw 137.1 uA and 204.5 uA, over 30,000 times their sums. On written waves it holds the window figure to means of 1999 and 2001 nA, unequal windows in both orders, a ramp and a partial level against their hand means, a DC path of 30 uA that opens in one DATA state only, windows that begin 1 ps after and 1 ps before the last crossing, a step that misses its check, gates still high at the release, and missing and garbled current.
