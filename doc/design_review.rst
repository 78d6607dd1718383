Design review
=============

The plan was reviewed before any circuit existed, and a second reading of the same plan added R10. A review of the first release added R11 to R18, and a review of the plan for the 2-bit weight mode added R19 to R23. The table keeps each finding, its fix, and the run that covers it. Every run named here is a bench of signoff/ovecim.toml, judged by ``signoff run signoff/ovecim.toml``. The benches simulate the schematic of every block but the four-channel subtree, whose extracted layout they simulate.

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
     - not yet covered: it comes with the drawn tree, and until then the stretch row interleave_fom is printed as a schematic comparison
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
     - A sum bit not at its value by its read time counts as the rest of the slot; shorter 28T carries and sizes come with the redrawn subtree
     - subtree bench readout and its test of an unsettled bit; mac_0v9 stays a stretch row, missed, until the subtree is placed again
   * - R16
     - A fast carry arc cancels a slower data arc in flight (582 of 1,540 classes early), and only one of up to 122 tied vectors runs on transistors
     - medium
     - A new arrival lands no earlier than the pending value, 2-channel known answers, eleven vectors on tree8 compared maximum with maximum, every macv buffer timed
     - model bench at all five corners (model_delay), its known answers at typical (model_known_answers), and the committed parameters against the bench (model_params)
   * - R17
     - mac_energy has a 7% margin, and the level-3 routes of the tree are estimates
     - medium
     - Measure energy per block, cut vdd to at most 1.1 pJ against an itemised budget; the level-3 routes come with the drawn tree
     - energy_vdd of the macro bench at typical (energy_vdd, missed at 1.17 pJ and listed in signoff/pending; mac_energy, met at 2.20 pJ); make energy writes doc/energy.md
   * - R18
     - .ci/run installs Python packages into a Debian system python3, which refuses them
     - low
     - Install into a virtual environment under build/ and run every Python step from it
     - .ci/run on a clean clone with an empty HOME and only the system's python3 on PATH
   * - R19
     - The final adder's inputs and the level-3 routes return to 0 every cycle, 0.18 to 0.30 pJ in all, and the 1-bit energy had no itemised periphery cut behind it
     - high
     - Cut vdd against an itemised budget, and hold the 1-bit energy with the second tree and add5_28t in place to 2.5 pJ
     - energy_pj of the macro bench at typical over its 17 1-bit computes (mac_energy, energy_1b); energy_vdd_pj over the same computes (energy_vdd, missed and listed in signoff/pending); energy_2b_pj printed; make energy writes doc/energy.md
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
     - The controller keeps one mode bit per pair and raises an error flag instead of a 1-bit compute or a plain read of a 2-bit pair's odd row
     - controller bench in Icarus, with the error case (controller_bench)
