# Drawn blocks: what the drawing moved

Every analog block is drawn by a Magic Tcl script of its own from the kit's generators, and every whole-filter bench simulates the extracted netlists (capacitance only). The schematics have lost their estimated wire loads. The wiring between the blocks is not drawn until the macro is, so circuit/bisphase_bandpass.spice keeps its estimates for it, and the 100 fF of each phase line and the 20 fF of rst and rstb that clkgen used to carry for the phase wiring along the array now stand there and in the testbenches that drive the array's gates.

| block | script | cells | area (um2) | extracted wiring (fF) | own configuration | note |
|---|---|---|---|---|---|---|
| sc_array | layout/sc_array.tcl | sc_array | 211,631 | 8425 | signoff/sc_array.toml | sc_array: drawn array |
| ota | layout/ota.tcl | ota | 28,780 | 1127 | signoff/ota.toml | OTA: drawn layout |
| cmfb | layout/cmfb.tcl | cmfb | 5,312 | 191 | signoff/cmfb.toml | cmfb: drawn common-mode feedback |
| bias | layout/bias.tcl | bias_core, bias_start | 16,095 and 874 | 535 and 34 | signoff/bias.toml | Bias: drawn layout |
| clkgen | layout/clkgen.tcl | clkgen | 4,114 | 264 | signoff/clkgen.toml | clkgen: drawn layout |

The bias is drawn as two leaf cells, its core and its start-up, because the start-up testbench runs the core alone as its running reference and a flat extraction of one bias cell would leave it no core to run. Each configuration judges its block alone with DRC, LVS, capacitance extraction, a row that the layout can fail, and a missing via that LVS must catch. layout/rules.py measures LU.b and the wide-metal spaces on every GDS in `make test`.

| block | own row | limit |
|---|---|---|
| ota | phase-1 and phase-2 margins (ota_loop) and the regulated cascode loops' margin (cascode_loop), the OTA extracted and the rest schematic | at least 60 deg |
| cmfb | settled output common mode against vcm (ota_offset) | within 25 mV |
| bias | reference settling after the supply ramps (startup) | at most 20 us |
| clkgen | non-overlap and early-phase lead (clkgen testbench) | 2 to 15 ns |

## Block benches

Each block's figures before and after its layout key, from the runs in its own note. "Schematic" is the block without its wire loads and "extracted" the drawn block, with the other blocks as they were then.

| figure | schematic (typical, slow, fast) | extracted (typical, slow, fast) |
|---|---|---|
| OTA DC gain (dB) | 72.40, 70.65, 73.15 | 72.39, 70.65, 73.15 |
| phase margin, phase 1 (deg) | 84.7, 81.4, 79.5 | 82.9, 79.3, 77.8 |
| phase margin, phase 2 (deg) | 88.7, 99.3, 84.0 | 87.5, 97.6, 82.8 |
| phase margin, CMFB (deg) | 94.9, 104.0, 94.6 | 95.2, 104.0, 94.9 |
| phase margin, regulated cascodes (deg) | 62.7, 63.2, 61.5 | 64.4, 64.9, 63.3 |
| OTA offset, 3 sigma of 30 samples at typical (mV) | 2.20 | 1.83 (every block extracted, CI on 49f26e7: within -2.52 and +2.36 about the mean) |
| output common mode against vcm, extracted CMFB (mV) | 2.28, 12.91, -10.60 | 1.67, 13.35, -12.50 |
| reference settling (us) | 0, 0.22, 0.04 | 0, 0.5, 0 |
| injector current against the core's (%) | 0.0212, 0.00006, 0.621 | 0.0212, 0.00023, 0.621 |
| non-overlap (ns) | 4.87, 5.02, 5.02 | 5.65, 6.01, 5.68 |
| early-phase lead (ns) | 4.35, 4.54, 4.21 | 4.73, 5.02, 4.56 |
| p1e falling after the falling clk edge (ns) | 1.08, 1.79, 0.80 | 1.40, 2.25, 1.01 |

The margins fall by 1 to 2 degrees with the OTA's 1127 fF of wiring, of which 119 fF lies on each folding node, and the regulated cascode loops gain 1.7 degrees. The 30 offset samples of the extracted OTA draw their mismatch per finger, so they are other draws than the schematic's, and the two figures agree within the spread of a 30-sample estimate. The clock generator's own wiring slows its delay lines, so the non-overlap and the early lead grow by 0.4 to 1 ns, and p1e falls 0.5 ns later at slow. The input's hold time of 5 ns after the falling clock edge still covers it.

## Ring-down

The ring-down on the schematic blocks is that of the CI run of 0755631 (blocks with their estimated wire loads, extracted array). The ring-down on the drawn blocks is `signoff sim signoff/bisphase_bandpass.toml ringdown --corner typical,slow,fast -j 3` on every extracted block, before the loop testbench's node shunt (note on the loop testbench's operating point with every block extracted). At fast that run printed the transistor figures and then stopped in the model's ota_loop run.

| figure | schematic blocks (typical, slow, fast) | drawn blocks (typical, slow, fast) |
|---|---|---|
| f0 (kHz) | 100.070, 100.059, 100.066 | 100.070, 100.060, 100.067 |
| Q | 7.8309, 7.8128, 7.8316 | 7.8319, 7.8122, 7.8323 |
| peak bandpass gain (dB) | -0.2197, -0.2548, -0.2083 | -0.2166, -0.2549, -0.2049 |
| loss zero | 0.55663, 0.55591, 0.55673 | 0.55675, 0.55595, 0.55680 |
| bandpass output before the pulse (mV) | -0.0001, -0.0336, -0.0176 | -0.0005, -0.0346, -0.0200 |
| supply power (uW) | 352.4, 257.2, 499.1 | 353.0, 258.5, 497.7 |

The drawn blocks move Q by at most 0.013 % and the peak gain by at most 0.0034 dB. Power rises by 0.6 uW at typical.
