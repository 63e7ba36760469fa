# OTA: drawn layout

The OTA is drawn by layout/ota.tcl, which Magic runs in batch (`make layout`) to write build/layout/ota.gds with the top cell ota. Every finger is a single-finger sg13_lv_nmos or sg13_lv_pmos from the kit's generator, and the two cascode gate capacitors are cap_cmim cells. The script places the fingers in rows from typed finger lists and joins them with straight straps: Metal2 tracks along each row, over the fingers for drains and sources and beside them for gates, and Metal3 straps across the rows.

## Floorplan

The cell is 155.4 x 185.2 um (28,780 um2). The two halves are mirror images about a north-south axis, the outp half to the west and the outn half to the east, with every net replaced by its twin. The inputs leave at the north edge, which is to face the array's summing-node header in the macro, and the outputs, bias lines and cmc at the south edge. The supply rails run on Metal3 along the west and east edges. From north to south the rows are:

| row | devices | arrangement |
|---|---|---|
| input pair, two rows | xinp, xinn, 8 fingers of 10 x 1 um each | common-centroid cross-quad (ABBABAAB over BAABABBA), a dummy at each row end, inside a substrate-tie ring |
| tail, first row | xtail, 11 fingers of 15 x 6 um | dummy at each end |
| tail, second row | xtail, 10 fingers, with xsfol at the west end and xssnk at the east end | dummies between the tail and the reference devices |
| top sources | xtopp, xtopn, 16 fingers of 24 x 2 um each, interdigitated, with xbtp and xbtn at the ends | ABBAABBAABBAABBA west of the axis and its mirror east, dummies at the ends and around xbtp and xbtn |
| PMOS cascodes | xpcp, xpcn, 8 fingers of 16 x 1 um each, interdigitated, with xbrp, xbip and their twins at the ends | ABBAABBA west and its mirror east, end dummies |
| regulated cascodes | xncp, xncn, 4 fingers of 10 x 0.5 um each, interdigitated, with xbdp, xbop and their twins at the ends | ABBA west and its mirror east, end dummies |
| vbn sinks | xsbp, xsbn, 2 fingers of 15 x 6 um each | ABAB, end dummies |
| cmc sinks | xscp, xscn, 1 finger of 15 x 2 um each | AB, end dummies |

A is the outp-side device and B its twin. The patterns that are common-centroid (the pair, the top sources, both cascodes) are also mirror images of themselves with A and B exchanged, so that the halves stay mirror images. The sink shares have too few fingers for both, and alternate. The cascode gate capacitors (xccp, xccn, 5 x 5 um) sit over the ends of the vbn sinks' row, with their bottom plates on that row's vss track. Dummies have gate, drain and source on the row's supply, so that LVS drops them and the schematic needs none.

Each NMOS row has a substrate tie along its lower edge, and the PMOS rows share one n-well with a tie below each row and one above the top sources. The largest distance from N+ diffusion outside the well to a substrate tie is 15.8 um (LU.b, `python3 layout/rules.py build/layout/ota.gds`, which passes every wide-metal spacing class as well).

Every device of one half has its twin at the mirror position, and the Metal3 straps come in mirror pairs. The exceptions are the parts that both halves use, namely the tail's second row (the sink-reference follower and its sink stand at opposite ends) and the single vbcn strap west of the axis, and the port labels of the paired bias straps, which sit on the western strap of each pair. The Metal2 tracks of an interdigitated row run across both halves, so they cannot be mirror images. Instead twin tracks lie on either side of a supply track (top sources, both cascode rows, sinks) or swap levels between the pair's two rows, so that both see the same neighbours. The extracted wiring capacitance of each pair of twin nets, from `signoff extract signoff/ota.toml ota`:

| nets | outp half (fF) | outn half (fF) |
|---|---|---|
| foldp, foldn | 118.8 | 118.5 |
| outp, outn | 34.5 | 34.8 |
| sinkp, sinkn | 31.3 | 30.8 |
| inn, inp | 22.5 | 22.9 |
| gatep, gaten | 17.4 | 18.6 |
| mirrorp, mirrorn | 12.5 | 13.1 |
| boostp, boostn | 10.6 | 10.6 |

The cascode gate lines are the exception. Both run beside the regulated cascodes' row, gatep nearer the fingers, and they are 1.36 fF apart.

## Ports

| port | edge | layer | x (um, from the axis) |
|---|---|---|---|
| inn, inp | north | Metal3 | -6, 6 |
| outp, outn | south | Metal3 | -6.5, 6.5 |
| vbn | south | Metal3 | -11.5 (and 11.5) |
| vbp | south | Metal3 | -35 (and 35) |
| vbcp | south | Metal3 | -17 (and 17) |
| vbcn | south | Metal3 | -23 |
| cmc | south | Metal3 | 0 |
| vdd | west and east, labelled west | Metal3 rail | -75.6, 75.6 |
| vss | west and east, labelled west | Metal3 rail | -77.2, 77.2 |

The inner nets foldp, foldn, tail, gatep, gaten, sinkp, sinkn, sinkref, boostp, boostn, mirrorp and mirrorn are labelled on their Metal2 tracks in the top cell, so that they keep their names in the extracted netlist.

## The OTA's own configuration

