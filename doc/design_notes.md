# Design notes

Each design failure met while building the macro is recorded here with its cause and fix. Unless a note names the extracted subtree, every figure below comes from a schematic simulation.

## Bitcell

**Write low level too high.** With the pull-up at 0.15/0.13 um, a write fight left the low LBL 49 mV above ground at sf, 1.08 V, -20 C (33 mV across the GBL driver and 16 mV across the HWL switch), against 20 mV allowed. The pull-up length was raised to 0.4 um, which gives 15 mV in a DC case where the cell cannot flip.

**Read SNM fell with the weaker pull-up.** The longer pull-up let the high node droop with both pass gates open, and the read SNM mean at fast, 1.08 V, 85 C fell from about 195 mV to 143 mV. The pull-down was widened from 0.6 um to 0.9 um (cell ratio 3), which restores the mean to 169 mV in 10 samples.

## Full adder of levels 1 and 3

**The 14-device GDI full adder gave wrong sums.** The cells bench found it on its first run. At typical, add2_14t gave 3 + 1 with s1 at 0.57 V, and add4_14t gave wrong sums for 15 + 1 and 1 + 15. At slow, 57 output bits were wrong. When a is high, the GDI XNOR passes b through a lone NMOS, so its high reaches only about 0.55 to 0.6 V, which is the switching point of the inverter that restores it. In a ripple the carry then took about 1.8 ns to rise at typical and never rose at slow. The sum gate passes h through a lone NMOS in the same way. The earlier block tests missed this because they started every adder from rail inputs.

**Weak keepers did not rescue it.** Keepers of 0.15/0.39 um on hn and sb were tried. At slow, h never fell far enough to turn the PMOS keeper on, and the NMOS keeper fought the NMOS pass device and held hn at 0.33 V.

**Fix.** Inverters for a and ci were added, and a complementary device was placed beside each GDI pass device, so the XNOR and sum muxes are full transmission gates. Every internal node now reaches its rail, and the threshold drop on sb (about 0.27 V low at slow, -20 C) is gone. The cell kept the name fa14 and its ports but had 22 devices, so add2_14t had 44, add4_14t 88 and subtree4 172.

**Two more 14-device forms failed at the cold corners.** Both were run on the cells bench at all five corners.

- A cross-coupled XOR and XNOR (two PMOS passes for the XOR, two NMOS passes for the XNOR, an NMOS pulling the XOR low from the XNOR and a PMOS pulling the XNOR high from the XOR), with the same sum and carry muxes as below. With a = b = 0 the XOR only falls to a PMOS threshold, and the PMOS that must then raise the XNOR sees that threshold on its gate. At fs (-20 C, slow PMOS) it barely conducts, so add2_14t and add4_14t each had 3 wrong bits, with outputs up to 57% of the supply off their rail 1.9 ns after the inputs. Wider feedback devices alone slowed the opposite transitions, and several such sizings failed at slow as well. With every pass device at 2.4 um and the feedback devices at 1.2 to 2.4 um the cell passed fs, sf and slow, but at slow and -20 C, a corner that tree_sums covers, add2_14t still had 3 wrong bits.
- An XNOR of two NMOS passes and a series PMOS pair, with a skewed inverter (NMOS 1.2 um, PMOS 0.3/0.26 um) for the XOR. With a = b = 1 the XNOR reaches only an NMOS threshold below the supply, and at sf (slow NMOS, fast PMOS) the inverter could not pull the XOR low, so add4_14t had 2 wrong bits.

In both forms, and in the first one above, six devices form the XOR and XNOR with no inverted input, and one level stops a threshold from its rail. The device that restores that level has it on its gate, so its overdrive is the supply less two thresholds, which is close to nothing at 1.08 V and -20 C.

**Fix with 16 devices.** An inverter on a gives the XNOR as a transmission gate (b while a is high) beside a GDI cell (b inverted while a is low), and a second inverter gives the XOR. The sum is a transmission gate that passes ci while the XOR is low beside a GDI cell that inverts ci while it is high, and the carry is a transmission-gate mux of a and ci. Every node is driven to its rail at every corner, and the cell has no inner sum inverter. With 16 devices, add2_14t has 32, add4_14t 64 and subtree4 148. The cells bench gives no wrong bits and a worst level of 0.4% at all five corners, and the 14-device form stays open in signoff/pending.

## Periphery

**Mode latches did not capture at typical.** About 100 fF of gbl_io gate load on wm, rm and cm, charged through a small transmission gate in a 0.45 ns window, was too much. Each gbl_io now buffers the mode nets with a minimum inverter pair, and the mode-latch transmission gates were widened.

**Precharge too short.** The first pulse was 0.445 ns at typical. The long-channel delay chain was lengthened. Its stage count must stay odd, because an even count inverts doneb.

**wlen released late after pchb.** The pchb pre-driver NMOS (0.8 um) was too weak for the large output PMOS. It was raised to 2.4 um, and pchb now enters the rstb NAND on its output-side input.

**Upsizing the wlen and pchb drivers did not help.** wlen still fell 0.18 ns after the edge at slow because of self-loading, the slow precharge grew longer, and the typical energy of phase_gen rose to 0.67 pJ. The change was reverted.

## Macro bench

**The first macro run took 43 minutes at typical.** That is close to the 45 minutes that its [[bench]] entry allows, so every corner risked a time-out. A 60 ns cut of the same deck showed that the operating point alone, which converges only by source stepping, took longer than the 60 ns of transient, and that reltol 1e-4 nearly doubled the time points. The macro and channel benches now skip the operating point (uic) and start from the bitcell and mode-latch states that they set by .ic, with reltol 1e-3, and the macro run takes about 11 minutes at every corner with the same results at typical.

## Drawn subtree

The first drawn subtree placed every device in one row with a Metal2 column on each terminal, and routed every net on its own Metal3 track at a 0.42 um pitch. It passed DRC and LVS at once, but its extraction gave 4 wrong sums in the subtree bench at slow (products at 1.9 ns, sums read at 4.9 ns), and the tree delay at typical grew from about 1.0 ns to 2.6 ns. The level-1 nets carried 30 to 84 fF, almost all of it coupling between neighbouring tracks and between long parallel Metal2 columns, against the 2 fF per net that the schematic had assumed.

**Spacing the tracks alone was not enough.** Tracks at a 0.84 um pitch with the nets between adders at 1.0 um cut the neighbour coupling but made every column longer, and 3 sums stayed wrong at slow.

**Fewer and shorter columns.** The devices were reordered by hand so that shared source and drain strips are strapped on Metal1, rail terminals run straight to their rail, neighbouring gates of one net share a contact, and the tracks lie over the devices. The sums were still late at slow (1 wrong, tree delay 2.7 ns). The carry of x01.x0 settles only after its XOR, and the XOR inverter (0.3/0.6 um) and the carry-in inverter were too weak for the wired nodes, so u1 settled 0.75 ns after its carry.

**Fix.** fa14 was sized for its wires: every pass device and inner inverter doubled (NMOS 0.6 um, PMOS 1.2 um) and the sum inverter raised to 0.9/1.8 um. The fa28 carry and sum inverters went from 0.6/1.2 um to 1.2/2.4 um. With the extraction, the subtree bench then gives no wrong sums at typical, slow and fast, with a tree delay of 2.46 ns at slow (signoff/subtree4.toml).

**Energy per MAC cycle over the limit.** With the extracted subtree and the resized 22-device fa14, the macro bench gave 3.07 pJ per compute cycle at typical against the 3 pJ limit (2.43 pJ before the subtree was drawn). The periphery on vdd took 1.80 pJ of it and the array and tree on vddc 1.27 pJ, so the drawn subtree added about 0.64 pJ. A channel bench copy with separate supplies, run at typical on three computes with every input at 3, gave 0.58 pJ a cycle for phase_gen, 0.21 pJ for row_driver and 0.15 pJ for each gbl_io, mostly the charge of pchb, wlen and the 40 fF global bitlines. Each subtree carried about 400 fF of extracted wire (174 fF to the rails and 226 fF between nets). Three changes were tried on the subtree bench, whose subtree power at typical was 114.8 uW:

- fa28 output inverters back to 0.6/1.2 um: 109.1 uW (-5%), with the slow tree delay rising from 2.46 to 2.58 ns
- fa14 input inverters back to 0.3/0.6 um on top of that: 109.9 uW, no gain, and 2.69 ns at slow
- the nets between adders on tracks below the devices instead of above: 113.0 uW (-1.5%)

fa14 at its first sizes gave 96.9 uW (-16%) but lost sums at slow, as described above. None of these reached the 0.07 pJ that the macro needed with margin.

**Fix.** The 16-device fa14 (see above) has fewer and smaller devices than the 22-device cell, so the adders are shorter and so are the nets between them. The subtree is 229.8 um long instead of 265.8 um, and its power on the subtree bench at typical fell from 114.8 uW to 83.0 uW, with the slow tree delay down from 2.46 ns to 2.32 ns (signoff/subtree4.toml, extracted). The sign-off run gives 2.79 pJ per compute cycle at typical.

## Model, controller and flow

**One arc per cell misjudged the model by up to 20% at fast.** The fa14 data-to-sum path is two to three times slower than its carry-in path, so a single sum and carry delay per cell could not serve both. Each cell class now has five measured arcs (sum and carry after a data input, sum and carry after the carry input, carry after both data inputs), and each output takes the arc of the input that moved last.

**A stale result landed last in the model.** With different delays per path, an older scheduled value could arrive after a newer one (vector 01110113 gave 4 instead of 8). Every scheduled result now carries a sequence number, and older ones are dropped.

