# Loop testbench: operating point with every block extracted

## Symptom

With the OTA, CMFB, bias, clock generator and array all extracted, the ota_loop testbench found no operating point at fast and with slow devices at 85 C and 1.08 V. Newton, both gmin stepping methods, source stepping and the transient operating point all failed, ngspice named node vcm, and the testbench printed no figure. The ring-down's own ota_loop run at fast failed the same way, so the ringdown bench wrote no model parameters there. Each block's own run had converged at every corner, and any one block put back to its schematic converged again.

## Cause

The held-phase testbench closes the summing nodes and cmc only through 1 MH chokes and a behavioural source (note on the operating point of the held-phase loop testbench), and the array's plates, the CMFB's refresh capacitors and the dummies leave many nodes whose only DC path runs through off switches. Newton's start from zero on that circuit was marginal, and the extracted netlists tipped it.

## Fix

`rshunt=1e12` in the testbench's options puts 1 Tohm from every node to ground. The summing nodes and cmc keep their choke closures, so the shunt does not reopen the drop across a large resistor that the chokes replaced. Where both converge, the shunt moves the DC gain by at most 0.001 dB and every margin by at most 0.002 deg (typical, slow, and fast devices at 85 C and 1.08 V, from ngspice runs of the same decks with and without it). cascode_loop and the ringdown bench take the testbench's options with its circuit. All three corners and the 85 C, 1.08 V runs then converge (`signoff sim signoff/bisphase_bandpass.toml ota_loop --corner typical,slow,fast`).
