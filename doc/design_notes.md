# Design notes

Each design failure met while building the macro is recorded here with its cause and fix.

## Full-swing carry of the GDI adder

A plain GDI carry mux (one PMOS passing a while the XOR is low, one NMOS passing ci while it is high) leaves a threshold drop on a low a and on a high ci, and the 28T level must see at least 80% and at most 20% of the supply. The fa14 carry therefore has a second pair, an NMOS on b gated by the XNOR and a PMOS on ci gated by the XNOR, so that each branch is a full transmission gate. The XOR is restored by an inverter before it drives these gates, and the sum leaves through an inverter. This was settled on paper before the first run, and the DC truth table then showed every output within 2% of a rail at typical, slow, sf and fs.
