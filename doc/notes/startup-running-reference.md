# Start-up testbench: running reference without the start-up

## Symptom

The startup testbench compared the end of each supply ramp with a running reference taken from a third copy of the bias cell, stepped to vdd and kicked. That copy carried its own start-up branch, so a start-up whose injectors never turn off moved the reference and the ramped copies alike. With the sense pull-down of the start-up drawn 0.75 um wide instead of 7.5 um, the kicked copy ran at 46.4 uA instead of 8.16 uA at typical. The row still failed, but only because the 1 ms ramp ended 12 % below that copy.

## Cause

The running state was taken from the circuit under test, start-up included, so nothing in the testbench knew what the core alone would carry.

## Fix

The bias cell is split into two subcircuits, bias_core and bias_start. The kicked copy is bias_core alone, so its running state owes nothing to the start-up, and the product carries no switch or test mode for it. The ramped copies join the two halves as bias does, with a zero-volt meter in each of the start-up's lines to vbp and vbcp.

The testbench prints injector_pct, the current of both injector lines of the worse ramp, as a percentage of the kicked core's branch current. It is taken over the 200 ns in which each ramp's final current is taken (48.8 to 49 us and 939.8 to 940 us). It is printed only when the transient reached its end and both ramps ended above half the running current, because a copy that never started says nothing about the running state. A row of the project's own holds it under 1 % at every corner. settle_us keeps its rule and now also needs the transient to have reached its end. 

While the bias was a schematic, the testbench took the halves from its own include of the bias file. A flat extraction of one bias cell would have left it no core alone, so the drawn bias is two leaf cells, bias_core and bias_start (circuit/bias_core.spice and circuit/bias_start.spice, both drawn by layout/bias.tcl), and the filter and every testbench instantiate the pair. The unit test now checks that every testbench joins the core to its start-up on the same nets.

## Results

`signoff sim signoff/bisphase_bandpass.toml startup --corner CORNER` for each corner, on the schematic:

| corner | running core current | injector current, 10 us and 1 ms ramp | injector_pct | settle_us |
|---|---|---|---|---|
| typical | 8.156 uA | 1.73 nA, 1.23 nA | 0.021 | 0 |
| slow | 6.591 uA | 4.1 pA, 4.2 pA | 0.00006 | 1.1 |
| fast | 10.39 uA | 63.9 nA, 50.8 nA | 0.61 | 0 |

At fast the injectors are off but leak, because sense sits at 45 mV (10 us ramp) and 38 mV (1 ms ramp) at the end of the run (a run of the same testbench with sense saved). That is the closest any corner comes to the 1 % row.

The planted fault tests/faults/startup_injector.patch is the 0.75 um pull-down above. It leaves sense at 0.65 V at typical and 0.70 V at slow, and gives injector_pct of 491, 585 and 401 % at typical, slow and fast. Without it the ramps end within 0.8 % of the kicked core at every corner. The largest difference, +0.75 % at fast, is of the order of the injectors' leakage there.
