# Planted fault: sink cascode gate on vbn

The planted fault (tests/faults/ota_cascode.patch) ties the gate of the outp sink cascode to vbn instead of its regulating amplifier. It was applied to a copy of circuit/, benches/ and signoff/ and run with `signoff sim signoff/bisphase_bandpass.toml ota_loop --corner typical,slow,fast` on the schematic.

| corner | OTA gain, phase 1 | OTA gain, phase 2 | dc_gain_db printed |
|---|---|---|---|
| typical | 30.0 dB | 34.9 dB | no |
| slow | 24.3 dB | 31.4 dB | no |
| fast | 32.5 dB | 36.6 dB | no |

The gains are the testbench's own progress lines. The fault also moves the output common mode more than 50 mV from vcm at the operating point, so ota_loop prints no figure and the rows ota_gain and ota_gain_hot_low_supply fail as not measured rather than on a printed gain. A variant with the sinkref follower's gate on vbn gave 59.4 dB at typical and also printed nothing, for the same reason. A fault that fails the row through a printed figure is still open.
