# OTA layout: input gates shorted between the pair's rows

## Symptom

The first extraction of the drawn OTA (`signoff extract signoff/ota.toml ota`) failed with the ports inp and inn shorted.

## Cause

The input pair's two rows share one pair of gate lines (inn and inp on Metal2) in the channel between them. The lower row reaches them from its upper gate contacts and the upper row from its lower ones, each through a Metal1 stub on the finger's centre line. A finger of the upper row stands exactly above a finger of the lower row, so both stubs lay on the same x. The lower row's stubs to the far line and the upper row's stubs to the near line overlapped in the channel and joined inp and inn.

## Fix

layout/ota.tcl moves the stubs of the lower row 0.3 um west and those of the upper row 0.3 um east of the finger's centre. Both still land on the 0.96 um wide gate contact of an l = 1 um finger, and the stubs of one column stand 0.3 um apart. The extraction then matched.
