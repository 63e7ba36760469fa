# Bias: cascode drawn in narrower fingers

## Symptom

The first drawn bias_core matched its schematic in LVS, but the startup testbench ran its core at 1.1 % less current on the extracted layout than on the schematic at every corner (`signoff sim signoff/bisphase_bandpass.toml startup --corner typical,slow,fast`, layout of commit 0f87700):

| corner | schematic (uA) | first layout (uA) |
|---|---|---|
| typical | 8.155 | 8.063 |
| slow | 6.611 | 6.520 |
| fast | 10.346 | 10.255 |

## Cause

The layout drew xm2c (30 um, one finger in the schematic) as two 15 um fingers, and the PMOS cascodes xm3c, xm4c and xpcmc (16 um, one finger) as two 8 um fingers each, so that every finger of a row had one height. LVS adds parallel fingers and accepts this. The sg13_lv model does not, because its threshold depends on the finger width. The narrower xm2c fingers need a different gate-source voltage, which moves deg, the drain voltage of the degenerated mirror xm2a to xm2e, and the beta multiplier sets its current through that mirror's ratio.

## Fix

Every device is drawn with the finger width of the schematic. xm2c is one 30 um finger, and the cascode row holds one 16 um finger each of xm3c, xm4c and xpcmc and one 8 um finger of xpbnc. The extracted core then carries the schematic's current within 0.1 % (see the note on the drawn bias).
