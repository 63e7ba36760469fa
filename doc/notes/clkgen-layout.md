# clkgen: drawn clock generator

The clock generator is drawn by layout/clkgen.tcl, which Magic runs in batch (`make layout`) to write build/layout/clkgen.gds with the flat top cell clkgen. The script places the kit's sg13_lv_nmos and sg13_lv_pmos generators for every transistor of circuit/clkgen.spice (128 devices, 144 fingers) and joins them with straight straps. The cell is 156.0 um wide and 40.9 um high (6376.9 um2). Before the power-down gates were added it held 84 devices and measured 110.3 um by 37.3 um (4113.5 um2), and before the clock input was held in power-down it held 122 devices and measured 149.4 um by 39.7 um (5929.0 um2).

## Floorplan

All devices stand in one row. The NMOS devices sit along a substrate tie at the bottom, the PMOS devices in one n-well with its tie along the top, and a routing channel of ten Metal3 tracks runs between them. Each gate of the schematic is drawn as NMOS and PMOS pairs on a common centre line, so the input of an inverter crosses the channel on one Metal1 strap and its output on one Metal2 strap. Inner nets run on the channel's tracks, which are shared by nets that do not overlap. From left to right the row holds the clock input gates, the power-down inverter, latches and halt gate, the two request gates, the reset buffers, the phase 1 block and the phase 2 block. The phase 2 block is the phase 1 block moved right by 47.93 um, and both blocks use the same tracks for their own nets, so both phase paths are drawn alike.

The phase bus lies below the row, in the same order, width and pitch as the array's phase bus (Metal3, 1 um lines on a 2 um pitch, p1 lowest at y = 14 um and rstb at y = 32 um). Its lines leave the cell on the right. Every line is reached from its driver, and p1, p1b, p2 and p2b also from the phase-off gates of the other block, by a Metal4 drop from the channel's lowest track. Each drop runs from the bottom of the bus to that track whatever line it lands on, and every bus line runs from the leftmost drop to the right edge, so each phase and its complement have the same length of wire. Each phase and its complement also come from two equal drivers placed side by side, and so do rst and rstb. The clock, reset and power-down inputs enter on Metal3 tracks at the left edge, the side that faces the bias and bpf_ctrl.

| port | layer | side |
|---|---|---|
| p1, p1b, p1e, p1eb, p2, p2b, p2e, p2eb, rst, rstb | Metal3, 1 um lines at y = 14 to 32 um | right |
| clk, rst_n, pd | Metal3 tracks of the channel | left |
| vss | Metal1, substrate tie | bottom of the row |
| vdd | Metal1, well tie | top of the row |

The inner nets of the input block (ck, ckb, ckd, halt, pdb, sb1, sb2, run1, run2, stop1, stop2, req1, req2, rn1 and rn2) are labelled on their tracks. Every other inner net takes its name from the schematic in the extracted netlist (xph1_enable, for example), because the netlist is written after the match.

In the extracted netlist (`signoff extract signoff/clkgen.toml clkgen`) each phase line carries the same wiring capacitance as its complement within 0.28 fF (summed over every capacitor on the net, couplings included), and rst and rstb differ by 1.7 fF:

| line | fF | complement | fF |
|---|---|---|---|
| p1 | 19.64 | p1b | 19.82 |
| p1e | 16.82 | p1eb | 16.85 |
| p2 | 20.93 | p2b | 20.65 |
| p2e | 16.75 | p2eb | 16.83 |
| rst | 16.94 | rstb | 15.21 |

p1, p1b, p2 and p2b each have a second drop to the phase-off gates of the other block. The request tracks req1 and req2 run to the same end beyond the phase 2 block, so that both carry the same wire (13.5 and 14.0 fF). In the first drawing, where ck and ckb were those tracks, the largest coupling between inner nets was 3.6 fF between them. The couplings were not listed again after the power-down gates were added.

## Checks

`/usr/bin/time -v signoff run -j 1 signoff/clkgen.toml` on the drawing with the held clock input ended SIGNOFF PASS in 205 s wall and 203 s of user CPU (the first drawing took 196 s wall). The extraction gives 425.5 fF of wiring capacitance (clkgen.wiring_fF, 380 fF before the clock input was held and 264 fF in the first drawing). DRC has zero errors, LVS matches, and the fault clkgen_via (one Via3 left out between the p1e driver and its bus line) fails LVS. `python3 layout/rules.py build/layout/clkgen.gds` gives 2.06 um as the largest distance from N+ outside a well to a substrate tie (20 um allowed), and every space beside a wide line is within its rule (the closest wide Metal3 lines are the bus lines, 1 um apart).

