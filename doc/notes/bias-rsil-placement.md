# Bias: placing the rsil generator

## Symptom

The first DRC run of bias_core failed on Metal1 at both ends of the resistor: M1.b (space or notch) at twelve places, M1.a and V1.c at the src contact.

## Cause

The straps that join the segments were drawn at positions computed from the box given to `magic::gencell sg13g2::rsil`, taken as the cell's lower left corner as it is for the sg13_lv generators. The rsil generator does not place its cell there. The straps landed 0.18 um beside the segment ends, and each left a notch against its end contact. With `vias 0` the end contact's Metal1 is also only 0.16 um high, too little to enclose a Via1.

## Fix

After the generator has run, the script reads the box that it leaves, which lies on the bodies of the segments, and takes the segment columns and end heights from it. Every strap over a segment end is 0.3 um high, which encloses the Via1 of the src contact.
