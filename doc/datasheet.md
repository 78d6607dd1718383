# OVECIM datasheet

OVECIM is an 8-channel digital-domain SRAM compute-in-memory column macro for the IHP SG13G2 PDK, built on sg13_lv devices at 1.2 V. It stores 16 rows of 1-bit weights, eight per row, in double-bit 6T cells with split wordlines, or up to eight pairs of rows that hold 2-bit weights. In one 100 MHz cycle it multiplies eight 2-bit inputs by the weights of the addressed row or pair and returns their exact sum, the 7-bit MACV. It is meant for an always-on ECG classifier, where one macro holds the weights of a small layer and a controller streams input vectors through it.

The sum is formed digitally. Each channel reads its weight onto a local bitline (LBL), a High-bit Full-precision Multiply Cell (HFMC) forms the 2-bit product, and a channel-wise adder tree adds the eight products. In the 2-bit weight mode the odd row of the pair is read onto LBLB as well, the HFMC forms a second product with it, and a second tree sums those products. The tree interleaves full-swing GDI full adders of 16 devices (fa14, at the first and last levels) with static CMOS 28T full adders (the middle level), which restore full levels between them. The architecture follows A. Guo et al. (ISSCC 2023) as reproduced in "A 65nm In-Memory Computing Macro with Enhanced Channel-Wise Adder Tree Architecture" (sections 3.1 to 3.5).

## Pins

| Pin | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | 100 MHz clock, a rising edge starts a cycle |
| we, re, ce | input | 3 | write, read and compute strobes, at most one high in a cycle |
| wb2 | input | 1 | 2-bit weight mode of a compute, ignored by writes and reads |
| addr | input | 4 | row address, or in a 2-bit compute the pair addr[3:1] |
| d | input | 8 | write data, d[c] is the weight of channel c |
| x | input | 16 | inputs, x[2c+1:2c] is the 2-bit input of channel c |
| q | output | 8 | read data, held until the next read |
| macv | output | 7 | MAC value, 0 to 24 with 1-bit weights and 0 to 72 with 2-bit weights |
| vdd | supply | 1 | periphery (phase generator, row driver, GBL drivers and q latches) |
| vddc | supply | 1 | array, LBL periphery, HFMCs, both trees, the final adder and the macv buffers |
| vss | ground | 1 | common ground |

Tie vdd and vddc to one 1.2 V rail. They are separate pins only so that the leakage of the array and tree can be measured alone.

## Operation

Every cycle starts at the rising edge of clk. The macro first precharges and equalizes every local and global bitline while its address, mode (we, re, ce and wb2) and data latches are open, then closes the latches and drives the addressed row. The inputs must settle within 0.5 ns after the rising edge and hold until the next rising edge. Exactly one of we, re and ce may be high. With none of them high the macro idles, and with clk stopped as well it is in standby.

The last cycle before you stop clk must be idle. The internal wordline enable (wlen) stays high while clk is stopped, so after a write, read or compute the wordlines of that command would stay on. After power-up, also run one idle cycle before you stop clk, because until the first precharge the bitlines float and vddc draws far more than its standby current.

| Mode | Strobe | What the macro does | Result |
|---|---|---|---|
| write | we | stores d into row addr | none |
| read | re | reads row addr through the global bitlines | q, valid at the next rising edge and held until the next read |
| compute | ce, wb2 low | forms MACV = sum over c of x_c * w[addr][c] | macv, valid at the next rising edge |
| 2-bit compute | ce, wb2 high | forms MACV = sum over c of x_c * (w[2n][c] + 2 * (1 - w[2n+1][c])) for the pair n = addr[3:1] | macv, valid at the next rising edge |
| idle | none | holds every bitline precharged | none |

Capture macv and q at the rising edge that ends the command's cycle. macv then holds for at least 0.3 ns, so a flip-flop clocked by the same edge samples it safely.

