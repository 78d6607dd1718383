# OVECIM

OVECIM is an 8-channel digital-domain SRAM compute-in-memory column macro for the IHP SG13G2 PDK at 1.2 V. It stores 16 rows of 1-bit weights in double-bit 6T cells with split wordlines (WL, RWL, HWL), or pairs of rows that hold 2-bit weights. In one 100 MHz cycle it multiplies eight 2-bit inputs by the weights of one row or pair in High-bit Full-precision Multiply Cells (HFMC) and sums the products in channel-wise adder trees, returning an exact 7-bit MACV. The tree interleaves full-swing GDI full adders of 16 devices (fa14, first and last levels) with static CMOS 28T full adders (middle level). The architecture follows A. Guo et al., "A 28nm 64-kb 31.6-TFLOPS/W Digital-Domain Floating-Point-Computing-Unit and Double-Bit 6T-SRAM Computing-in-Memory Macro for Floating-Point CNNs" (ISSCC 2023), as reproduced in "A 65nm In-Memory Computing Macro with Enhanced Channel-Wise Adder Tree Architecture" (sections 3.1 to 3.5).

```
          addr[3:0] we re ce wb2       clk
                 |                      |
          +------v------+        +------v------+
          | row_driver  |<-wlen--|  phase_gen  |--pchb--+
          +--+---+---+--+        +-------------+        |
        wl/rwl (16+16)  hwl                             |
             |      |                                   |
   +---------v------v-----------------------------------v------+
   | channel 0 ... channel 7                                   |
   |   8 dbcells (16 rows) on LBL/LBLB, lbl_periph, hfmc       |
   +----+---------------------------------------+--------+-----+
        | GBL/GBLB                   Out0 (2x8) |        | Out1 (2x8)
   +----v-----------------------+   +-----------v--+  +--v-----------+
   | gbl_io x8                  |   | tree8 (T0)   |  | tree8 (T1)   |
   | precharge, write and input |   | subtree4 x2, |  | subtree4 x2, |
   | drivers, read sense -> q   |   | add4_14t     |  | add4_14t     |
   +----^-----------------+-----+   +------+-------+  +--+-----------+
        | d[7:0] x[15:0]  | q[7:0]         |  add5_28t   |
                                           +----->+<-----+
                                                  | T0 + 2 T1
                                            macv_buf x7
                                                  | macv[6:0]
```

## Status

The whole macro runs on transistors in both weight modes. Every block of the plan is a hand-written subcircuit in circuits/, and the macro bench writes the 16-row pattern (rows 8 to 15 as four pairs of 2-bit weights), computes 19 MACVs with 1-bit weights and 6 with 2-bit weights, reads two rows back and measures standby at all five sign-off corners with no wrong MACV and no wrong read. Both tree8 sum trees are drawn (layout/tree8.py), with the four-channel subtree placed twice and add4_14t between them, and so is an all-28T twin of the subtree for the stretch comparison. Each passes DRC and LVS, and every macro, subtree, cosim and model bench simulates their extractions. The drawn trees hold 720 of the macro's 2,958 devices (24%); the array, periphery, HFMCs, add5_28t and the buffers are schematics with estimated wire loads. The precharge is shown to wait for the wordlines: the channel and macro benches time pchb against the last of the 33 WL, RWL and HWL lines in every cycle. The keeper's share of the read current is held on both local bitlines, the energy figure of the specification averages every compute of both modes, and each macv buffer is timed against its 0.3 ns budget. The configurations of the drawn blocks, signoff/subtree4.toml and signoff/tree8.toml, end SIGNOFF PASS. The real-number model (model/ovecim_model.sv) follows the transistors within the specification's 20% at every corner in both modes, and the controller (rtl/ovecim_ctrl.sv, described in rtl/README.md) passes its self-checking bench with 1-bit, 2-bit and refused commands, its reset test, one co-simulated macro run with a 2-bit compute and the stock OpenROAD flow at slow and fast. The datasheet is doc/datasheet.md.

