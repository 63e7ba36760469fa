# Macro: the left CMFB's inputs left open

## Symptom

The first match of the assembled macro (`signoff run signoff/macro.toml --only drc,lvs`) failed. vcm, bp_p and bp_n each lacked the source and drain of the CMFB switches, and p1, p1b, p2 and p2b were split into a clkgen net holding the array's gates and separate nets holding the CMFBs' gates.

## Cause

CMFB A is placed mirrored, so its input lines end on its east edge at x = -254.3 um. The script started the Metal3 stubs from the channel at x = -254.0 um, as if the cell's edge lay 0.3 um further east, which left a 0.3 um gap between every stub and its line. CMFB A's phase lines, vcm, vbcm, outputs and cmc were all open. CMFB B, placed unmirrored, was joined because its stubs start inside its lines.

## Fix

The stubs of CMFB A start at x = -254.6 um, 0.3 um inside the cell's lines, as those of CMFB B do. The match then passed.
