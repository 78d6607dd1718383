# OVECIM real-number model

ovecim_model.sv is a SystemVerilog model of the macro for Icarus (`iverilog -g2012`). It stores 16 rows of weights, forms each product as the HFMC does (p = w AND x), and sums the products in the same ripple tree as the transistors. Every tree bit is timed on its own. A full adder output changes after its latest input plus the delay of the arc that input takes through the cell, so the ripples of successive levels overlap as they do in silicon. All delays and energies are reals read at run time from a parameter file, so the same source serves every corner.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | rising edge starts a cycle |
| we, re, ce | input | 1 each | write, read and compute, at most one high |
| addr | input | 4 | row address |
| d | input | CHANNELS | write data |
| x | input | 2 x CHANNELS | inputs, x[2c+1:2c] for channel c |
| q | output | CHANNELS | read data, held until the next read |
| macv | output | $clog2(3 x CHANNELS + 1) | MAC value (5 bits at 8 channels, 7 bits at 32) |

| Parameter | Default | Description |
|---|---|---|
| CHANNELS | 8 | channel count, a power of two |
| PARAMS | "model/typical.params" | parameter file, relative to the folder that vvp runs in |

Icarus accepts only a string literal for PARAMS in an instance, so pass the file name as a literal or through a macro (`-DMODEL_PARAMS="..."`).

## Cycle

The command pins (we, re, ce, addr, d) are sampled latch_ns after the rising edge. The products return to 0 at precharge_ns, which resets the tree and, after its delays, macv. At lbl_valid_ns a write stores d, a read drives q buffer_ns later, and a compute applies the row's weights, after which the products follow x with hfmc_ns of delay. The tree is 14T at its first and last levels and 28T between, which gives one 28T level at 8 channels and three at 32. macv settles well before the next edge at every corner and holds after it until the tree resets.

The energy drawn since time 0 accumulates in the real `energy_fj`, and `compute_start_ns` holds the time at which the last compute's LBLs became valid. Both can be read hierarchically.

## Parameter file

The file holds one `name value` pair a line. Lines that start with `#` are comments. A missing file or a missing name stops the simulation with `$fatal`. Times are in ns and energies in fJ.

| Name | Meaning |
|---|---|
| precharge_ns, latch_ns, lbl_valid_ns | edge to products cleared, pins latched and LBL valid (the architecture's slow budget) |
| hfmc_ns | LBL fall to product rise |
| buffer_ns | tree output to macv, also used for q |
| CELL_sum_from_data_ns | sum after one data input moves |
| CELL_sum_from_carry_ns | sum after the carry input moves |
| CELL_carry_from_data_ns | carry after one data input moves |
| CELL_carry_from_pair_ns | carry after both data inputs move together |
| CELL_carry_from_carry_ns | carry after the carry input moves |
| hfmc_energy_fj, tree_energy_fj, buffer_energy_fj | supply energy per rising product, tree net and macv bit |

CELL is fa14_first (level 1), fa28 (the middle levels) or fa14_last (the last level). When data and carry move at the same time, the slower arc is taken. Both data inputs moving together leave the 14T cell's XOR node still, which makes its pair arc several times faster than its data arc.

typical.params was written by the model bench at the typical corner and is the file that the controller bench uses. To write it again, run the bench at typical and copy ovecim.params from its run folder:

```
signoff sim signoff/ovecim.toml model --corner typical
cp build/signoff/ovecim.sim.model/spec/model/typical/ovecim.params model/typical.params
```

## Model bench

`python3 -m measure.model` is the model's command bench. At each corner it measures the arcs above on block decks of the drawn subtree with its HFMCs and of add4_14t with the macv buffers, writes ovecim.params in its run folder, and compares the model with the transistors on the critical vector.

The critical vector is found in two steps. A unit-delay search over all 65,536 product vectors, with one unit for every full adder output, finds the vectors that cross the most adders (six at 8 channels). The model then times one vector of each mirror class of these (vectors that differ only by swapping the two operands of an adder), and the slowest, with ties going to the larger sum, is run through eight HFMCs into tree8 on transistors. Both delays run from the LBL fall to the last macv crossing.

| Figure | Meaning |
|---|---|
| delay_error_pct | model against transistors on the critical vector, in % of the transistor delay |
| model_delay_ns, transistor_delay_ns | the two delays |
| critical_units, critical_sum | full adders crossed and MAC value of the critical vector |
| all_threes_32ch | MACV of the 32-channel model with every product at 3 |
| model_energy_32ch_fj | energy of the 32-channel model over that run |

The all-threes vector is among the longest in full adder units but not in time. Its 28T sums rise early while their carries form, and at fast that early value reaches macv before the carries arrive, which would compare the model with a hazard instead of a path.
