# Blocks at the crossings of supply, temperature and passives

Each block's shortest testbench was run once, outside CI, at the crossings that the specification's supply and temperature ranges allow. The crossings with a signoff corner's own passives are reached with `signoff sim ... --at temp=T --at vdd=V`. For the passive crossings the decks of the matching hot, low-supply run are copied and the kit's resistor, capacitor and HBT sections are swapped. ss devices take bcs passives, because bcs rsil raises the branch currents and 85 C and 1.08 V leave them the least headroom. ff devices take wcs passives at 85 C and 1.08 V, where the lowest gm meets the largest capacitors. `make crossings` runs them all and writes build/crossings/summary.txt. Every figure here is from the schematic.

## OTA DC transfer

See the OTA gain at 85 C and 1.08 V. The gain at the operating point holds 60 dB at every crossing (64.0 dB at worst, ss with bcs passives), but the 0.15 V single-ended swing at 60 dB is missed at ss, 85 C, 1.08 V with either passives (0.148 V wcs, 0.102 V bcs) and at ff, 85 C, 1.08 V with bcs passives (0.132 V). This is open.

## Other blocks

| crossing | ota_loop pm1 / pm2 / pm_cm / gain | startup settle | clkgen | bpf_ctrl | ratios |
|---|---|---|---|---|---|
| slow_cold (ss, -40 C, 1.08 V, wcs) | 87.6 / 109.3 / 100.0 deg, 67.7 dB | 1.08 us | non-overlap 5.03 ns, early 4.52 ns | 34 cycles | 0.8279, 0.4452, 0.4456 |

The remaining crossings of `make crossings` had not finished when this note was written and are not recorded here.

## Ring-down at 85 C and 1.08 V

`make crossing-ringdowns` ran the whole filter once at each hot, low-supply crossing, with the regulated-cascode OTA and the rsil reference. The array is still the schematic sc_array, not an extracted layout.

| crossing | f0 | Q | peak gain | power |
|---|---|---|---|---|
| ss, 85 C, 1.08 V, wcs | 100.05 kHz | 7.78 | -0.29 dB | 271 uW |
| ff, 85 C, 1.08 V, bcs | 100.05 kHz | 7.77 | -0.30 dB | 402 uW |

At ff the ring-down post script printed no figure, because the bandpass common mode moved 6.38 mV between the release instant and the end of the run against its 5 mV check. Sampled once a clock, the common mode is flat at 0.5828 V for 30 us before the release and steps to 0.5791 V at the release, so the loops had settled and the step comes with the release itself. The ff figures above were computed by the same fit with that check left out, and are not signoff figures.
