# bisphase-bandpass

bisphase-bandpass is a hard analog macro on IHP SG13G2 that selects the 100 kHz excitation carrier in the readout channel of an AC-driven capacitive sensor. It is the two-integrator switched-capacitor biquad of Hosticka, Brodersen and Gray (the Version 1 bandpass and lowpass in D. E. Hocevar, *Analysis and Design of Second Order Switched Capacitor Filters*, Section 5.2), fully differential, clocked at 1.000 MHz with Q = 8 and 0 dB peak gain. It runs from 1.08 to 1.32 V over -40 to 85 C on sg13_lv devices and cap_cmim capacitors. Every branch capacitor is switched stray-insensitively with bottom-plate sampling, every ratio is a ratio of 16 um x 16 um unit capacitors, and all figures are untrimmed.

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

## Results

Every analog block is drawn: the capacitor array, the OTA, the CMFB, the bias (as its core and its start-up) and clkgen, each by a Magic Tcl script of its own under layout/, and the macro assembles them with the routed bpf_ctrl. Every whole-filter bench simulates the blocks' extracted netlists (capacitance only, parallel fingers merged) with bpf_ctrl's routed netlist in the kit's transistor-level cells, and the wiring between the blocks as estimated loads in the ring-down testbench. The macro's own row simulates the whole extracted macro. The figures below were printed by `signoff run` in the CI run of a clean clone of commit 3cc6ae7 on 2026-12-25 (`bash .ci/run` with an empty HOME), worst over corners and samples where only one figure is given. All seven configurations ended SIGNOFF PASS there.

