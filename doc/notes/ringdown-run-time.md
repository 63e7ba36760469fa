# Ring-down run time

## Symptom

One whole-filter ring-down took 1156 s at the slow corner on one core, against the 8 minutes that the plan allows. Three of them, one a corner, set both the critical path of CI on 8 cores and most of its CPU time on 2 cores.

## Cause

The transient takes about 560 time points a clock cycle, and most of the time goes into the clock edges, where each of the 600 PSP devices (half of them in the flip-flops of bpf_ctrl) is evaluated through many Newton iterations. The largest step of 5 ns, set by the step of the tran line, was not the limit: a 20 ns largest step removed a quarter of the points but only 12 % of the time.

## Trials

Every run is the ringdown deck at typical with `signoff sim`, on the schematic array and the first OTA, with one setting changed. The times are elapsed seconds on one core while three to five other simulations ran on the machine, so they compare only roughly.

| change | time (s) | f0 (kHz) | Q | peak gain (dB) | power (uW) |
|---|---|---|---|---|---|
| none (reltol 1e-4, 5 ns largest step, release 10.27 us) | 1180 | 100.031 | 7.72221 | -0.358116 | 443.451 |
| 10 ns largest step | 1117 | 100.031 | 7.72221 | -0.358107 | 443.459 |
| 20 ns largest step | 1044 | 100.031 | 7.72221 | -0.358112 | 443.456 |
| reltol 3e-4, 20 ns largest step | 791 | 100.031 | 7.72221 | -0.358048 | 443.470 |
| reltol 5e-4, 20 ns largest step | 629 | 100.031 | 7.72234 | -0.357983 | 443.503 |
| reltol 1e-3 | 648 | 100.023 | 7.71782 | -0.356277 | 443.536 |
| release at 5.27 us and pulse at 43 us | 1322 | 100.031 | 7.72221 | -0.358116 | 443.451 |

A reltol of 1e-3 moves Q by -0.057 %, which is more than the 0.05 % allowed for a change of simulator settings, so it was not taken. A reltol of 5e-4 with a 20 ns largest step moves Q by +0.002 %, the peak gain by 0.0001 dB (0.002 % of the linear gain) and f0 by less than the fit's last digit, at about half the run time. The earlier release moves no figure at typical and shortens the run by only 3 %. Combined with the new tolerance and step it ran at typical (582 s, f0 100.031 kHz, Q 7.72235, -0.357678 dB) but stopped at the slow corner with "timestep too small" at the clk edge at 15.0 us, so the release stays at 10.27 us. The hold of 32 cycles in bpf_ctrl and the 100 us record set the rest of the run.

## Extracted array

With the extracted array the relaxed settings did not hold. In the CI run on the extracted array, reltol 5e-4 with a 20 ns largest step stopped with "timestep too small" at node vdd at typical (35.0 us) and slow (42.0 us), and ran at fast. Further `signoff sim` runs of the ringdown deck on the extracted array gave:

| settings | typical | slow | fast |
|---|---|---|---|
| reltol 1e-4, 5 ns largest step | ran | ran | ran |
| reltol 1e-4, 20 ns largest step | stopped by hand | timestep too small at 42.0 us | stopped by hand |
| reltol 5e-4, 10 ns largest step | ran | stopped by hand | timestep too small at 30.0 us |
| reltol 1e-4, 5 ns, 20 fF node shunt | ran | ran, but the common-mode check at release failed (6.01 mV) | not run |

## Fix

The ringdown deck keeps reltol 1e-4 and the 5 ns largest step, which ran at every corner on both the schematic and the extracted array. On the extracted array one ring-down took about 32 minutes of CPU with seven simulations side by side on 8 cores, against about 20 minutes on the schematic array with four side by side, so the run time stays on the pending list.

## Earlier release on the extracted array

With reltol 1e-4 and the 5 ns largest step kept, the release was moved to 5.27 us, the pulse to 43 us and the end to 146 us (`signoff sim signoff/bisphase_bandpass.toml ringdown --corner typical,slow,fast -j 3` on a copy with only that line changed, extracted array). Every corner ran, and the settling check at the release passed with the same margins (the lowpass common mode moves 1.597 mV at slow against 1.596 mV before). No figure moved by more than a hundredth of what a change of simulator settings may move it.

| corner | f0 (kHz) | Q | peak gain (dB) | zero | power (uW) |
|---|---|---|---|---|---|
| typical | 100.005 (+0.000015) | 7.9158 (-0.0003 %) | -0.165841 (-0.000031) | 0.560819 | 351.246 |
| slow | 99.9955 (+0.000002) | 7.8738 (-0.0001 %) | -0.219003 (-0.000007) | 0.559362 | 256.105 |
| fast | 99.9918 (-0.000011) | 7.93245 (-0.0002 %) | -0.147909 (-0.000017) | 0.561557 | 497.615 |

The run has 3.3 % fewer time points (81211 against 83975 at typical). The deck now releases at 5.27 us. The three ring-downs of that trial took 2063 to 2100 s of CPU each with five to seven simulations side by side, which is no measured saving on its own because no run of the old deck shared that load.

## KLU solver

The ring-down used ngspice's Sparse 1.3 solver. Run side by side under the same load (`signoff sim signoff/bisphase_bandpass.toml ringdown --corner typical,slow,fast -j 3` on two copies, one with `klu` added to the deck's options, six simulations at once on 8 cores), KLU took 1710 to 1744 s a corner against 1859 to 1929 s with Sparse, 7.8 % less user CPU in all. The figures stay within the fit's noise: Q 7.91581 against 7.9158 at typical and 7.93246 against 7.93245 at fast, peak gain within 0.00002 dB, f0 and zero unchanged in their printed digits. The deck now uses KLU. The noise bench keeps Sparse, because KLU is not used with .noise.

## Drawn blocks

With every block extracted, one ring-down transient took 2336 to 2435 s of wall time, with six simulations side by side on 8 cores, against 1498 to 1546 s on the extracted array alone in CI.

Two cuts were tried. The specification fits f0 and Q from 100 us of ring-down, so the record keeps its length. Fitting 40 to 80 cycles of the same records instead would have moved no figure by more than 0.006 % (the CI records of 0755631 at three corners, refitted with a shorter window). A trtol of 20 in place of 7 on the drawn blocks took 1826 to 1881 s against 2336 to 2435 s, with the same six simulations side by side, and moved f0, Q, the loss zero and power by at most 0.012 % and the peak gain by 0.0014 dB. It moved the output before the pulse by 0.11 uV at typical and by 0.26 uV at fast (-0.01995 to -0.02021 mV), 0.26 % of that row's 0.1 mV limit and more than the 0.05 % allowed for a change of simulator settings, so it was not taken.