**The all-threes vector is not the slowest in time.** At fast its 28T sums rise early while their carries form, so its MACV crosses through that hazard before the carries arrive. The model bench therefore compares the model with the transistors on the slowest vector of a unit-delay search, not on all threes. At slow that vector took 2.96 ns from LBL to MACV, against 2.75 ns on the macro bench's pattern. The pattern now contains it (row 15, whose channel 0 weight is 0, with inputs 3, 1, 0, 3, 3, 3, 3, 3), and with the 16-device fa14 the macro bench gives 3.24 ns at slow.

**Double clock edges in the co-simulation.** An adc_bridge with its low threshold below its high threshold gives X during each ramp, and Icarus saw two rising edges per clock edge. Both thresholds now sit at half the supply. Under uic the pin buffers also glitch high at time 0, so the controller's reset comes from a PWL source and the wrapper counts cycles from it.

**OpenROAD crashed on the fanout count.** Its fanout violation count stopped with signal 11 unless the check-type report ran first, so the flow script runs that report ahead of the counts. The slow slack is thin (0.036 ns), because clock-to-output and the port buffer of the mode pins nearly fill the 0.5 ns input window of the macro.

**A planted fault lost its context.** Removing a constant from the layout script left the Metal2 spacing patch without its context lines, so it no longer applied and could not be caught. It was rebuilt against the current script, and every patch is now dry-run with `patch --dry-run -p1` after a change to the file that it touches.

## Sign-off figures that could not fail

**The standby figure counted vddc alone, in a window that was still falling.** The macv buffers sat on vdd, and the window began one cycle after the last compute, while the current still fell from the last recharge (vdd from 1.57 to 1.36 uA across the window at fast). The buffers now sit on vddc, the clock stays stopped for 30 ns, and the figure is the mean over the last 10 ns. The macro bench refuses to print standby_ua, standby_vdd_ua and standby_total_ua when either current changes by more than 5% between the first and last fifth of that window. At fast both currents settle within 1.6% (vdd 1.31 uA, vddc 0.74 uA, 2.05 uA in all, `signoff sim signoff/ovecim.toml macro --corner fast` on the first-release periphery). At typical the vdd current still falls by about 5% every 2 ns after 20 ns, so the bench prints no standby figure there and says why.

**34 written bits were never observed.** Rows 11 and 14 were never read or computed, and rows 2, 6, 7, 8, 9 and 15 were computed with a zero input on some channels, so a write of row 15 that disturbed row 14 passed every row. The pattern now reads back every row that the computes leave partly unseen (rows 2, 6, 7, 8, 9, 11, 14 and 15, after the read of row 13), and a test of measure/pattern.py fails when a written bit is seen by no read and no compute with a nonzero input on its channel. Reads now follow each other, so the readout checks q at the next edge only when the next cycle is not a read.

**A subtree delay skipped a bit that had not settled.** At typical and 0.9 V, s2 was still at 0.92 V at its read time for the vectors [3, 0, 2, 3] and [2, 3, 0, 3], and tree_delay_ns printed 2.72 ns because the bit that never crossed was left out. A sum bit that is not at its expected value at the read time now counts as the rest of the slot, and the bench prints the vector and the bit.

## Bitline margins

The write fight level and the keeper's share of the read current each have a bench of their own, and the rows write_low and keeper_share judge them over 100 fixed-seed samples at sf, 1.08 V, -20 C. Every figure in this section comes from the schematic. You can judge either row alone with `signoff run signoff/ovecim.toml --only spec --items write_low` (or `keeper_share`), which takes about 13 and 12 CPU minutes.

**Write fight level.** The fight bench (benches/fight.sp) writes through the real gbl_io driver and HWL switch into row 0 of a channel whose cell stores the opposite value. The old low node of that cell is held at ground and only the pass gate on the side of the fight is open, so the cell cannot flip and its pull-up drives its full current into the low line. The bench writes a 1 on one channel (LBL, through the RWL gate) and a 0 on another (LBLB, through the WL gate), and reads both lines 2.7 ns after the wordline rises, once they have settled. write_low holds the worse side. A real cell fights with less current, because its low node starts to rise as soon as the pass gate opens, so the figure bounds the fight from above. The row used to read the macro bench's LBL 9.5 ns after the edge, after the cell had flipped, where it gave -0.0015 mV at sf and could not fail. With the earlier pull-up length of 0.13 um the fight bench gives 49.2 mV at sf in its nominal sample, close to the 49 mV of the Bitcell note above.

| Corner | Nominal sample | Worst of 100 samples | Run |
|---|---|---|---|
| sf | 15.0 mV | 16.8 mV | `signoff run ... --only spec --items write_low` |
| fast | 17.7 mV | 19.5 mV | `signoff sim signoff/ovecim.toml fight --corner fast` |
| typical, slow, fs | 13.8, 10.4 and 11.5 mV | | `signoff sim ... fight --samples 0` |

About a third of the level lies across the HWL switch (4.8 mV at sf) and the rest across the GBL driver NMOS (10.2 mV). Note that fast (ff, 1.32 V, 85 C), not sf, gives the highest level, because the higher supply raises the cell's pull-up current more than the conductance of the driver and switch. Its worst sample leaves only 0.5 mV to the 20 mV rule, so a smaller GBL driver NMOS in gbl_io must also be run at fast.

**Keeper share.** The keeper bench (benches/keeper.sp) forces LBL from a source and sweeps it from the supply down to half of it twice in one DC sweep, first with every wordline low and then with rwl0 high on a cell that stores q low. The first sweep gives the keeper's current, and the difference between the two gives the reading cell's current. keeper_share holds the largest ratio over the whole span, because LBL must pass every level on its way to the valid crossing at half the supply. The ratio peaks just above the trip of the keeper's inverter (0.59 to 0.66 V at sf), and the keeper turns off below that trip, so the ratio at half the supply alone reads almost zero at sf and would hide the keeper. A 2-bit compute also reads LBLB through the WL pass gate of the odd row, so a second DC sweep of the same sample writes qb low in row 1 and q low in every other row and sweeps LBLB in the same way with wl1 reading, while LBL stays forced at the supply. Releasing LBL there, as the LBL sweep releases LBLB, made the solver start again from a fresh operating point at the crossing ff, 1.08 V, 85 C (`make crossings`), and every cell fell back to its metastable level. keeper_share holds the larger of the two shares. In the 100 samples at sf (`signoff sim signoff/ovecim.toml keeper --corner sf`, schematic) the worst LBL share is 10.69% and the worst LBLB share 10.71%, and the weakest reading cell draws 41.5 uA on LBL and 41.7 uA on LBLB at half the supply.

| Corner | Nominal sample | Worst of 100 samples |
|---|---|---|
| sf | 8.7% | 10.7% (4.7 uA against 43.7 uA with LBL at 0.62 V) |
| typical, slow, fast, fs | 5.9, 6.0, 4.7 and 6.3% | |

The comment beside the keeper claimed less than a tenth of the weakest read current, which the worst sample at sf exceeds. The keeper meets the datasheet's bound of a fifth with margin, so it keeps its size and the comment now gives the measured share. A keeper shortened to 0.25 um would give 29.6% in the nominal sample at sf, so the row does catch a keeper that is too strong.

**Both pass gates open pulled the other line low.** In the first fight bench both gates of the written cell were open, as in a real write. The held low node then drew the opposite line through its pass gate down to 0.36 V at sf, which a real cell does not do, because its low node rises with that line. Only the pass gate on the side of the fight is opened now.

**The keeper sweep lost its cell states.** `.nodeset` did not survive the DC sweep's gmin stepping, and the operating point left every cell at its metastable level near 0.5 V. The states are therefore written through the wordlines in the first steps of the sweep. LBLB was first raised through HWL and the GBL, and once HWL fell it floated on its keeper alone. When that keeper snapped, the solver started again from a fresh operating point and the cells fell back to 0.5 V, in 41 of 100 samples at sf, and still in 3 after a precharge pulse was added. LBLB is now forced through 1 S while the cells are written and released at the supply, and all 100 samples pass. The post script fails a run in which the reading cell, an idle cell or LBLB leaves its state.

**One sweep could not serve both sides.** The LBLB reader needs every other cell with qb high, the LBL reader every other cell with q high. Writing rows 2 to 15 again halfway through one sweep flipped fourteen cells at once, the solver started again from a fresh operating point, and rows 0 and 1 fell back to 0.5 V in the nominal sample at sf. Each side therefore has its own sweep, and each writes its states from the metastable operating point. A path step of 0.01 instead of 0.005 halved the CPU of a run (5.0 against 8.6 s in the nominal sample), but in 7 of the 100 samples the LBLB reader flipped in its read, so the step stays at 0.005. A run takes 7.3 s of CPU (732 s for the 100 samples and the nominal, against about 4.4 s a run for LBL alone).

## Macro bench step

**The 50 ps step bounds the figures within 1%.** The macro bench caps its step at 50 ps to stay near 10 minutes a corner. A hand-run copy of its deck at typical with the first-release periphery, stopped after the first 8 computes (263 ns), was run once with the 50 ps step and once with a 5 ps maximum step (6,419 against 53,097 time points, 6 against 33 CPU minutes). Over those 8 computes the 50 ps run gave 2.604 pJ per compute cycle against 2.593 pJ (0.4% high), 1.750 pJ against 1.736 pJ on vdd (0.8% high), and 0.185 pJ from the bench's pin drivers in both. Each MACV settled 0.02 to 0.06 ns later with the 50 ps step, so its delays err on the slow side. Every MACV was right in both runs. The pin drivers (sg13g2_buf_2 on their own bench supply) draw 0.18 to 0.24 pJ per compute cycle, which charges the macro's input pins and is not counted in energy_pj. The macro bench prints it as pin_drive_pj.

