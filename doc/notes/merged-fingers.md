# Merged fingers in the whole-filter testbenches

## Symptom

With every block drawn, CI took 3935 s wall and 15,512 s of user CPU on 8 cores (clean clone of 49f26e7), over the plan's 35 minutes and 13,000 s. Against the schematic blocks, the startup testbench at slow went from about 25 s to 129 s, each of the 33 ota_offset runs from about 30 s to 110 to 133 s, and each ring-down transient from about 1520 s to 2119 to 2183 s. The dead start-up fault's startup testbench at slow took about 1470 s.

## Cause

Magic writes every finger of a drawn transistor as a device of its own, and every dummy too. The extracted OTA holds 135 transistors against the schematic's 27, the bias core 44 against 28, and the array 280 switches where a gate of the schematic has one device a side. ngspice evaluates the PSP model once for each of them on every Newton iteration. Shorted dummies also carry large junctions (one OTA dummy has 519 um² of source area and 3.6 mm of perimeter, its share of the substrate-tie ring). Why the dead start-up run in particular took ten times as long as the good one was not traced; with the merged netlists both take about 25 s.

## Fix

layout/merge_fingers.py merges the fingers of the extraction that share their four nets, model, length, width and every other parameter into one device with m set to their count, and gives it the fingers' mean junction areas and perimeters per terminal, so that each net keeps its total junction. A transistor whose four terminals are one net, and a capacitor whose two plates are one net, are dropped, as LVS drops them. Wiring capacitances and every other element pass unchanged. `make reduced` extracts each drawn block through its own configuration (`signoff extract`, Magic's netlist) and writes the merged netlist to build/reduced/, and the filter's configuration names it as each block's extracted netlist, which signoff matches against the schematic before it simulates it. Each block's own configuration still signs off on Magic's netlist, so its rows give a second reading of the same layout.

The kit's mismatch model draws the threshold and mobility offsets of a device with m fingers from a sigma scaled by 1/sqrt(m w l), which is the same spread that the separate fingers give together. Its width and length offsets (4 nm and 2 nm) are drawn once for the merged device instead of once a finger, which is pessimistic by up to sqrt(m) for that term.

With the merged netlists the loop testbench's operating point failed at typical with ngspice's Sparse solver and converged with KLU at every corner, so ota_loop.sp now names `klu`, as the ring-down does.

## Runs

| run | unmerged (CI of 49f26e7) | merged |
|---|---|---|
| startup, slow | 129 s; settle 0.82 us, injector 0.0002 % | 25 s; 0.82 us, 0.000234 % |
| startup, slow, dead start-up fault applied by hand to the extraction | about 1470 s | 23 s |
| ota_offset, typical, nominal | 109 s; cm 1.6845 mV | 58 s; cm 1.6830 mV (by hand in one folder); 67 s and 1.6818 mV through `signoff sim` |
| ota_loop, every corner and 85 C, 1.08 V | 72.4, 70.6, 73.2 dB; phase 1 82.9, 79.4, 77.9 deg | 72.387, 70.634, 73.158 dB; 82.861, 79.371, 77.884 deg |
| cascode_loop, typical | 64.5 deg | 64.5 deg |
| noise, typical | 224 uV | 223.7 uV |
| ratios, typical, nominal | alpha1 0.82753, alpha3 0.44404 | 0.82753, 0.44405 |
| ringdown, typical (ngspice, block runs and model) | 2124 s; f0 100.071 kHz, Q 7.832, output before the pulse -0.0005 mV | 1152 s; 100.070 kHz, 7.8319, -0.00051 mV |

The merged runs are `signoff sim signoff/bisphase_bandpass.toml BENCH --corner CORNER` on the same sources as 49f26e7 apart from the merge, except where the table says by hand (ngspice on the CI run's decks with the merged netlists).

In CI on 3cc6ae7 the three ring-down transients took 1180 to 1229 s, against 2119 to 2183 s in CI on 49f26e7. Two mismatch figures moved with the merge: the sigma/mean of alpha1, alpha2 and alpha3 over 30 samples reads 0.016, 0.018 and 0.017 % in the filter's configuration on the merged array, against 0.010, 0.015 and 0.020 % in the array's own configuration on Magic's netlist in the same run, and the OTA offset's 3 sigma reads -1.43 to +1.66 mV, against -2.52 to +2.36 mV before the merge (the limits are 0.25 % and 9 mV). The merged netlists draw fewer random numbers, so each sample's draws differ from the unmerged sample of the same seed, and 30 samples give a 3 sigma only to about 25 %. The moves go both ways and were not traced further.