```
clk      __/‾‾‾‾\____/‾‾‾‾\____/‾‾‾‾\____/‾‾‾‾\____/‾‾‾‾\____/‾‾‾‾\__
we       __/‾‾‾‾‾‾‾‾‾\_______________________________________________
re       ______________________/‾‾‾‾‾‾‾‾‾\___________________________
ce       ____________/‾‾‾‾‾‾‾‾‾\_________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______
wb2      ____________________________________________/‾‾‾‾‾‾‾‾‾\_______
addr, d  --< row 5, d >< row 5  >< row 5   >< row 9  >< pair 4  >-----
x        ------------< x vector >----------< x vector >< x vector >--
macv     ----------------------< MACV(5)  >---------< MACV(9) >< MACV(4)
q        ----------------------------------< row 5 >-----------------
           write      compute    read       compute    2-bit compute
```

Each cycle's result appears on macv or q during the following cycle and is captured at its end. Successive computes may change wb2 from one cycle to the next.

### 2-bit weight mode

A compute with wb2 high uses the pair of rows 2n and 2n+1, with n = addr[3:1], and ignores addr0. The row driver raises RWL of the even row and WL of the odd row together, and HWL stays low. LBL then reads the even row from the q side of its cells, as in a 1-bit compute, and LBLB reads the odd row from the qb side. The HFMC multiplies each input by both bits, and the two trees sum the products into T0 (even row) and T1 (odd row). A final adder of five 28T cells forms MACV = T0 + 2 T1, so macv0 is bit 0 of T0 and macv[6:1] is the sum of T0[4:1] and T1. In a 1-bit compute LBLB stays precharged, T1 is 0 and macv[6:5] are 0.

LBLB discharges when the odd cell stores 0, so bit 1 of a weight is stored inverted. Write a pair with 2-bit weights w as two row writes:

| Row | d[c] |
|---|---|
| 2n (even) | bit 0 of w_c |
| 2n+1 (odd) | NOT bit 1 of w_c |

A read of the odd row returns the inverted bit 1, and a 1-bit compute of the odd row multiplies by it. Such a pair must therefore not be used as two 1-bit rows. The controller writes, reads and computes pairs this way. It keeps a mode flag for each odd row, which a 2-bit write of the pair sets and only a 1-bit write of that odd row clears, so a 1-bit write of the even row leaves the odd row marked as holding an inverted bit 1. A 2-bit read or compute of a pair is refused unless its flag is set, and a 1-bit read or compute of an odd row is refused while its flag is set. A 1-bit read or compute of an even row is always issued. A refused command raises cmd_error in place of its result (OVECIM controller, section 2-bit weights).

## Results

The macro and model figures come from the `signoff run signoff/ovecim.toml` of a `.ci/run` on a clean clone of commit 54cefa2, at each corner, with the kit's models. Every macro, cosim and model bench simulates the extracted layouts of both drawn tree8 instances (capacitance only, "extracted tree" below) and the schematic of every other block, with estimated wire loads; the subtree bench simulates the extracted subtree and its extracted twin. Standby is printed only where both supply currents have settled (they still fall at 27 C and below after 30 ns with clk stopped), so it is given at fast. The pattern holds 19 computes with 1-bit weights and 6 with 2-bit weights. Two of the 1-bit computes carry through all four cells of add4_14t, the slowest case of the tree.

