Design review
=============

The plan was reviewed before any circuit existed, and a second reading of the same plan added R10. A review of the first release added R11 to R18, a review of the plan for the 2-bit weight mode added R19 to R23, a review of the 2-bit release added R24 to R34, and a review of the plan that repairs it added R35 to R39. The table keeps each finding, its fix, and the run that covers it. Every run named here is a bench of signoff/ovecim.toml, judged by ``signoff run signoff/ovecim.toml``. The benches simulate the schematic of every block but the drawn tree8, its two subtrees and the all-28T twin, whose extracted layouts they simulate.

.. list-table::
   :header-rows: 1

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Inputs switching at 0.75 ns at fast reach the macro after precharge, so a read after a compute reads 1
     - high
     - Latch addr, mode and d while pchb is low, gate HWL and the GBL drivers with wlen, settle pins within 0.5 ns
     - macro bench at all five corners with pins switching 0.4 ns after the edge through sg13g2_buf_2, including the compute-to-read steps (mac_corners, memory_pattern); channel bench at slow, sf and fs with 10 samples (channel_mismatch). The cosim run drives the transistor macro from the controller's flip-flops in d_cosim at typical (cosim).
   * - R2
     - A write of row 4 then row 5 at slow lets row 4 see row 5's data
     - high
     - pchb falls only after a replica of the row driver's fall
     - macro bench at all five corners, 16 writes with complementary neighbouring rows, every written bit seen by one of the 16 computes (with a nonzero input on its channel) or by one of the 10 reads (mac_corners, memory_pattern); a test of the pattern fails when a written bit is seen by neither
   * - R3
     - The macro bench runs past the 30-minute limit of one run
     - high
     - Lean benches, minutes = 45 on the macro bench, a 245 CPU-minute budget
     - CPU minutes of every bench recorded in the README from the sign-off run
   * - R4
     - q follows GBL inside its hold at fast
     - medium
     - q latch transparent only while wlen is high in a read
     - macro bench at all five corners reads q at the edge after each read and again after the following compute (memory_pattern)
   * - R5
     - Standby current includes the first recharge after a compute
     - medium
     - Measure with clk stopped, after the idle cycle that follows the last read
     - standby_ua of the macro bench at fast (standby_leakage)
   * - R6
     - A level-by-level tree delay is about 35% high
     - medium
     - Time each bit from its latest input in the model
     - delay_error_pct of the model bench at all five corners, on the vector that a unit-delay search finds longest (model_delay)
   * - R7
     - Write margin on one side only, and targets ignore estimator spread
     - medium
     - Sweep both sides, targets of 135 mV and 190 mV, low LBL at most 20 mV in writes
     - bitcell bench with 100 samples at slow, fast, sf and fs, 1.08 V, -20 and 85 C, smaller side printed (read_snm, write_margin); the fight level of the fight bench with 100 samples at sf (write_low, see R14)
   * - R8
     - Write drivers fight the precharge
     - low
     - Drivers and HWL switch only with wlen
     - macro bench energy at typical (mac_energy) and its writes at all five corners (mac_corners, memory_pattern)
   * - R9
     - 2-bit mode multiplies by the inverted odd-row weight
     - low
     - Odd rows are written as (d, not d) in 2-bit mode
     - macro bench at all five corners, whose pairs 4 to 7 hold 2-bit weights with the odd rows written complemented, and its six 2-bit computes (mac_corners, all_threes_2b); channel bench at slow, sf and fs with 10 samples (channel_mismatch); the datasheet states the write polarity
   * - R10
     - At sf, -20 C a weak RWL pass gate against a strong keeper reads a product of 3 as 0, and no row runs the read path or the sums with mismatch
     - high
     - Keeper held below a fifth of the weakest cell current, one channel read through its own row driver, phase generator and GBL driver in 10 fixed-seed samples, subtree sums held in their 50 slow samples
     - channel bench at slow, sf and fs with 10 samples (channel_mismatch, channel_lbl_valid); keeper bench with 100 samples at sf (keeper_share); subtree bench at slow, -20 and 85 C with 50 samples (tree_sums). The macro on three fixed seeds at slow, sf and fs outside CI (make seeds), recorded with no wrong MACV and no wrong read.
   * - R11
     - interleave_fom sets the extracted subtree (17 to 26 fF per level-1 net) against an all-28T schematic twin with 2 fF estimates, and reads 0.60
     - high
     - Draw the all-28T twin with the same script, give each subtree its own HFMCs and supply, and count the HFMCs' power
     - subtree bench at typical with twin = 1, both subtrees extracted from layout/tree8.py, each on its own four HFMCs and supply, power from 1.5 ns on (interleave_fom, a stretch row, missed at 0.97; twin_sums of signoff/subtree4.toml, met)
   * - R12
     - At fast, clk stopped, vddc draws 0.72 uA and vdd 1.43 uA, still falling in the window, and only vddc was counted
     - high
     - macv buffers on vddc, the window at the end of 30 ns with clk stopped and refused when either current moves by more than 5% across it, vddc, vdd and their sum printed, the periphery's standby cut
     - standby_ua, standby_vdd_ua and standby_total_ua of the macro bench at fast (standby_leakage, standby_total)
   * - R13
     - Rows 11 and 14 are never read or computed, and 34 of the 128 written bits are never observed
     - high
     - Read back every row that the computes leave partly unseen, and fail a test of the pattern on any unobserved bit
     - macro bench at all five corners (memory_pattern, mac_corners); test_every_written_bit_is_observed
   * - R14
     - write_low is read 9.5 ns after the edge, after the cell has flipped, and gives -0.0015 mV at sf
     - medium
     - Print the fight level through the real driver and HWL switch while the cell still holds its old state, on both sides
     - fight bench with 100 samples at sf (write_low)
   * - R15
     - At typical, 0.9 V, s2 has not settled at its read time and tree_delay_ns leaves it out
     - medium
     - A sum bit not at its value by its read time counts as the rest of the slot; the subtree placed again with short 28T carries, and the 28T carry pull-down, the 28T sum pull-up and fa14 widened
     - subtree bench readout and its test of an unsettled bit; subtree bench at typical, 0.9 V, with 50 samples on the re-placed subtree (mac_0v9, a stretch row, met)
   * - R16
     - A fast carry arc cancels a slower data arc in flight (582 of 1,540 classes early), and only one of up to 122 tied vectors runs on transistors
     - medium
     - A new arrival lands no earlier than the pending value, 2-channel known answers, eleven vectors on tree8 compared maximum with maximum, every macv buffer timed
     - model bench at all five corners (model_delay), its known answers at typical (model_known_answers), and the committed parameters against the bench (model_params)
   * - R17
     - mac_energy has a 7% margin, and the level-3 routes of the tree are estimates
     - medium
     - Measure energy per block, cut vdd to at most 1.1 pJ against an itemised budget; draw tree8, so that its level-3 routes and the carries of add4_14t are extracted
     - macro bench at typical with both tree8 instances extracted (energy_vdd, missed at 1.16 pJ and listed in signoff/pending; mac_energy and energy_pattern, met at 2.58 pJ; energy_1b and energy_2b, met); signoff/tree8.toml (DRC, LVS and tree8_sums at typical, slow and fast); make energy writes doc/energy.md
   * - R18
     - .ci/run installs Python packages into a Debian system python3, which refuses them
     - low
     - Install into a virtual environment under build/ and run every Python step from it
     - .ci/run on a clean clone with an empty HOME and only the system's python3 on PATH
   * - R19
     - The final adder's inputs and the level-3 routes return to 0 every cycle, 0.18 to 0.30 pJ in all, and the 1-bit energy had no itemised periphery cut behind it
     - high
     - Cut vdd against an itemised budget, and hold the 1-bit energy with the second tree and add5_28t in place to 2.5 pJ
     - energy_1b_pj of the macro bench at typical over its 17 1-bit computes (energy_1b) and energy_pj over all 23 computes (mac_energy); energy_vdd_pj over the 1-bit computes (energy_vdd, missed and listed in signoff/pending); energy_2b_pj printed; make energy writes doc/energy.md
   * - R20
     - The 2-bit mode in a bench of its own, tree32 and a longer macro bench reach 295 to 310 CPU minutes
     - high
     - Run the 2-bit computes in the macro bench on rows written for them, read back only unobserved rows, and budget 240 CPU minutes and 35 minutes on 8 cores
     - CPU minutes of every bench recorded in the README from the sign-off run, which is over the budget (cpu_budget in signoff/pending)
   * - R21
     - With a second tree8 and the final adder, vddc grows towards 1.1 uA at fast, which leaves vdd 0.9 uA of the 2 uA for both
     - medium
     - Keep the sum of both supplies within 2 uA at fast, with the wordline PMOS lengthened first
     - standby_ua, standby_vdd_ua and standby_total_ua of the macro bench at fast (standby_leakage, standby_total)
   * - R22
     - macv[6:1] leave through add5_28t, so the 2-bit path ends on a 28T level
     - medium
     - add5_28t merges two finished trees and is not a level of the channel-wise tree, which stays 14T, 28T, 14T; the datasheet lists it among the changes from the 65 nm design
     - the datasheet's list of changes; circuits/tree8.sp and circuits/ovecim8.sp
   * - R23
     - A pair that holds 2-bit weights and is read as two 1-bit rows gives a complemented odd row
     - medium
     - The controller keeps a mode flag per odd row (R31) and raises an error flag instead of a 1-bit compute or a plain read of a 2-bit pair's odd row
     - controller bench in Icarus, with the error case (controller_bench); cosim run with a refused 1-bit compute of a 2-bit pair's odd row (cosim_errors)
   * - R24
     - mac_energy averages the 17 1-bit computes of the pattern and leaves out its 6 2-bit computes; the mean over all 23 is about 2.81 pJ at typical where the row read 2.43 pJ
     - high
     - energy_pj is the mean over every compute of the pattern in both modes, energy_1b_pj holds the 1-bit mean for energy_1b, energy_2b_pj is printed, and a test fixes the pattern's computes, their modes and their order; the energy bench splits both kinds of compute cycle by block
     - macro bench at typical (mac_energy, energy_1b, energy_2b, energy_pattern); tests of measure/pattern.py and measure/macro.py; make energy writes doc/energy.md, which splits both modes, writes, reads and idle cycles by block
   * - R25
     - The macro's delay figure searches a bit only up to 0.5 ns before the capture edge and drops a bit that has not crossed, so it cannot exceed about 6.6 ns at slow
     - medium
     - Search every macv bit up to the capture edge, give the whole slot to a bit that is not at its expected value there, and search macv_hold from the setup point so that a change in the last 0.5 ns counts
     - macro bench at slow (mac_delay) and fast (macv_hold); tests of measure/macro.py with a bit that rises 9.8 ns after the edge, a bit still wrong at the capture edge and a late change before the edge
   * - R26
     - A stalled LBL at 0.62 V printed lbl_valid_ns = 2.05 beside a note
     - medium
     - A bitline of a 1-weight that never falls makes lbl_valid_ns the whole cycle, in the macro and channel benches
     - channel bench at slow, sf and fs with 10 samples (channel_lbl_valid); a test of measure/macro.py with an LBL stalled at 0.62 V
   * - R27
     - The keeper share was measured on LBL only, while a 2-bit compute reads LBLB through the WL pass gate
     - medium
     - A second DC sweep of each sample reads LBLB with a WL reader of the odd row, and keeper_share holds the larger share
     - keeper bench at sf, 1.08 V, -20 C, 100 samples (keeper_share); tests of measure/keeper.py with either side the larger
   * - R28
     - At fs, -20 C the wordline replica reaches 10% of the supply 9 ps before the addressed RWL, and no figure checks its lag
     - medium
     - The replica's pull-up scales the real one (0.8/0.25 um), HWL gets a stronger pull-down, and pchb_margin_ps times pchb against the last of the 33 lines in every cycle
     - channel bench at slow, sf and fs with 10 samples (pchb_margin_channel) and macro bench at all five corners (pchb_margin_macro); tests of measure/precharge.py
   * - R29
     - model_delay_2b compares the model's maximum with three fixed transistor vectors that miss the model's own slowest classes
     - high
     - Bound every class from above with the corner's own arcs, time each class that can reach the model's maximum, and run the slowest vectors of the model and of rankings with the arcs scaled by plus and minus 20% on transistors
     - model bench at all five corners (model_delay_2b, model_delay, model_untimed_1b, model_untimed_2b, model_bound): every class of both modes bounded, every class whose bound reaches the model's maximum timed, and the model's ties, the unit-delay critical vector and the slowest of eight scaled rankings run on transistors; tests of measure/model_bound.py
   * - R30
     - The planted buffer fault escapes, because no row holds the buffer delay to its budget
     - medium
     - macv_buf joins the cells bench, buffer_delay holds every edge to 0.3 ns at every corner, and both buffer faults run on the cells deck
     - cells bench at all five corners (buffer_delay, cells_truth); faults macv_buf_first_pmos_swapped and macv_buf_output_gate_on_input
   * - R31
     - The controller clears a pair's mode on a 1-bit write of its even row, so the odd row's complement is computed as a 1-bit weight
     - medium
     - The mode flag belongs to the odd row and only a 1-bit write of that row clears it
     - controller bench in Icarus with R31's sequence as a directed case (controller_bench); fault ctrl_even_write_clears_flag, caught by controller_bench
   * - R32
     - The controller bench takes its refusals from the controller's own expression
     - medium
     - The bench keeps its own record of each row's bits and the mode of its last write
     - controller bench in Icarus, whose expected MACVs, reads and refusals come from that record (controller_bench); run against the controller of the 2-bit release it fails 1,191 of its 9,337 checks
   * - R33
     - The co-simulated run prints wrong reads and wrong error flags, and no row reads them
     - low
     - Rows on both figures of the same run
     - cosim run at typical (cosim_reads, cosim_errors, beside cosim)
   * - R34
     - The whole sign-off run takes about 275 CPU minutes, past CI's 120 minutes on a 2-core machine
     - high
     - Compare each transient bench's step with a 5 ps run and take the largest step that agrees, cut simulated time that no row reads, and move the buffer faults off the model bench
     - the README's CPU table from the .ci/run of commit a4611e1: 231.6 CPU minutes and 35.0 minutes on 8 cores (291.6 and 43.1 for commit 3bad2bb), longest run the macro at slow, 15.8 minutes; still over 200, so cpu_budget stays in signoff/pending with its attempts
   * - R35
     - The energy targets before and after the drawn tree contradicted each other
     - high
     - The limits with the tree drawn come first (mean 2.8, 1-bit 2.45, 2-bit 3.7 pJ) and the targets before drawing follow from them
     - rows energy_2b (at most 3.7 pJ) and energy_pattern (at most 2.8 pJ) beside energy_1b in the macro bench at typical, on the drawn tree; the targets before drawing (1-bit 2.25, 2-bit 3.3, mean 2.52 pJ) held until the tree was drawn, the 2-bit one missed at 3.33 pJ with its attempts (design notes, Energy of both modes)
   * - R36
     - Extra load on the wordline replica would spend the slow bitline budget
     - high
     - No load is added to the replica, whose pull-up is only corrected to scale the real one, and HWL is made to fall no later than WL and RWL
     - channel bench at slow with 10 samples (channel_lbl_valid, pchb_margin_channel)
   * - R37
     - Holding the products through the precharge would make every delay depend on the previous vector
     - high
     - The tree keeps resetting in every precharge; holding the products is a separate design
     - the energy cuts size the tree's cells and keep its reset in every precharge; no circuit holds the products (design notes, Energy of both modes)
   * - R38
     - A worst-case row picked from the model's own ranking cannot fail, and 32 channels cannot be enumerated
     - medium
     - The filter is a proven upper bound, a row counts the classes above the model's maximum that were not timed, and 32 channels are built from each tree8's outcome sets
     - model bench at all five corners (model_untimed_1b, model_untimed_2b, model_bound, model_known_answers with cases at 8 and 32 channels); the 32-channel worst case built from the outcome sets of tree8 and run on tree32 at all five corners (tree32_worst_case, tree32_model), and the same method against every timed class at 8 channels (outcome_check)
   * - R39
     - The larger .tran step alone cannot bring the run to 200 CPU minutes
     - high
     - Move the buffer figure and its faults to the cells bench, cut time that no row reads, take each bench's step from a comparison with 5 ps, and count every rerun
     - the step comparisons in the design notes (Bench steps and CPU); the faults phase of the same run, in which the buffer faults rerun the cells deck; cpu_budget in signoff/pending
   * - R40
     - Transistor vectors chosen by the model miss the long carry of add4_14t, whose 14T sums fall slowly
     - high
     - Fixed slow 1-bit vectors, and a falling sum arc for 14T cells
     - model bench, all five corners (model_delay)