## Bench steps and CPU

The whole sign-off run must fit 200 CPU minutes, so that a 2-core machine finishes inside CI's 120 minutes, and each transient bench takes the largest maximum step whose figures agree with a 5 ps run of the same deck within 1% for energies and 50 ps for delays, or differ only on the safe side (a late macv is safe for a delay and unsafe for the hold). The comparisons below ran through `signoff sim` on copies of the decks in which only the .tran line differs, on the sources of this release (extracted subtree, schematic of the rest). CPU is the user time of one ngspice run on a machine whose other cores were busy.

**Macro bench.** A cut of the deck that stops after its first 24 cycles (an idle cycle, 16 writes and 8 computes, 244 ns) was run at slow, typical and fast. Against the 5 ps run, the 100 ps maximum step reads LBL valid to MACV settled 37 ps later at slow (3.048 against 3.011 ns), 13 ps later at typical and 1 ps earlier at fast (1.227 against 1.229 ns), LBL valid 42 to 82 ps later, the energy per compute cycle 0.4% lower at typical (2.067 against 2.076 pJ), 0.6% lower at slow and 0.3% higher at fast, and macv_hold 34 ps longer at fast (1.118 against 1.084 ns) and 43 ps longer at typical, inside the 50 ps allowed on the unsafe side. Every MACV was right in every run. The cut took 2,802 s at 5 ps, 486 s at the old 50 ps step and 379 s at 100 ps at slow. A tolerance of reltol = 2e-3 at 50 ps saved 9% (441 s) with errors like those of the 50 ps step at slow (macv_hold 62 ps late). It was not taken, because the 100 ps step already reads macv_hold at fast 34 of the 50 ps allowed on the unsafe side. The macro and cosim decks now cap their step at 100 ps. The cosim deck runs the same macro with the same options, so the macro's comparison stands for it, and at 100 ps the co-simulated run still reads no wrong MACV, read or error flag (712 s at typical).

**Subtree bench.** At slow the nominal sample read the tree delay 2.3165 ns at 5 ps, 2.3191 ns at 20 ps and 2.3255 ns at 50 ps, the highest low level 0.388%, 0.386% and 0.382% of the supply and the lowest high level 99.515%, 99.517% and 99.522%, with no wrong sum. At typical and 0.9 V both 5 ps and 50 ps give the two wrong sums of mac_0v9 and a tree delay of 2.799 and 2.802 ns. One run takes 35 s at 5 ps, 12.7 s at 20 ps and 10.7 s at 50 ps, so the deck now runs at 50 ps. A 100 ps step saved nothing more.

**Channel bench and the model's transistor vectors.** The channel bench runs at 50 ps, because its 100 ps step failed at a crossing (section Precharge after the wordlines), and the model bench's tree deck at 50 ps (section Model timing and its bench).

**Buffer faults.** Both planted buffer faults used to rerun the model bench at every corner, about 5 CPU minutes each time. They now rerun the cells deck, about 35 s a corner (section 2-bit weight mode).

**What was not cut.** The fight bench spends 2.7 s of its 7.2 s on parsing the netlist and about 3 s on the operating point of the row driver's latches, and only 2 s on its 4 ns transient, so its step was left alone. The keeper bench is DC. Its second sweep for LBLB raised a run from about 4.4 to 7.3 s, and a coarser path step lost the reading cell in 7 of 100 samples (section Bitline margins). The bitcell bench is DC and takes under a second a run.

**numpy's BLAS threads.** Every post-processing run imported numpy, whose BLAS library started a spinning thread on each of the machine's eight cores. One import took 0.73 s of CPU against 0.08 s on one thread, in each of the some 1,200 runs of a sign-off (800 of them bitcell samples, whose ngspice run takes 0.56 s). The measure package now sets OPENBLAS_NUM_THREADS to 1 before numpy loads, about 11 CPU minutes a sign-off.

**reltol of the subtree and cells decks.** The macro, channel, cosim and fight decks already run at reltol = 1e-3, while the subtree and cells decks kept the configuration's 1e-4. Copies of sign-off runs of commit 3bad2bb were run again with ngspice alone on one thread, with only the tolerance or the step changed:

| Deck, corner | Figure | 5 ps, 1e-4 | 50 ps, 1e-4 | 50 ps, 1e-3 |
|---|---|---|---|---|
| subtree, slow, -20 C, sample 1 | tree delay | 2.347 ns | 2.356 ns | 2.361 ns |
| | tree power | 63.10 uW | 62.68 uW | 62.54 uW |
| | lowest high, highest low level | 99.653%, 0.236% | 99.661%, 0.230% | 99.662%, 0.227% |
| subtree, typical, 0.9 V, sample 1 | wrong sums | | 2 | 2 |
| subtree twin, typical | twin power | 85.60 uW | 84.79 uW | 82.83 uW |
| | fom_ratio | 0.6004 | 0.5986 | 0.5939 |
| cells, slow | buffer delay | 0.1264 ns | 0.1279 ns | 0.1361 ns |
| | worst level, wrong entries | 0.435%, 0 | 0.412%, 0 | 0.441%, 0 |

A mismatch run of the subtree fell from about 10 s to 6 s and the cells deck from 37 s to 16 s. Every figure of the mismatch runs stays within the rules above, the buffer reads 10 ps late (the safe side of a delay), and the four planted faults on the cells deck are still caught on patched copies (cells_truth 24 and 16 wrong entries, cells_levels 100.6% at slow, buffer_delay 0.50 ns). The twin's power reads 3.2% low at 1e-3, past the 1% allowed, so the subtree deck loosens the tolerance only when the twin is off, about 11 CPU minutes over its 150 mismatch runs, and the cells deck about 9 over its 25 runs in a sign-off with its faults. The model bench's tree deck at 1e-3 took 97 s against 230 s at typical, but read its vectors up to 52 ps later, so it keeps 1e-4.

**The whole run after these cuts.** The `.ci/run` of commit a4611e1, on a clean clone on 8 cores, took 231.6 CPU minutes (`/usr/bin/time` over the whole run) against 291.6 for commit 3bad2bb, with the model bench's class ranking and transistor picks included (section The model's worst case). It is still over the 200 of the plan, so cpu_budget stays in signoff/pending; the README's CPU table splits that run by bench.

## Model timing and its bench

**A fast carry arc overtook a slow data arc in flight.** Each full adder output used to take the arc of its newest input and drop any older scheduled value, so a carry that arrived 0.05 ns after the products replaced the 0.45 ns data arc still settling in the cell. At 2 channels products 1 and 3 then settled sooner than 1 and 0, and with the committed typical parameters 582 of the 1,540 mirror classes at 8 channels came out early, by up to 0.38 ns (model runs in Icarus). A new value now lands no earlier than the one in flight and replaces it. The model bench runs ten 2-channel known answers with round arc values (benches/model/known_answers.txt), and the earlier scheduling misses three of them (1 + 3 in both orders and 3 + 3).

**Two products landing in separate delta cycles lost their pair arc.** Once a new value may not land before the pending one, a first evaluation that saw one product move pinned the slow data arc before the second product arrived in the same time step. Each cell now compares its inputs with their values before the time step.

**Late products never reached the model.** Icarus 13 passed the loop index of a `fork ... join_none` inside a task by its final value, so products delayed after LBL valid were applied to the wrong channel. The testbench now applies the delayed products in order from one sequential loop.

**One GBL driver for all HFMCs moved hfmc_ns.** Sharing a single static GBL driver among the four HFMCs of the HFMC deck gave 0.0978 ns at typical against 0.0943 ns with a driver for each GBL and GBLB, because the product gates couple back into the GBL. Each HFMC keeps its own drivers, as in the subtree bench.

**The HFMC was timed on its fastest product.** In the HFMC deck the products of channels 1 and 3 rose 25 to 40 ps after those of channels 0 and 2 (model bench at fast and sf, extracted subtree), because the drawn subtree loads their nets more. hfmc_ns was taken on p0_0 alone and now runs to the latest of the eight products.

**A filtered glitch stopped the buffer timing at fast.** In the slot that raises the two low word bits, t2 glitches and its buffer does not follow, so the first version of the bench found no macv2 edge after the last t2 edge. A buffer is now timed only in the slots where its sum bit is high at the release, from the last rise before the release and the first fall after it.

**The tree deck's step.** Eleven vectors in 8 ns slots took 121 s at a 5 ps step and 70 s at 10 ps. At typical the slowest vector read 1.8918 ns at 2 ps, 1.8925 ns at 5 ps and 1.8941 ns at 10 ps (extracted subtree), so the deck uses 10 ps. With both trees, the final adder and fourteen vectors the deck took 494 s at 5 ps, 204 s at 20 ps and 187 s at 50 ps on one thread at typical, and every vector settled at most 11 ps (0.5%) later at 50 ps than at 5 ps (2,240 against 2,231 ps for the slowest 1-bit vector, 2,391 against 2,383 ps for the slowest 2-bit one). The deck now uses 50 ps, which errs on the slow side.

**A long-channel buffer device was too small a fault.** The bench gives the model the slowest of the five buffers for every bit, so a slow buffer that the transistor vectors never raise shows as model error. A 1.3 um channel on the first-stage PMOS of the macv0 buffer raised buffer0_ns from 0.086 to 0.42 ns but delay_error_pct only to 11.0% at typical and 7.9% at fs (model bench on a patched copy). The planted fault therefore swaps the width and length of the output PMOS (w=0.13u l=1.2u), which gives 0.84 ns at typical. A 40 fF slip on the b2 route was tried as well and stopped the bench instead, because the last adder's carry crossed half the supply before the slowed word bit did.

