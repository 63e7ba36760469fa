# bisphase-bandpass

bisphase-bandpass is a hard analog macro on IHP SG13G2 that selects the 100 kHz excitation carrier in the readout channel of an AC-driven capacitive sensor. It is the two-integrator switched-capacitor biquad of Hosticka, Brodersen and Gray (the Version 1 bandpass and lowpass in D. E. Hocevar, *Analysis and Design of Second Order Switched Capacitor Filters*, Section 5.2), clocked at 1.000 MHz with Q = 8 and 0 dB peak gain. It runs from 1.08 to 1.32 V over -40 to 85 C on sg13_lv devices and cap_cmim capacitors.

Three things set it apart from the published circuit. The signal path is fully differential, so each sign of the loop is a crossing of wires and not an inverting stage. Every branch capacitor is switched stray-insensitively, with the summing-node switches driven by early phases so that they open before the signal switches (bottom-plate sampling). Every ratio is a ratio of 16 um x 16 um unit capacitors, and all figures are untrimmed.

## Block diagram

```
        rst_n   clk                                   vcm
          |      |                                     |
     +----v------v-+ rst_n_sync +--------+ p1 p1e  +---v------------------------------+
     |  bpf_ctrl   |----------->| clkgen |-------->|            sc_array              |
     | (std cells) |            +--------+ p2 p2e  |  bank A (C_A C_1 C_in)           |
     +-------------+                       rst     |  bank B (C_B C_2 C_3)  TG gates  |
in_p/n ------------------------------------------->|  sa   oa            sb   ob       |
     +-------------+  vbn vbp vbcn vbcp vbcm       +--+---^---------------+---^-------+
     |    bias     |-------------------+              v   |               v   |
     +-------------+                   +--------->  ota A + cmfb A     ota B + cmfb B
                                                       |                   |
                                                    bp_p/n              lp_p/n
```

| block | source | function |
|---|---|---|
| ota | circuit/ota.spice | fully differential folded cascode, NMOS input pair, regulated NMOS cascodes, one for each integrator |
| cmfb | circuit/cmfb.spice | switched-capacitor common-mode feedback of one OTA |
| bias | circuit/bias.spice | self-biased cascode beta multiplier on rsil, with start-up |
| clkgen | circuit/clkgen.spice | non-overlapping phases, early phases, complements, integrator reset |
| sc_array | circuit/sc_array.spice, layout/sc_array.tcl | unit capacitors of both halves, dummy ring, transmission gates (netlist written by circuit/sc_array.py, layout drawn by Magic from layout/sc_array.tcl) |
| bpf_ctrl | rtl/bpf_ctrl.sv | reset release synchronised to clk, 32-cycle integrator hold (mapped to sg13g2 cells by `make bpf_ctrl`) |
| top | circuit/bisphase_bandpass.spice | the macro |

## Operation

Both integrators hold in phase 1 and integrate in phase 2. Every branch capacitor samples its source in phase 1 and transfers its charge in phase 2, so with V_A the bandpass and V_B the lowpass output

    V_A(n) = V_A(n-1) + a_in V_in(n-1) - a1 V_B(n-1)
    V_B(n) = V_B(n-1) + a2 V_A(n-1) - a3 V_B(n-1)

The bandpass is H_A(z) = a_in (z - (1 - a3)) / (z^2 - (2 - a3) z + 1 - a3 + a1 a2). Its loss zero lies at z = 1 - a3 and not at z = 1, which is the mark of this structure.

| capacitor | branch | units per half | ratio |
|---|---|---|---|
| C_A | integrator A | 29 | |
| C_1 | V_B into A (a1) | 24 | 0.8276 |
| C_in | V_in into A (a_in) | 2 | 0.0690 |
| C_B | integrator B | 18 | |
| C_2 | V_A into B (a2) | 8 | 0.4444 |
| C_3 | damping of B (a3) | 8 | 0.4444 |

The published design has a1 = a_in. Here a_in is 2/29, because a_in = a1 would give a peak gain of +21.5 dB.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | input | 1.000 MHz clock, CMOS levels, phase 1 while high |
| rst_n | input | asynchronous, low holds the integrators at zero; they are released on the 34th rising clk edge after rst_n rises |
| vcm | input | common-mode reference, 0.6 V |
| in_p, in_n | input | differential input around vcm |
| bp_p, bp_n | output | bandpass, for a load of 1 pF each |
| lp_p, lp_n | output | lowpass, for a load of 1 pF each |

The input is sampled on the falling clk edge, when p1e opens at most 1.8 ns after it (1.79 ns at ss, -40 C, 1.08 V in the clkgen testbench of `make crossings`, with the extracted array). The input must be settled 200 ns before that edge and held 5 ns after it, so an excitation that steps on rising clk edges is sampled 500 ns after each step. The setup time is seven time constants of the slowest sampling path (27 ns at the slow corner) and was not simulated on its own; the ring-down steps its input on a rising clk edge. The outputs are valid in the last 100 ns before the falling clk edge. Earlier in phase 1 the emptied sampling capacitors of the next stage pull them towards vcm.

