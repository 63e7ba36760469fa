# Bias: power-down

## Design

pd (active high, CMOS levels) is a port of both bias cells. bias_core makes its own complement pdb with a small inverter. In power-down, NMOS pulls take vbn, vbcn and vbcm to vss and PMOS pulls take vbp and vbcp to vdd, so every branch of the core and of both OTAs is off. In bias_start the pull-up xsup has its gate on pd, so it is off in power-down, and xsoff holds sense at vss, so the injectors stay off. When pd falls, the pulls release the lines, xsup pulls sense up and the injectors start the core as they do after a supply ramp.

| device | cell | nets (drain, gate, source) | W/L (um) | role |
|---|---|---|---|---|
| xinvn, xinvp | bias_core | pdb, pd, vss or vdd | 1/1 | pdb for the PMOS pulls and the switches |
| xoffn, xoffcn, xoffcm | bias_core | vbn, vbcn, vbcm, pd, vss | 1/1 | NMOS pulls |
| xoffp, xoffcp | bias_core | vbp, vbcp, pdb, vdd | 1/1 | PMOS pulls |
| xswc | bias_core | vbp, pdb, m2cd | 2/0.5 | switch in the drain of xm2c |
| xswn | bias_core | vbcp, pdb, nbpd | 2/0.5 | switch in the drain of xnbp |
| xsoff | bias_start | sense, pd, vss | 1/1 | holds sense at vss |

The pulls only have to hold a line against leakage, so they are small, and a 1 um channel keeps their off leakage low while the bias runs. They still take every line within 10 mV of its rail 0.56, 0.54 and 0.84 us after pd rises at typical, slow and fast (schematic decks described under Results). xm2c and xnbp are the only devices of the core that would hold the whole supply between a line at vdd and vss with their gates at vss. Without the drain switches they leak 0.32 and 0.14 uA at fast, which is most of the bias's share of the power-down current. Each switch stacks a second off device in that path. xm2c is a cascode and xnbp a current sink, so the drop across a conducting switch (83 and 18 mV at fast, 42 and 10 mV at slow) does not move their currents. The switch width of 2 um keeps that drop small at fast, where vbp sits only 0.38 V below vdd.

## Layout

The NMOS pulls, xinvn and both switches share the row of xm2c, right of xdcm, and the PMOS pulls and xinvp share the PMOS cascode row, right of xdbcp, inside a wider well. pd and pdb rise on Metal3 right of the rows, and pd leaves bias_core at its top edge on Metal3 (x = 32.5 um). In bias_start xsoff stands right of the injectors and pd rises at x = 29.5 um to the top edge. The left and right edges face the OTAs and the bottom edge carries the reference lines, so the top edge is the one the macro turns toward the end of the phase bus, where clkgen and bpf_ctrl are placed. nbpd, the drain of xnbp, leaves the vbn mirror's channel on its own Metal3 riser to reach xswn.

| cell | before (um) | after (um) | area before (um2) | area after (um2) |
|---|---|---|---|---|
| bias_core | 128.3 x 125.4 | 128.3 x 131.4 | 16,095 | 16,865 |
| bias_start | 33.5 x 26.1 | 39.5 x 26.1 | 874 | 1,030 |

The row of xm2c carries nine channel lines instead of four, which lifted its upper rail until the middle of the 30 um fingers of xm2c was 20.46 um from a substrate tie (LU.b allows 20 um). A tie now runs up the left edge of that row between its two rails, and the largest LU.b distance in bias_core is 11.0 um (6.2 um in bias_start).

## Results

`/usr/bin/time -v signoff run -j 1 signoff/bias.toml` ended SIGNOFF PASS in 115 s wall and 110 s of user CPU, on the extracted cells. DRC has zero errors in both cells, LVS matches, and the fault bias_via fails LVS. `python3 layout/rules.py` prints every figure within its rule for both cells.

| corner | startup_settle before (us) | after (us) | running core current before (uA) | after (uA) |
|---|---|---|---|---|
| typical | 0 | 0 | 8.15464 | 8.14928 |
| slow | 0.52 | 0.56 | 6.6115 | 6.60799 |
| fast | 0 | 0 | 10.3460 | 10.3236 |

Both columns come from signoff/bias.toml on the extracted cells, the first from `signoff sim signoff/bias.toml startup --corner typical,slow,fast` on the drawing before power-down, and the running current is the kicked core's, as the startup testbench logs it. The drawn core with power-down carries 0.07, 0.05 and 0.22 % less current at typical, slow and fast. Most of the shift at fast is the off leakage of the pulls.

The operating point and the power-down current of the bias alone were taken on the schematic, from ngspice decks outside the project's benches: bias_core and bias_start with both OTAs as load (outputs tied back to the inputs, cmc on vbcm), at the corners of signoff/bias.toml. The operating point is the end of a 40 us transient with pd low, and the power-down current the supply current at the operating point with pd high.