| Figure | Limit | typical | slow | fast | sf | fs | Netlist |
|---|---|---|---|---|---|---|---|
| Wrong MACVs over the 25 computes of both modes | 0 at every corner | 0 | 0 | 0 | 0 | 0 | extracted tree |
| Wrong bits read back (five reads) | 0 at every corner | 0 | 0 | 0 | 0 | 0 | extracted tree |
| MACV with every product at 3, 1-bit weights | 24 | 24 | 24 | 24 | 24 | 24 | extracted tree |
| MACV with every weight and input at 3, 2-bit weights | 72 | 72 | 72 | 72 | 72 | 72 | extracted tree |
| LBL or LBLB valid to MACV settled, both modes (ns) | at most 7 at slow | 2.95 | 4.84 | 1.91 | 3.71 | 3.85 | extracted tree |
| Energy per compute cycle, mean over the 25 computes of both modes, both supplies (pJ) | at most 3 at typical | 2.62 | 2.09 | 3.40 | 2.11 | 2.11 | extracted tree |
| Energy per 1-bit compute cycle, both supplies (pJ) | at most 2.5 at typical | 2.34 | 1.87 | 3.02 | 1.89 | 1.89 | extracted tree |
| Energy per 2-bit compute cycle, both supplies (pJ) | at most 3.7 at typical | 3.51 | 2.80 | 4.60 | 2.82 | 2.80 | extracted tree |
| Energy per 1-bit compute cycle, vdd (pJ) | at most 1.1 at typical, missed | 1.16 | 0.92 | 1.49 | 0.93 | 0.95 | extracted tree |
| Energy of the bench's pin buffers per 1-bit compute cycle, not counted above (pJ) | | 0.16 | 0.13 | 0.21 | 0.13 | 0.13 | extracted tree |
| Standby current, vddc, vdd and both (uA) | at most 2 for vddc and for both at fast | | | 1.02, 0.75, 1.77 | | | extracted tree |
| macv hold after the capturing edge (ns) | at least 0.3 at fast | 1.74 | 2.90 | 1.18 | 2.22 | 2.28 | extracted tree |
| Last WL, RWL or HWL at 10% of the supply to pchb at half of it, smallest over every cycle (ps) | at least 100 | 162 | 260 | 106 | 212 | 211 | extracted tree |
| Model against transistors, maximum delay over every 1-bit class against the slowest vectors run (%) | at most 20 | 12.9 | 12.8 | 14.7 | 13.5 | 13.6 | model and extracted tree |
| Model against transistors, maximum delay over the bounded 2-bit classes against the slowest vectors run (%) | at most 20 | 12.3 | 10.4 | 14.5 | 8.7 | 13.1 | model and extracted tree |

The model bench ranks every vector class of both modes at each corner and runs the slowest on transistors (model rows below).

The energy of a cycle is taken from its own rising edge of clk to the next, so it carries the recharge of the cycle before it. The mean over both modes, the figure of the specification's energy limit, weighs the 19 1-bit and 6 2-bit computes of the pattern. At typical it is 2.62 pJ (1-bit 2.34 pJ, 2-bit 3.51 pJ), and the table gives it at every corner from the same sign-off run. The pin buffer row is the whole energy drawn from the bench supply of the sg13g2_buf_2 cells that drive the macro's inputs, which is their internal energy and the charge they put into the macro's pins.

The energy bench gives every block its own supply (`make energy`, Energy per block). At typical, on the sources of commit 8b6815f with both tree8 instances extracted, at the bench's own 50 ps step, it splits the cycles as follows (pJ):

| Block | 1-bit compute | 2-bit compute | write | read | idle, clk running |
|---|---|---|---|---|---|
| phase_gen | 0.415 | 0.423 | 0.423 | 0.414 | 0.409 |
| row_driver | 0.290 | 0.346 | 0.736 | 0.525 | 0.399 |
| the eight gbl_io | 0.461 | 0.358 | 1.027 | 0.585 | 0.192 |
| the eight channels | 0.385 | 0.899 | 0.850 | 0.303 | 0.129 |
| the tree of T0 | 0.624 | 0.754 | 0.333 | 0.505 | 0.144 |
| the tree of T1 | 0.027 | 0.555 | 0.303 | 0.088 | 0.000 |
| add5_28t | 0.038 | 0.148 | 0.036 | 0.041 | 0.017 |
| the seven macv buffers | 0.021 | 0.038 | 0.021 | 0.014 | 0.004 |
| Both pins | 2.261 | 3.520 | 3.730 | 2.475 | 1.295 |

A write costs 3.73 pJ, a read 2.48 pJ and an idle cycle with clk running 1.30 pJ, beside 2.26 pJ for a 1-bit and 3.52 pJ for a 2-bit compute. In a 1-bit compute the tree of T1 idles and draws 0.027 pJ (1.2% of the cycle), and no carry ripples through add5_28t. Both trees also switch in writes and reads, about 0.6 pJ of each, because the HFMC gates follow the bitlines, which then carry the data. The idle cycle of the pattern follows a read and carries its recharge. Stop clk between bursts of commands rather than run idle cycles: with clk stopped the macro draws only its standby current (1.77 uA at fast, 1.32 V, 85 C, about 23 fJ over a 10 ns cycle), against 1.30 pJ for an idle cycle. The last cycle before clk stops must be idle (section Operation).

The other rows are judged at their worst case:

