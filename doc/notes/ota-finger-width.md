# OTA sink current set by finger width

## Symptom

In the ota_loop testbench at typical, the operating point put both output common modes 50 mV above vcm, which voids the figures. The vbn-gated sinks carried 34.5 uA against 30 uA planned, which left the cmc-gated sink with 5.4 uA instead of 10 uA.

## Cause

The vbn mirror was ratioed by total width with different finger widths (a 30 um single finger in the reference, 45 um fingers in the sinks). The sg13_lv_nmos model scales current with finger width, not only with total width. At L = 6 um and the weak-inversion bias of the reference, a 90 um single finger carries 4.2 times the current of a 30 um finger instead of 3 times. Because the cmc-gated share is a quarter of the sink current, every mirror error lands four times larger on it.

## Fix

Every vbn device now uses 15 um fingers at L = 6 um (reference 2 fingers, sinks 6, tail 16), and the PMOS mirrors keep 24 um fingers. The sink current is 29.5 uA and the output common mode lies within 10 mV of vcm at typical.
