# Ring-down: fit without a constant term

## Symptom

On the extracted array the ring-down's Q and loss zero came out higher than the unit counts and the OTAs' gain explain: Q 7.916 / 7.874 / 7.932 and zero 0.5608 / 0.5594 / 0.5616 at typical / slow / fast, against 0.5556 for the zero by counts (CI run of 98555e4). On the schematic array, where the output is exactly zero before the pulse, the same fit gave Q 7.8315 and zero 0.5555 at typical, and the model agreed within 0.03 %.

## Cause

After the release a constant differential charge enters integrator A every cycle (clock coupling of the phase lines into the top-plate nodes of the present array). The bandpass output then rings towards a level of its own while the pulse response rides on it. It reads -0.28 to -0.55 mV at typical in the samples before the pulse and is still moving there. The fit of y(n) = -a1 y(n-1) - a2 y(n-2) + b1 u(n-1) + b2 u(n-2) has no term for a constant drive, so least squares folded it into the poles and the numerator. A charge k into A each cycle adds exactly a3 k to the right side of that equation.

## Fix

The fit is now

    y(n) = -a1 y(n-1) - a2 y(n-2) + b0 u(n) + b1' u(n-1) + b2' u(n-2) + c

from two samples before the pulse to 100 cycles after the sample before it, so that the pulse sample has a row of its own. The constant c takes the charge from the release. The term b0 takes a direct feedthrough of the input into the pulse sample, which adds b0 D(z) to the fitted numerator, so the filter's own terms are b1 = b1' - a1 b0 and b2 = b2' - a2 b0. f0, Q, the peak gain and the zero (-b2/b1) come from the poles with b1 and b2 as before. A fit that leaves more than 0.1 % rms of its record unexplained (a clipped ring, or a drift that no constant describes) gives no figure. The model's ring-down uses the same fit.

The unit tests build records from the difference equations of the unit counts. With a constant charge from the release, with a feedthrough at the pulse sample, with both and with neither, the fit returns the counts' f0, Q, zero and linear peak gain within 0.01 %, and c and b0 to a part in 1e6 of their known values. An output drift of 0.1 mV decaying with 50 us keeps f0 within 0.01 %, the zero and the peak gain within 0.1 % and Q within 0.2 %. At 0.5 mV it would lower Q by 0.7 %, and the fit refuses it.

The ring-down also prints output_before_pulse_mv, the bandpass differential output at the last once-a-clock sample before the pulse.

## Results

| figure | typical | slow | fast |
|---|---|---|---|
| Q, four-term fit (CI run of 98555e4) | 7.916 | 7.874 | 7.932 |
| zero, four-term fit (same run) | 0.5608 | 0.5594 | 0.5616 |
| Q, refit of those records with a constant term | 7.834 | 7.805 | 7.840 |
| zero, same refit | 0.5568 | 0.5560 | 0.5569 |
| f0 (kHz), same refit | 100.029 | 100.012 | 100.023 |
| peak gain (dB), same refit | -0.216 | -0.261 | -0.204 |

The refit was made outside the project for the design review of the architecture (section "Review of the specification as built"). The new fit gave the figures below in `signoff sim signoff/bisphase_bandpass.toml ringdown --corner slow` and `--corner typical` on commit 622d5a3, with the extracted array. The four-term rows are the old fit applied offline to the same two records. Fast was not run.

| figure | typical | slow |
|---|---|---|
| f0 (kHz) | 100.029 | 100.012 |
| Q | 7.83416 | 7.80507 |
| zero | 0.556788 | 0.556011 |
| peak gain (dB) | -0.218447 | -0.265682 |
| output before the pulse (mV) | -0.545255 | -0.483517 |
| fitted b0 | -1.49e-5 | -2.33e-5 |
| Q, four-term fit of the same record | 7.9158 | 7.8738 |
| zero, four-term fit of the same record | 0.5608 | 0.5594 |

Q, f0 and the zero agree with the refit to the digits given there. The fit leaves 0.0003 % (typical) and 0.0014 % (slow) rms of the records unexplained, far below the 0.1 % at which it refuses a record. The peak gain is 0.003 to 0.005 dB lower, which is the feedthrough term: without b0 the same records give -0.2157 and -0.2613 dB. The loss zero therefore lies within 0.2 % of the counts' 0.5556, and the apparent shift of 0.7 to 1.1 % was an artefact of the fit.
