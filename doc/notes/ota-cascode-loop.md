# OTA: margin of the regulated cascode loops

## Symptom

Each regulated NMOS cascode is held by a small amplifier whose loop runs through the cascode and the sink drain. No bench showed that loop's stability. Broken at the gate of the outp cascode in both OTAs, it crossed unity near 56 MHz with 57.4 to 60.1 deg of margin, below the 60 deg that the main loops must meet.

## Cause

The amplifier drove only the cascode's gate and 10 fF of estimated wiring, so its dominant pole sat high. At about 26 dB of loop gain the crossing came close to the pole at the sink drain, which carries the drains of both sinks and the cascode's source.

## Fix

Each amplifier output carries a 5 um x 5 um cap_cmim to vss, about 40 fF. The crossing falls to 29 to 41 MHz, still above the 27 MHz at which the main loops cross at worst (phase 1, slow), and the margin rises to 63.1 to 66.8 deg. The margins of the main loops moved by less than 0.1 deg.

## Runs

The command bench cascode_loop (benches/cascode_loop.py) makes the margins. It copies the ota subcircuit of the netlist under a new name, moves the gate of the outp cascode (xncp) to a new node with a 0 V source from the amplifier output and a current source into the amplifier output, and puts that copy in both integrators of the ota_loop circuit, with the array held in each phase, both CMFBs, the bias and the next-stage loads. Voltage and current injection are combined as in ota_loop, in both phases, from 1 kHz to 10 GHz at 40 points a decade, and the margin is taken at the first unity crossing, interpolated on log magnitude and log frequency. The bench prints the least margin over both OTAs and both phases (cascode_pm_deg) and the crossing of that case, and prints nothing when a loop has no crossing. The outn cascode mirrors the outp one and is not broken separately.

The figures below are on the schematic OTA, CMFB and bias with the extracted sc_array. The margins with 40 fF were printed by `signoff sim signoff/bisphase_bandpass.toml cascode_loop --corner typical,slow,fast -j 3` and, for the 85 C and 1.08 V rows, the same command with `--at temp=85 --at vdd=1.08`. The loop gain at DC and the margins before the fix come from hand-made copies of the ota_loop decks with the same break, except the typical margin before the fix, which the bench printed on a netlist with both 40 fF capacitors removed (57.88 deg at 55.2 MHz).

| case | loop gain at dc | margin before | margin with 40 fF | crossing with 40 fF |
|---|---|---|---|---|
| typical | 26.0 dB | 57.9 deg | 64.46 deg | 38.9 MHz |
| slow | 26.3 dB | 57.8 deg | 65.08 deg | 40.3 MHz |
| fast | 25.6 dB | 57.4 deg | 63.15 deg | 40.7 MHz |
| tt, 85 C, 1.08 V | 25.2 dB | 59.0 deg | 65.27 deg | 34.1 MHz |
| ss, 85 C, 1.08 V | 25.4 dB | 60.1 deg | 66.80 deg | 29.3 MHz |
| ff, 85 C, 1.08 V | 24.9 dB | 57.9 deg | 63.62 deg | 40.3 MHz |

Both phases and both OTAs agree within 0.1 deg in every case. The hand-made copies, which took the crossing at the first sweep point below unity and interpolated the phase on linear magnitude, gave margins within 0.02 deg of the bench's.

## Saturation margins

The operating points of the same copies give the margin Vds - Vdsat (the model's own saturation voltage) of the OTA A devices on the outp side, with both outputs at their operating point.

| case | amplifier input | amplifier load | cascode | vbn sink | cmc sink | PMOS cascode | top source |
|---|---|---|---|---|---|---|---|
| typical | 90 mV | 321 mV | 309 mV | 38 mV | 37 mV | 305 mV | 34 mV |
| slow | 80 mV | 395 mV | 384 mV | 31 mV | 26 mV | 243 mV | 20 mV |
| fast | 88 mV | 266 mV | 231 mV | 50 mV | 53 mV | 370 mV | 51 mV |
| tt, 85 C, 1.08 V | 62 mV | 287 mV | 255 mV | 40 mV | 41 mV | 152 mV | 32 mV |
| ss, 85 C, 1.08 V | 60 mV | 320 mV | 274 mV | 35 mV | 34 mV | 162 mV | 23 mV |
| ff, 85 C, 1.08 V | 58 mV | 262 mV | 236 mV | 46 mV | 49 mV | 138 mV | 42 mV |

Every device is in saturation at the operating point. The top source and the sinks carry the least margin, 20 to 53 mV, which is where the swing at 85 C and 1.08 V ends.