## Results

The capacitor array is drawn (layout/sc_array.tcl) and every whole-filter bench, the ratios, ota_loop, cascode_loop and noise simulate its extracted netlist (capacitance only). The OTA, CMFB, bias and clkgen are hand-written transistor netlists with estimated wire loads, and bpf_ctrl is the kit's transistor-level standard cells. Unless a line says otherwise, the figures below were printed by `signoff run` in the CI run of a clean clone of commit 98555e4 on 2026-12-24 (`bash .ci/run`), worst over corners and samples where only one figure is given. Both configurations ended SIGNOFF PASS there.

| figure | bench | source | typical | slow | fast | limit |
|---|---|---|---|---|---|---|
| f0 (kHz) | ringdown | extracted | 100.005 | 99.996 | 99.992 | 99 to 101 |
| Q | ringdown | extracted | 7.916 | 7.874 | 7.932 | 7.2 to 8.8 |
| peak bandpass gain (dB) | ringdown | extracted | -0.17 | -0.22 | -0.15 | -1.5 to 1.5 |
| loss zero | ringdown | extracted | 0.5608 | 0.5594 | 0.5616 | (1 - a3 = 0.5556 by counts) |
| supply power (uW) | ringdown | extracted | 351 | 256 | 498 | at most 600 at typical |
| alpha1, alpha2, alpha3 sigma/mean (%) | ratios, 30 samples | extracted | 0.013, 0.020, 0.020 | | | at most 0.25 |
| OTA offset, 3 sigma (mV) | ota_offset, 30 samples | schematic | within -2.45 | within -2.48 | within -2.47 | within 9 |
| phase margin, phase 1 (deg) | ota_loop | extracted | 86.9 | 86.8 | 82.1 | at least 60 |
| phase margin, phase 2 (deg) | ota_loop | extracted | 89.8 | 107.4 | 85.7 | at least 60 |
| phase margin, CMFB (deg) | ota_loop | extracted | 94.1 | 103.9 | 93.6 | at least 60 |
| phase margin, regulated cascodes (deg) | cascode_loop | extracted | 64.5 | 65.1 | 63.2 | at least 60 (project's own row) |
| OTA DC gain (dB) | ota_loop | extracted | 69.8 | 67.8 | 70.6 | at least 60 (project's own row) |
| OTA DC gain at 85 C and 1.08 V (dB) | ota_loop | extracted | 65.4 | 65.4 | 64.9 | at least 60 (project's own row) |
| OTA output common mode against vcm (mV) | ota_loop | extracted | 3.7 | 13.7 | 7.7 | at most 25 (project's own row) |
| reference settling after 90 % of vdd (us) | startup | schematic | 0 | 1.1 | 0 | at most 20 |
| output noise, 93.75 to 106.25 kHz (uVrms) | noise | extracted, estimate | 240 | 203 | 277 | at most 200 (stretch) |
| model f0 error against the ring-down (%) | ringdown | model | 0.092 | 0.184 | 0.111 | at most 1 |
| model f0 (kHz), Icarus and Verilator alike | ringdown | model | 100.098 | 100.180 | 100.103 | |
| model Q, Icarus and Verilator alike | ringdown | model | 7.850 | 7.770 | 7.848 | |
| THD at 400 mVpp differential output (dB) | ringdown | model | -115.3 | -108.1 | -119.9 | at most -50 (stretch) |
| failed checks of the control bench and reset test | control | RTL, cells, model | 0 | | | 0 |
| worst setup and hold slack, slow and fast, 5 % derate (ns) | flow | routed bpf_ctrl | 99.40, 0.127 | | | at least 0 |
| routing and DRC violations | flow | routed bpf_ctrl | 0 | | | 0 |

The offset at slow and fast comes from `make offset-corners` (30 seeds each), outside CI, which runs the offset row at typical only. The control and flow rows have no corners of their own and are listed under typical. The setup slack is that of the asynchronous rst_n input against its 100 ns bound. Paths from the clock alone have about 899 ns.

### Model

The real-number model (model/bpf_model.sv) steps once per clock phase with the charge equations of both integrators, the summing nodes at the OTA input that holds each output on the OTA's DC transfer curve, and exponential settling after slewing. The ringdown bench runs ratios, ota_loop, ota_dc and the OTA's output current limit at its corner beside the transistor ring-down, writes the model's parameter file (benches/model_params.py), and runs the model in both simulators on the same pulse. The two simulators gave identical samples at every corner. The model's Q lies 0.8 to 1.3 % below the transistors'. With the OTA gain set to 1e9 in the typical parameter file the model gives Q = 7.913 against the transistors' 7.916, and with ideal settling in both phases it stays at 7.850 (runs of model/run_model.py on that file). The difference is therefore the finite-gain loss that the model takes from ota_loop's gain (about 70 dB, Q = 7.82 by the plan's estimate), which the transistor ring-down does not show. Its cause has not been found.

The model carries the OTA's DC curve, its finite gain, settling and slewing, and nothing else. Switch charge injection, the voltage coefficient of the capacitors and the CMFB are not in it, so its THD of -108 to -120 dB at 400 mVpp says only that the OTAs' curve is not the limit.

| figure, from the model | run | typical | slow | fast |
|---|---|---|---|---|
| sigma of Q over the 30 mismatch samples of the extracted ratios | `make model-q-sigma` | 0.0096 (0.12 % of 7.852) | | |
| Q with the OTA fault (tests/faults/ota_cascode.patch), against Q without it | `make model-ota-fault` with the faulted OTA's ota_loop log | 5.255 (7.850) | 4.198 (7.770) | 5.608 (7.848) |
| f0 with the OTA fault (kHz) | same | 98.58 | 94.89 | 98.87 |
| swept-tone peak at 100 kHz (dB) | `make model-sweep` | -0.22 | -0.31 | -0.22 |

The swept-tone response (50 to 150 kHz) and THD against output amplitude (0.05 to 0.5 Vpp) of each corner are plotted in the datasheet, from the parameter files of the CI run above (`make model-sweep model-thd plots`).

### Control logic

bpf_ctrl's self-checking testbench (benches/control_tb.sv) runs the RTL with the model in Icarus. It checks that both integrators stay at zero through reset and for exactly 32 cycles after the synchronised release with a non-zero input, that rst_n asserted in the middle of either phase clears them before the next clk edge, and that the filter then rings as the counts' difference equations say. The reset test (benches/reset_tb.sv) runs the RTL and the mapped netlist with the kit's cell models and fails on any unknown output from the first assertion of rst_n on. benches/control.py runs both and prints their failures.

flow/bpf_ctrl.sh runs the kit's stock OpenROAD flow on bpf_ctrl through routing with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty and a 5 % derate, then its KLayout DRC. benches/flow.py counts the router's DRC errors, antenna nets, the final report's slew, capacitance and fanout violations and the KLayout DRC items as violations. It leaves out the 15 density and coverage items of the KLayout deck, because they are chip-level rules over 800 um windows that a 120 um block without fill cannot meet (note on the flow's density rules), and prints their count beside the figures.

### Other results

Outside CI, `make crossings` ran every block's testbench at -40 C and 1.08 V, at 85 C and 1.08 V, and with the passives crossed against the devices. Every block meets its rows there, except the OTA's 60 dB swing, which is 0.105 to 0.149 V at three of the four cases at 85 C and 1.08 V against a budget of 0.15 V. The ring-down at ss and ff, 85 C, 1.08 V gave f0 of 99.99 and 99.97 kHz and Q of 7.86 and 7.85. The tables are in the notes on the crossings.

On the schematic array (with estimated wire loads, and the first OTA) the ring-down gave a loss zero of 0.5555. On the extracted array it lies at 0.559 to 0.562, although the extracted ratios lie within 0.045 % of the schematic's (alpha1 0.82776, alpha2 0.44464, alpha3 0.44447, alpha_in 0.068967 at typical, `signoff sim signoff/sc_array.toml ratios --corner typical --samples 0`). The model with those ratios puts the zero at 0.5555. The cause of the shift has not been found.

The drawn array measures 600.2 um x 352.6 um with 8021 fF of extracted wiring capacitance, passes DRC and LVS in its own configuration (signoff/sc_array.toml), and layout/rules.py gives 7.6 um for LU.b and meets every wide-metal spacing class (Metal5 plates at exactly 0.6 um).

The rsil reference keeps the branch currents within 0.75 to 1.35 times typical over the corners, so the fast corner draws 498 uW. The specification limits supply power at typical only.

The noise figure is an estimate from .noise and the sampled kT/C of the array, because ngspice has no periodic noise analysis and its devices are silent in transient.

All four planted faults are caught in that CI run: the dead start-up branch fails startup, the OTA sink cascode on vbn fails ota_gain, the hold counter that releases one cycle early fails control_bench (bisphase_bandpass, 3 of 3), and the missing via fails LVS (sc_array).

| run time | |
|---|---|
| CI, whole (`make test` inside `bash .ci/run` on a clean clone of commit 98555e4, 8 cores, otherwise idle) | 1716 s wall, 8809 s user CPU, 56 s system |
| bisphase_bandpass spec rows in that run (three ring-downs and the other benches, 7 cores) | 1622 s |
| sc_array run beside it on one core | about 990 s |
| one ring-down with its block benches and the model, in that run | 1579 to 1620 s wall |
| the flow bench in that run | 55 s wall, 44 s user, 14 s system |
| `signoff run --release` of bisphase_bandpass on the same clone, sc_array beside it | 2003 s wall, 9164 s user CPU for both, ring-downs 1923 to 1948 s |
| CI, whole, on a clean clone of commit 66aba84 (README and pending list changed against 98555e4 only), same figures | 2093 s wall, 10280 s user CPU, 67 s system, ring-downs 1897 to 1993 s |
| CI, whole, on a clean clone of commit 11d704d (ring-down on the KLU solver), same figures within the fit's noise, SIGNOFF PASS on both configurations | 1618 s wall, 8448 s user CPU, 43 s system, ring-downs 1508 to 1517 s |
| CI, whole, on a clean clone of commit 1229760 (two script mends, same figures), SIGNOFF PASS on both configurations | 1950 s wall, 10104 s user CPU, 50 s system |
| CI on commit efe112f, before the earlier release and the parallel sc_array run | 1900 s wall, 8873 s user CPU |

The same ring-downs took 18 to 23 % longer in the release run and in the CI run of 66aba84 than in the CI run of 98555e4, with the same simulations side by side and about 17 % more CPU time for the same work, so the speed of this machine varies by about that much. The ring-down then moved to ngspice's KLU solver, which took 7.8 % less CPU than Sparse in a side-by-side trial with the same figures (note on the ring-down's run time), and CI on 11d704d took 1618 s. CI on 1229760, with the same benches, then took 1950 s and 20 % more CPU than on 11d704d, so the 30 minute aim is met only when the machine runs at its faster speed, and it stays on the pending list. On 2 cores the CPU time means about 75 minutes. The ring-down stays over the plan's 8 minute budget. Trials of its tolerance, step and release time are in the notes on its run time.

Listed misses: tests/test_ringdown.py keeps one test that fails and is marked as an expected failure (test_growing_record_poles_recovered). On a record that grows by 1e15 the least-squares fit loses rank before it reaches the poles, so a growing ring still prints no figure, but the fit does not recover its poles.

## Release

`signoff run --release` ran once on each configuration in the same clean clone of 98555e4 after its CI run (bisphase_bandpass with `-j 7`, sc_array with `-j 1` beside it). Both ended SIGNOFF PASS: bisphase_bandpass with 22 of 22 spec items and 3 of 3 faults, sc_array with DRC, LVS, extraction, 4 of 4 spec items and 1 of 1 fault. Nothing stood open in either. The stretch row on noise is missed (277 uV at fast) and gates nothing, and the items of signoff/pending below are the project's own.

## Open items

signoff/pending lists every row that is not met and every part that is not finished: the noise stretch row, the OTA's swing at 85 C and 1.08 V, the ring-down's run time against the plan's budget, and CI's run time against the 30 minute aim. CI prints the list.

## Usage

The project needs these tools on the PATH: ngspice (45), Yosys with read_slang, Magic, Icarus Verilog (13), Verilator (5.046), OpenROAD with the OpenROAD flow scripts (ORFS) under FLOW_HOME (default /opt/orfs/flow), KLayout, python3 with numpy, pytest, matplotlib and KLayout's module klayout, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the sign-off command of this machine. `signoff` judges every figure against the locked limits of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

Ring-down at typical, printing f0, Q, peak gain, the loss zero and power:

    make ringdown

All tests, from source (the command that CI runs):

    make test

`make test` builds the mapped bpf_ctrl, the drawn array and the model in both simulators, runs the unit tests of the measurement scripts, measures LU.b and the wide-metal spacing rules on the array's GDS with layout/rules.py, and runs `signoff run` whole on each configuration in signoff/ (signoff/sc_array.toml judges the drawn array alone, with DRC, LVS and extraction, on one core beside the filter's run). Other targets: `make layout` (the array's GDS under build/layout), `make layout-png`, `make rules`, `make ringdown-slow` (timed ring-down at the slow corner), `make ota-dc-crossings` (OTA DC transfer at the supply and temperature crossings), `make crossings` (every block's testbench at the crossings, with a summary), `make crossing-ringdowns` (ring-downs at 85 C and 1.08 V), `make offset-corners` (30 offset seeds at each corner), `make sc_array` (regenerate the array netlist), `make clkgen-check`, `make bpf_ctrl-check`, `make model` (both simulators), `make model-params` (parameter files of the three corners), `make model-sweep`, `make model-thd`, `make model-q-sigma`, `make model-ota-fault MODEL_GAINS=LOG`, `make control` (the control benches), `make control-flow` (the OpenROAD flow on bpf_ctrl) and `make plots` (the datasheet's plots). model/README.md describes the model and its parameter file. The datasheet is doc/datasheet.md.
