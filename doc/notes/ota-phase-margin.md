# OTA phase margin with wide PMOS cascodes

## Symptom

Widening the PMOS cascodes to 256 um x 2 um, to keep them saturated at 85 C, dropped the phase-1 margin of OTA A in the ota_loop testbench to 50 degrees at slow and 56 degrees at fast.

## Cause

OTA A in phase 1 has the lightest load (feedback factor 0.97) and crosses near 25 MHz. The 2 um cascodes put about 1 pF more on each folded node, and the folded-node pole came down towards the crossing.

## Fix

The PMOS cascodes are 128 um x 1 um. The phase-1 margin is 80 degrees at slow and fast and 88 degrees at typical, and the DC gain at the operating point stays at 62 dB.