Every binding row of the specification is met. One row of the project's own, energy_vdd (at most 1.1 pJ per compute cycle from vdd at typical), is missed at 1.166 pJ and stands in signoff/pending, so `signoff run signoff/ovecim.toml` is expected to end SIGNOFF OPEN and a release is not cut. Of the two stretch rows, mac_0v9 is met and interleave_fom is missed at 0.97 (see below). signoff/pending also lists two items that signoff does not judge because they are not rows (fa14 and cpu_budget). The tree's cells are sized for energy with the 0.9 V stretch row in view (design notes, Energy of both modes and Drawn tree), and every energy row with the tree drawn is met. The whole sign-off run is over the plan's CPU budget (see CPU time). The full adder of levels 1 and 3 (fa14) has 16 devices, not the 14 of the specification. Three 14-device forms were simulated on the cells bench, and each gave wrong sums (the first at typical and slow, the second at fs and, once widened, at slow and -20 C, the third at sf). The design notes record each form and where it failed. Other 14-device forms were not tried. The 32-channel tree (tree32: four tree8, two add5x5_28t and add6_14t) runs on transistors in the model bench at every corner, with the drawn tree8 and estimated routes above it, against the model's 32-channel worst case.

## Results

Every figure below comes from a `.ci/run` on a clean clone of commit 54cefa2 with an empty HOME. That run's `signoff run signoff/ovecim.toml` ran every bench at every corner and sample that its row names, with the kit's models and fixed mismatch seeds. Every macro, cosim and model bench simulates the extracted layouts of both drawn tree8 instances, which the Netlist column calls "extracted tree", and the subtree bench those of the subtree and its twin ("extracted subtree"), capacitance only, with every other block a schematic with estimated wire loads. The bitcell, channel, fight, keeper and cells benches use no subtree and are schematic only. The datasheet (doc/datasheet.md) gives the macro figures at every corner.

| Row | Limit | Figure | Corner | Netlist |
|---|---|---|---|---|
| mac_typical | 0 wrong MACVs | 0 (both modes) | typical | extracted tree |
| all_threes | MACV = 24 | 24 | typical | extracted tree |
| mac_corners | 0 wrong MACVs | 0 at every corner (both modes) | all five | extracted tree |
| memory_pattern | 0 wrong reads | 0 at every corner | all five | extracted tree |
| mac_delay | at most 7 ns | 4.84 ns | slow | extracted tree |
| mac_energy | at most 3 pJ | 2.62 pJ (mean over the 19 1-bit and 6 2-bit computes) | typical | extracted tree |
| read_snm | at least 80 mV (mean minus 3 sigma) | 147.9 mV | worst of slow, fast, sf, fs at 1.08 V, -20 and 85 C (fast, 85 C), 100 samples | schematic |
| write_margin | at least 100 mV (mean minus 3 sigma) | 286.0 mV | worst of the same (slow, -20 C), 100 samples | schematic |
| tree_high | above 80% | 99.12% | slow, -20 and 85 C, 50 samples | extracted subtree |
| tree_low | below 20% | 0.53% | slow, -20 and 85 C, 50 samples | extracted subtree |
| tree_sums | 0 wrong sums | 0 | slow, -20 and 85 C, 50 samples | extracted subtree |
| channel_mismatch | 0 wrong products | 0 (both modes) | slow, sf, fs, 10 samples | schematic |
| standby_leakage | at most 2 uA | 1.02 uA (vddc) | fast | extracted tree |
| subtree_sums (signoff/subtree4.toml) | 0 wrong sums | 0 | typical, slow, fast | extracted subtree |
| model_delay | within 20% | 14.68% (the model's maximum over every 1-bit class against the transistors' maximum over its slowest, tied, unit-delay and scaled vectors and the fixed list of slow 1-bit vectors, the model early) | worst of all five (fast) | model against the extracted tree |
| model_32 | MACV = 96 | 96 | typical | model |
| controller_bench | 0 failures | 0 (9,337 checks, 201 refused commands) | Icarus | RTL and model |
| controller_reset | 0 unknown outputs | 0 | Icarus | RTL |
| cosim | 0 wrong MACVs | 0 (and 0 wrong reads, 0 wrong error flags) | typical | RTL in d_cosim around the extracted tree |
| flow_violations | 0 | 0 | stock flow | routed controller |
| flow_slack_slow | at least 0 ns | 0.041 ns | slow Liberty, 5% derate | routed controller |
| flow_slack_fast | at least 0 ns | 0.151 ns | fast Liberty, 5% derate | routed controller |
| mac_0v9 (stretch) | 0 wrong sums | 0, met | typical at 0.9 V, 50 samples | extracted subtree |
| interleave_fom (stretch) | at least 1 | 0.97, missed | typical | extracted subtree against the extracted all-28T twin, each on its own HFMCs and supply |

