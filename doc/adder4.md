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
| RST | input | active high, forces every register to NULL |
| S0[3:0], S1[3:0] | output | registered sum rails |
| CO0, CO1 | output | registered carry-out rails |
| VDD, VSS | supply | 1.20 V at tt, 1.08 V at ss |

## Operation

The adder follows the four-phase NULL Convention Logic protocol. With KI high and every input at NULL, you apply a DATA set. The outputs are complete only once every input has arrived, because each sum rail needs all three inputs of its full adder. When every output is DATA, the next stage lowers KI, and you return every input to NULL. The registers hold their DATA while KI is low and the inputs are still DATA, and they return to NULL once both KI and their rail are low. KI rises again only when every output is NULL.

## Reset

RST clears the ten registers and nothing else. The threshold gates have no reset, and they return to NULL only when NULL reaches them through the carry chain. You must therefore hold RST high, with every input at NULL, until NULL has passed the whole adder. If RST falls earlier while KI is high, a register whose rail is still high sets again and the adder leaves reset with a stale DATA.

| Item | Value |
|---|---|
| Required RST high time at ss, after the inputs reach NULL | 4.0 ns |
| NULL latency at ss, schematic netlist, from 15 + 0 + 1 | 2.20 ns, last rail s0_3 |
| Logic depth of the NULL wavefront | at most 5 gate levels (4 carries and 1 sum) |

The latency comes from `make reset`, which runs `tclsh benches/reset.tcl ss`: ngspice at mos_ss, 1.08 V and 125 C on the generated SPICE netlist with the cells' schematics, the inputs moving from 15 + 0 + 1 to NULL with a 96.6 ps slew while RST rises, and KI held high. Latency is measured from the inputs' 50% point until the last of the 16 gate outputs falls below 10% of VDD. In the same run a copy whose RST fell 4.0 ns after the input edge kept every register at NULL, and a copy whose RST fell after 100 ps set S0[0] to S0[3] and CO1 again. The 4.0 ns figure allows for the wiring that the schematic netlist does not hold. It is to be restated from the extracted adder's NULL latency at ss when the adder is routed and extracted.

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
