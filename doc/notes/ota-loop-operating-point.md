# Operating point of the held-phase loop testbench

## Symptom

The first ota_loop runs at typical gave 18 dB of OTA gain and no common-mode crossing. The outputs sat near 1.0 V and cmc 0.46 V below the value that the switched-capacitor steady state demands.

## Cause

With the array and the CMFB held in one phase, the summing nodes and cmc have no DC path. They were closed at DC by 1 Tohm resistors. Gate tunnelling of the cmc-gated sinks (about 75 pA when they were 60 um x 6 um) and ngspice's gmin drop tens to hundreds of mV across such a resistor, so the operating point was wrong.

## Fix

The DC closures are 1 MH chokes, which have no DC drop and are open above the 1 kHz start of the sweep. The cmc choke is driven from a behavioural source that holds cmc = vocm - (vcm - vbcm), the steady state of the switched-capacitor CMFB. The testbench prints no figure unless both output common modes lie within 50 mV of vcm at the operating point.
