# OVECIM real-number model

ovecim_model.sv is a SystemVerilog model of the macro for Icarus (`iverilog -g2012`). It stores 16 rows of weights, forms each product as the HFMC does (Out0 = x AND w0, Out1 = x AND w1), sums each product bit of the weight in its own ripple tree as the transistors do, and adds the two sums in the final adder (MACV = T0 + 2 T1). Every tree bit is timed on its own, so the ripples of successive levels overlap as they do in silicon. All delays and energies are reals read at run time from a parameter file, so the same source serves every corner.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | rising edge starts a cycle |
| we, re, ce | input | 1 each | write, read and compute, at most one high |
| wb2 | input | 1 | 2-bit weight mode of a compute, latched with we, re and ce |
| addr | input | 4 | row address |
| d | input | CHANNELS | write data |
| x | input | 2 x CHANNELS | inputs, x[2c+1:2c] for channel c |
| q | output | CHANNELS | read data, held until the next read |
| macv | output | $clog2(9 x CHANNELS + 1) | MAC value (7 bits at 8 channels, 9 bits at 32), macv[6:5] are 0 in 1-bit mode at 8 channels |

| Parameter | Default | Description |
|---|---|---|
| CHANNELS | 8 | channel count, a power of two |
| PARAMS | "model/typical.params" | parameter file, relative to the folder that vvp runs in |

Icarus accepts only a string literal for PARAMS in an instance, so pass the file name as a literal or through a macro (`-DMODEL_PARAMS="..."`).

## Cycle

The command pins (we, re, ce, wb2, addr, d) are sampled latch_ns after the rising edge. The products return to 0 at precharge_ns, which resets both trees and, after their delays, macv. At lbl_valid_ns a write stores d, a read drives q buffer_ns later, and a compute applies its weights, after which the products follow x with hfmc_ns of delay. Each tree alternates 14T and 28T levels from a 14T first level, so the levels at 8 channels are 14T, 28T and 14T, and at 32 channels 14T, 28T, 14T, 28T and 14T. The final adder is a ripple of fa28 cells with its own arcs. macv settles well before the next edge at every corner and holds after it until the trees reset.

| Compute | Weight bit 0 (Out0, T0) | Weight bit 1 (Out1, T1) | macv |
|---|---|---|---|
| wb2 low | row addr | 0 | T0 |
| wb2 high | row 2n, n = addr[3:1] | complement of row 2n + 1 | T0 + 2 T1 |

In a 2-bit compute the odd row is read on LBLB from the qb side of its cells, so a stored 0 gives weight bit 1. A pair that holds 2-bit weights therefore stores its odd row complemented. macv0 is T0 bit 0, which passes the final adder, and the final adder adds T0 bits 1 and up to T1. In 1-bit mode T1 is 0, so each T0 bit crosses the final adder on its sum from data arc and no carry ripples.

The energy drawn since time 0 accumulates in the real `energy_fj`, and `compute_start_ns` holds the time at which the last compute's LBLs became valid. Both can be read hierarchically.

## Full adder timing

Each full adder output is scheduled when an input changes. It takes the arc of the input that moved (table below), and the slower arc when data and carry move in the same time step. Inputs are compared with their values before the time step, so two products that land in separate delta cycles still count as a pair.

A sum that the carry turns low takes a falling arc in the 14T cells. The GDI sum discharges through the XNOR's pass devices back into the cell's data inputs and the wires that drive them, so it falls several times slower than it rises (at fast 0.45 against 0.09 ns at level 1 and 0.28 against 0.10 ns at the last level). This is the long carry of add4_14t: bits 1 to 3 rise on their data and fall when the carry arrives. The 28T cells drive their sum from an inverter, so their rising arc times both edges.

