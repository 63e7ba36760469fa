# Offset testbench: runs that stop on some mismatch draws

## Symptom

The ota_offset testbench runs 30 fixed seeds. At the slow corner some seeds stopped before the transient with "Timestep too small; initial timepoint: trouble with node vcm", so they printed no offset. With the first OTA these were seeds 18 and 22. With the regulated cascodes and the rsil reference it was seed 12 (`signoff sim signoff/bisphase_bandpass.toml ota_offset --corner slow --samples 30 -j 2`, schematic). The row itself runs at typical, where every seed started, so CI never saw it.

At the fast corner two seeds stopped in mid-transient with "Timestep too small ... trouble with node vcm": seed 7 at 9.510 us and seed 30 at 16.010 us (`signoff sim signoff/bisphase_bandpass.toml ota_offset --corner fast --samples 30 -j 2`, schematic). Seed 30 still printed an offset of -0.0006 mV. signoff counted that run as failed, but an earlier version of this note took the figure into its fast statistics.

## Cause

Initial point. The log of every seed at the slow corner shows dynamic and true gmin stepping failing. Most seeds then converge by source stepping or by the transient operating point, and the failing ones do not. The testbench has no DC path on cmc, which sees only the sense capacitors and the gates of the cmc-gated sinks, and at t = 0 the clock generator can settle between its two phases. At ss and -40 C the leakage that would otherwise define these nodes is smallest, so Newton has almost nothing to hold them. Once started, the failing seeds give ordinary offsets, so the failure is numerical and not a property of the draw.

Mid-transient. Both stops fall on the same event, 10 ns after a clk edge, when the non-overlap delay of the phase being released lets its output rise and the NAND that starts the phase begins to switch (phase 2 for seed 7, phase 1 for seed 30). The delay is a pair of inverters with 3.5 um gates, driven by a NOR with sub-nanosecond edges. Miller coupling through the long gates swings the inner node of the delay from -0.58 V to 1.87 V, and its output from -0.24 V to 1.52 V, in every cycle at 1.32 V supply. The stack node of the NAND meanwhile sits at 1.13 V behind a device in weak inversion. None of these nodes has a wire load, only gate and junction capacitance. At both stops the delay output was rising through 0.1 V at about 0.3 V/ns, after accepted steps of 0.65 ns (seed 7) and 0.35 ns (seed 30). The next step did not converge, and ngspice cut it down to 2.5e-21 s without reaching a converged point. With 40 iterations a step (itl4=40) seed 7 stopped at the same instant, so the iteration limit is not the cause. The ring-down met the same kind of failure in the stack nodes of the kit's flip-flops.

The node named in the message does not locate the failure. ngspice names the first node in its node list that fails the convergence test, and vcm is the first node of this deck that no source holds.

Any change to the step sequence let seed 7 finish with the same offset. A largest step of 0.5 ns or 1 ns, the trapezoidal method, backward Euler (maxord=1) and moving the clock source ahead of the reference in the deck all gave 0.85231 mV, within 3 nV of each other, so the stop is numerical and not a property of the draw.

Seed 30 printed a figure because linearize builds its grid from the analysis' own start and stop times. The record of a transient that stopped at 16 us was stretched to 24 us, so the last 4 us, over which the offset is averaged, held no simulated point.

## Fix

The testbench gives `.nodeset` values for the outputs (vcm), cmc (0.4 V) and the phase lines (phase 2 on, as for clk low at t = 0). A nodeset only guides the operating point and adds no element. Dynamic gmin stepping then converges on the first attempt. Seed 12 at slow gives -0.209 mV, and a start from a 1 us ramp of the supply and vcm with `uic` gave -0.209 mV as well. The 29 seeds that had started before moved by at most 0.13 uV.

The transient now runs with `cshunt=1e-14`, which places 10 fF from every node to ground, as the ring-down does. It gives the delay and stack nodes of the clock generator a capacitance of the order that their wiring will have. It also loads the OTA's inner nodes, which carry 10 to 30 fF of estimated wiring, but the offsets moved by at most 1.75 uV (see the results). The 30 seeds at fast took 1120 s on two cores, about 75 s a seed. The trapezoidal method also let seeds 7 and 30 finish, and a largest step of 0.5 ns let seed 7 finish in 1.7 times the run time, but both only change the step sequence and leave the nodes without capacitance.

The testbench now prints an offset only when the transient reached 24 us. It checks the last time point before linearize, which would otherwise hide a stop.

## Results

`make offset-corners` runs the 30 seeds at typical, slow and fast, on the schematic. The figures below come from one run of it, with the regulated-cascode OTA, the rsil reference and the sinks split evenly between vbn and cmc. The sigma is the sample sigma, and mean +- 3 sigma is what the offset row judges.

| corner | seeds with a figure | mean | sigma | mean - 3 sigma | mean + 3 sigma |
|---|---|---|---|---|---|
| typical | 30 | -0.191 mV | 0.756 mV | -2.46 mV | 2.08 mV |
| slow | 30 | -0.202 mV | 0.758 mV | -2.48 mV | 2.07 mV |
| fast | 30 | -0.179 mV | 0.764 mV | -2.47 mV | 2.11 mV |

The specification allows 9 mV at 3 sigma. Every seed gives a figure at every corner, and signoff judged the offset row at -2.46, -2.48 and -2.47 mV. Before the split of the sinks the same seeds gave -2.42, -2.44 and -2.44 mV.

Before the split of the sinks, the shunt moved the offsets of the seeds that had finished before, compared seed by seed with the runs without it, by the amounts below. At slow five seeds moved by more than 1 uV (seeds 2, 10, 19, 24 and 30). A largest step of 1 ns without the shunt moved seeds 19 and 24 at slow by 3 nV and 1 nV, so these moves come from the added capacitance and not from the tolerances. They are 0.2 % of the sigma, and the slow mean - 3 sigma moved from -2.439 mV to -2.438 mV.

| corner | seeds compared | largest move |
|---|---|---|
| typical | 15 (1 to 15) | 0.65 uV (seed 2) |
| slow | 30 | 1.75 uV (seed 24) |
| fast | 28 (all but 7 and 30) | 0.46 uV (seed 19) |

Before the split of the sinks, seed 7 gave 0.852 mV and seed 30 gave -1.246 mV at fast.
