# Planted fault: sink cascode gate on vbn

The planted fault (tests/faults/ota_cascode.patch) ties the gate of the outp sink cascode to vbn instead of the output of its regulating amplifier. The sink then runs in triode, the outp side loses its output resistance and the differential gain follows the weaker side.

## Symptom

With the first version of the fault run, the ota_loop testbench printed no figure. The fault also moves the output common mode more than 50 mV from vcm, and the testbench printed nothing at all when that happened, so ota_gain failed as not measured rather than on a printed gain.

## Cause and fix

The common-mode check was folded into the printing of every figure. The testbench now prints dc_gain_db at whatever operating point the loops reach, and the common-mode error as a figure of its own (cm_error_mv). The row ota_common_mode holds that error at 50 mV at every corner, so an operating point off vcm still fails signoff, and the fault fails ota_gain on its gain. The margins are printed only when every loop has a unity crossing.

## Gains with the fault

`signoff sim signoff/bisphase_bandpass.toml ota_loop --corner typical,slow,fast` on a copy of the checkout with the patch applied (schematic OTA, CMFB and bias, extracted sc_array), with the sinks split evenly between vbn and cmc.

| corner | dc_gain_db | cm_error_mv | dc_gain_db at 85 C, 1.08 V |
|---|---|---|---|
| typical | 29.8 | 49.8 | 30.3 |
| slow | 23.1 | 62.7 | 28.4 |
| fast | 32.4 | 33.8 | 32.0 |

At typical and fast the common-mode error stays inside 50 mV, so only the gain catches the fault there. Without the fault the same OTA gives 69.8, 67.8 and 70.6 dB, and 65.4, 65.4 and 64.9 dB at 85 C and 1.08 V, with common-mode errors of 3.7, 13.7 and 7.7 mV.

With the earlier sinks (8 of 30 uA on cmc) the fault gave 30.4, 24.8 and 32.9 dB and common-mode errors of 82, 99 and 58 mV.

A variant with the sinkref follower's gate on vbn gave 59.4 dB at typical, too close to the row to serve as a planted fault.

## With the drawn OTA

The filter's configuration simulates the extracted OTA, so the patch makes the same slip in circuit/ota.spice and in layout/ota.tcl, where the four fingers of the outp-side cascode get their gates from a vbn track that the western vbn strap feeds. The faulted layout still matches its faulted schematic, and the fault's entry rebuilds the layout (`make layout`) before the rows run. `signoff sim signoff/bisphase_bandpass.toml ota_loop --corner typical,slow,fast` on a copy of the checkout with the patch applied (extracted OTA and array, schematic CMFB and bias) gave:

| corner | dc_gain_db | dc_gain_db at 85 C, 1.08 V |
|---|---|---|
| typical | 34.7 | 35.2 |
| slow | 32.7 | 33.4 |
| fast | 37.5 | 37.0 |