The configuration's rows run the clkgen testbench on the extracted clock generator with the schematic array and the ten phase-line loads (same run):

| corner | nonoverlap_ns | early_ns | phase_ns | sample_delay_ns | edge_ns |
|---|---|---|---|---|---|
| typical | 5.944 | 4.813 | 487.22 | 1.276 | 0.857 |
| slow | 6.396 | 5.117 | 485.48 | 2.088 | 1.263 |
| fast | 5.956 | 4.641 | 487.73 | 0.893 | 0.676 |

## What the drawing moved

This comparison was made on the first drawing, before the power-down gates.

The ten cparasitic loads of the schematic (100 fF on each phase line, 20 fF on rst and rstb) stand for the wiring from the clock generator along the array, which belongs to the macro. They now sit in circuit/bisphase_bandpass.spice and in the clkgen, bpf_ctrl and ota_offset testbenches. The table compares three runs of the clkgen testbench in the filter's configuration, where the array is its extracted layout: the schematic without the ten loads (a copy of the testbench without them, run the same way outside the project), the schematic with the loads in the testbench (`signoff sim signoff/bisphase_bandpass.toml clkgen --corner typical,slow,fast` before clkgen had its layout key), and the extracted clock generator with the same loads (the same command after it).

| corner | figure | schematic, no loads | schematic, loads moved | extracted |
|---|---|---|---|---|
| typical | nonoverlap_ns | 4.949 | 4.869 | 5.648 |
| typical | early_ns | 4.346 | 4.346 | 4.725 |
| typical | phase_ns | 488.87 | 488.40 | 487.03 |
| typical | sample_delay_ns | 0.944 | 1.079 | 1.397 |
| typical | edge_ns | 0.925 | 1.201 | 1.271 |
| slow | nonoverlap_ns | 5.097 | 5.017 | 6.006 |
| slow | early_ns | 4.535 | 4.537 | 5.018 |
| slow | phase_ns | 487.67 | 486.85 | 484.97 |
| slow | sample_delay_ns | 1.558 | 1.793 | 2.250 |
| slow | edge_ns | 1.302 | 1.733 | 1.831 |
| fast | nonoverlap_ns | 5.101 | 5.018 | 5.676 |
| fast | early_ns | 4.210 | 4.209 | 4.559 |
| fast | phase_ns | 489.16 | 488.85 | 487.72 |
| fast | sample_delay_ns | 0.702 | 0.795 | 1.011 |
| fast | edge_ns | 0.723 | 0.918 | 0.967 |

The drawn wiring adds 4 to 14 fF to each inner node of a phase path, which slows every gate of the path, so the non-overlap grows by 0.7 to 1.0 ns and the early-phase lead by 0.35 to 0.5 ns. The falling clk edge reaches p1e later, by up to 0.46 ns at the slow corner (2.25 ns against the 5 ns input hold of the datasheet), and a phase is fully on for up to 1.9 ns less.

The bpf_ctrl testbench at typical (`signoff sim signoff/bisphase_bandpass.toml bpf_ctrl --corner typical`, at the same three stages):

| figure | schematic, no loads | schematic, loads moved | extracted |
|---|---|---|---|
| release_cycles | 34 | 34 | 34 |
| release_delay_ns | 1.035 | 1.069 | 1.165 |
| rst_glitches | 0 | 0 | 0 |

rst falls on the 34th rising clk edge after the release in all three runs, 0.1 ns later from the drawn buffers.

The ota_offset testbench, nominal at every corner with the extracted clock generator (`signoff sim signoff/bisphase_bandpass.toml ota_offset --corner typical,slow,fast --samples 0`), gives a settled output common mode of +2.26, +12.92 and -10.76 mV at typical, slow and fast. Its mismatch run was not made. The ring-down was not run on the drawn clock generator.

## Design failures

**Well tie short of the last driver.** The first drawing ended the well tie inside the outermost PMOS pair, and one finger of the p2b driver was left without its vdd strap. The row now runs 1.5 um past its outermost pairs (see the note on the well tie's end).

**Minimum areas at narrow strips (M1.d, M2.d).** The generator's Metal1 and Metal2 on the strips of the narrowest devices were below the minimum areas. Every strip now has more metal on the side away from its gate (see the note on the strip areas).
