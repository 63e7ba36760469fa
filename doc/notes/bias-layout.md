# Bias: drawn layout

The bias is drawn as two leaf cells, bias_core and bias_start, by layout/bias.tcl. `make layout` runs the script in Magic once for each cell (LAYOUT_CELL names it) and writes build/layout/bias_core.gds and build/layout/bias_start.gds. Every transistor is a single finger from the kit's sg13_lv_nmos or sg13_lv_pmos generator, with its gate contact at the bottom, and the resistor is one rsil generator cell of twelve straight segments. Each row of fingers is followed by its channel: one Metal2 line for every net that the row's sources and drains reach, then a tap rail into which the supply strips run directly. Metal3 risers left of the rows join the lines of one net in different channels, and the five reference lines leave the cell on Metal4 along its bottom edge.

## Floorplan

bias_core is 128.3 x 125.4 um (16,095 um2). From the bottom up it holds the reference lines, a substrate tie rail, the vbn mirror row, a rail, the row of xm2c, xdbcn and xdcm, a rail, and one n-well with the PMOS cascode row and the vbp mirror row between three well tie rails. The resistor stands to the right of the NMOS rows, and the risers to their left. bias_start is 33.5 x 26.1 um (874 um2): the three NMOS devices in one row between two substrate rails, and the 20 um pull-up alone in its well above them with a well tie rail. Its reference lines and its bottom rail lie at the same heights as those of bias_core.

The reference lines run across the whole width of each cell, so that OTA A and OTA B can take them from either side of the bias, which the macro places between them.

| row | finger W/L (um) | map, left to right | letters |
|---|---|---|---|
| vbp mirror | 24/2 | D A B C P C B A D | xm3, xm4, xpcm, xpbn |
| PMOS cascodes | 16/1, P 8/1 | D A B P C D, then xdbcp (3/2) | xm3c, xm4c, xpbnc, xpcmc |
| NMOS cascode and references | 30/3, 3/6, 10/2 | xm2c, xdbcn, xdcm | |
| vbn mirror | 15/6 | D M M A M M N M M A M M D | xm1, xm2a to xm2e, xnbp |
| resistor | rsil 0.5/59.46 | D R R R R R R R R R R D | xr1 to xr10 |

D is a dummy finger with every terminal on its rail. Both mirror rows are symmetric about their centre column, so a linear gradient along the row moves every device of the mirror alike. The four shares xm2a to xm2e each take a symmetric pair of M positions. The cascode row is centred under the vbp mirror. Every finger keeps the finger width of the schematic, which is the width of its OTA counterpart (see the note on the bias cascode fingers). The resistor is ten segments in series between two dummy segments, whose ends are tied to vss, and the schematic gives it as the same ten segments (see the note on the bias resistor segments).

| port or net | layer | place |
|---|---|---|
| vbn, vbp, vbcn, vbcp, vbcm | Metal4 | lines along the bottom edge, across the cell (bias_start has vbn, vbp and vbcp) |
| vdd | Metal1 | top well tie rail |
| vss | Metal1 | bottom substrate tie rail |
| top1 to top4 (label) | Metal2 | channel above the vbp mirror |
| deg, src (label) | Metal2 | channel above the vbn mirror |
| sense (label, bias_start) | Metal2 | channel above the NMOS row |

## Results

From `/usr/bin/time -v signoff run -j 1 signoff/bias.toml`, which ended SIGNOFF PASS in two runs on the same drawing (commits 39b2c4d and da577b9), in 110.7 and 129.3 s wall and 109.3 and 127.6 s of user CPU:

| check | result |
|---|---|
| DRC | zero errors in both cells |
| LVS | both cells match |
| bias_core.wiring_fF | 534.8 fF (vbn 172.7 fF, vbp 99.8 fF, vbcn 68.3 fF, vbcp 70.5 fF, vbcm 43.1 fF) |
| bias_start.wiring_fF | 33.8 fF |
| startup_settle | 0, 0.5 and 0 us at typical, slow and fast (at most 20 us) |
| fault bias_via | caught by lvs |

`python3 layout/rules.py` prints every figure within its rule for both cells. The largest LU.b distance is 17.955 um in bias_core and 6.205 um in bias_start.

The per-net capacitances are sums over the capacitors of build/extracted/bias_core.spice. They replace the 40 fF that the schematic gave each reference line as an estimate.

## What the drawing moved

The filter's benches before and after bias_core and bias_start got their layout keys in the models configuration, with `signoff sim signoff/bisphase_bandpass.toml startup --corner typical,slow,fast` and `signoff sim signoff/bisphase_bandpass.toml ota_loop --corner typical`. The schematic is that of the drawn cells (ten resistor segments, no wire loads), and the extracted figures are from the layout of commit 39b2c4d.

| corner | settle_us, schematic | settle_us, extracted | injector_pct, schematic | injector_pct, extracted | core current, schematic (uA) | core current, extracted (uA) |
|---|---|---|---|---|---|---|
| typical | 0 | 0 | 0.021184 | 0.021183 | 8.15459 | 8.15464 |
| slow | 0.22 | 0.5 | 0.000064 | 0.000234 | 6.61149 | 6.61150 |
| fast | 0.04 | 0 | 0.6214 | 0.62137 | 10.3458 | 10.3460 |

The core current is the running current of the kicked core that the startup testbench prints in its log. The drawn core carries the schematic's current within 0.01 % at every corner, and ota_loop prints the same dc_gain_db at typical on both, 72.392 dB (67.953 dB at 85 C and 1.08 V). The wiring capacitance slows the settling at slow from 0.22 to 0.5 us. At slow the injectors are off and draw 4 to 15 pA, against 4 pA on the schematic.

The other benches that hold the bias also ran at typical on the extracted cells, without a schematic run beside them: cascode_loop (cascode_pm_deg 64.49), noise (output_uvrms 224.4), ota_offset without mismatch (cm_error_mv 2.2668) and model_parameters (gain_a_db 73.39, gain_b_db 73.59).

## Start-up faults on the drawn start-up

Each start-up fault patches circuit/bias_start.spice and layout/bias.tcl alike, so the faulted layout still matches its schematic (LVS and DRC pass on both faulted copies of bias_start). Both were run on a patched copy of the project under build/scratch/ with `signoff sim signoff/bisphase_bandpass.toml startup --corner typical,slow,fast`, on the extracted bias:

| fault | typical | slow | fast | caught by |
|---|---|---|---|---|
| startup_dead (pull-up gate on vdd) | no settle_us (10 us ramp ends at 17.5 nA) | no settle_us (both ramps end near 0.15 nA) | settle_us 3.06, injector_pct 0.19 | startup at typical and slow |
| startup_injector (sense pull-down 0.75 um) | injector_pct 490.89 | injector_pct 582.58 | injector_pct 403.47 | startup_injector at every corner |

As on the schematic, leakage at ff and 85 C starts the core without its start-up branch (see the note on the start-up leakage), so startup_dead passes at fast.
