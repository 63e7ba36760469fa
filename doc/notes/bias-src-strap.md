# Bias: src strap short of the resistor

## Symptom

LVS of the first drawn bias_core found the sources of the degenerated mirror on an unnamed net and the resistor's first segment alone on src.

## Cause

Each Metal2 line of a channel ends at the outermost strip that reaches it. The src line therefore stopped at the last source of the vbn mirror, and the strap to the resistor was drawn from 2 um left of the mirror's right edge, which left a gap of about 10 um between the two.

## Fix

The strap to the resistor now starts 20 um inside the mirror, over the src line.