| Figure | Limit | Result | Where | Netlist |
|---|---|---|---|---|
| Read SNM, mean minus 3 sigma | at least 80 mV | 147.9 mV | fast, 1.08 V, 85 C, 100 samples | schematic |
| Write margin, mean minus 3 sigma, smaller side | at least 100 mV | 286.0 mV | slow, 1.08 V, -20 C, 100 samples | schematic |
| Lowest high at a 28T input | at least 80% | 99.12% | slow, 85 C, 50 samples | extracted subtree |
| Highest low at a 28T input | at most 20% | 0.53% | slow, 85 C, 50 samples | extracted subtree |
| Wrong sums of the subtree with HFMC drivers | 0 | 0 | slow, -20 and 85 C, 50 samples; typical, slow and fast alone | extracted subtree |
| Wrong sums of tree8 with product drivers | 0 | 0 | typical, slow and fast | extracted tree8 |
| Wrong products of one channel through its own periphery, both modes | 0 | 0 | slow, sf and fs, 10 samples | schematic |
| Slowest 1-weight LBL or LBLB after the edge | at most 3.0 ns (plan budget) | 2.93 ns | slow, 10 samples | schematic |
| Last WL, RWL or HWL at 10% of the supply to pchb at half of it, one channel | at least 100 ps | 196.9 ps | fs, 10 samples (slow, sf and fs) | schematic |
| Keeper current as a share of the weakest read current, LBL with an RWL reader and LBLB with a WL reader | at most 20% | 10.71% (LBLB), 10.69% (LBL) | sf, 1.08 V, -20 C, 100 samples | schematic |
| Slowest macv buffer edge into the macro pin's load | at most 0.3 ns | 0.148 ns | slow | schematic |
| 32-channel model with every product at 3 | 96 | 96 | | model |
| Wrong MACVs of tree32 on 32 HFMCs (all zeros, all threes, the model's two slowest 32-channel classes and three fixed vectors) | 0 | 0 | all five | drawn tree8 and estimated upper levels |
| tree32 with every product at 3 | 96 | 96 | typical | drawn tree8 and estimated upper levels |
| tree32, latest LBL fall to the last macv crossing | at most 6.5 ns | 5.63 ns | slow | drawn tree8 and estimated upper levels |
| 32-channel model against tree32, maxima over the same vectors | at most 20% | 18.2% | fast, worst of all five | model and drawn tree8 |
| Controller bench failures (9,337 checks, 201 refused commands) and unknown outputs after reset | 0 | 0 and 0 | Icarus | RTL and model |
| Wrong MACVs with the controller co-simulated, with a 2-bit compute | 0 | 0 | typical | RTL and extracted tree |
| Controller flow violations, worst slack at slow and fast | 0, at least 0 ns | 0, 0.041 ns, 0.151 ns | stock OpenROAD flow, 5% derate | routed netlist |
| Wrong sums at 0.9 V (stretch) | 0 | 0 (met) | typical, 50 samples | extracted subtree |
| 1/(delay x power) over an all-28T subtree (stretch) | at least 1 | 0.97 (missed) | typical | extracted subtree against the extracted twin |

Every binding row is met. The 0.9 V stretch row is met. The all-28T twin of the last row is drawn by the same script from the same rows and extracted, and each subtree runs on four HFMCs of its own with its own supply, whose power counts from 1.5 ns on. The interleaved subtree settles in 1.359 ns at 91.9 uW and the twin in 1.158 ns at 105.1 uW, so the interleaved tree's figure of merit is 0.97 times the twin's. The 65 nm report finds the interleaved tree's figure of merit slightly higher than the all-28T tree's (A 65nm In-Memory Computing Macro with Enhanced Channel-Wise Adder Tree Architecture, section 4.2). Here it is 3% lower: the pass-transistor cells slow more on the drawn wires than the 28T cells, and the power they save does not make up for it.

The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 85 C), fast (ff, 1.32 V, 85 C), sf and fs (1.08 V, -20 C). The bitcell margins are the mean minus three sigma of 100 samples at each corner, -20 and 85 C, and the subtree figures come from 50 samples at slow at each temperature end.

![MACV settling at slow](macv_settling_slow.png)

