Design review
=============

The plan was reviewed before any circuit existed. The table keeps each finding, its fix, and the test or run that covers it. No finding is covered by a run yet, because the macro bench and the bitcell bench are not built.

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
     - macro bench at every corner (not built yet), cosim run (not built yet)
   * - R2
     - A write of row 4 then row 5 at slow lets row 4 see row 5's data
     - high
     - pchb falls only after a replica of the row driver's fall
     - macro bench writes with complementary neighbouring rows (not built yet)
   * - R3
     - The macro bench runs past the 30-minute limit of one run
     - high
     - Lean benches, minutes = 45 on the macro bench, a 215 CPU-minute budget
     - CPU minutes recorded in the README (none measured yet)
   * - R4
     - q follows GBL inside its hold at fast
     - medium
     - q latch transparent only while wlen is high in a read
     - macro bench read-to-compute steps (not built yet)
   * - R5
     - Standby current includes the first recharge after a compute
     - medium
     - Measure with clk stopped, one cycle after the last compute
     - standby_ua of the macro bench (not built yet)
   * - R6
     - A level-by-level tree delay is about 35% high
     - medium
     - Time each bit from its latest input in the model
     - delay_error_pct of the model bench (not built yet)
   * - R7
     - Write margin on one side only, and targets ignore estimator spread
     - medium
     - Sweep both sides, targets of 135 mV and 190 mV, low LBL at most 20 mV in writes
     - bitcell bench and write_lbl_low_mv of the macro bench (not built yet)
   * - R8
     - Write drivers fight the precharge
     - low
     - Drivers and HWL switch only with wlen
     - macro bench energy and writes (not built yet)
   * - R9
     - 2-bit mode multiplies by the inverted odd-row weight
     - low
     - Odd rows are written as (d, not d) in 2-bit mode
     - 2-bit mode bench (a later release)
