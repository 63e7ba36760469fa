# Macro: Via3 endcaps at the channel slots

## Symptom

The first DRC of the assembled macro found 28 V3.c1 errors (Metal3 endcap enclosure of Via3), each at the point where a pin's stub meets its Metal4 slot in a channel beside an OTA.

## Cause

Each 0.5 um Metal3 stub ended on the centre of its slot, so along the stub the Via3 there was covered only by the contact's own Metal3, which leaves almost no endcap.

## Fix

Every stub runs 0.3 um past the centre of its slot, which leaves 0.2 um of Metal3 beyond the Via3. DRC then had no errors.
