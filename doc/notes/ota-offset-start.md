# Offset testbench: no operating point on some mismatch draws

## Symptom

The ota_offset testbench runs 30 fixed seeds. At the slow corner some seeds stopped before the transient with "Timestep too small; initial timepoint: trouble with node vcm", so they printed no offset. With the first OTA these were seeds 18 and 22. With the regulated cascodes and the rsil reference it was seed 12 (`signoff sim signoff/bisphase_bandpass.toml ota_offset --corner slow --samples 30 -j 2`, schematic). The row itself runs at typical, where every seed started, so CI never saw it.

## Cause

The log of every seed at the slow corner shows dynamic and true gmin stepping failing. Most seeds then converge by source stepping or by the transient operating point, and the failing ones do not. The testbench has no DC path on cmc, which sees only the sense capacitors and the gates of the cmc-gated sinks, and at t = 0 the clock generator can settle between its two phases. At ss and -40 C the leakage that would otherwise define these nodes is smallest, so Newton has almost nothing to hold them. Once started, the failing seeds give ordinary offsets, so the failure is numerical and not a property of the draw.

## Fix

The testbench now gives `.nodeset` values for the outputs (vcm), cmc (0.4 V) and the phase lines (phase 2 on, as for clk low at t = 0). A nodeset only guides the operating point and adds no element. Dynamic gmin stepping then converges on the first attempt. Seed 12 at slow gives -0.209 mV, and a start from a 1 us ramp of the supply and vcm with `uic` gave -0.209 mV as well. The 29 seeds that had started before moved by at most 0.13 uV.

## Results

`make offset-corners` runs the 30 seeds at slow and at fast, on the schematic, with the regulated-cascode OTA and the rsil reference.

| corner | seeds with a figure | mean | sigma | mean - 3 sigma | mean + 3 sigma |
|---|---|---|---|---|---|
| typical | not rerun yet | | | | |
| slow | 30 | -0.203 mV | 0.745 mV | -2.44 mV | 2.03 mV |
| fast | 29 | -0.173 mV | 0.713 mV | -2.31 mV | 1.97 mV |

The specification allows 9 mV at 3 sigma.

At the fast corner seed 7 still stops, but mid-transient ("Timestep too small" at vcm, 9.5 us), which the nodeset cannot reach. It is open. The fast figures above are computed from the 29 printed offsets with the sample sigma, not judged by signoff.