| figure | bench | source | typical | slow | fast | limit |
|---|---|---|---|---|---|---|
| f0 (kHz) | ringdown | extracted | 100.072 | 100.059 | 100.067 | 99 to 101 |
| Q | ringdown | extracted | 7.832 | 7.812 | 7.833 | 7.2 to 8.8 |
| peak bandpass gain (dB) | ringdown | extracted | -0.21 | -0.25 | -0.20 | -1.5 to 1.5 |
| loss zero | ringdown | extracted | 0.5571 | 0.5561 | 0.5571 | (1 - a3 = 0.5556 by counts) |
| bandpass output at the last sample before the pulse, without mismatch (mV) | ringdown | extracted | -0.0006 | -0.035 | -0.020 | within 0.1 (project's own row) |
| bandpass output at the last sample before the pulse, without mismatch (mV) | macro_output | extracted macro | +0.0008 | -0.035 | -0.019 | within 0.1 (project's own row) |
| wake-up after pd falls (us) | ringdown | extracted | 12.2 | 13.2 | 11.2 | at most 32 (project's own row) |
| supply current in power-down, clock running (uA) | powerdown | extracted | 0.140 | 0.015 | 0.865 | at most 1 (project's own row) |
| supply power (uW) | ringdown | extracted | 353 | 259 | 498 | at most 600 at typical |
| alpha1, alpha2, alpha3 sigma/mean (%) | ratios, 30 samples | extracted | 0.016, 0.018, 0.017 | | | at most 0.25 |
| OTA offset, 3 sigma about the mean (mV) | ota_offset, 30 samples | extracted | within -1.43 and +1.66 | | | within 9 |
| phase margin, phase 1 (deg) | ota_loop | extracted | 82.9 | 79.4 | 77.9 | at least 60 |
| phase margin, phase 2 (deg) | ota_loop | extracted | 87.5 | 97.9 | 82.9 | at least 60 |
| phase margin, CMFB (deg) | ota_loop | extracted | 95.1 | 103.8 | 94.9 | at least 60 |
| phase margin, regulated cascodes (deg) | cascode_loop | extracted | 64.5 | 65.0 | 63.5 | at least 60 (project's own row) |
| OTA DC gain (dB) | ota_loop | extracted | 72.4 | 70.6 | 73.2 | at least 60 (project's own row) |
| OTA DC gain at 85 C and 1.08 V (dB) | ota_loop | extracted | 68.0 | 68.1 | 67.3 | at least 60 (project's own row) |
| OTA output common mode against vcm, switched CMFB (mV) | ota_offset | extracted | +1.7 | +13.4 | -12.3 | within 25 (project's own row) |
| reference settling after 90 % of vdd (us) | startup | extracted | 0 | 0.9 | 0 | at most 20 |
| start-up injector current against the core current (%) | startup | extracted | 0.021 | 0.0002 | 0.62 | at most 1 (project's own row) |
| output noise, 93.75 to 106.25 kHz (uVrms) | noise | extracted, estimate | 224 | 189 | 258 | at most 200 (stretch) |
| model f0 error against the ring-down (%) | ringdown | model | 0.030 | 0.015 | 0.026 | at most 1 |
| model Q error against the ring-down (%) | ringdown | model | 0.35 | 0.39 | 0.24 | at most 0.5 (project's own row) |
| model f0 (kHz) and Q, Icarus and Verilator alike | ringdown | model | 100.04, 7.860 | 100.04, 7.782 | 100.04, 7.852 | |
| THD at 400 mVpp differential output (dB) | ringdown | model | -117.1 | -110.6 | -121.7 | at most -50 (stretch) |
| failed checks of the control bench and reset test | control | RTL, cells, model | 0 | | | 0 |
| worst setup and hold slack, slow and fast, 5 % derate (ns) | flow | routed bpf_ctrl | 99.04, 0.129 | | | at least 0 |
| routing and DRC violations | flow | routed bpf_ctrl | 0 | | | 0 |

The control and flow rows have no corners of their own and are listed under typical. The OTA DC gain at 85 C and 1.08 V is listed under the corner whose devices and passives it uses. CI runs the offset row at typical only. `make offset-corners` (30 samples at slow and fast) was last run before the blocks were drawn, when it gave 3 sigma within -2.32 and -2.36 mV. The rsil reference keeps the branch currents within 0.75 to 1.35 times typical over the corners, so the fast corner draws 499 uW, and the specification limits supply power at typical only. The noise figure is an estimate from .noise and the sampled kT/C of the array, because ngspice has no periodic noise analysis and its devices are silent in transient.

The ring-down's fit carries a constant drive term and a direct-feedthrough term, so a small offset or drift of the output before the pulse no longer reads as a change of Q or of the zero (note on the ring-down fit's constant term). The loss zero lies 0.001 above 1 - a3 and 0.44 below z = 1. With the translated switch rows of the array the clock charge into integrator A is 0.0011 fC a cycle, against 2.25 fC with the mirrored rows (note on the array's mirrored switch rows).

All eleven planted faults are caught in that CI run: the dead start-up branch fails startup (at typical and slow, because at ff and 85 C leakage starts the core within the limit), the start-up injector that never turns off fails startup_injector (405 to 591 %), the OTA sink cascode on vbn fails ota_gain (33 to 37 dB), the hold counter that releases one cycle early fails control_bench, the start-up whose pull-up and sense clamp ignore pd fails powerdown_current (521 to 534 uA), and a missing via in each drawn block and on a supply riser of the macro fails the LVS of that configuration.

| block | source | function |
|---|---|---|
| ota | circuit/ota.spice, layout/ota.tcl | fully differential folded cascode, NMOS input pair, regulated NMOS cascodes, one for each integrator |
| cmfb | circuit/cmfb.spice, layout/cmfb.tcl | switched-capacitor common-mode feedback of one OTA |
| bias | circuit/bias_core.spice, circuit/bias_start.spice, layout/bias.tcl | self-biased cascode beta multiplier on rsil, with start-up, drawn as two cells |
| clkgen | circuit/clkgen.spice, layout/clkgen.tcl | non-overlapping phases, early phases, complements, integrator reset |
| sc_array | circuit/sc_array.spice, layout/sc_array.tcl | unit capacitors of both halves, dummy ring, transmission gates (netlist written by circuit/sc_array.py, layout drawn by Magic from layout/sc_array.tcl) |
| bpf_ctrl | rtl/bpf_ctrl.sv | reset release synchronised to clk, 32-cycle integrator hold, power-down with its flip-flops' clock gated (mapped to sg13g2 cells by `make bpf_ctrl`, placed and routed by `make control-flow`) |
| top | circuit/bisphase_bandpass.spice, layout/bisphase_bandpass.tcl | the macro: netlist, and the assembly of every drawn block and the routed bpf_ctrl with its LEF (`make macro`) |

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
| pd | input | power-down, active high, CMOS levels, asynchronous; the integrators are released on the 34th rising clk edge after pd falls |
| vcm | input | common-mode reference, 0.6 V |
| in_p, in_n | input | differential input around vcm |
| bp_p, bp_n | output | bandpass, for a load of 1 pF each |
| lp_p, lp_n | output | lowpass, for a load of 1 pF each |

The input is sampled on the falling clk edge, when p1e opens at most 2.3 ns after it (2.25 ns at the slow corner in the clkgen testbench, with the drawn clock generator and array; `make crossings` was last run before the blocks were drawn, when it gave 1.79 ns at ss, -40 C, 1.08 V). The input must be settled 200 ns before that edge and held 5 ns after it, so an excitation that steps on rising clk edges is sampled 500 ns after each step. The setup time is seven time constants of the slowest sampling path (27 ns at the slow corner) and was not simulated on its own; the ring-down steps its input on a rising clk edge. The outputs are valid in the last 100 ns before the falling clk edge. Earlier in phase 1 the emptied sampling capacitors of the next stage pull them towards vcm.

## Power-down and the macro

pd high stops every branch of the bias and both OTAs, holds the start-up off, stops the phases with every switch of the array open and the integrators' reset switches closed, and holds bpf_ctrl in reset with its flip-flops' clock gated, while the clock may keep running. The outputs are not driven in power-down and leak towards vss. When pd falls the reference restarts by its start-up branch and the integrators are released after the same 32-cycle hold as after rst_n. The datasheet gives the current, the wake-up and the output state.

The macro is 1222.5 um x 532.6 um: the array in the middle, each OTA beside the end of its bank's summing-node header with its CMFB beyond it, the bias below the array between them, clkgen at the left end of the phase bus and bpf_ctrl below it. `make macro` writes its GDS and Magic's LEF abstract under build/macro/ (never committed). views/bisphase_bandpass.v is a blackbox of its ports, and doc/pin_map.md, generated from the LEF by `make pin-map`, gives each pin's side, layer and position. signoff/macro.toml judges the whole macro: DRC, LVS against the top netlist with every block's schematic and bpf_ctrl's routed netlist, extraction, the LEF, and the bandpass output before the pulse on the whole extracted macro without mismatch at every corner, with a missing via on a supply riser as its planted fault.

The whole-filter testbenches simulate each drawn block's extraction with its parallel fingers merged into one device and its shorted dummies dropped (`make reduced`, layout/merge_fingers.py), which halved the ring-down with the same figures (note on the merged fingers). Each block's own configuration keeps Magic's netlist. The wiring between the blocks stays as estimated loads in the ring-down testbench, beside the macro's own row on the whole extracted macro.

## Further results

These come from runs outside CI.

| figure | run | typical | slow | fast |
|---|---|---|---|---|
| alpha1, alpha2, alpha3, alpha_in of the extracted array | `signoff sim signoff/sc_array.toml ratios --corner typical --samples 0` | 0.82753, 0.44421, 0.44404, 0.068976 | | |
| sigma of Q over the 30 mismatch samples of the extracted ratios, model | `make model-q-sigma` on the typical parameter file of the ring-down above | 0.0119 (0.15 % of 7.858) | | |
| swept-tone gain at 100 kHz (dB), model | `make model-sweep` on the ring-down's parameter files | -0.20 | -0.29 | -0.21 |
| model Q with the OTA fault (tests/faults/ota_cascode.patch) | `make model-ota-fault` with the faulted OTA's ota_loop log (33 to 38 dB) | 6.23 | 6.12 | 6.52 |
| OTA swing at 60 dB, 85 C and 1.08 V, wcs / bcs passives (V) | `make ota-dc-crossings` | | 0.155 / 0.110 | 0.168 / 0.126 |
| ring-down at 85 C and 1.08 V: f0 (kHz), Q, output before the pulse without mismatch (mV) | `make crossing-ringdowns` | | 100.051, 7.797, -0.0004 | 100.042, 7.776, -0.012 |

| drawn block | cells | size (um) | extracted wiring (fF) | LU.b (um) | own row, worst corner |
|---|---|---|---|---|---|
| sc_array | sc_array | 600.2 x 352.6 | 8425 | 7.6 | alpha sigma/mean, 30 samples at typical: 0.020 % |
| ota | ota | 155.4 x 185.2 | 1127 | 15.8 | phase-1 margin, OTA alone: 63.6 deg at slow (own configuration) |
| cmfb | cmfb | 98.0 x 54.2 | 191 | 2.0 | output common mode against vcm: 13.2 mV at slow |
| bias | bias_core, bias_start | 128.3 x 131.4, 39.5 x 26.1 | 605, 40 | 11.0, 6.2 | reference settling: 0.56 us at slow |
| clkgen | clkgen | 156.0 x 40.9 | 426 | 2.1 | non-overlap, early lead: 5.94 and 4.64 ns at least; power-down levels within 0.002 % and phases after pd falls at least 5.94 ns apart and 487 ns long, at typical |
| macro | bisphase_bandpass | 1222.5 x 532.6 | 14,039 | 15.8 | bandpass output before the pulse on the whole extracted macro, without mismatch: -0.035 mV at slow |

These come from the CI run of 3cc6ae7. Each block and the macro pass DRC and LVS in their own configurations, and layout/rules.py meets every wide-metal spacing class on each GDS. The notes on each drawn block and the note on what the drawing of the blocks moved give the floorplans and the figures before and after. The datasheet gives the plots, the layouts, the model and the control logic in full.

## Run time

| run | wall | user CPU |
|---|---|---|
| CI, whole (`make test` inside `bash .ci/run` on a clean clone of commit 3cc6ae7, 8 cores) | 1788 s | 10,302 s (81 s system) |
| CI, whole, on a clean clone of commit 97771dc (three script mends on the same benches, same figures), SIGNOFF PASS on all seven configurations | 1720 s | 10,026 s (78 s system) |
| bisphase_bandpass spec rows in that run (5 cores) | 1347 s | |
| bisphase_bandpass faults after them | 114 s | |
| one whole-filter ring-down transient in that run | 1180 to 1229 s | |
| the macro's configuration beside them on 2 cores, then the OTA's and clkgen's | 1011 s (its 44 us transients 437 to 453 s each), then 702 s | |
| the array's configuration, then the CMFB's and the bias's, on one core beside them | 1458 s | |
| CI, whole, on a clean clone of commit 55540e6 (documents only), SIGNOFF PASS on all seven configurations | 1840 s | 10,432 s (81 s system) |

The plan's budget is 13,000 s of user CPU (about 110 minutes on 2 cores) and 35 minutes on 8 cores, and its aim 30 minutes. The run of 3cc6ae7 took 79 % of the CPU budget and 29.8 minutes, and the run of 55540e6 80 % and 30.7 minutes, over the aim and inside the budget. The previous landing (49f26e7) took 3935 s and 15,512 s. Most of the saving comes from simulating each drawn block with its parallel fingers merged and its shorted dummies dropped (note on the merged fingers): the ring-down went from about 2150 s to about 1200 s, each of the 33 offset runs from about 120 s to about 60 s, and the startup testbench from about 115 s to about 25 s a corner, with the same figures. The macro's configuration (1011 s wall), the power-down deck (about 40 s a corner), its fault and clkgen's power-down testbench (about 290 s) were added. On 2 cores the same work needs at least 5,150 s of wall time, 2,050 s inside the two hours before the serial parts (the build, and a last ring-down running alone) are counted. No run on 2 cores was made. Earlier runs are listed in the note on CI's run time.

## Open items

signoff/pending lists every row that is not met and every part that is not finished: the noise stretch row, the OTA's swing at 85 C and 1.08 V with bcs passives, the ring-down's run time against the plan's 8 minutes, the CMFB's common mode under a held differential output, and the macro's coupling table. CI prints the list.

Listed misses: tests/test_ringdown.py keeps one test that fails and is marked as an expected failure (test_growing_record_poles_recovered). On a record that grows by 1e15 the least-squares fit loses rank before it reaches the poles, so a growing ring still prints no figure, but the fit does not recover its poles.

## Usage

The project needs these tools on the PATH: ngspice (45), Yosys with read_slang, Magic, Icarus Verilog (13), Verilator (5.046), OpenROAD with the OpenROAD flow scripts (ORFS) under FLOW_HOME (default /opt/orfs/flow), KLayout, python3 with numpy, pytest, matplotlib and KLayout's module klayout, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the sign-off command of this machine. `signoff` judges every figure against the locked limits of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

Ring-down at typical, printing f0, Q, peak gain, the loss zero and power:

    make ringdown

All tests, from source (the command that CI runs):

    make test

Both targets build first, and the build installs numpy, pytest, matplotlib and klayout with pip when one of them is missing. The system tools above are installed by .ci/run on a CI machine.

`make test` builds the mapped bpf_ctrl, the drawn blocks with their merged extractions, the macro and the model in both simulators, runs the unit tests of the measurement scripts, measures LU.b and the wide-metal spacing rules on every block's GDS and the macro's with layout/rules.py, and runs `signoff run` whole on each configuration in signoff/. The macro's configuration (signoff/macro.toml) runs on two cores and the drawn blocks' own configurations (signoff/sc_array.toml, ota.toml, cmfb.toml, bias.toml and clkgen.toml, each with DRC, LVS, extraction, its rows on the block alone and a missing-via fault) in two chains of one core each, beside the filter's run. Other targets: `make layout` (every block's GDS under build/layout), `make layout-png` (the pictures of the drawn blocks under doc/), `make reduced` (each block's extraction with its fingers merged, under build/reduced), `make macro` (the macro's GDS and LEF, and bpf_ctrl's routed netlist for LVS), `make macro-reduced` (the macro's extraction with its fingers merged), `make macro-png` (the macro's picture), `make pin-map`, `make rules`, `make ringdown-slow` (timed ring-down at the slow corner), `make ota-dc-crossings` (OTA DC transfer at the supply and temperature crossings), `make crossings` (every block's testbench at the crossings, with a summary), `make crossing-ringdowns` (ring-downs at 85 C and 1.08 V), `make offset-corners` (30 offset seeds at each corner), `make sc_array` (regenerate the array netlist), `make clkgen-check`, `make bpf_ctrl-check`, `make model` (both simulators), `make model-params` (parameter files of the three corners), `make model-sweep`, `make model-thd`, `make model-q-sigma`, `make model-ota-fault MODEL_GAINS=LOG`, `make noise-groups` (the OTA's noise by device group at NOISE_CORNER, default fast), `make array-coupling` (phase-line coupling into twin nets of the drawn array, and the clock charge per cycle into each integrator), `make control` (the control benches), `make control-flow` (the OpenROAD flow on bpf_ctrl) and `make plots` (the datasheet's plots). model/README.md describes the model and its parameter file. The datasheet is doc/datasheet.md.