With these changes, `signoff sim signoff/ovecim.toml model` on the sources of commit 107a4a1 gives delay_error_pct of 2.8% at typical, 1.4% at slow, 4.4% at fast, 0.6% at sf and 2.4% at fs (model against the extracted subtree and the schematic tree8). The model's maximum sits below the transistors' at every corner, by at most 60 ps (fs). With the planted fault, `signoff run` limited to the faults gave 23.5% (sf) to 49.9% (fast) at commit af45fe5, and the bench of commit 107a4a1 on a patched copy gives 25.2% at sf, its closest corner.

## Periphery energy and standby

Figures below come from schematic runs of the energy bench (benches/energy.sp) and of the channel bench at its nominal sample.

**Standby current still falling after 20 ns.** At typical the vdd current of the first release fell from 0.157 uA to 0.137 uA between the two halves of the last 10 ns with clk stopped, so the energy bench refused the figure. The energy bench now keeps clk stopped for 60 ns more and averages the last 10 ns, where it settles.

**Shared gbl_io lines on wlen slowed the wordlines.** With the gbl_io gates moved straight onto wlen, wlen fell 0.20 ns after the edge at slow instead of 0.18 ns and LBL valid moved from 2.72 ns to 2.81 ns. The gbl_io now take only two pass-gate inputs each on wlen, and the row driver buffers wlenb.

**GBL precharge late after a compute.** The driver enable den, decoded from the buffered mode line, fell only at the end of the precharge, so GBL was at 77% to 85% of the supply when wlen rose in a read at slow. den now takes the mode-latch nodes, its drivers were widened, gpcb is a single NAND of pch and denb, and GBL reaches 99.6% in that read.

**Replica lighter than the wordlines.** With 0.2 um loads against the 0.3 um pass gate, the replica reached 10% 20 ps before the real wordlines at slow. The loads now match the cell, and the replica (at half of its former scale) followed them, with LBL valid at slow at 2.82 ns. At a quarter of its scale it reaches 10% about 5 ps after the addressed RWL at slow in a copy of the channel bench at its nominal sample, and pchb falls 260 ps after that (run with the 0.6 um precharge devices below; the 1.0 um devices load pchb more, so it falls no earlier), so the precharge starts well after the wordline is off even though the replica itself only just lags it. No figure of the channel samples checked this under mismatch at the time. The channel bench now prints pchb_margin_ps and replica_lag_ps in every sample, and the row pchb_margin_channel judges the margin (section Precharge after the wordlines).

**Writes develop later.** With the drivers enabled through den and the selection latch, the written LBL crosses 50% 3.4 ns after the edge at slow instead of 2.7 ns. The driver sizes are unchanged.

**vdd energy above 1.1 pJ.** Energy bench at typical, vdd per compute cycle, first release 1.76 pJ. Attempt 1: the gbl_io clock and mode buffers shared in the row driver and GBL held between computes, 1.34 pJ. Attempt 2: the GBL selection latched with wlen, den from the mode latches and a half-scale replica, 1.30 pJ (phase_gen 0.54, row_driver 0.29, gbl_io 0.47). Attempt 3: a charge split of one channel's periphery by section (a copy of the channel bench with a supply per section, not a signed-off bench) put 335 of the 460 fC per cycle of phase_gen in the wlen and pchb driver chains, whose predrivers were about 2.5 times below their loads. The predrivers were cut by about 40%, the output stages to 5/4.5 um (wlen) and 4.5/8 um (pchb), the replica to a quarter of its scale, the eight wlen-gated predecode NANDs from 1.2 to 0.8 um and the LBL precharge devices from 1.0 to 0.6 um: 1.160 pJ (phase_gen 0.398, row_driver 0.287, gbl_io 0.475), with LBL valid at slow 35 ps later. The standby fix below (attempt 4 on the same sources) gives 1.155 pJ (phase_gen 0.393, row_driver 0.288, gbl_io 0.474). A fifth try on a side branch, the gbl_io selection gates from 1.2 to 0.8 um PMOS, the pch inverter and the pchb predriver smaller again, gave 1.146 pJ with gbl_io unchanged at 0.475 pJ and was not taken. The LBL precharge devices then went back to 1.0 um (below), and on the final sources of the first release `make energy` gave 1.174 pJ (phase_gen 0.413, row_driver 0.288, gbl_io 0.473). On the 2-bit release the energy bench gives 1.165 pJ per 1-bit compute cycle (doc/energy.md). What is left sits in the gbl_io, whose GBL lines (20 fF of wire each plus the HFMC gates) switch with the inputs, and in the pchb and wlen loads themselves (about 70 and 50 fF). energy_vdd stays in signoff/pending.

**vdd standby above 0.8 uA.** With the 32 wordline pull-ups at 3.2/0.18 um the macro bench at fast gave 0.90 uA on vdd (first release 1.43 uA). The split by section at fast put 0.20 uA in the wordline drivers and 0.10 uA in the eight wlen-gated predecode inverters, whose 2.4 um PMOS are off in standby. Lengthening the pull-ups to 0.25 um alone gave 0.805 uA on vdd in the macro bench at fast. With the predecode inverter PMOS at 0.18 um as well, and the den gates on wlen halved, it gave 0.755 uA on vdd (with the 0.6 um precharge devices). On the final sources the sign-off run of commit 18a13ba gives 0.753 uA on vdd, 0.734 uA on vddc and 1.487 uA in all at fast, and the slowest LBL valid in the ten channel samples at slow is 2.91 ns (2.87 ns before these changes).

**LBLB lost in the keeper bench with smaller precharge devices.** With the LBL precharge devices at 0.6 um, the keeper bench at the crossing ff, 1.08 V, 85 C (`make crossings`) found LBLB at 0.47 V instead of held high, so the bench refused its figure. The off precharge PMOS is part of what holds an idle LBLB against the leakage of its cells there. With the devices back at 1.0 um the same run gives a keeper share of 5.1%. The 0.6 um devices had saved about 0.02 pJ per cycle on vdd (1.155 against 1.174 pJ on the energy bench).

**RWL late against the plan.** The addressed RWL reaches 50% 2.44 ns after the edge at slow in the first release, 2.52 ns with the 0.18 um pull-ups and 2.57 ns with the 0.25 um pull-ups (a copy of the channel bench at its nominal sample, from the clk pin, with the 0.6 um precharge devices), against the 1.8 ns of the plan. The gap sits in the precharge, which ends 1.85 ns after the edge at slow instead of the plan's 1.5 ns. LBL valid, the figure that is signed off, stays within 3.0 ns.

The energy and standby figures of each attempt come from `signoff sim signoff/ovecim.toml energy --corner typical` and `signoff sim signoff/ovecim.toml macro --corner fast` on that attempt's sources, and the LBL valid figures from `signoff sim signoff/ovecim.toml channel --corner slow` with its ten samples, all with the subtree extracted. The splits by section, the replica and RWL timings come from copies of the channel bench (schematic), which are not benches of the configuration. The final figures come from the sign-off run of commit 18a13ba.

## 2-bit weight mode

**The buffers became a cell of their own.** The plan moves the macv buffers out of tree8 to the top level. Placed there as bare devices, they broke the energy bench's split netlist, which gives every instance of ovecim8 its own supply and found transistors that touch no supply pin but vss. Each bit is therefore one instance of macv_buf, which keeps the old sizes, and the energy bench reports the seven buffers together.

**Pair gating in the predecode.** The 2-bit select (b2, the weight-mode and compute latches both set) steers addr0 into two copies. The RWL predecode takes addr0 AND NOT b2, so the even row's RWL rises, and the WL predecode takes addr0 OR b2 with its write enable widened to wm OR b2, so the odd row's WL rises. In 1-bit cycles both copies equal addr0, so the 1-bit paths see only one more gate before the predecode, which settles during the precharge. The planted fault row_driver_pair_swapped connects the two copies to each other's predecode. The channel bench at slow on a patched copy then reads 0 instead of 9 for the pair that holds 3, while its other three 2-bit computes read right, because their rows hold the same bit or none that discharges.

**A slow buffer no longer shows as model error.** The old planted fault swapped the width and length of one bit's buffer PMOS, and the model bench caught it because that bit differed from the rest. With every bit an instance of one macv_buf cell, the same swap in the cell slows the transistors and the model's measured buffer arc together. On patched copies at typical the model bench gave delay_error_pct of 4.59% with the first-stage PMOS swapped and 0.84% with the output PMOS swapped, both within the row. The planted fault now writes the output stage's gates on the buffer input, which inverts every macv bit, and the model bench stops because no macv bit follows its sum bit. In the sign-off run of commit b516d2d signoff did not count that error as model_delay failing, so the fault is not caught and stands in signoff/pending.

**The buffer faults are caught on the cells bench.** No row held the buffer delay, so a slow macv_buf moved the model and the transistors together and escaped. The cells bench now drives one macv_buf through 20 um of wire (4 fF) into an inv_1 input, as the macro pin loads it, and times every edge from its input to its output. buffer_delay holds the slowest edge to the 0.3 ns of the timing budget at every corner, and cells_truth reads the buffer's truth table. On the sources of this change `signoff sim signoff/ovecim.toml cells` gives 0.128 ns at slow and 0.056 ns at fast (schematic). A patched copy with the first-stage PMOS at 0.13/0.6 um gives 0.49 ns at typical and 0.43 ns at fast, and one with the output stage gated from the buffer input gives 16 wrong entries at typical, so both faults now rerun the 30-second cells deck instead of the model bench.