signoff/subtree4.toml also passes DRC and LVS of the drawn subtree and its twin (5,873 um2 each) and twin_sums (0 wrong sums of the twin at typical), and signoff/tree8.toml passes DRC and LVS of tree8 (13,825 um2) and tree8_sums (0 wrong sums at typical, slow and fast, the slowest word settled 2.68 ns after its products at slow). The configuration also holds rows of the project's own, met in the same run:

| Row | Limit | Figure | Corner |
|---|---|---|---|
| cells_truth | 0 wrong adder output bits | 0 | all five |
| cells_levels | settled adder outputs within 10% of a rail | 0.39% | all five (worst at slow) |
| write_low | fight level of a written LBL or LBLB at most 20 mV, a static bound with the old low node held | 16.8 mV (worst of 100 samples) | sf |
| keeper_share | keeper current at most 20% of the reading cell's, on LBL and on LBLB | 10.71% (LBLB; LBL 10.69%, worst of 100 samples) | sf |
| standby_total | vdd and vddc together at most 2 uA | 1.77 uA (vdd 0.75, vddc 1.02) | fast |
| energy_vdd | vdd energy per 1-bit compute cycle at most 1.1 pJ | 1.155 pJ, missed, in signoff/pending (phase_gen 0.42, row_driver 0.29, the eight gbl_io 0.46 pJ, from `make energy`, doc/energy.md) | typical |
| all_threes_2b | MACV = 72 for a 2-bit compute with every weight and input at 3 | 72 | typical |
| energy_1b | energy per 1-bit compute cycle with both trees and add5_28t at most 2.5 pJ | 2.34 pJ | typical |
| energy_2b | energy per 2-bit compute cycle at most 3.7 pJ, the limit with the tree drawn | 3.51 pJ | typical |
| energy_pattern | mean over the pattern's computes at most 2.8 pJ, the limit with the tree drawn | 2.62 pJ | typical |
| buffer_delay | slowest macv_buf edge into the macro pin's load at most 0.3 ns | 0.148 ns | all five (worst at slow) |
| channel_typical | 0 wrong products of one channel in both modes, nominal sample | 0 | typical |
| model_known_answers | 0 misses | 0 | typical |
| model_params | 0 stale values | 0 | typical |
| model_delay_2b | model within 20% of the transistors on the slowest 2-bit vectors | 14.52% (the model's maximum over every 2-bit class whose bound reaches it, against the transistors' maximum over the same kinds of vectors) | worst of all five (fast) |
| model_untimed_1b, model_untimed_2b | classes whose bound exceeds the model's maximum but which the model did not time, 0 | 0 and 0 | all five |
| model_bound | sampled classes whose bound falls below the model's own delay, 0 | 0 | all five |
| tree32_sums | wrong MACVs of tree32 on 32 HFMCs, 0 | 0 | all five |
| tree32_all_threes | MACV of tree32 with every product at 3 is 96 | 96 | typical |
| tree32_delay | latest LBL fall to the last macv crossing of tree32 at most 6.5 ns | 5.63 ns | slow |
| tree32_model | the 32-channel model's maximum within 20% of tree32's over the same vectors | 18.21% | all five (worst at fast) |
| tree32_worst_case | 32-channel classes that could pass the model's worst case unchecked, 0 | 0 | all five |
| outcome_check | the outcome-set method against every timed class at 8 channels, at most 0.5 ps apart | 0 ps | all five |
| cosim_reads, cosim_errors | wrong reads and wrong error flags of the co-simulated run, 0 | 0 and 0 | typical |
| macv_hold | macv holds at least 0.3 ns after the capturing edge | 1.18 ns | fast |
| channel_lbl_valid | 1-weight LBL or LBLB at 50% within 3.0 ns of the edge | 2.93 ns | slow, sf, fs, 10 samples (worst at slow) |
| pchb_margin_channel | the last of the 33 WL, RWL and HWL lines at 10% of the supply at least 100 ps before pchb at half of it, every cycle | 196.9 ps | slow, sf, fs, 10 samples (worst at fs) |
| pchb_margin_macro | the same margin over every cycle of the macro pattern | 105.8 ps | all five (worst at fast) |

