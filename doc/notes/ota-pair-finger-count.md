# OTA layout: input pair drawn twice too wide

## Symptom

With the gate lines apart, the match reported xinp and xinn as W = 160 um in the layout against 80 um in the schematic.

## Cause

The cross-quad was written as eight fingers a row west of the axis, which the mirror doubles to sixteen a row and 32 in the two rows. Each device of the pair has 8 fingers of 10 um in all, so a row holds 4 of each, and only 4 of its fingers lie west of the axis.

## Fix

The rows are ABBA and BAAB west of the axis (A for xinn, B for xinp), which the mirror completes to ABBABAAB and BAABABBA. Each device then has 4 fingers in each row, both devices share their centroid in both directions, and the halves are mirror images with the twins exchanged.