**The pair fault ran for 40 minutes.** Planted against channel_mismatch, the pair-gating fault made signoff run that row's 33 channel runs (slow, sf and fs, ten samples each and the nominal) one after another in the faults phase, about 70 s each, after every other fault had finished. The fault now fails channel_typical, one nominal channel run at typical, which reads 1 wrong product on a patched copy (the pair that holds 3 reads 0).

**Figures on the first complete circuit.** `signoff sim signoff/ovecim.toml macro` on commit 2af3094 gave no wrong MACV and no wrong read at typical, slow and fast, MACV 72 for the 2-bit all-threes compute, LBL valid to MACV settled 3.82 ns at slow (3.24 ns in the first release, the long carry of T0 = 18 and T1 = 23 through add5_28t), 2.43 pJ per 1-bit compute cycle and 3.91 pJ per 2-bit compute cycle at typical, and at fast 1.19 uA on vddc, 0.75 uA on vdd and 1.94 uA in all with clk stopped (extracted subtree, schematic of every other block). The 1-bit energy grew from 2.20 pJ, of which part is the new pattern, whose 1-bit computes of rows 8 to 15 changed with their weights. The channel bench at its nominal sample gave LBL and LBLB valid at 2.88 ns at slow, with both lines of a 2-bit compute within 10 ps of each other.

## Figures of both modes

**The energy limit was judged on 1-bit computes alone.** energy_pj averaged the 17 1-bit computes of the pattern and left out its 6 2-bit computes, so mac_energy read 2.43 pJ where the pattern draws more. energy_pj is now the mean over every compute of both modes, energy_1b_pj the 1-bit mean that energy_1b reads, and energy_vdd_pj stays the 1-bit mean of vdd. A test of the pattern lists every compute with its cycle, row, inputs and mode, because each energy window carries the recharge of the cycle before it and a reordered pattern would move the figures without a change in the circuit. The macro bench at typical on commit 4022f2f gives 2.814 pJ over both modes, 2.428 pJ per 1-bit and 3.909 pJ per 2-bit compute.

**The delay figure could not fail.** The search for the last macv crossing ended 0.5 ns before the capture edge, and a bit that never crossed was left out, so at slow the figure could not exceed about 6.6 ns against its 7 ns limit and only wrong_macv guarded a late sum. Each bit is now searched up to the capture edge. A sum that is wrong at the capture edge, or that never moved, gives the whole slot (the period). A synthetic bit that rises 9.8 ns after the edge now reads 7.8 ns after a bitline at 2.05 ns, and it also counts as a wrong MACV because it moves after the setup point.

**The hold missed the setup window.** macv_hold was searched from the capture edge, so a bit that moved in the last 0.5 ns before it was seen by nothing. The hold is now the first crossing after the setup point less the capture edge, which is negative for such a bit.

**A stalled bitline passed with a note.** A 1-weight LBL that stalled at 0.62 V was dropped from lbl_valid_ns while the HFMC still switched, so the channel bench printed a passing figure beside the note. A 1-weight LBL, or LBLB in a 2-bit compute, that never falls through half the supply now makes lbl_valid_ns and lbl_to_macv_ns the whole cycle, in the macro and channel benches alike.

**The channel bench ran 20 ns that no figure read.** Its stopped-clock tail served a standby window, but no channel figure reads standby. The bench now stops 1 ns after its last cycle, which still covers the capture of its last read, and prints no standby figure. Its nominal run at typical took 67 s of CPU (`signoff sim signoff/ovecim.toml channel --corner typical --samples 0`, schematic).

**The energy split hid the second tree.** The energy bench reported both tree8 together, over the 1-bit computes only. It now reports each tree on its own and averages 1-bit computes, 2-bit computes, writes, reads and idle cycles with clk running separately (Energy per block). The tree of T1 draws 0.029 pJ of a 1-bit compute cycle at typical (1.2%).

## Precharge after the wordlines

pchb must fall only once every WL, RWL and HWL is below 10% of the supply. phase_gen starts pchb from a quarter-scale replica of the wordline path through a detector and the pchb driver chain, and the channel bench checks the rule in every cycle. measure/precharge.py reads the clock edges, the 33 lines, pchb and the replica output (xphase.rep) and gives two figures, which the macro bench can take from the same function:

| Figure | Meaning |
|---|---|
| pchb_margin_ps | Smallest time over every cycle from the last of the 33 lines falling through 10% of the supply to pchb falling through 50%. A line still above 10% when pchb falls gives a negative value, and a cycle in which pchb or a line never falls counts as the whole cycle, negative. |
| replica_lag_ps | Smallest time over the same cycles from that last line to the replica's own fall through 10%. It is printed and not judged. |

Every cycle that follows an access is timed, including write to compute, read to compute and the 2-bit computes. The row pchb_margin_channel, a row of the project's own, holds the margin at no less than 100 ps in the ten samples and the nominal sample of the channel bench at slow, sf and fs.

**The replica's pull-up was shorter than the wordline pull-up.** It was 0.8/0.18 um, while a quarter of the real 3.2/0.25 um pull-up is 0.8/0.25 um. The shorter device loads the replica's driver less, and at fs the replica reached 10% 12 ps before the last line in the nominal sample. The pull-up is now 0.8/0.25 um. No load was added, because every picosecond of replica lag moves pchb, wlen, RWL and LBL valid together. The nominal sample of the channel bench (schematic, 50 ps step, `signoff sim signoff/ovecim.toml channel --corner CORNER --samples 0`) gave:

| Corner | replica_lag_ps, 0.18 um | replica_lag_ps, 0.25 um | pchb_margin_ps, 0.18 um | pchb_margin_ps, 0.25 um | lbl_valid_ns, 0.18 um | lbl_valid_ns, 0.25 um |
|---|---|---|---|---|---|---|
| slow | 3.9 | 18.8 | 259.5 | 274.4 | 2.880 | 2.897 |
| sf | 6.0 | 15.1 | 205.4 | 216.9 | 2.195 | 2.208 |
| fs | -12.4 | 1.5 | 201.0 | 213.4 | 2.134 | 2.146 |
| typical | -4.3 | 6.2 | 157.3 | 167.1 | 1.819 | 1.829 |
| fast | 0.7 | 7.2 | 106.6 | 114.4 | 1.425 | 1.433 |

The replica still leads the last line in some mismatch samples at fs, by up to 13 ps, so the rule rests on the detector and the pchb chain, which add 107 ps (fast) to 256 ps (slow) after the replica in the nominal sample (read from its saved waveforms), and it is held by pchb_margin_ps rather than by the replica alone. Note that fast has the smallest margin, 114 ps in the nominal sample, and no channel row runs there. The macro bench is the place to hold it at every corner.