The targets that applied before the tree was drawn (a 1-bit cycle of at most 2.25 pJ, a 2-bit cycle of at most 3.3 pJ and a mean of at most 2.52 pJ) were met but for the 2-bit cycle (3.33 pJ) before the drawing. With the tree drawn and widened for the 0.9 V stretch row, the same cycles took 2.25, 3.51 and 2.58 pJ on the pattern of that time, inside the limits of the rows above (design notes, Drawn tree). The two 1-bit computes of the long carry through add4_14t, added to the pattern since, bring the 1-bit cycle to 2.34 pJ and the mean to 2.62 pJ.
 signoff judges rows, so the fa14 and cpu_budget items of signoff/pending, which are not rows, do not enter its verdict.

## Tools

You need the sign-off command `signoff` on the build machine, together with ngspice (with its d_cosim bridge to Icarus), KLayout, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest, and GNU make. The datasheet plots need matplotlib, which `make plots` installs. `signoff run signoff/ovecim.toml` judges every row of the specification, `signoff run signoff/subtree4.toml` the drawn subtree and its twin, and `signoff run signoff/tree8.toml` the drawn tree8. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Use

Run the tests of the measurement code:

```
make test
```

Run the macro bench at typical and print its figures (about 15 minutes on one core):

```
make macro
```

Both commands install the Python packages they need first, and `make macro` draws the tree first. `make layout` writes the GDS of the subtree, its twin and tree8 to build/gds (subtree4.gds, subtree4_28t.gds and tree8.gds), and `make layout-png` renders them to doc/subtree4_layout.png, doc/subtree4_28t_layout.png and doc/tree8_layout.png. `make signoff` runs the whole sign-off. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, and `make seeds` runs the macro on three fixed mismatch seeds at slow, sf and fs. Both record their results in doc/crossings.md and are not part of CI. `make stimulus` writes the generated pin sources of the macro and channel benches and the command files of the cosim bench again after a change to measure/pattern.py or measure/cosim.py.

## Benches

