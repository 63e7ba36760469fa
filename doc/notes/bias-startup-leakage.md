# Reference start-up without the start-up branch

The beta multiplier has a loop gain above one at near-zero current, so its zero state is held only by how slowly leakage grows. With the start-up branch disabled (its pull-up gate tied to vdd, tests/faults/startup_dead.patch applied to a copy), the startup testbench shows:

| corner | 10 us ramp | 1 ms ramp | settle_us printed |
|---|---|---|---|
| typical | 16 nA at the end of the run | starts on leakage | no |
| slow | 0.15 nA | 0.13 nA | no |
| fast | starts on leakage, settled 3.18 us after 90 % of vdd | starts on leakage | yes |

At ff and 85 C the junction and subthreshold leakage start the core within microseconds, so a dead start-up branch is caught by the startup row at typical and slow only. The testbench with the start-up's running reference taken from the core alone gives the same 3.18 us at fast as the one before it. The fault is left as it is, because at fast the reference does settle within the row's limit without its start-up, and a testbench that refused such a start would judge the branch rather than the settling of the reference. The injector row does not see it either (0.19 % at fast, since the dead branch still leaks).

With the branch working, the reference is within 2 % of its running value before the supply reaches 90 % at typical and fast, and 1.1 us after it at slow.

The figures come from `signoff sim signoff/bisphase_bandpass.toml startup --corner CORNER` on the schematic.
