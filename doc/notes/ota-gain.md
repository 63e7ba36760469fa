# OTA gain on sg13_lv devices

## Symptom

The first sizing (input pair 20 um x 0.5 um, sinks and cascodes at L = 1 um, PMOS cascodes at L = 1 um) reached 51.7 dB at typical in an open-loop DC sweep, against 60 dB required at every corner over a 0.15 V single-ended swing.

## Cause

The sg13_lv_nmos model reaches a gm/gds of only 20 to 30 at L = 1 um and the drain voltages available in this stack (0.2 to 0.35 V), and about 35 at L = 6 um. The NMOS side of the folded cascode therefore limits the output resistance. The top PMOS also sat in triode because the cascode gate reference left it 0.12 V.

## Fix

Sinks and tail are 6 um long, NMOS cascodes 3 um, top PMOS 2 um. The input pair is 80 um x 1 um per side, which keeps the folded nodes resistive and raises gm in weak inversion. The top PMOS is 384 um wide for a low saturation voltage at 85 C. The PMOS cascode gate reference was widened until the cascode and the top source share the headroom at fast. The OTA now gives 62.3 dB at typical and slow and 62.0 dB at fast, with the gain above 60 dB over 0.218, 0.176 and 0.153 V of single-ended swing respectively. The hot, low-supply crossings still miss, see the OTA DC transfer at the crossings.