A new value lands no earlier than the value still in flight on the same output, and replaces it. A carry that arrives while the slow data arc is still settling inside the cell therefore cannot overtake it: the output is timed from its latest input plus its arc, or by the pending arc when that ends later. A pulse shorter than the arc in flight is not shown on the output, which is the usual inertial behaviour. A value due at the very time that an input changes lands before the new step replaces it, so the result never depends on the simulator's event order. The model keeps these times in whole ps, the precision at which Icarus schedules its delays.

At 2 channels with the round values of benches/model/known.params, products 1 and 3 raise T0 bit 2 0.55 ns after LBL valid, because bit 1's carry waits for its own data arc (0.45 ns after the products) although the bit-0 carry reaches it after 0.05 ns. Letting the carry arc overtake the data arc would give 0.35 ns. The cases in benches/model/known_answers.txt, with the reasoning for each, hold both orders of arrival: a carry that arrives while the data arc is in flight, and one that arrives after it has landed.

## Parameter file

The file holds one `name value` pair a line. Lines that start with `#` are comments. A missing file or a missing name stops the simulation with `$fatal`. Times are in ns and energies in fJ.

| Name | Meaning |
|---|---|
| precharge_ns, latch_ns, lbl_valid_ns | edge to products cleared, pins latched and LBL valid (the architecture's slow budget) |
| hfmc_ns | LBL fall to product rise, the latest of the four channels and both bits |
| buffer_ns | tree output to macv, the slowest edge of the slowest of the five buffers, also used for q |
| CELL_sum_from_data_ns | sum after one data input moves |
| CELL_sum_from_carry_ns | sum rising after the carry input moves, and in the 28T classes also falling |
| fa14_first_sum_fall_from_carry_ns, fa14_last_sum_fall_from_carry_ns | sum falling after the carry input moves, 14T classes only |
| CELL_carry_from_data_ns | carry after one data input moves |
| CELL_carry_from_pair_ns | carry after both data inputs move together |
| CELL_carry_from_carry_ns | carry after the carry input moves |
| hfmc_energy_fj, tree_energy_fj, final_energy_fj, buffer_energy_fj | supply energy per rising product, tree net, final adder net and macv bit |

CELL is fa14_first (level 1), fa28 (the middle levels), fa14_last (the last level) or fa28_final (the final adder). Both data inputs moving together leave the 14T cell's XOR node still, which makes its pair arc several times faster than its data arc. The tree nets that tree_energy_fj charges are every sum and carry output of a full adder, and the model bench divides the subtree's supply energy by the rises of exactly those nets. final_energy_fj is found in the same way from the final adder's supply and its six sums and four inner carries. The second tree idles in 1-bit mode and draws no energy in the model.

The model uses one buffer_ns for every macv bit. The seven macv_buf instances are alike, so the bench takes the slowest of them, which keeps the model on the safe side when their loads differ (bit 0 is driven from T0 through its level-3 route, the others from the final adder).

typical.params holds the typical corner and is the file that the controller bench reads. The model bench at typical compares its own values with it and prints the count of names that differ beyond the six printed digits (row model_params, which allows none). After a change to the tree, its cells or the subtree layout, write the file again:

```
signoff sim signoff/ovecim.toml model --corner typical
cp build/signoff/ovecim.sim.model/spec/model/typical/ovecim.params model/typical.params
```

## Model bench

`python3 -m measure.model` is the model's command bench. It runs the plain decks of benches/model/ in its run folder, reads their waveforms, writes ovecim.params there, and runs the model in Icarus.

| Deck | Circuit | Measures |
|---|---|---|
| hfmc.sp | four HFMCs with all products at 3 into the drawn subtree, loaded by its level-3 routes and add4_14t | hfmc_ns, both pair arcs, hfmc_energy_fj, tree_energy_fj |
| subtree_arcs.sp | the drawn subtree with its HFMCs, one arc a slot | the fa14_first and fa28 arcs |
| last_arcs.sp | the add4_14t of each tree, with the wires of its carries and sums in the drawn tree8, driven at its word inputs, with the top-level routes, add5_28t and the macv buffers | the fa14_last and fa28_final arcs, each buffer's rise and fall, final_energy_fj, buffer_energy_fj |
| tree.sp | eight HFMCs into both drawn tree8, add5_28t and the macv buffers, one vector a slot | delay from the latest LBL or LBLB fall to the last macv crossing of each vector |
| tree32.sp | 32 HFMCs into tree32 (four tree8, two add5x5_28t, add6_14t and seven macv buffers), one 1-bit vector a slot | the same delay, the MACV at the read time and the reset time |

The decks include the corner, the netlist under test and the kit's standard cells under the names corner.spice, netlist.spice and stdcell.spice, which the bench links into its run folder. It also writes tree8_parts.inc there, with the level-3 wires of the drawn tree8 (each subtree output's wire beyond the subtree's own, and the carry and sum wires of its add4_14t, from the extractions of tree8 and the subtree), the top-level and final adder routes of ovecim8 and the devices of macv_buf copied once a bit, so the decks follow the circuit files and the drawn tree. The arc slot stimuli (subtree_arcs_stimulus.inc, last_arcs_stimulus.inc) are generated from measure/model.py and committed. After a change to the slots, write them again with `python3 -m measure.model stimulus`. The tree deck's stimulus follows the vectors that each run chooses, so the bench writes it into the run folder. The tests fail when a committed file differs from the generator's output.

The decks need the flat extraction of subtree4, whose inner nets they probe by name (x01_c1 and so on), so the bench stops under `--schematic`.

The model first runs the known answers with known.params: 2-channel cases for each order of arrival, one case each at 8 and 32 channels whose delay holds only when every level takes the arcs of its own class, and two 8-channel cases in which a sum falls on a late carry, at the last level on its falling arc and at level 2 on the 28T cell's one sum-from-carry arc. It then ranks the vector classes of both modes with the corner's own parameters. A class is one vector of each set that differs only by swapping an adder's two operands, which the model times alike: 1,540 classes of 1-bit products and 1,186,570 classes of (Out0, Out1) pairs. The testbench times each vector from LBL valid to the last macv change, with an idle cycle after it so that the trees reset before the next.

measure/model_bound.py bounds the delay of every class from above. It follows each net's changes in whole ps through every full adder, with the model's own scheduling rules, and a net with more than six changes falls back to an arrival bound that takes the slowest arc of every stage from its inputs' last changes. The model times every 1-bit class, and the 2-bit classes from the highest bound down, 5,000 at a time, until no class left has a bound that reaches the slowest delay found (up to 60,000 classes). A fixed random sample of 3,000 2-bit classes is timed as well, and the bench counts every timed class whose bound lies below the model (bound_misses) and every class whose bound exceeds the model's maximum but which was not timed (model_untimed_1b, model_untimed_2b). At typical 1,731 2-bit classes tie at the maximum of 2.705 ns, and 4,729 are timed.

For each mode the transistors run the model's slowest classes (ties in order of MACV, up to ten), the unit-delay critical vector of measure/model_search.py, and the model's slowest of the 20 highest bounds of eight more rankings, each with the arcs of one class (fa14_first, fa28, fa14_last, fa28_final) scaled by 0.8 or 1.2. The 1-bit vectors also include a fixed list of the transistors' own slow vectors (SLOW_1B in measure/model.py: 02213323, 33322030, 23330311, 11123233 and 32221330), whose subtree sums carry through all four cells of add4_14t. No ranking of the model picks them, and at every corner they are the slowest of the 1-bit vectors run. A transistor vector that none of these choices reaches is not run. The bench writes the slots into the run folder (tree_stimulus.inc), 11 ns for each vector: a 7 ns window, as long as the macro allows from LBL valid to the capture edge, and 4 ns of reset. Both delays run from the latest LBL or LBLB fall to the last macv crossing, and delay_error_pct and delay_error_2b_pct compare the model's maximum with the transistors' maximum over those vectors. A slot whose MACV is wrong at the end of its window counts the whole window, and the bench stops when the trees have not reset to 0 before a slot.

| Figure | Meaning |
|---|---|
| delay_error_pct | model maximum against transistor maximum, in % of the transistor delay, 1-bit |
| model_delay_ns, transistor_delay_ns | the two maxima, 1-bit |
| delay_error_2b_pct, model_delay_2b_ns, transistor_delay_2b_ns | the same for 2-bit computes |
| unit_delay_2b | unit-delay length of the 2-bit critical vector |
| model_ties, model_ties_2b | classes within 0.5 ps of the model's maximum |
| transistor_vectors | vectors run on transistors, both modes |
| tied_vectors_run | transistor vectors among the ties |
| model_timed_1b, model_timed_2b | classes timed in the model |
| model_untimed_1b, model_untimed_2b | classes whose bound exceeds the model's maximum but which were not timed |
| bound_misses | timed classes whose bound lies below the model's delay |
| known_answer_misses | known-answer cases more than 1 ps from their answer |
| stale_params | names of typical.params that differ from this run (typical only) |
| buffer0_ns to buffer6_ns | slowest edge of each macv buffer |
| all_threes_32ch | MACV of the 32-channel model with every product at 3 |
| model_energy_32ch_fj | energy of the 32-channel model over that run |
| outcome_check_8ch_ps | outcome method at 8 channels against every 1-bit class timed in the model |
| worst_32ch_open | 32-channel pairs that could pass the model's worst case unchecked, and listed classes where the model and the outcome method differ |
| tree32_wrong_sums, tree32_all_threes | wrong MACVs of tree32 over its vectors, and its MACV with every product at 3 |
| tree32_delay_ns, tree32_model_delay_ns | transistor and model maxima over the tree32 vectors |
| tree32_error_pct | model maximum against transistor maximum, in % of the transistor delay |
| tree32_reset_ns | longest time from the LBL rise to the last macv fall in a tree32 slot |

The all-threes vector is among the longest in full adder units but not in time. Its 28T sums rise early while their carries form, and at fast that early value reaches macv before the carries arrive.

### 32 channels

At 32 channels the classes cannot be listed (about 7e11 by the mirror rule), so measure/model_outcome.py builds the model's worst case from outcome sets. The outcome set of tree8 holds every distinct way in which its five outputs change over the 65,536 product vectors (595 at typical), each with the first vector that gives it. Every unordered pair of them passes the level-4 adder, which gives the outcome set of 16 channels (59,081 at typical). The pairs of that set meet in the level-5 adder by branch and bound. Each outcome is bounded against the widest outcome, whose bits change at the latest time that any outcome shows, and no pair can pass the slower bound of its two halves. A fixed sample of 100,000 pairs and an ascent that times one half of the best pair against every outcome then find a slow pair. When that pair reaches the bound, the search is over. Otherwise the pairs of the outcomes still above it are bounded and timed, up to 5,000,000, and the rest count in worst_32ch_open. At every corner the sample itself reaches the bound.

tree32 has no final adder. In a 1-bit compute the final adder passes each T0 bit on its sum from data arc, so the 32-channel model of tree32 is the model with that arc at zero (tree32.params in the run folder). The method runs on the same code from 2-channel adders at 8 channels, where its answer is compared with every 1-bit class timed in the model (outcome_check_8ch_ps). The slowest classes that it lists are timed in the model at 32 channels, and worst_32ch_open also counts those whose delay differs from the outcome method.

The transistors run all zeros, all threes, the model's two slowest 32-channel classes and three fixed vectors (a ramp, 31 + 1 through the whole last adder and one vector drawn from default_rng(32)) in slots of a 7 ns window and a 5 ns reset. A MACV still wrong at the end of the window, where the macro reads macv, counts the whole window. tree32_error_pct compares the model's maximum over these vectors with the transistors' maximum over the same vectors.
