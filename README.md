# OVECIM

OVECIM is an 8-channel digital-domain SRAM compute-in-memory column macro for the IHP SG13G2 PDK at 1.2 V. It stores 16 rows of 1-bit weights in double-bit 6T cells with split wordlines (WL, RWL, HWL). In one 100 MHz cycle it multiplies eight 2-bit inputs by the weights of one row in High-bit Full-precision Multiply Cells (HFMC) and sums the products in a channel-wise adder tree, returning an exact 5-bit MACV. The tree interleaves full-swing GDI 14T full adders (first and last levels) with static CMOS 28T full adders (middle level). The architecture follows A. Guo et al., "A 28nm 64-kb 31.6-TFLOPS/W Digital-Domain Floating-Point-Computing-Unit and Double-Bit 6T-SRAM Computing-in-Memory Macro for Floating-Point CNNs" (ISSCC 2023), as reproduced in "A 65nm In-Memory Computing Macro with Enhanced Channel-Wise Adder Tree Architecture" (sections 3.1 to 3.5).

```
            addr[3:0] we re ce         clk
                 |                      |
          +------v------+        +------v------+
          | row_driver  |<-wlen--|  phase_gen  |--pchb--+
          +--+---+---+--+        +-------------+        |
        wl/rwl (16+16)  hwl                             |
             |      |                                   |
   +---------v------v-----------------------------------v------+
   | channel 0 ... channel 7                                   |
   |   8 dbcells (16 rows) on LBL/LBLB, lbl_periph, hfmc       |
   +----+---------------------------------------------+--------+
        | GBL/GBLB                                    | p (2 bits x 8)
   +----v-----------------------+          +----------v-----------------+
   | gbl_io x8                  |          | tree8                      |
   | precharge, write and input |          |  subtree4 x2               |
   | drivers, read sense -> q   |          |   add2_14t x2 -> add3_28t  |
   +----^-----------------+-----+          |  add4_14t, output buffers  |
        | d[7:0] x[15:0]  | q[7:0]         +------------+---------------+
                                                        | macv[4:0]
```

## Status

The macro is at its first blocks, the HFMC and the adders of the interleaved tree. The full-swing GDI full adder (fa14) and the mirror full adder (fa28) pass their truth tables with every output within 2% of a rail at typical, slow, sf and fs, the ripple adders add2_14t, add3_28t and add4_14t give correct sums with every bit within 10% of a rail at typical and slow, and four HFMCs into subtree4 give the right dot product on eight vectors at typical and slow with every sum bit within 10% of a rail. These figures come from the project's own tests on the schematics (`make test`: tests/test_full_adders.py, tests/test_adders.py and tests/test_subtree.py), short transients with inputs held at the rails, so they show function and levels but no timing or mismatch. No signoff bench has run yet. Every other block, every bench, the model, the controller and the layout are listed as not built in signoff/pending, and every row of the specification is open there.

## Results

No row of the specification has been measured yet. The table is filled from `signoff run signoff/ovecim.toml` as the benches land.

| Row | Limit | Figure | Corner | Netlist | Run |
|---|---|---|---|---|---|
| mac_typical | 0 wrong MACVs | not measured | typical | none yet | none |
| all_threes | MACV = 24 | not measured | typical | none yet | none |
| mac_corners | 0 wrong MACVs | not measured | all five | none yet | none |
| memory_pattern | 0 wrong reads | not measured | all five | none yet | none |
| mac_delay | at most 7 ns | not measured | slow | none yet | none |
| mac_energy | at most 3 pJ | not measured | typical | none yet | none |
| read_snm | at least 80 mV (mean minus 3 sigma) | not measured | slow, fast, sf, fs | none yet | none |
| write_margin | at least 100 mV (mean minus 3 sigma) | not measured | slow, fast, sf, fs | none yet | none |
| tree_high, tree_low | above 80%, below 20% | not measured | slow, -20 and 85 C | none yet | none |
| standby_leakage | at most 2 uA | not measured | fast | none yet | none |
| model_delay | within 20% | not measured | all five | none yet | none |

## Tools

The project needs the sign-off command `signoff`, installed on the build machine, together with ngspice, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest, and GNU make. `signoff run signoff/ovecim.toml` judges every row of the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Use

Run the tests:

```
make test
```

Run the macro bench at typical and print its figures (it stops with an error until the macro bench exists):

```
make macro
```

Both commands install the Python packages they need first. `make signoff` runs the whole sign-off.

## CPU time

No bench exists yet, so no CPU time has been measured. The budget for the whole sign-off run is 215 CPU minutes, which must fit the 120 minutes of a CI run on a 2-core machine.
