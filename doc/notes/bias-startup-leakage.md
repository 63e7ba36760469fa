# Reference start-up without the start-up branch

The beta multiplier has a loop gain above one at near-zero current, so its zero state is held only by how slowly leakage grows. With the start-up branch disabled (its pull-up gate tied to vdd), the startup testbench shows:

| corner | 10 us ramp | 1 ms ramp | settle_us printed |
|---|---|---|---|
| typical | 15 nA at the end of the run | starts on leakage | no |
| slow | 0.13 nA | 0.13 nA | no |
| fast | starts on leakage, settled 4.2 us after 90 % of vdd | starts on leakage | yes |

At ff and 85 C the junction and subthreshold leakage start the core within microseconds, so a dead start-up branch is caught by the startup row at typical and slow only. With the branch working, the reference is within 2 % of its running value before the supply reaches 90 % at all three corners.