**HWL falls first.** HWL carries about 56 fF (sixteen 2 um switch gates at the 1.56 fF per um of gate width from which the channel bench's loads are computed, and 0.8 fF of wire per channel) behind a 2 um pull-down. Its driver is two stages from wlen, where WL and RWL are four. In every cycle of every run in the table below (read from the waveforms that the runs saved, not a printed figure) it reached 10% ahead of the first WL or RWL of the same cycle, by at least 29.7 ps at slow, 22.6 ps at sf, 36.2 ps at fs, 30.6 ps at typical and 23.7 ps at fast. Its pull-down and predriver therefore keep their sizes.

**Figures with the corrected replica.** `signoff sim signoff/ovecim.toml channel --corner CORNER -j 3` on the sources of this section (schematic, 100 ps step, ten samples and the nominal one at slow, sf and fs, the nominal one alone at typical and fast):

| Corner | lbl_valid_ns, worst | pchb_margin_ps, smallest | replica_lag_ps, smallest | Wrong products | CPU of the run |
|---|---|---|---|---|---|
| slow | 2.940 (sample 3) | 255.7 (sample 5) | -0.3 | 0 | 714 s |
| sf | 2.247 (sample 1) | 201.1 (sample 5) | 0.7 | 0 | 682 s |
| fs | 2.178 (sample 3) | 200.8 (sample 5) | -13.1 | 0 | 739 s |
| typical | 1.829 | 167.0 | 6.0 | 0 | 73 s |
| fast | 1.433 | 114.1 | 7.4 | 0 | 61 s |

The slowest LBL at slow is 2.94 ns, against 2.92 ns in the release's sign-off run and 2.93 ns for the same samples at a 50 ps step, which leaves 60 ps of the 3.0 ns in channel_lbl_valid.

**Step of the channel bench.** The channel bench was run at slow, the corner where channel_lbl_valid is judged, on its nominal sample with the .tran step changed for each run (`signoff sim signoff/ovecim.toml channel --corner slow --samples 0 -j 1`, schematic). CPU is the user time of the whole command on one thread.

| Step | Time points | CPU | lbl_valid_ns | pchb_margin_ps | replica_lag_ps | Wrong products |
|---|---|---|---|---|---|---|
| 5 ps | 38,918 | 418 s | 2.841 | 273.1 | 19.5 | 0 |
| 50 ps | 4,507 | 67 s | 2.897 | 274.4 | 18.8 | 0 |
| 100 ps | 3,089 | 60 s | 2.899 | 273.9 | 15.4 | 0 |

Both coarse steps read LBL valid later than the 5 ps run (56 and 58 ps, the safe side) and the margin within 1.3 ps, so the bench first ran at 100 ps. Each 100 ps run behind the figures above took 3,025 to 3,307 time points. The gain is small, about 11% of CPU per run, as the tool notes found for the macro bench. The runs of slow, sf and fs took 2,358 CPU seconds at 50 ps and 2,135 s at 100 ps on this shared machine. The bench saves only the nodes that its figures read.

**The 100 ps step failed at a crossing.** `make crossings` on those sources stopped the channel bench at ss, 1.08 V, -20 C with a time step too small at 45 ns in phase_gen's arm latch, while the same deck at 50 ps read no wrong product, LBL valid at 2.704 ns and a pchb margin of 280 ps there. The bench therefore runs at 50 ps again. The macro and cosim decks keep their 100 ps cap, which ran through all five sign-off corners in the sign-off run of commit eaec585, but the seeds and crossings have not run them at 100 ps.

**Row driver loads.** The comments on rml and HWL give loads computed from the netlist, not from a run. rml drives sixteen keeper gates of 0.3 um and the 1.2 um rdb gate, 9.4 fF at 1.56 fF per um, plus 6.4 fF of wire in ovecim8, about 16 fF. a0rb drives two predecode gates and the a0r inverter, 5.1 um of gate or 8.0 fF at 1.56 fF per um before the drains, and the comment beside Xp205 now says so. The patch of the planted fault row_driver_pair_swapped quotes that line, so it changed with it.

## The model's worst case

**The 2-bit comparison missed the model's own slowest classes.** The bench timed in the model 2,000 of the 167,607 classes that tie in unit delays, and ran three fixed 2-bit vectors on transistors. The model bench now ranks every class of both modes with the corner's own arcs, times every class whose bound reaches the slowest delay found, and runs on transistors the model's slowest classes, the unit-delay critical vector and the slowest of eight rankings with one arc class scaled by 0.8 or 1.2. At typical the model's 2-bit maximum is 2.658 ns, shared by 13,998 classes (2.581 ns before), and the ranking with the fa28 arcs at 1.2 found 03233333:23233333, which the transistors settle in 2.799 ns against 2.29 to 2.45 ns for the ten ties run (`signoff sim signoff/ovecim.toml model --corner typical`, extracted subtree).

**A bound with the slowest arc of every stage was too loose.** Taking at each full adder the slowest arc that its moving inputs allow, from their last changes, put 739,585 of the 1,186,570 2-bit classes at or above the model's maximum at typical, about 25 minutes of Icarus a corner at 2 ms a class. The bound now follows each net's changes in whole ps through every adder with the model's own rules, which is exact for every class at typical, and falls back to that arrival bound for a net with more than six changes. Every 1-bit class and a fixed sample of 3,000 2-bit classes are timed against it (bound_misses). The trees are bounded once for each of the 65,536 product vectors, and the final adder once for each of the 146,979 distinct pairs of tree outcomes, about 4 s a ranking.

**The model's result hung on the simulator's event order.** When a cell's value fell due at the very time that one of its inputs changed, Icarus either landed it or replaced it, depending on which event it took first. In products 0, 0, 0, 0, 0, 0, 3, 3 the level-1 bit-1 carry is due at 217 ps, when the bit-0 carry reaches it on the same pair arc, and the carry landed at 217 ps or 418 ps. The model now keeps its times in whole ps, as Icarus schedules them, and lands a value due at a new step before the step replaces it.

**Each vector started while the last one was still resetting.** The testbench left ce high for the cycle after each compute, so every 1-bit vector was computed twice, and the second reset began at the precharge of the next vector's own cycle. At slow a long reset ripple could still be in flight when the next products rose. The testbench now idles for a cycle after every vector.

**The 32-channel model had three 28T levels in a row.** The levels were ordered 14T, 28T, 28T, 28T, 14T, while tree32 alternates them. They now alternate from a 14T first level, and known answers at 8 and 32 channels hold only when every level takes the arcs of its class.

## The controller's mode per odd row

**A 1-bit write of the even row released the odd row.** The 2-bit release kept one mode bit per pair and cleared it on a 1-bit write of either row. After a 2-bit write of pair 0 with every weight 3 and a 1-bit write of row 0, a 1-bit compute of row 1 was issued and returned 0 with no error, because row 1 still held the complement of bit 1. The controller bench did not see it, because it copied the controller's own refusal expression. The flag now belongs to the odd row. A 2-bit write of the pair sets it, only a 1-bit write of the odd row clears it, and reset clears all eight. The bench keeps its own record of each row's stored bits and of the mode of the write that stored them, and takes every expected MACV, read and refusal from that record. Run against the controller of the 2-bit release it fails 1,191 of its 9,337 checks, and against the new one none (`signoff sim signoff/ovecim.toml controller`).

**addr and d followed unknown command inputs.** While the controller idled, addr and d took the command pins, so the reset test left them out. They now change only with an issued command (d only with a write), and the reset test checks all 59 output bits with every command input unknown. The old controller gave 36 unknown bits there.

**macv was taken at the budget, not the measured time.** The flow took macv at 6.4 ns, the budget figure, while the slowest macv bit at slow settles 6.68 ns after the edge (LBL valid 2.86 ns plus 3.82 ns). It is now taken at 6.7 ns, with q kept at 6.4 ns. The routed controller still has no violation. Its worst slack at slow (0.041 ns) is on the window of the macro pins, not on macv.

## Energy of both modes

The 2-bit release drew 2.43 pJ per 1-bit and 3.91 pJ per 2-bit compute cycle at typical (energy bench), and the targets before the tree is drawn are 2.25 and 3.3 pJ, with the pattern's mean at most 2.52 pJ. The energy figures below come from `signoff sim signoff/ovecim.toml energy --corner typical`, the delays at slow from `signoff sim signoff/ovecim.toml macro --corner slow` and `signoff sim signoff/ovecim.toml subtree --corner slow`, each on the sources of its attempt, with the subtree extracted.

**Where the tree's energy goes.** A copy of the model bench's tree deck with a supply for each subtree and the pattern's 23 computes as product vectors (run by hand at typical, not a bench of the configuration) drew 1.08 pJ per 1-bit and 2.62 pJ per 2-bit compute from the HFMCs, both trees, add5_28t and the buffers. Each drawn subtree took 0.28 to 0.44 pJ of an active cycle. With the subtree's extracted capacitance set to zero the copy drew 0.43 and 1.0 pJ less, with it halved 0.21 and 0.50 pJ less, and with every subtree device at half width 0.18 and 0.39 pJ less. Wire and device load weigh about the same, and every cut also lightens the HFMCs, which charge the level-1 inputs.

**A subtree placed again drew more.** A first cut re-drew the subtree with each adder's PMOS over its NMOS, a routing channel of 15 Metal3 tracks at 0.5 um between them and the three fa28 bits side by side (115 x 16 um, 1,839 um2 against 3,289). It passed DRC and LVS on its first run, but its extraction held 283 fF against 303 fF, the nets between adders still carried 16 to 28 fF each (u1 coupled 7 fF to c1r on the next track, and the two add2_14t carries ran over all three fa28 bits), the subtree bench at slow read 2.60 ns and 66.7 uW against 2.36 ns and 62.5 uW, and the tree deck drew 1.18 pJ per 1-bit and 2.94 pJ per 2-bit compute against 1.08 and 2.62 pJ. The strip layout stays, and a placement with the long nets spaced apart belongs with the drawn tree (tree8_drawn in signoff/pending).

**Attempt 1: the cells sized for energy.** Every device of fa14 but its input inverter went to minimum width (NMOS 0.3 um, PMOS 0.6 um), and the sum half of fa28 (its any-input group, three-stack, Xn6 and Xp6, and the sum inverter) to half width, while the carry half of fa28 and its carry inverter kept their sizes, because the carry ripples through the 28T level and the 0.9 V stretch row needs it strong. The energy bench gave 2.158 pJ per 1-bit and 3.356 pJ per 2-bit cycle (channels 0.377 and 0.873, tree of T0 0.525 and 0.666, tree of T1 0.021 and 0.459, add5_28t 0.038 and 0.155, buffers 0.032 and 0.075, vdd 1.166 and 1.127 pJ). At slow LBL valid to MACV settled grew from 3.85 to 4.42 ns, every MACV right, and the subtree from 2.36 to 2.81 ns at 47.4 uW against 62.5 uW, with no wrong sum in the 100 samples of tree_sums. Its slowest sample (-20 C, sample 44, vector [2, 3, 0, 3], whose carry runs through all three fa28 bits) settles 2.89 ns after its last product edge, 60 ps before the bench reads the sums.

**Attempt 2: a lighter carry half.** The carry half of fa28 at three quarters of its widths (NMOS 0.45 um, PMOS 0.9 um) gave 3.334 pJ per 2-bit and 2.158 pJ per 1-bit cycle, and 4.54 ns at slow, but the subtree read 2.98 ns and lost 2 sums in sample 3 at slow, -20 C. Not taken: the carry half holds little of the energy and all of the ripple. Its 0.45 um widths first put Metal2 columns off the kit's 5 nm grid, which DRC found, so the layout script now snaps every shape to that grid.

**Attempt 3: smaller HFMC pull-ups.** On top of attempt 1, the HFMC's series PMOS at 0.9 um instead of 1.2 um gave 3.321 and 2.141 pJ. The products then rise later, and tree_sums lost one sum in each of 4 of its 100 samples at slow, -20 C (vector [2, 3, 0, 3], s2 not settled when the bench reads it). Not taken.

**Attempt 4: smaller buffers.** The output stage of macv_buf at minimum width (0.3/0.6 um) cuts the seven buffers from 0.075 to 0.055 pJ of a 2-bit cycle, and with the HFMCs of attempt 3 the cycle drew 3.300 pJ. With the HFMCs of attempt 1 it is the design: 2.150 pJ per 1-bit and 3.336 pJ per 2-bit cycle, a mean of 2.459 pJ over the pattern (doc/energy.md, from the energy bench on the final sources), and the slowest buffer edge at slow 0.148 ns of its 0.3 ns. The 2-bit target of 3.3 pJ is missed by 1% after these attempts and stands in signoff/pending with its best figure; the rows energy_2b (3.7 pJ) and energy_pattern (2.8 pJ), the limits once the tree is drawn, are met.

**macv is taken later.** With the smaller cells the slowest macv bit at slow settles about 7.3 ns after the edge (LBL valid 2.89 ns plus 4.42 ns), so the controller's SDC takes macv at 7.4 ns instead of 6.7 ns. The routed controller still has no violation and its worst slack at slow stays 0.041 ns, on the window of the macro pins (`signoff sim signoff/ovecim.toml flow`).

**The model bench's tree deck ran out of reset time.** Its slots left 3 ns after the LBLs rose for both trees to fall back to 0 before the next vector. With the smaller cells the trees took up to 3.31 ns at slow, so the first `.ci/run` of these sizes stopped the model bench at slow with an error (the trees had not reset before slot 3). The slots now leave 4 ns. The macro itself needs no such reset: its computes were all right at every corner in the same run.

**No compute-mode input in the HFMC.** Outside computes the trees follow the bitlines and draw about 0.6 pJ of each write and read (doc/energy.md). Holding the products at 0 there takes a third input on each of the 32 product gates, or a gated pull-up and a pull-down for each, 40 to 64 devices and a mode line across the eight channels that switches at every change between computing and writing or reading. A third series PMOS in each product's pull-up must be 1.5 times as wide to keep the product's rise, which sits on the path from LBL valid to MACV, so either the LBL-gated PMOS grows, loading LBL, or the product rises later, and attempt 3 shows that a later product rise already costs sums at slow. The ECG classifier writes its 16 weight rows once after power-up and reads only to test them, so the saving is about 10 pJ per load of the weights and nothing per classification, while every compute would pay the slower product. The HFMC keeps two inputs.

## Drawn tree

**The subtree placed again.** The subtree is now three rows: the three add3_28t bits side by side in the middle row, x01 above and x23 below, each add2_14t bit over or under the add3_28t bit that it feeds and the two bits of each add2_14t next to each other. Every level-1 net runs on its own track in each of two rows and joins them on a Metal4 riser, k1 and k2 run between neighbouring cells, and the two add2_14t carries are a whole row apart. The rails of all rows are strapped on Metal2 at both ends. The same script draws the all-28T twin from the same rows with fa28 cells in place of fa14 cells, and tree8 from the subtree's own cell placed twice with the add4_14t row between them. DRC and LVS passed on the first run of each. With the sizes of the 2-bit release the extraction gave 16 to 23 fF on each level-1 net (17 to 26 fF before), 15 and 18 fF on k1 and k2 (19 and 24 fF) and 12 fF on each add2_14t carry (20 fF), but about the same wire in all (301 fF against 299 fF), because the rails now run the whole width of each row. Every fa28 input still reaches eight gates spread over the 43 um of its cell, so the level-1 nets cannot get much shorter in this cell style.

**The 0.9 V stretch row was not met by placement.** With the re-placed subtree at the sizes of the 2-bit release, mac_0v9 read 3 to 5 wrong sums in all 50 samples (`signoff sim signoff/ovecim.toml subtree --corner typical --at vdd=0.9 --samples 50`). At 0.9 V the minimum-width fa14 outputs took 1.2 ns to rise, and the fa28 carry turned only once both its inputs were near the rail, so the three 28T bits had less than 1 ns left. The attempts below ran on a copy of the bench's nominal run at typical, 0.9 V (8 vectors, products from the HFMCs, the subtree extracted, widths changed in the extracted netlist), by hand and not as a bench of the configuration, with the bench's own measurement:

| Attempt | Change | Wrong sums | Subtree power |
|---|---|---|---|
| none | sizes of the 2-bit release | 4 | 31.6 uW |
| 1 | fa28 carry pull-down at 1.2 um and its carry inverter's NMOS at 0.6 um | 3 | 31.5 uW |
| 2 | attempt 1 and the whole sum half of fa28 back at full width | 2 | 34.8 uW |
| 3 | attempt 1 and every fa14 device at twice its width | 0 | 35.2 uW |
| 4 | attempt 1 and the eight fa14 devices on s and co at twice their width | 2 | 35.0 uW |
| 5 | fa28 carry pull-down at 1.2 um and every fa14 device at 1.5 times its width | 0 | 33.9 uW |

Attempt 5 keeps the carry inverter, whose NMOS resets the carry. With it the bench lost one sum in 1 of its 50 samples (sample 16, vector [3, 0, 2, 3], whose s2 rises on the data and falls again when the carry arrives). That fall runs through the PMOS two-stack of the sum half, so Xp6 to Xp9 went back to their full 1.2 um. These are the sizes now: fa14 at 0.45/0.9 um, the fa28 carry pull-down at 1.2 um and the sum two-stack's PMOS at 1.2 um. mac_0v9 then reads 0 wrong sums in all 50 samples, with a tree delay of 2.53 to 2.74 ns.

**Energy and delay with the tree drawn.** The macro bench at typical on these sources, with both tree8 instances extracted (`signoff sim signoff/ovecim.toml macro --corner typical`), gave 2.254 pJ per 1-bit and 3.513 pJ per 2-bit compute, a pattern mean of 2.583 pJ, against 2.150, 3.336 and 2.459 pJ with the undrawn tree and the sizes of the 2-bit release. With the old sizes, the re-placed subtree and the drawn routes of the last level (12 to 15 fF on each subtree output and 13 to 14 fF on each carry of add4_14t, where tree8 had estimated 4 fF and none) gave 2.181 and 3.366 pJ, so the wider cells for the 0.9 V stretch row took the rest of the growth, about 0.07 and 0.15 pJ. The 2-bit target of 3.3 pJ, which held only until the tree was drawn, is therefore no longer listed; the limits with the tree drawn (energy_1b 2.5 pJ, energy_2b 3.7 pJ, energy_pattern 2.8 pJ) are met. At slow, LBL valid to MACV settled fell from 4.42 to 4.05 ns (`signoff sim signoff/ovecim.toml macro --corner slow`), and the slowest subtree sample of tree_sums settles 2.09 ns after its products, against 2.89 ns before.

**The model runs faster than the drawn tree.** With both tree8 instances extracted, model_delay grew from 7.1% to 17.9% at fast (11.4% to 14.1% at the other corners), always with the model early, while model_delay_2b stayed at 2.5 to 9.1% (`signoff sim signoff/ovecim.toml model` at each corner). Its slowest 1-bit vectors, 03032333 and 03122333, sum 6 and 11 in the two subtrees, so the carry ripples through all four bits of add4_14t. A copy of the tree deck with that vector alone and its inner nets saved (run by hand at typical) shows the cause: T0 bit 3 first rises on its data and falls 0.63 ns after the carry into its cell arrives. That fall passes from the carry-in's NMOS through the XNOR's pass devices back to the subtree's output, whose wire and the level-3 route it drives, while the model's single sum-from-carry arc of the last level (0.17 ns) is measured on a sum that rises. The row keeps its 20%, so the model is not changed.

**The tree8 bench reset too briefly.** Its first deck held the products at 0 for 2 ns between vectors, twice the reset time of the schematic tree at slow. The drawn tree took just over 2 ns to clear the word 15 at slow, so the bench read a wrong word at the end of that reset. The deck now leaves 4 ns, as the model bench's tree deck does, and the slowest reset at slow is 1.88 ns.

## Build

**A layout error ended the build with status 0.** KLayout ends a -r script that raises SystemExit with status 0, so a track that the script refused still let `make layout` succeed, with no GDS written. The script now raises an error of its own instead, and KLayout ends with status 1 and the reason.

**Two layout faults built at once broke each other.** signoff builds the two layout faults of signoff/subtree4.toml in parallel copies, and the kit's PCell library writes and then deletes a file of a fixed name (via_stack_code_pre.py) in the temporary folder, so one build lost the file and failed. The layout rule now runs KLayout with a temporary folder of its own.

## 32-channel tree

tree32 adds four tree8 in two more levels: two add5x5_28t at level 4 and one add6_14t at level 5, with seven macv buffers. The level-4 adder is a new cell, because add5_28t, the final adder of the 2-bit mode, takes only four bits on its a side (its top cell adds b4 to the carry) and cannot add two 5-bit tree8 sums. The new routes are estimated at 0.2 fF/um: 60 um (12 fF) from each tree8 to its level-4 adder, 120 um (24 fF) from level 4 to level 5, 10 um (2 fF) to each buffer, and a carry route of one cell pitch inside the new adders (45 um and 9 fF for fa28, 25 um and 5 fF for fa14). The model bench runs tree32 on 32 HFMCs at every corner, in 7 ns windows with 5 ns of reset: all zeros, all threes, the model's two slowest 32-channel classes, a ramp, 31 + 1 through the whole last adder and one vector drawn from default_rng(32). The model's worst case is built by measure/model_outcome.py from the 628 outcomes of tree8 at typical (the distinct ways in which its outputs change over its 65,536 vectors), the 70,976 distinct outcomes of their pairs at level 4, and a branch and bound over the pairs of those at level 5, and the same code from 2-channel adders finds the slowest class at 8 channels exactly as the model times it at every corner (outcome_check_8ch_ps 0). The first figures below come from `signoff sim signoff/ovecim.toml model --corner typical,slow,fast,sf,fs -j 2` with tree8 as a schematic.

**The new adders first had no carry routes, and the model read 22% slow.** Without wires inside add5x5_28t and add6_14t, tree32 at typical settled the model's slowest class in 2.89 ns against the model's 3.52 ns. The model takes its level-4 arcs from the drawn subtree, whose 28T carries extract at 19 and 24 fF, so a schematic adder with bare carries was faster than the cell that the arcs describe. With the carry routes estimated as above, the same class settles in 2.97 ns.

**The transistors' slowest vector is the long carry of the last adder.** 31 + 1 through all of add6_14t (channels 0 to 9 at 3, channel 10 at 1 and channel 31 at 1) settles in 3.26 ns at typical and 5.70 ns at slow, where the model gives 2.77 and 4.79 ns. The carry of fa14 passes its carry input through transmission gates, so five cells in a row form one RC ladder whose delay grows faster than the model's sum of per-cell arcs, which are measured on the four-cell add4_14t. The model's two slowest classes settle 3 to 23% faster on transistors than in the model, and 31 + 1 settles 13 to 20% slower, so the two maxima agree within the 20% of tree32_model while single vectors do not (the model's slowest class at fs reads 4.655 ns against 3.599 ns on transistors, 29%). The drawn tree8 puts 13 to 14 fF on each carry of add4_14t, and the last adder of tree32 is not drawn yet.