| Bench | Circuit | Figures |
|---|---|---|
| macro | ovecim8 driven through sg13g2_buf_2 cells, pins switching 0.4 ns after each edge, macv and q loaded by sg13g2_inv_1 inputs, 16 writes (pairs 4 to 7 hold 2-bit weights, odd rows complemented), 8 computes, a read, 8 computes, 7 computes with the changes to 2-bit and back (6 in 2-bit mode, one with addr0 high), 2 computes on the all-ones row whose carry runs through all of add4_14t, a read with wb2 high, 3 read-backs of the rows that the computes leave partly unseen, an idle cycle and 30 ns with clk stopped | wrong_macv (both modes), all_threes_macv, all_threes_2b_macv, wrong_reads, lbl_to_macv_ns (both modes, from the latest LBL or LBLB to the last crossing of any macv bit before the capture edge, the whole slot for a sum that is wrong there), lbl_valid_ns (the whole cycle for a 1-weight bitline that never falls), energy_pj (every compute of both modes), energy_1b_pj, energy_2b_pj, energy_vdd_pj (1-bit computes), pin_drive_pj (the whole bench-supply energy of the pin buffers), standby_ua (vddc), standby_vdd_ua, standby_total_ua, macv_hold_ns (from the setup point, 0.5 ns before the capture edge), pchb_margin_ps, replica_lag_ps |
| channel | one channel read through its own phase_gen, row_driver and gbl_io, the other seven channels as estimated loads, 17 cycles with the racing mode changes and five 2-bit computes (both lines falling, each line held high, a 1-bit compute and a read right after LBLB fell), ending at the last capture edge | wrong_products (Out0 plus twice Out1), lbl_valid_ns (LBL and LBLB, the whole cycle for one that never falls), pchb_margin_ps (the last of the 33 WL, RWL and HWL lines at 10% of the supply to pchb at half of it, smallest over every cycle), replica_lag_ps |
| bitcell | two half-cell VTCs with both pass gates open and both write sides, DC | read_snm_mv, write_margin_mv |
| fight | a write through gbl_io and the HWL switch into a cell whose old low node is held, on LBL and on LBLB, read before the cell could flip, so the figure is a static bound | write_fight_mv |
| keeper | LBL forced from the supply down to half of it, with and without a cell reading through its RWL gate, then in a second sweep of the same sample LBLB with and without the odd row reading through its WL gate, DC | keeper_share_pct (the larger side), keeper_share_lbl_pct, keeper_share_lblb_pct, read_lbl_ua, read_lblb_ua |
| subtree | four hfmc into subtree4 loaded by add4_14t, 8 vectors of 5 ns, with twin = 1 also the drawn all-28T twin on four HFMCs of its own, from the same drivers, each subtree with its HFMCs on a supply of its own | wrong_sums, high_level_pct, low_level_pct, tree_delay_ns, tree_power_uw, and with twin = 1 interleaved_delay_ns, interleaved_power_uw, twin_delay_ns, twin_power_uw (each power with its HFMCs, from 1.5 ns on), twin_wrong_sums, fom_ratio |
| cells | fa14, fa28, the ripple adders and one macv_buf into the macro pin's load through their truth tables | wrong_entries, worst_level_pct, buffer_delay_ns |
| model (command) | plain decks in benches/model of the drawn subtree with its HFMCs, the last adders, add5_28t and macv_buf, which measure the corner's arcs; the model in Icarus on every 1-bit class and on every 2-bit class whose class bound reaches the best delay found; eight HFMCs into both tree8, add5_28t and the buffers on the model's slowest vectors of each mode with up to ten ties, the unit-delay critical vectors, the slowest vectors of rankings with each arc class scaled by 0.8 and 1.2 and a fixed list of five slow 1-bit vectors of the transistors; known answers at 2, 8 and 32 channels; the model's 32-channel worst case built from the outcome sets of tree8 (measure/model_outcome.py), and 32 HFMCs into tree32 on it, all zeros, all threes and three fixed vectors | tree32_wrong_sums, tree32_all_threes, tree32_delay_ns, tree32_error_pct, worst_32ch_open, outcome_check_8ch_ps, delay_error_pct, delay_error_2b_pct, model_untimed_1b, model_untimed_2b, bound_misses, known_answer_misses, stale_params, all_threes_32ch, every stage delay and energy |
| controller (command) | the controller around the model in Icarus with 1-bit and 2-bit commands and refused ones, each expected MACV, read and refusal taken from the bench's own record of what each row holds and the mode of the write that stored it, and a reset test from unknown inputs | failures, checks, refusals, unknown_outputs |
| cosim | the controller in d_cosim (Icarus) around the transistor ovecim8, 21 cycles of write, compute and read in both modes, with one refused compute | wrong_macv, wrong_reads, wrong_errors |
| flow (command) | the stock OpenROAD flow on ovecim_ctrl, timed at slow and fast one corner at a time with a 5% derate | violations, slack_slow_ns, slack_fast_ns |

