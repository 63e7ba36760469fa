# Macro: phase lines nearer to one output than to its twin

## Symptom

The capacitances between nets in Magic's extraction of the macro (build/extracted/bisphase_bandpass.spice, which `make macro-reduced` writes) gave bp_n 3.95 fF to p1 against 1.26 fF for bp_p, and lp_n 3.97 fF against 2.84 fF for lp_p. Every other phase line saw both outputs of a pair alike within 0.01 fF. The output row had not failed.

## Cause

Inside the array a vss line on Metal3 separates the driven lines from the phase bus. Outside it the extended driven lines ran without it, so oa_n and ob_n, the upper lines of their pairs, lay 3 um and 7 um below p1, which runs on along clkgen and as the CMFBs' extension, and their twins lay 2 um further away.

## Fix

The array's vss line continues beside the extended lines to both sides of the macro. p1 then couples 1.256 and 1.258 fF into bp_p and bp_n, and 2.835 and 2.836 fF into lp_p and lp_n.