| Corner | Model's slowest (ns) | tree32 maximum (ns) | Error | Reset (ns) |
|---|---|---|---|---|
| typical | 3.524 | 3.258 | 8.1% | 2.26 |
| slow | 5.952 | 5.774 | 3.1% | 3.94 |
| fast | 2.391 | 2.123 | 12.6% | 1.52 |
| sf | 4.580 | 3.985 | 14.9% | 3.04 |
| fs | 4.655 | 4.558 | 2.1% | 3.07 |

Every MACV was right at every corner, all threes read 96, and tree32 settled 5.77 ns after LBL valid at slow against the 6.5 ns of tree32_delay. These figures came with tree8 as a schematic with estimated level-2 routes. With both cells of tree8 drawn and extracted, and the subtree's cells as now sized, the same bench (`signoff sim signoff/ovecim.toml model` at each corner, on the sources of commit f4b2e9d) gives:

| Corner | Model's slowest over the vectors (ns) | tree32 maximum (ns) | Error | Reset (ns) |
|---|---|---|---|---|
| typical | 3.211 | 3.155 | 1.8% | 2.32 |
| slow | 5.492 | 5.631 | 2.5% | 3.88 |
| fast | 2.103 | 1.954 | 7.6% | 1.50 |
| sf | 4.127 | 4.281 | 3.6% | 2.99 |
| fs | 4.321 | 4.400 | 1.8% | 3.02 |