The LBLs and MACV of four cycles of the macro bench at slow, a 1-bit compute and the first three 2-bit computes (MACV 72, the long carry to 64, and one channel at 9), on the extracted subtree, from the sign-off run of commit 8c3aba8. Each dot is the expected MACV at the capturing edge.

![Read butterfly](read_butterfly.png)

The read butterfly of the bitcell with both pass gates open, at fast, 1.08 V, 85 C, the corner of the smallest read SNM.

![Energy per cycle](energy_per_cycle.png)

The energy drawn from vdd and vddc in each cycle of the macro bench pattern at typical, from the sign-off run of commit 8c3aba8 (`make plots`).

![Subtree layout](subtree4_layout.png)

The drawn four-channel subtree, 132.5 um by 44.3 um (5,873 um2): the three add3_28t bits in the middle row, and each add2_14t bit above or below the bit that it feeds.

![tree8 layout](tree8_layout.png)

The drawn tree8, 132.5 um by 104.3 um (13,825 um2): the subtree's cell twice, with the add4_14t row between them and the eight level-3 nets on Metal4.

![All-28T twin layout](subtree4_28t_layout.png)

The all-28T twin of the subtree, drawn from the same rows with fa28 cells in place of the fa14 cells, for the stretch comparison only.

## Changes from the 65 nm design

| Change | Reason |
|---|---|
| SG13G2 sg13_lv devices at 1.2 V, minimum length 0.13 um, in place of a 65 nm process | The macro is built on the SG13G2 PDK, whose core devices are 130 nm devices for 1.2 V. Every size was chosen again for them. |
| An 8-channel column with a 7-bit MACV (0 to 72), in place of 32 channels with a 7-bit MACV (0 to 96 with 1-bit weights) | This change is not forced by SG13G2. The ECG classifier needs eight channels, and at 130 nm three tree levels fit the 7 ns after the LBL is valid with margin. The real-number model keeps the 32-channel tree. |
| A second tree8 and a final adder (add5_28t) for the 2-bit weight mode | The 65 nm design has no counterpart. add5_28t forms MACV = T0 + 2 T1 from two finished trees. It is not a level of the channel-wise tree, which stays 14T, 28T and 14T, and its 28T cells restore the levels that the last 14T level of each tree leaves. In a 1-bit compute no carry ripples through it, so it adds one sum delay. |
| Full-swing GDI full adders of 16 devices (fa14) in place of the 14-device full-swing GDI adder | Three 14-device forms were simulated and each gave wrong sums (at typical and slow, at fs, and at sf). In each, six devices form the XOR and XNOR and one of their levels stops a threshold from its rail, and the device that must restore it has an overdrive of the supply less two thresholds at 1.08 V. An inverter on a lets a transmission gate and a GDI cell form the XNOR with full swing. |
| GDI-style pass devices with their bodies tied to the rails | An sg13_lv NMOS sits in the common substrate unless an isolation box is drawn around it, so the tree takes the modified GDI form, with every NMOS body on vss and every PMOS body on vddc, which needs no isolated well. |
| Keepers on the local bitlines | A precharged LBL must hold its level for up to 7 ns at 85 C against the leakage of its 16 cells, so each LBL has a keeper, sized to stay below a fifth of the weakest cell's read current in every mismatch sample. |
| Separate vdd and vddc pins | They let the leakage of the array and tree be measured alone. In use both take one 1.2 V rail. |
| A latched, self-timed cycle (phase generator, wordline replica, address and mode latches) | At the slow corner the precharge, wordline and LBL phases take 3 ns of the 10 ns cycle, so the macro times them itself from the rising edge and closes its latches before inputs of the next cycle can arrive. |
| fa14 and the sum pull-down of fa28 sized for energy, the carry of fa28 and the sum's PMOS two-stack for speed | The drawn subtree's nets carry 12 to 23 fF, and wire and device load weigh about the same in the tree's energy. fa14 runs at 1.5 times minimum width (0.45/0.9 um) and the sum pull-down of fa28 at half width, while the carry pull-down of fa28 is as wide as its pull-up (1.2 um) and its sum pull-up keeps its 1.2 um two-stack, because at 0.9 V a narrower tree lost sums. |