signoff/subtree4.toml runs the subtree bench alone on the extracted subtree at typical, slow and fast, and its twin run at typical, after DRC and LVS of both cells. signoff/tree8.toml runs the tree8 bench on the extracted tree8 at typical, slow and fast after DRC and LVS: sixteen product drivers and a macv buffer on each output, five vectors (all ones, two carries through all of add4_14t and one through each add3_28t) with 4 ns of reset before each, and the figures wrong_sums (a word not at its sum at its read time or not at 0 after its reset), delay_ns and reset_ns.

The expected MACVs and read data come from the pattern in measure/pattern.py, which also writes the pin sources of the macro and channel benches. The macro and channel benches skip the operating point and start from the bitcell and mode-latch states set by .ic, because the operating point alone took longer than 60 ns of transient.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project. Its first lines say that it is a deliberate test bug.

| Fault | Slip | Caught by |
|---|---|---|
| add3_carry_wrong_bit | the third full adder of add3_28t takes its carry from bit 0 instead of bit 1 | cells_truth (signoff/ovecim.toml) |
| subtree_carry_wrong_bit | the same slip in the drawn subtree, in its schematic and its layout alike, so that LVS still matches | subtree_sums (signoff/subtree4.toml) |
| subtree_metal2_spacing | the gate columns of the layout script move 0.15 um towards the drain columns | drc (signoff/subtree4.toml) |
| tree8_level3_swapped | the level-3 routes of bit 0 are swapped, so that the high subtree's s0 reaches input a of the last adder and the low subtree's s0 its input b | lvs (signoff/tree8.toml) |
| fa14_xnor_partner_missing | the PMOS partner of the XNOR transmission gate in fa14 is left out | cells_levels (signoff/ovecim.toml) |
| macv_buf_output_gate_on_input | the gates of the macv buffer's output stage are written on the buffer input instead of its inner node, so every macv bit is inverted | cells_truth (signoff/ovecim.toml), on the cells deck |
| macv_buf_first_pmos_swapped | the width and length of the macv buffer's first-stage PMOS are swapped, so every falling macv edge is late | buffer_delay (signoff/ovecim.toml), on the cells deck |
| row_driver_pair_swapped | the two gate chains that steer addr0 in a 2-bit compute drive each other's predecode, so a pair raises RWL of its odd row and WL of its even row | channel_typical (signoff/ovecim.toml) |
| ctrl_capture_early | the controller captures macv at the edge that registers the compute, one cycle early | controller_bench (signoff/ovecim.toml) |

## Layout

layout/tree8.py, a klayout.db script, draws the subtree, its all-28T twin and tree8. It places the kit's sg13_lv PCells one at a time from a device table of each full adder and routes them by explicit coordinates. Each adder lies in a strip with its NMOS on the left and its PMOS in one NWell on the right. Shared source and drain strips are strapped on Metal1, rail terminals run straight to their rail, and every other terminal rises on a Metal2 column to a Metal3 track of its net.

The subtree (148 devices) has three rows: the three add3_28t bits side by side in the middle, and each add2_14t bit over or under the add3_28t bit that it feeds. The level-1 nets join their two rows on Metal4 risers, the add3_28t carries run between neighbouring cells, and the two add2_14t carries lie a row apart. The rails of every row are strapped on Metal2 at both ends. The block is 132.5 um by 44.3 um (5,873 um2). The twin is drawn from the same rows with fa28 cells in place of the fa14 cells (196 devices, the same outline).

![subtree4 layout](doc/subtree4_layout.png)

tree8 (360 devices, 132.5 um by 104.3 um) places the subtree's own cell twice with the add4_14t row between them, and each of the eight level-3 nets rises on Metal4 at a fixed x from its subtree output to the add4_14t input.

![tree8 layout](doc/tree8_layout.png)

## Crossings and seeds