Every MACV is right, all threes read 96, the worst case is proved at every corner (worst_32ch_open 0, outcome_check 0 ps), and tree32 settles 5.63 ns after LBL valid at slow.

**Not covered yet.** The cells bench holds no truth table for add5x5_28t and add6_14t, so only tree32's own sums check them, and the routes above tree8 in tree32 are estimates until they are drawn.

**The reset took 3.95 ns at slow.** The first slots left 4 ns after the LBL rise, as the 8-channel tree deck does, and tree32 fell back to 0 only 50 ps before the next vector. The slots now leave 5 ns.

**The search bounded a carry chain that never switches.** The model of tree32 is the 32-channel model with the final adder's sum from data arc at zero, because in a 1-bit compute T1 is 0 and the final adder only passes each bit on that arc. Bounding through the whole final adder followed its carries, which never move in a 1-bit compute, and the bound of every 16-channel outcome against the widest one reached 4.23 ns at typical against a slowest class of 3.52 ns. No outcome could be dropped, and the 2.5e9 pairs of the 70,976 outcomes of 16 channels were out of reach. Each bit now crosses its own final cell with the other inputs low, which is exact in a 1-bit compute, and the bound falls to 3.524 ns, the slowest class found. The search then ends as soon as a pair reaches it, which a fixed sample of 100,000 pairs did at every corner.

**Seeding from the highest bounds found no slow pair.** Before the random sample, the search timed the pairs of the 64 outcomes with the highest bounds first. With the bound through the final adder's carries almost every outcome tied at it, the first 64 in order were not slow ones, and the best of them was 3.35 ns at typical. A fixed random sample and an ascent that times one half of the best pair against every outcome replaced it.

**Step of the tree32 deck.** At slow the seven vectors settled within 11 ps of a 5 ps run with a 20 ps step (the slowest one 11 ps late), and up to 28 ps off with 50 ps (one vector 17 ps early). The 5 ps run took 1,048 s of CPU, 20 ps 393 s, 50 ps 317 s and 100 ps 333 s (one thread each, with other runs on the machine), so the deck uses 20 ps. With it tree32 adds 427 to 461 s of ngspice and 11 to 14 s of outcome search and model runs to each corner of the model bench, 38 CPU minutes over the five corners, and the model bench takes about 18 minutes a corner. Its arcs come from the bench's own decks, which take about 2 minutes a corner, so a separate bench would have cost about 10 CPU minutes more.

## The long carry of add4_14t

**The model bench never ran the transistors' critical path.** Every transistor vector came from the model: its ties, the unit-delay critical vector and rankings with one arc class scaled by 0.8 or 1.2. Scaling a class never makes a falling sum-from-carry slower than a rising one, so no choice reached the 1-bit vectors whose subtree sums (5 and 11, 11 and 5, 9 and 7) carry through all four cells of add4_14t. In those the sums of bits 1 to 3 rise on their data and fall when the carry arrives, and a GDI sum that falls discharges through the XNOR's pass devices back into the subtree output and its route. The bench now runs five of them (SLOW_1B in measure/model.py) at every corner beside the model's picks. With the model unchanged, `signoff sim signoff/ovecim.toml model --corner typical,fast,sf` on the sources of commit d01c400 gave delay_error_pct of 20.9% at typical, 23.7% at fast and 22.9% at sf, the model early.

**A 1-bit slot was too short at slow.** 33322030 left macv3 high until 5.04 ns into its slot at slow, past the 5 ns window, and the bench stopped. Every slot now has the 7 ns window that the macro allows from LBL valid to the capture edge, and a MACV that is wrong at the end of its window counts the whole window.

**Attempt 1: a falling sum arc for every class.** The arc decks already hold a sum that rises on its data and falls on the carry in one slot of each class, so each class got a falling sum-from-carry arc (at fast 0.454 against 0.092 ns rising for fa14_first, 0.209 against 0.249 ns for fa28, 0.280 against 0.100 ns for fa14_last and 0.118 against 0.130 ns for fa28_final). delay_error_pct fell to 12.9 to 14.5% at typical, fast, sf and fs, but at fs the 32-channel worst case could no longer be proved. The sample and ascent found 4,543 ps against a bound of 4,592 ps, and every one of the 63,649 outcomes at 16 channels reached that bound against the widest outcome, so 2.0e9 pairs stayed open. With only the 28T falling arcs set back to the rising ones, the search closed at every corner (4,592 ps at fs).

**Attempt 2: a falling arc for the 14T cells only.** The 28T cells drive their sum from an inverter, and in attempt 1 their falling sum was 5 to 20% faster than the rising one at every corner, so the rising arc times both edges, on the safe side. Only fa14_first and fa14_last have a falling sum arc. `signoff sim signoff/ovecim.toml model --corner typical,slow,fast,sf,fs -j 5` on the bench code of commit 54cefa2 gives (the clean-clone run of that commit gives the same figures):

| Corner | Model, 1-bit (ns) | Transistors (ns) | delay_error_pct | delay_error_2b_pct | tree32_error_pct |
|---|---|---|---|---|---|
| typical | 2.476 | 2.843 | 12.9% | 12.3% | 12.7% |
| slow | 4.249 | 4.870 | 12.8% | 10.4% | 7.4% |
| fast | 1.622 | 1.901 | 14.7% | 14.5% | 18.2% |
| sf | 3.278 | 3.790 | 13.5% | 8.7% | 10.1% |
| fs | 3.259 | 3.771 | 13.6% | 13.1% | 4.4% |

The slowest 1-bit vector run is one of the fixed list at every corner, and the model is still early on it (at fast 1.514 against 1.901 ns for 02213323). The 2-bit figures grew from 2.5 to 9.1%, because the model's slowest 2-bit classes are now those whose T0 carries through add4_14t (03032333:33332333 and its ties), which the transistors settle in up to 3.085 ns at typical against the model's 2.705 ns. tree32_model grew from 7.6% to 18.2% at fast with the model late: its two slowest 32-channel classes settle in 1.789 and 2.006 ns on transistors against the model's 2.371 ns. The outcome search closes at every corner (worst_32ch_open 0, outcome_check 0 ps), and no bound lies below the model.

**The macro pattern lacked the long carry as well.** Two 1-bit computes on the all-ones row, 32221330 and 02213323, now close the 2-bit computes of the macro pattern. At slow LBL valid to MACV settled grows from 4.05 to 4.84 ns, and the last macv bit crosses half the supply 7.73 ns after the clk edge (LBL valid 2.89 ns), so the controller's SDC takes macv at 7.8 ns instead of 7.4 ns (`signoff sim signoff/ovecim.toml macro --corner slow`).

