# OTA gain at 85 C and 1.08 V

## Symptom

The first OTA gave 62 dB at the three signoff corners but only 56.0 dB at ss, 85 C, 1.08 V with bcs passives and 57.7 dB at ff, 85 C, 1.08 V in the DC transfer testbench (benches/ota_dc.sp, `make ota-dc-crossings`, schematic). The ota_loop testbench gave 57.8 and 57.6 dB at the operating point at the same crossings with the corners' own passives. The gain never reached 60 dB, so there was no swing at all.

## Cause

Two things met at the hot, low-supply crossings. The constant-gm reference, a beta multiplier in weak inversion on rppd, raised the branch currents to 1.5 times typical at 85 C, and more with bcs rppd. At 121 uA of tail current the four output devices needed 0.16 to 0.19 V of saturation voltage each, and the PMOS cascodes were left 0.23 V, where their gm/gds fell from 146 at typical to about 50. On the NMOS side the cascode reached only 32 in gm/gds, and the lv NMOS does not do much better at any length. An operating point at ss, 85 C, 1.08 V, bcs gave 0.85 Mohm looking up and 1.6 Mohm looking down, so 1 mS of input gm could not reach 60 dB.

## Fix

The OTA and the reference were changed together.

| change | block | effect at ss, 85 C, 1.08 V, bcs |
|---|---|---|
| NMOS cascodes regulated by a PMOS-input amplifier each, holding the sink drain on a replica of the old cascode source | ota | output resistance looking down rises by the amplifier gain (about 20), peak gain from 56.0 to 59.2 dB with the old reference |
| cascode shortened from 120 um x 3 um to 40 um x 0.5 um | ota | small gate for the amplifier to drive |
| reference resistor on rsil (+3100 ppm/K) instead of rppd, 8.3 kohm | bias | branch currents within 0.75 to 1.35 times typical over the corners, tail 75 uA instead of 121 uA |

The resistor was sized so that the slow corner keeps the current that the settling budget assumed (tail 46 uA, 23 uA a branch). The other corners now run at 60 to 80 uA of tail current. Because the input pair is in weak inversion, its gm stays near 0.75 mS at every corner instead of following the current, so the settling at typical and fast is no longer better than at slow. The typical supply current of the OTA, its CMFB and the bias fell from 203 uA to 159 uA in the DC testbench.

## Results

Peak gain and the single-ended swing over which the gain stays at 60 dB or more, from the ota_dc part of `make crossings` on the schematic, with the regulated cascodes, the rsil reference and the sinks split evenly between vbn and cmc (the split is described in the note on the ring-down's common-mode step).

| case | process | temperature | supply | passives | peak gain | swing at 60 dB |
|---|---|---|---|---|---|---|
| typical | tt | 27 C | 1.20 V | typ | 70.8 dB | 0.302 V |
| slow | ss | -40 C | 1.08 V | wcs | 68.5 dB | 0.233 V |
| fast | ff | 85 C | 1.32 V | bcs | 71.9 dB | 0.328 V |
| ss_85c_1v08 | ss | 85 C | 1.08 V | wcs | 66.3 dB | 0.149 V |
| ss_bcs_85c_1v08 | ss | 85 C | 1.08 V | bcs | 64.0 dB | 0.105 V |
| ff_85c_1v08 | ff | 85 C | 1.08 V | bcs | 65.2 dB | 0.122 V |
| ff_wcs_85c_1v08 | ff | 85 C | 1.08 V | wcs | 67.5 dB | 0.164 V |

Before the split of the sinks the same cases gave 70.9, 68.3, 72.2, 66.3, 64.0, 65.5 and 67.9 dB, and 0.301, 0.222, 0.322, 0.148, 0.102, 0.132 and 0.175 V.

The gain at the operating point now holds 60 dB everywhere, but the 0.15 V swing is still missed at 85 C and 1.08 V. The output high point is the limit. At 0.75 V only 0.33 V is left for the top PMOS and its cascode, whose saturation voltages are 0.159 V and 0.152 V there, so the cascode leaves saturation about 0.1 V above vcm. The CMFB forces both outputs to move together, so the differential gain follows the weaker side and not the mean of both.

Four further attempts moved the swing only a little. A wider PMOS cascode (192 um or 256 um) raised the peak gain by 2 to 5 dB but not the swing. A longer input pair (160 um x 2 um) gained 1 dB and 0.01 V. A wider PMOS cascode reference diode shifted the headroom from the top source to the cascode and lost as much as it gained. Lowering the reference current by a further 15 % reached 0.128 V at ss and 0.156 V at ff, but it takes the slow corner below the current that its settling budget needs. A regulated PMOS cascode would need a folded amplifier of its own, because its source sits 0.2 V below vdd and its gate 0.5 V below that.

The current split of the OTA was changed later for its noise, with the tail at two thirds of the top current, which widened the swing at these cases by 4 to 6 mV. The note on the OTA's noise and swing gives those three attempts and their figures.