`make crossings` ran the bitcell, cells, subtree, channel, fight and keeper benches at slow and cold (ss, 1.08 V, -20 C), fast and hot at low supply (ff, 1.08 V, 85 C) and with the passives against the transistors (ss with res and cap at bcs, ff at 1.32 V with them at wcs) on the sources of commit 25248b2, with the channel bench's 2-bit computes and pchb margin and the keeper bench's LBLB sweep. Every row of crossings/ovecim.toml but the stretch row interleave_fom was met there. An earlier run on the same benches found two failures, which the design notes record: the channel bench at a 100 ps step stopped at ss, 1.08 V, -20 C, and the keeper bench lost its cells when it released LBL at ff, 1.08 V, 85 C. `make seeds` ran the macro at slow, sf and fs on three fixed mismatch seeds, with its 1-bit and 2-bit computes, with no wrong MACV and no wrong read (LBL or LBLB valid to MACV settled at most 3.90 ns, at slow). That run was on the circuits of the 2-bit release (commit 8c3aba8) at the macro's old 50 ps step, and it was not repeated after the wordline replica's pull-up changed. Its signoff sim calls exit with 1, because the standby rows (judged at fast) are not measured at those corners, where the macro bench prints no standby figure until both currents have settled. Both records are in doc/crossings.md. Neither was repeated after the tree's cells were sized again or the tree was drawn; the sign-off run covers slow at -20 C and 85 C with its mismatch samples, but not the crossings. `make energy` runs the energy bench at typical and writes doc/energy.md, which holds the split of this release.

## CPU time

The last `.ci/run`, on a clean clone of commit 54cefa2 with an empty HOME and only the system's own tools on PATH, took 339.5 CPU minutes (20,244 s of user and 128 s of system time of the whole run, from `/usr/bin/time`) and 45.3 minutes of wall time on 8 cores. It passed the 433 tests, `signoff run signoff/ovecim.toml` ended SIGNOFF OPEN with energy_vdd open in its spec phase (2,510 s of wall time) and all seven planted faults caught (103 s), and `signoff run signoff/subtree4.toml` and `signoff run signoff/tree8.toml` ended SIGNOFF PASS. A second clean-clone run, of commit 0ac8d10, which changes only documents, took 242.6 CPU minutes (14,475 s of user and 79 s of system time) and 32.8 minutes with the same verdicts, so the CPU time of one run varies by about a third on this machine. The run of commit f4b2e9d, before the fixed list of slow vectors, the 7 ns window of every tree slot and the two computes of the long carry, took 307.4 CPU minutes and 41.9 minutes. The run of commit 8b6815f, with the drawn tree but before tree32, took 288.6 CPU minutes and 49.5 minutes with two other simulations on the machine, and the run of commit a4611e1, before the tree was drawn, 231.6 CPU minutes and 35.0 minutes (design notes, Bench steps and CPU, The model's worst case and 32-channel tree). tree32 runs inside the model bench and adds about 7 CPU minutes a corner.

The table splits the spec phase of the run of commit 8b6815f by bench. Each figure is the sum of the runs' wall times, taken from the first and last file times of each run's folder, with more jobs than cores, so it is well above the CPU that the same runs take on an idle core.

| Bench | Runs | Minutes | Longest run |
|---|---|---|---|
| macro | 5 | 106.8 | 22.8 min |
| model | 5 | 70.3 | 14.8 min |
| channel | 31 | 65.6 | 2.4 min |
| subtree | 151 | 29.3 | 0.8 min |
| fight | 100 | 21.1 | 0.4 min |
| cosim | 1 | 17.7 | 17.7 min |
| keeper | 100 | 17.6 | 0.2 min |
| bitcell | 800 | 17.5 | below 0.1 min |
| flow | 1 | 7.9 | 7.9 min |
| cells | 5 | 2.4 | 0.6 min |
| controller | 1 | below 0.1 | a few seconds |
| Total | 1,200 | 356.2 | |

The faults phase reran the cells deck at every corner for four faults, the channel deck once and the controller bench twice. The whole run is over the plan's budget of 200 CPU minutes, so cpu_budget stands in signoff/pending. The steps of the transient benches follow a comparison with 5 ps runs (design notes, Bench steps and CPU), the channel bench ends at its last capture edge, and the buffer faults rerun the cells deck instead of the model bench. The keeper bench's second sweep for LBLB doubled the time of that bench.
