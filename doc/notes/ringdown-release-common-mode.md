# Ring-down: output common mode steps at the release

## Symptom

With the regulated-cascode OTA the ring-down printed figures at typical only. At slow, fast and ff, 85 C, 1.08 V the fit stopped with "lp common mode moves 5.53 mV after the release" (6.97 mV at fast, 5.67 mV at ff, 85 C, 1.08 V), against the 5 mV that the testbench allows (`signoff sim signoff/bisphase_bandpass.toml ringdown --corner typical,slow,fast`, extracted array).

## Cause

Sampled once a clock, both common modes were flat for 10 us before the release and then stepped within about seven cycles to a new value, so the loops had settled and the step came with the release itself. In reset the transmission gates tie each OTA's inputs to its outputs, so the input common mode sits at the output common mode, vcm plus the CMFB's static error. Once the branches switch, they pull the summing nodes to vcm. The static error was 23 mV at slow and 16 mV at fast (cm_error_mv of ota_loop), because the cmc-gated share was 8 of the 30 uA of each sink, so every current error between the OTA and its bias replicas was divided by a small gm. The same small gm made the output common mode follow the input common mode by about a quarter.

The first version of the check also compared the raw waveform at the release instant with the last time point, which lie in different parts of a clock phase.

## Fix

The cmc-gated share of each sink now carries 15 of the 30 uA (20 um x 2 um, and 60 um x 6 um on vbn), which halves both the static error and the coupling. ota_loop now gives 3.7, 13.7 and 7.7 mV of common-mode error at typical, slow and fast, with gains and margins that moved by at most 0.4 dB and 4 deg (ota_loop at the three corners and at 85 C, 1.08 V). The check now compares the bias and both common modes at the sampling instant of the last clock before the release with the same instant of the last clock of the record, and keeps its 2 mV and 5 mV.

| run | bp step (mV) | lp step (mV) |
|---|---|---|
| typical, first sinks | +1.03 | +1.70 |
| slow, first sinks | +3.35 | +5.53 |
| fast, first sinks | -4.38 | -6.97 |
| ff, 85 C, 1.08 V, first sinks | -3.50 | -5.67 |
| typical | +0.37 | +0.51 |
| slow | +1.05 | +1.60 |
| fast | -1.03 | -1.43 |
| ss, 85 C, 1.08 V | +0.30 | +0.63 |
| ff, 85 C, 1.08 V | -0.77 | -1.12 |

Steps from the ring-down waveforms of `signoff sim signoff/bisphase_bandpass.toml ringdown --corner typical,slow,fast` and `--corner slow,fast --at temp=85 --at vdd=1.08`, extracted array, sampled 30 ns before the falling clk edge.