| corner | vbn before (mV) | vbn after (mV) | vbp before (mV) | vbp after (mV) | bias and two OTAs in power-down (uA) |
|---|---|---|---|---|---|
| typical | 241.076 | 241.035 | 756.134 | 756.158 | 0.0119 |
| slow | 294.838 | 294.813 | 570.502 | 570.510 | 0.00038 |
| fast | 198.051 | 197.877 | 943.446 | 943.545 | 0.299 |

vbn moves by at most 0.09 % and vbp by at most 0.01 %. At fast the two OTAs alone, with ideal sources on the bias lines, draw 0.209 uA in power-down, so the bias takes 0.09 uA. Before the drain switches the same bias and OTAs drew 0.715 uA at fast. In the same decks, with pd falling after a power-down, the core's copy current is within 2 % of its running value 3.8 to 4.0 us after pd falls at every corner.

With the start-up ignoring pd (tests/faults/powerdown_sense.patch: the gates of xsup and xsoff on vss), the same schematic decks draw 429, 455 and 384 uA at typical, slow and fast in power-down, because sense rises and the injectors fight the pulls of vbp and vbcp. With only the gate of xsoff on vss, xsup is still off and the leakage of xsdn and xsoff keeps sense below 0.5 mV, so the current does not change and the power-down row could not see it.

The start-up faults were moved to the new lines and each was run on a patched copy of the project with `signoff sim signoff/bisphase_bandpass.toml startup --corner typical`, on the reduced extraction of the drawn bias. startup_dead prints no settle_us (the 10 us ramp ends at 18 nA against 8.15 uA running), and startup_injector prints injector_pct 496.77 against its limit of 1 %. DRC and LVS pass on the copy patched with tests/faults/powerdown_sense.patch, so its layout still matches its schematic.

## Power-down current of the macro

benches/powerdown.sp holds the whole macro with inputs at vcm, rst_n high and the 1 MHz bench clock running. The supply ramps from 0 V in 1 us with pd rising with it, so pd is high from the start, and the clock starts when the ramp ends. It prints powerdown_current_ua, the average supply current over the four clock cycles from 2 to 6 us, and bias_off_mv, the largest distance of a bias line from its off rail over the same time. The outputs, the summing nodes and the stack nodes of the off branches start at vss and leak toward their balance during the record, because the operating point with pd high found no solution at slow (timestep too small at vcm, also with rshunt=1e12 and with KLU). At typical the same deck started from that operating point printed 0.578 uA, so the start from vss reads about 0.12 uA high.

`signoff sim signoff/bisphase_bandpass.toml powerdown --corner typical,slow,fast -j 2`, with the bias, OTAs, CMFBs, array and clkgen extracted and reduced and bpf_ctrl's schematic:

| corner | powerdown_current_ua | bias_off_mv |
|---|---|---|
| typical | 0.693 | 0.59 |
| slow | 0.467 | 0.08 |
| fast | 1.675 | 0.56 |

The row failed at fast. Runs of the deck of that corner with one clock input held at vss (ngspice on signoff's deck, started from the operating point with pd high, which converges at fast) split its 1.655 uA as follows:

| part at fast | uA |
|---|---|
| static, both clock inputs held | 0.757 |
| bias and both OTAs within it (schematic decks above) | 0.299 |
| clkgen clocked | 0.255 |
| bpf_ctrl clocked | 0.643 |

The bias and the OTAs are within the 0.32 uA that the plan gives them. The clocked flip-flops of bpf_ctrl take three times the 0.2 uA that the plan gives the clock input stage and bpf_ctrl together, and the static current outside the bias and the OTAs (clkgen, bpf_ctrl, the array's switches and the CMFBs) is 0.46 uA, against 0.25 uA that the plan gives clkgen's leakage. With bpf_ctrl's clock held the total at fast is still 1.01 uA, so that leakage must come down as well.

The clock gates of bpf_ctrl and clkgen later brought the row to 0.140, 0.015 and 0.829 uA at typical, slow and fast on bpf_ctrl's mapped netlist, where all of it is leakage, and to 0.140, 0.015 and 0.865 uA on its routed netlist with the clock tree behind the gate, which CI on 3cc6ae7 printed (note on the power-down of the logic).

With the start-up ignoring pd (tests/faults/powerdown_sense.patch on a copy of the project), the same command at typical prints 521.9 uA, with a bias line 954 mV from its off rail.

## Design failures met

**Leakage of xm2c and xnbp.** With only the pulls, the bias and both OTAs drew 0.715 uA at fast in power-down, against 0.32 uA that the plan gives them. xm2c and xnbp each held the full supply with their gates at vss. The drain switches xswc and xswn now stack a second off device into each path (see Design).

**LU.b in the row of xm2c.** The new channel lines lifted the row's upper rail beyond the tie distance (see Layout).
