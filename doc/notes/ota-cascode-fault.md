# Planted fault: sink cascode gate on vbn

The planted fault (tests/faults/ota_cascode.patch) ties the gate of the outp sink cascode to vbn instead of the output of its regulating amplifier. The sink then runs in triode, the outp side loses its output resistance and the differential gain follows the weaker side.

## Symptom

With the first version of the fault run, the ota_loop testbench printed no figure. The fault also moves the output common mode more than 50 mV from vcm, and the testbench printed nothing at all when that happened, so ota_gain failed as not measured rather than on a printed gain.

## Cause and fix

The common-mode check was folded into the printing of every figure. The testbench now prints dc_gain_db at whatever operating point the loops reach, and the common-mode error as a figure of its own (cm_error_mv). The row ota_common_mode holds that error at 50 mV at every corner, so an operating point off vcm still fails signoff, and the fault fails ota_gain on its gain. The margins are printed only when every loop has a unity crossing.

## Gains with the fault

`signoff sim signoff/bisphase_bandpass.toml ota_loop --corner typical,slow,fast` on a copy of the checkout with the patch applied (schematic OTA, CMFB and bias, extracted sc_array).

| corner | dc_gain_db | cm_error_mv | dc_gain_db at 85 C, 1.08 V |
|---|---|---|---|
| typical | 30.4 | 81.7 | 30.7 |
| slow | 24.8 | 98.9 | 29.0 |
| fast | 32.9 | 58.2 | 32.3 |

Without the fault the same run gives 69.8, 67.7 and 70.8 dB, and 65.5, 65.5 and 65.2 dB at 85 C and 1.08 V, with common-mode errors of 5.4, 22.8 and 16.2 mV.

A variant with the sinkref follower's gate on vbn gave 59.4 dB at typical, too close to the row to serve as a planted fault.
