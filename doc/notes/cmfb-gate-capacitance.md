# CMFB loop loaded by the sink gates

## Symptom

The first OTA split its 40 uA sinks evenly between vbn and cmc with 60 um x 6 um devices. The ota_loop testbench at typical showed the common-mode loop crossing at a few hundred kHz, and the sense capacitors (216 fF each) saw about 10 pF of gate capacitance on cmc.

## Cause

The cmc node is a capacitive divider between the sense capacitors and the gates of the cmc-gated sinks. With 720 um2 of gate area on cmc the divider attenuated the loop by about 25, and each refresh moved cmc by only about 1 % of its error, so the common mode would need hundreds of clock cycles to settle after reset.

## Fix

The cmc-gated share is now 10 uA in a 10 um x 2 um device per side, and the vbn-gated share carries 30 uA. The sense capacitors are 15 um x 15 um and the refresh capacitors 10 um x 10 um. The common-mode loop now crosses at 1 to 3.5 MHz with more than 90 degrees of margin. The short cmc device adds about 0.5 dB of gain loss through its output conductance.
