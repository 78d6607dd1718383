Design review
=============

The plan was reviewed before any circuit existed, and a second reading of the same plan added R10. The table keeps each finding, its fix, and the run that covers it. Every run named here is a bench of signoff/ovecim.toml, judged by ``signoff run signoff/ovecim.toml``. The benches simulate the schematic of every block but the four-channel subtree, whose extracted layout they simulate.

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
     - macro bench at all five corners, 16 writes with complementary neighbouring rows read back through the 16 computes and 2 reads (mac_corners, memory_pattern)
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
     - bitcell bench with 100 samples at slow, fast, sf and fs, 1.08 V, -20 and 85 C, smaller side printed (read_snm, write_margin); write_lbl_low_mv of the macro bench at sf (write_low)
   * - R8
     - Write drivers fight the precharge
     - low
     - Drivers and HWL switch only with wlen
     - macro bench energy at typical (mac_energy) and its writes at all five corners (mac_corners, memory_pattern)
   * - R9
     - 2-bit mode multiplies by the inverted odd-row weight
     - low
     - Odd rows are written as (d, not d) in 2-bit mode
     - 2-bit mode bench (a later release); the datasheet states the write polarity
   * - R10
     - At sf, -20 C a weak RWL pass gate against a strong keeper reads a product of 3 as 0, and no row runs the read path or the sums with mismatch
     - high
     - Keeper held below a tenth of the weakest cell current, one channel read through its own row driver, phase generator and GBL driver in 10 fixed-seed samples, subtree sums held in their 50 slow samples
     - channel bench at slow, sf and fs with 10 samples (channel_mismatch, channel_lbl_valid); subtree bench at slow, -20 and 85 C with 50 samples (tree_sums). The macro on three fixed seeds at slow, sf and fs outside CI (make seeds), recorded with no wrong MACV and no wrong read.
