# Model: unsettled remainder and the phase 1 pull

## Cause

The model let each phase 2 output settle by 1 - exp(-t/tau) after slewing and kept the output so reached as the integrator's state. The part of the step still to come was lost. In phase 1 it pulled each output fully to zero and let it recover from there. Neither follows from the charge equations of the circuit.

At the end of an unsettled phase 2 the summing node is off virtual ground by e / (1 + L), where e is the part of the step still to come and L the sum of the integrator's branch ratios (0.897 for A, 0.889 for B). When the branches open, their top plates take the share L / (1 + L) of e with them, and the integrating capacitor keeps the rest (about 53 %), which the output completes in phase 1. In phase 1 the emptied sampling capacitors of the next stage share charge with the output and pull it only part of the way to vcm (to about a third of its value on A and a tenth on B), and an unsettled phase 1 changes what the branches sample but not the integrator's charge.

## Fix

The model now carries the integrator's charge as the output that it holds (held = out + (next - out) / (1 + L)), starts phase 1 from (1 - pull) times the output at the end of phase 2, and starts phase 2 from the output sampled at the end of phase 1. The parameter file gives pull_a and pull_b (0.667 and 0.894, from the unit counts of the sampling capacitors over each output's phase 1 load of the settling budget). The model's tests check the hand-derived results for a given unsettled fraction in each phase and both simulators.

## Effect on the figures

The change moves no figure of the present design. With the slow corner's parameter file of the ring-down, the model's Q is 7.7700 before and after the change, and 7.7700 with ideal settling as well (model/run_model.py on the parameter file of the slow ring-down below, Icarus and Verilator alike). The OTAs' time constants from ota_loop (5.6 to 16 ns at slow) leave nothing of a step after the 470 ns of a phase. The transistor waveforms of the same run settle more slowly, with a tail of about 50 ns on both outputs, several times the OTAs' own time constants, yet in the last 45 ns of phase 2 the outputs move by at most 0.032 % (bandpass) and 0.014 % (lowpass) of the step, so the remainder is too small to account for the difference below.

The model's Q differs from the transistors' for another reason, which the table shows. The unit counts with ota_loop's gains come closer to the transistors than the ratios that the model takes from the extracted array. At slow those ratios lie above the counts by 0.17 % (alpha2) and 0.27 % (alpha3), at typical by under 0.05 %. The ratios testbench, with ideal virtual grounds, therefore reads ratios in bank B that the running filter does not show, most of all at slow. The cause of that difference has not been traced.

| Q (f0 in kHz) | typical | slow |
|---|---|---|
| transistors, new fit | 7.8342 (100.029) | 7.8051 (100.012) |
| model, ratios of the extracted array and ota_loop's gains | 7.8500 (100.098) | 7.7700 (100.180) |
| unit counts and ota_loop's gains, natural mapping of the update matrix | 7.8259 (100.070) | 7.8077 (100.063) |

The first two rows were printed by `signoff sim signoff/bisphase_bandpass.toml ringdown --corner typical` and `--corner slow` on commit 622d5a3 (extracted array, model in Icarus and Verilator alike), and the last row was computed from the gains in the parameter files of those runs. The model's Q error of 0.20 % at typical and 0.45 % at slow is thus within the 0.5 % that the project's own row allows, but slow has little margin.