signoff/ota.toml judges the drawn OTA alone: DRC, LVS, capacitance extraction, the phase-1 and phase-2 margins of ota_loop and the regulated cascode loops' margin of cascode_loop at the three corners, and the fault ota_via. Only the OTA is extracted there. The CMFB, bias and array are their schematics, and the array's schematic carries no wire loads, so the integrators' loops cross at a higher frequency than with the extracted array and the phase-1 margin at slow reads lower (63.6 against 79.3 degrees in the filter's configuration). `signoff run -j 1 signoff/ota.toml` gave SIGNOFF PASS with the figures below (extracted OTA), and `signoff sim signoff/ota.toml ota_loop cascode_loop --corner typical,slow,fast --schematic` the schematic column.

| row | corner | schematic | extracted | limit |
|---|---|---|---|---|
| ota_pm_phase1 | typical | 84.2 | 81.6 | 60 deg |
| ota_pm_phase1 | slow | 65.2 | 63.6 | 60 deg |
| ota_pm_phase1 | fast | 75.2 | 73.0 | 60 deg |
| ota_pm_phase2 | typical | 88.9 | 87.4 | 60 deg |
| ota_pm_phase2 | slow | 86.7 | 85.6 | 60 deg |
| ota_pm_phase2 | fast | 82.5 | 81.1 | 60 deg |
| ota_cascode_pm | typical | 62.6 | 64.4 | 60 deg |
| ota_cascode_pm | slow | 63.1 | 64.9 | 60 deg |
| ota_cascode_pm | fast | 61.5 | 63.3 | 60 deg |

| figure | value |
|---|---|
| DRC | zero errors |
| LVS | match |
| area (ota.area_um2) | 28,780 um2 |
| wiring capacitance (ota.wiring_fF) | 1127 fF |
| via fault ota_via | caught by lvs |
| run time, `/usr/bin/time -v signoff run -j 1 signoff/ota.toml` | 51.8 s wall, 49.6 s user CPU |

The fault ota_via leaves out the Via2 that joins the outp strap to the regulated cascodes' outp track, so that the drains of the outp-side sink cascode float.

## What the drawing moved

The filter's configuration gives ota its layout key, so every whole-filter bench simulates the extracted OTA. The table compares `signoff sim signoff/bisphase_bandpass.toml ota_loop cascode_loop --corner typical,slow,fast` and `signoff sim signoff/bisphase_bandpass.toml ota_offset --corner typical,slow,fast --samples 0` before the layout key (schematic OTA without its wire loads) and after it (extracted OTA). The array is extracted and the CMFB, bias and clock generator are schematics in both. The offset is 3 sigma of `signoff sim signoff/bisphase_bandpass.toml ota_offset --corner typical --samples 30`.

| figure | typical, schematic | typical, extracted | slow, schematic | slow, extracted | fast, schematic | fast, extracted |
|---|---|---|---|---|---|---|
| dc_gain_db (dB) | 72.40 | 72.39 | 70.65 | 70.65 | 73.15 | 73.15 |
| pm_phase1_deg (deg) | 84.7 | 82.9 | 81.4 | 79.3 | 79.5 | 77.8 |
| pm_phase2_deg (deg) | 88.7 | 87.5 | 99.3 | 97.6 | 84.0 | 82.8 |
| pm_cm_deg (deg) | 94.9 | 95.2 | 104.0 | 104.0 | 94.6 | 94.9 |
| cascode_pm_deg (deg) | 62.7 | 64.4 | 63.2 | 64.9 | 61.5 | 63.3 |
| offset_mv, 3 sigma of 30 samples (mV) | 2.20 | 1.83 | | | | |
| cm_error_mv (mV) | 2.265 | 2.263 | 12.905 | 12.904 | -10.614 | -10.614 |

The gain and the common-mode error do not move. The drawn fold and output nodes carry about 119 fF and 35 fF of wiring (the schematic's estimates were 20 fF and 30 fF), so the differential margins lose 1 to 2 degrees. The cascode gates carry about 18 fF of wiring beside their 40 fF capacitors, which brings the local loops' crossing down from about 43 to 37 MHz and adds about 1.7 degrees. The nominal offset of the extracted OTA stays below 1e-7 mV at every corner, so the drawn halves add no systematic offset. The 30 samples use the same seeds before and after, but the extracted OTA draws the mismatch of every finger apart, so the samples are not the same draws. The means are -0.13 and 0.13 mV, and the two 3 sigma figures agree within the spread of an estimate from 30 samples (about 13 %).

The other short benches that hold the OTA ran on the extracted OTA too, with `signoff sim signoff/bisphase_bandpass.toml startup noise model_parameters --corner typical,slow,fast` (in two calls), and every row among them that was met before is still met.

| figure | typical | slow | fast |
|---|---|---|---|
| startup.settle_us (us) | 0 | 0.62 | 0.08 |
| startup.injector_pct (%) | 0.021 | 0.00006 | 0.61 |
| noise.output_uvrms (uVrms, estimate) | 224.2 | 189.3 | 258.9 |
| model_parameters.gain_a_db (dB) | 73.38 | 71.34 | 74.36 |
| model_parameters.tau_a_phase2_ns (ns) | 21.22 | 9.48 | 18.92 |

The ring-down was not run on the extracted OTA here.
