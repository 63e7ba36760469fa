# Macro: clkgen overlapping the array after it grew

## Symptom

After the power-down clock generator was merged, the macro's DRC found contact-bar errors (CntB.a1, CntB.b, CntB.b2) at x = -40 to -37.6 um on the array's substrate tie, and LVS split p1, p1b, p2 and p2b between clkgen and the CMFBs.

## Cause

The script placed clkgen at a fixed origin, worked out from the width of the clock generator as it was drawn before. The power-down gating made clkgen 3.46 um wider, so its east end ran into the array's substrate tie and tie rail, and the phase lines that were extended from clkgen's open west end no longer reached its bus, which now starts further east.

## Fix

clkgen is placed by its own outline, with its lower-right corner on the array's phase bus (x = -40 um, y = 14 um), and the clock, reset and pd risers stand at fixed distances west of the outline that Magic reports. The CMFBs' phase lines run 20 um into clkgen's bus from its east end, where the bus lines lie whatever the cell's width. DRC and LVS then passed.
