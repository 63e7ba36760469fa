# Output common mode on the switched CMFB

## Symptom

The row ota_common_mode read cm_error_mv of the ota_loop testbench, which holds the phases static and closes the common-mode loop with a controlled source and a 1 MH choke. That source sets cmc to exactly the value that the refresh capacitors would give without loss, so the charge that the CMFB switches inject into cmc, and anything that leaks it, never reached the row.

## Fix

The ota_offset testbench already runs the OTA with its real cmfb, bias and clock generator for 24 us. It now prints cm_error_mv, the mean output common mode against vcm over the last 4 us, signed, in mV. It is printed only when the transient reached its end and the common mode moved by less than 20 mV over that window. The offset keeps its own condition (the common mode within 50 mV of vcm as well). ota_common_mode reads this figure with limits of -25 and +25 mV at every corner. ota_loop no longer computes or prints its common-mode error, since no row reads it.

## Results

| corner | ota_offset, switched CMFB | ota_loop, controlled source (before) |
|---|---|---|
| typical | +4.49 mV | 3.69 mV |
| slow | +15.59 mV | 13.71 mV |
| fast | -9.49 mV | 7.73 mV |

The switched CMFB comes out 0.8 to 1.9 mV further from vcm than the controlled source. ota_loop printed the larger magnitude of its two OTAs and two phases, without sign. The figures come from `signoff sim signoff/bisphase_bandpass.toml ota_offset --corner CORNER --samples 0` (no mismatch) and, before the change, `signoff sim signoff/bisphase_bandpass.toml ota_loop --corner CORNER --samples 0`, on the schematic.
