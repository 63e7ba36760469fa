# OTA layout: unused gate contacts under the Metal1 area

## Symptom

The kit's DRC deck reported 10 errors of M1.d (least Metal1 area 0.09 um2) along the regulated cascodes' row.

## Cause

The kit's generator draws a gate contact at both ends of every finger, each with a Metal1 pad as wide as the gate and 0.16 um high. The script uses the contact at one end only. On the 0.5 um cascode fingers and their dummies the other pad is 0.46 x 0.16 um, which is 0.074 um2.

## Fix

The script grows the unused pad of every finger to 0.31 um, away from the diffusion, which gives 0.14 um2 on a 0.5 um finger. On the upper row of the input pair the grown pads then stood 0.15 um from the substrate-tie ring (M1.b, 0.18 um), so the upper side of the ring was moved 0.3 um further out.
