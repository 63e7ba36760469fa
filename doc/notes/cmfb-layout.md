# cmfb: drawn common-mode feedback

layout/cmfb.tcl draws the CMFB of one integrator (build/layout/cmfb.gds, top cell cmfb) from the kit's cap_cmim, sg13_lv_nmos and sg13_lv_pmos generators, joined by straight straps. The cell is 98 um x 54 um (5312 um2) and its extracted wiring adds 191 fF over all nets.

![drawn cmfb](../cmfb_layout.png)

## Floorplan

The eight transmission gates stand in one row, the p-half gates on the left and the n-half gates on the right in mirrored order, with the phase lines p1 and p2 on Metal3 below the row and p1b and p2b above it. A substrate tie runs under the NMOS row and a well tie over the PMOS row. Every gate terminal rises on Metal4 to a channel of nine Metal3 lines (vcm, vbcm, bsp, tsp, outp, cmc, outn, tsn, bsn) between the row and the capacitors.

The capacitors lie in one row above the channel: a dummy, the sense capacitor of outp, the refresh capacitors of both halves side by side at the centre, the sense capacitor of outn and a second dummy. Each pair is symmetric about the cell's centre line and each sense capacitor has a capacitor of its own size on both sides. Bottom plates drop to the channel on Metal5 and top plates on TopMetal1, at places chosen between the gates' Metal4 risers. The dummies have both plates on vcm, so LVS drops them.

The ports are labelled on their Metal3 lines at the left edge, vdd and vss on the ties.

## What the drawing moved

The settled output common mode against vcm (ota_offset.cm_error_mv) of the OTA with the switched CMFB, bias and clock generator, from `signoff sim signoff/bisphase_bandpass.toml ota_offset --corner typical,slow,fast --samples 0` without the CMFB's wire loads (schematic) and from `signoff run -j 1 signoff/cmfb.toml` (extracted CMFB, the OTA, bias and clock generator on their schematics):

| corner | schematic (mV) | extracted (mV) |
|---|---|---|
| typical | 2.28 | 1.67 |
| slow | 12.91 | 13.35 |
| fast | -10.60 | -12.50 |

## Notes

The channel order is not mirrored, so the twin plate nets see their neighbours unequally (bsp couples 4.2 fF to vbcm and bsn 0.4 fF). The CMFB carries only the common mode, and a few femtofarads more on one output change that output's settling and not the charge that the integrator transfers, so the order was kept.

The first draw named its gate procedure `switch`, which replaced Tcl's own command and stopped every generator that the kit's scripts run after it, so the cell came out without devices. The procedure is now `transmission_gate`.
