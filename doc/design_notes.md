# Design notes

Each design failure met while building the macro is recorded here with its cause and fix. Every figure below comes from a schematic simulation.

## Bitcell

**Write low level too high.** With the pull-up at 0.15/0.13 um, a write fight left the low LBL 49 mV above ground at sf, 1.08 V, -20 C (33 mV across the GBL driver and 16 mV across the HWL switch), against 20 mV allowed. The pull-up length was raised to 0.4 um, which gives 15 mV in a DC case where the cell cannot flip.

**Read SNM fell with the weaker pull-up.** The longer pull-up let the high node droop with both pass gates open, and the read SNM mean at fast, 1.08 V, 85 C fell from about 195 mV to 143 mV. The pull-down was widened from 0.6 um to 0.9 um (cell ratio 3), which restores the mean to 169 mV in 10 samples.
