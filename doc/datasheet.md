# bisphase-bandpass datasheet

bisphase-bandpass is a hard analog macro on IHP SG13G2 that selects the 100 kHz excitation carrier in the readout channel of an AC-driven capacitive sensor. It is the two-integrator switched-capacitor biquad of Hosticka, Brodersen and Gray (the Version 1 bandpass and lowpass in D. E. Hocevar, *Analysis and Design of Second Order Switched Capacitor Filters*, Section 5.2), built fully differential on sg13_lv devices and cap_cmim capacitors. It is clocked at 1.000 MHz and gives f0 = 100 kHz, Q = 8 and 0 dB peak gain at its bandpass output, with a lowpass output from the second integrator. Every capacitor ratio is a ratio of unit-capacitor counts, and no figure is trimmed.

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

| block | function |
|---|---|
| ota | fully differential folded cascode with an NMOS input pair and regulated NMOS cascodes, one for each integrator |
| cmfb | switched-capacitor common-mode feedback, one for each OTA |
| bias | self-biased cascode beta multiplier on an rsil resistor, with its start-up branch, every line pulled to its off rail in power-down |
| clkgen | non-overlapping phases p1 and p2, their early versions p1e and p2e, complements, and the integrator reset rst, stopped with every phase off in power-down |
| sc_array | unit capacitors of both integrators with their dummy rings, and the transmission gates (drawn, see the layout plot) |
| bpf_ctrl | release of rst_n or pd synchronised to clk and a 32-cycle integrator hold, in kit standard cells, its clock gated in power-down |

Integrator A (OTA A with C_A) gives the bandpass output and integrator B (OTA B with C_B) the lowpass output. Both integrators hold in phase 1 and integrate in phase 2. The pd pin, left out of the diagram, reaches bpf_ctrl, clkgen and both bias cells.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.08 | 1.20 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| clock frequency | | 1.000 | | MHz |
| vcm | | 0.6 | | V |
| load on each output | | 1 | | pF |
| differential output amplitude | | | 400 | mVpp |

The OTA's output stack is budgeted for 0.1 V peak on each output about vcm (0.70 V high and 0.50 V low), which is 400 mVpp differential, the amplitude of the distortion row. The results below were simulated with a 1 kOhm source on each input, 100 Ohm sources on clk and vcm, and 1 pF on each output. The signoff corners are listed below. Every corner was simulated on transistors, and the crossings of supply, temperature and passives named in the results were run outside CI.

| corner | devices | vdd | temperature | passives |
|---|---|---|---|---|
| typical | tt | 1.20 V | 27 C | typ |
| slow | ss | 1.08 V | -40 C | wcs |
| fast | ff | 1.32 V | 85 C | bcs |

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | input | 1.000 MHz clock, CMOS levels, phase 1 while high |
| rst_n | input | asynchronous, low holds the integrators at zero, released on the 34th rising clk edge after rst_n rises |
| pd | input | power-down, active high, CMOS levels; asynchronous, and its fall restarts the hold as a release of rst_n does |
| vcm | input | common-mode reference, 0.6 V |
| in_p, in_n | input | differential input around vcm |
| bp_p, bp_n | output | bandpass, for a load of 1 pF each |
| lp_p, lp_n | output | lowpass, for a load of 1 pF each |

The input is sampled when p1e falls, just after the falling clk edge. An excitation that steps on rising clk edges is therefore sampled 500 ns after each step. The outputs are valid in the last 100 ns before the falling clk edge. Earlier in phase 1 the emptied sampling capacitors of the next stage pull them towards vcm.

| timing | value | source |
|---|---|---|
| input setup before the falling clk edge | 200 ns | seven time constants of the slowest sampling path (27 ns at the slow corner), not simulated on its own |
| input hold after the falling clk edge | 5 ns | p1e falls 2.25 ns after the edge at the slow corner (clkgen testbench, drawn clock generator and array) |
| output valid window | last 100 ns before the falling clk edge | the ring-down samples the outputs 30 ns before that edge |
| each phase fully on | at least 482.7 ns | clkgen testbench of `make crossings` at every crossing, with a 50 % clk duty cycle |

The ring-down steps its input on a rising clk edge, as ordinary logic would, so the setup time is covered only with its full 500 ns.

## Transfer function

Every branch capacitor samples its source in phase 1 and transfers its charge in phase 2. With V_A the bandpass and V_B the lowpass output,

    V_A(n) = V_A(n-1) + a_in V_in(n-1) - a1 V_B(n-1)
    V_B(n) = V_B(n-1) + a2 V_A(n-1) - a3 V_B(n-1)

so that

    H_A(z) = a_in (z - (1 - a3)) / (z^2 - (2 - a3) z + 1 - a3 + a1 a2)
    H_B(z) = a_in a2 / (z^2 - (2 - a3) z + 1 - a3 + a1 a2)

The unit capacitor is a 16 um x 16 um cap_cmim. Each half circuit holds the counts below, 89 units, so the filter holds 178 active units besides its dummies.

| capacitor | branch | units per half | ratio | published design |
|---|---|---|---|---|
| C_A | integrator A | 29 | | |
| C_1 | V_B into A (a1) | 24 | 24/29 = 0.8276 | 0.8295 |
| C_in | V_in into A (a_in) | 2 | 2/29 = 0.0690 | a_in = a1 |
| C_B | integrator B | 18 | | |
| C_2 | V_A into B (a2) | 8 | 8/18 = 0.4444 | 0.4429 |
| C_3 | damping of B (a3) | 8 | 8/18 = 0.4444 | 0.4429 |

The published design point for F = 0.10 and Q = 8 takes a2 = a3, and so does this design. Computed from the count ratios by the natural mapping, the transfer function gives f0 = 100.10 kHz, Q = 7.89, a peak gain of -0.17 dB and a bandpass gain at DC of -21.6 dB. Q moves 5.5 times as fast as a1 or a2 and -6.0 times as fast as a3, so matching, OTA gain and settling set the accuracy.

## Reset and start-up

rst_n is asynchronous. While it is low, bpf_ctrl holds rst_n_sync low and the clock generator asserts rst, which closes a transmission gate across each integrating capacitor (C_A and C_B) and holds both integrators at zero. An assertion in mid-phase starts the clearing at once, without waiting for a clock edge. The phases keep running in reset, so the branch capacitors keep sampling and the common-mode loops keep refreshing.

After rst_n rises, bpf_ctrl passes the release through a two-stage synchroniser and then holds the integrators for 32 more clk cycles, so that the reference and both CMFB loops settle before the filter starts. rst falls just after the 34th rising clk edge counted from the release, and the hold counter then stops. The clock must run for the release to happen.

The reference starts from 0 V by its own start-up branch, which injects current while the loop sits at zero and turns off once it runs. The startup row is measured from the supply reaching 90 % of vdd for 10 us and 1 ms supply ramps. The bias is drawn as two subcircuits, its core and its start-up, so that the testbench can take its running reference from a kicked core alone and measure the current that the injectors still draw at the end of each ramp. A start-up that never conducts fails the startup row at typical and slow. At ff and 85 C junction leakage starts the core within the limit on its own.

## Power-down

pd high turns the macro off for a duty-cycled sensor, with the clock left running. In power-down the bias pulls vbn, vbcn and vbcm to vss and vbp and vbcp to vdd, so every branch of the core and of both OTAs is off, and the start-up's pull-up is off while an NMOS on pd holds its sense node at vss, so the injectors stay off. clkgen holds every phase line off (p1, p1e, p2 and p2e low, their complements high) and rst high whatever rst_n does, and bpf_ctrl holds rst_n_sync low. bpf_ctrl's flip-flops run on a gated clock that pd closes (the kit's latch with reset and an AND2), and clkgen's first input gate is a NOR2 of clk and a halt line, so in power-down no node behind those gates toggles and the current is leakage alone.

The outputs are not driven in power-down. With both OTAs off and the reset switches closed, each output floats with its summing node and leaks towards vss: the operating point of the powerdown deck with pd high and the clock held (a run outside CI, before the clock gate) puts bp_p, bp_n, lp_p and lp_n at 2.7 and 3.4 mV at typical and 6.3 and 8.3 mV at fast, equal within 1 uV in each pair. A following stage must not read them until the filter is released again.

When pd falls the reference restarts through its start-up branch, clkgen starts its phases on the next clock edge with their full non-overlap, and bpf_ctrl runs the same 32-cycle hold as after a release of rst_n, so the integrators start on the 34th rising clk edge after pd falls. The reference and both output common modes settle well inside that hold.

| figure | typical | slow | fast | limit | run |
|---|---|---|---|---|---|
| supply current with pd high and the clock running (uA) | 0.140 | 0.015 | 0.865 | at most 1 (project's own row) | 1 |
| largest distance of a bias line from its off rail (mV) | 0.59 | 0.08 | 0.56 | none | 1 |
| wake-up: reference and output common modes settled after pd falls (us) | 12.2 | 13.2 | 11.2 | at most 32, the hold (project's own row) | 1 |

The current is the average from vdd over four clock cycles, 1 us after a supply ramp with pd high throughout, with the 1 MHz clock running. The wake-up time runs from pd falling to the first once-a-clock sample from which vbn and vbp stay within 2 mV and both output common modes within 5 mV of their final values, in the ring-down, which holds pd high through its supply ramp. A start-up whose pull-up and sense clamp both ignore pd, planted as a fault, fails the current row at every corner (521 to 534 uA, run 1).

## Macro

The macro is 1222.5 um wide and 532.6 um tall (0.651 mm2). The array is in the middle, with OTA A beside the end of bank A's summing-node header and OTA B beside bank B's, each turned so that its inputs face the array, and each CMFB beyond its OTA's output edge. clkgen abuts the phase bus at the array's left end and bpf_ctrl (120 um x 120 um, routed by the kit's OpenROAD flow) stands below it, away from the summing nodes. The bias cells are below the array between the OTAs. The summing-node lines run on TopMetal1 and cross no phase line and no driven net. The array's top-plate straps use the top metals over the banks, so the supplies run as two TopMetal1 buses (vss and vdd, 5 um each) along the bottom of the macro, with a riser from every block, and no supply strap crosses a bank.

![Assembled macro](bisphase_bandpass_layout.png)

The macro drawn from its GDS by `make macro-png`.

The macro passes the kit's DRC with zero errors and LVS against the top netlist with every block's schematic and bpf_ctrl's routed netlist, and LVS catches a supply riser with a missing via (a planted fault). Its extraction carries 14,039 fF of wiring capacitance (run 1). layout/rules.py gives 15.8 um as the largest distance from an N+ region outside a well to a substrate tie (20 um allowed) and every wide-metal space within its rule. Wiring outside the blocks adds at most 0.023 fF between a summing node and an output, and couples every phase line alike into twin summing nodes and within 0.006 fF alike into twin outputs (a reading of the flat extraction outside the project's scripts). The whole extracted macro, with its parallel fingers merged, gives the bandpass output at the ring-down's sample before the pulse, without mismatch, within 0.1 mV at every corner (results table).

### Views

| view | file | made by |
|---|---|---|
| layout | build/macro/bisphase_bandpass.gds | `make macro` (layout/bisphase_bandpass.tcl) |
| LEF abstract | build/macro/bisphase_bandpass.lef | `make macro`, Magic's `lef write -hide`: pins and one obstruction over the rest of each layer |
| blackbox | views/bisphase_bandpass.v | written by hand, ports and directions only |
| pin map | doc/pin_map.md | `make pin-map` (layout/pin_map.py from the LEF) |
| schematic | circuit/*.spice and bpf_ctrl's routed netlist (build/macro/bpf_ctrl_routed.spice) | `make macro` |

Each pin's position on the outline, from doc/pin_map.md (generated by `make pin-map` from the LEF; positions are the pin's centre along its side from the outline's lower-left corner):

| pin | direction | use | side | layer | position (um) | width (um) |
|---|---|---|---|---|---|---|
| vdd | inout | power | left | TopMetal1 | 2.500 | 5.000 |
| vss | inout | ground | left | TopMetal1 | 10.500 | 5.000 |
| in_p | input | analog | left | Metal3 | 180.500 | 1.000 |
| in_n | input | analog | left | Metal3 | 182.500 | 1.000 |
| bp_p | output | analog | left | Metal3 | 188.500 | 1.000 |
| bp_n | output | analog | left | Metal3 | 190.500 | 1.000 |
| vcm | input | analog | left | TopMetal1 | 243.000 | 2.000 |
| lp_p | output | analog | right | Metal3 | 184.500 | 1.000 |
| lp_n | output | analog | right | Metal3 | 186.500 | 1.000 |
| clk | input | signal | bottom | Metal4 | 153.210 | 0.500 |
| rst_n | input | signal | bottom | Metal4 | 310.300 | 0.500 |
| pd | input | signal | bottom | Metal4 | 314.300 | 0.500 |

The GDS and the LEF are built, never committed. The analog pins sit on the left and right sides beside their OTAs (in_p, in_n, bp_p, bp_n and vcm on the left, lp_p and lp_n on the right), clk, rst_n and pd on the bottom beside bpf_ctrl, and vdd and vss on the left at the ends of their buses.

## Results

Every figure below comes from transistor-level simulation in ngspice. "Extracted" means that the bench simulates the extracted netlists (capacitance only) of every drawn block it holds, the array, OTA, CMFB, bias and clkgen, each with its parallel fingers merged into one device (`make reduced`), with bpf_ctrl as the kit's transistor-level cells of its routed netlist and the wiring between the blocks as estimated loads. "Extracted macro" means the whole macro's own extraction, with its fingers merged in the same way. "Model" means the real-number model with the parameters that the ringdown bench took from its own block runs at that corner. Where one figure stands for several, it is the worst over samples. The runs are listed after the table.

| figure | bench | source | typical | slow | fast | limit | run |
|---|---|---|---|---|---|---|---|
| f0 (kHz) | ringdown | extracted | 100.072 | 100.059 | 100.067 | 99 to 101 | 1 |
| Q | ringdown | extracted | 7.832 | 7.812 | 7.833 | 7.2 to 8.8 | 1 |
| peak bandpass gain (dB) | ringdown | extracted | -0.21 | -0.25 | -0.20 | -1.5 to 1.5 | 1 |
| loss zero | ringdown | extracted | 0.5571 | 0.5561 | 0.5571 | none (0.5556 by counts) | 1 |
| bandpass output at the last sample before the pulse, without mismatch (mV) | ringdown | extracted | -0.0006 | -0.035 | -0.020 | within 0.1 (project's own row) | 1 |
| bandpass output at the last sample before the pulse, without mismatch (mV) | macro_output | extracted macro | +0.0008 | -0.035 | -0.019 | within 0.1 (project's own row) | 1 |
| wake-up after pd falls (us) | ringdown | extracted | 12.2 | 13.2 | 11.2 | at most 32 (project's own row) | 1 |
| supply current in power-down, clock running (uA) | powerdown | extracted | 0.140 | 0.015 | 0.865 | at most 1 (project's own row) | 1 |
| supply power (uW) | ringdown | extracted | 353 | 259 | 498 | at most 600 at typical | 1 |
| alpha1, alpha2, alpha3 sigma/mean (%), 30 samples | ratios | extracted | 0.016, 0.018, 0.017 | | | at most 0.25 | 1 |
| alpha1, alpha2, alpha3, alpha_in, nominal | ratios | extracted | 0.82753, 0.44421, 0.44404, 0.068976 | | | none | 2 |
| OTA offset, 3 sigma about the mean (mV), 30 samples | ota_offset | extracted at typical, schematic blocks at slow and fast | within -1.43 and +1.66 | within -2.32 | within -2.36 | within 9 | 1 at typical, 3 at slow and fast |
| phase margin, phase 1 (deg) | ota_loop | extracted | 82.9 | 79.4 | 77.9 | at least 60 | 1 |
| phase margin, phase 2 (deg) | ota_loop | extracted | 87.5 | 97.9 | 82.9 | at least 60 | 1 |
| phase margin, CMFB (deg) | ota_loop | extracted | 95.1 | 103.8 | 94.9 | at least 60 | 1 |
| phase margin, regulated cascodes (deg) | cascode_loop | extracted | 64.5 | 65.0 | 63.5 | at least 60 (project's own row) | 1 |
| OTA DC gain (dB) | ota_loop | extracted | 72.4 | 70.6 | 73.2 | at least 60 (project's own row) | 1 |
| OTA DC gain at 85 C and 1.08 V (dB) | ota_loop | extracted | 68.0 | 68.1 | 67.3 | at least 60 (project's own row) | 1 |
| OTA output common mode against vcm, switched CMFB (mV) | ota_offset | extracted | +1.7 | +13.4 | -12.3 | within 25 (project's own row) | 1 |
| reference settling after 90 % of vdd (us) | startup | extracted | 0 | 0.9 | 0 | at most 20 | 1 |
| start-up injector current against the core current (%) | startup | extracted | 0.021 | 0.0002 | 0.62 | at most 1 (project's own row) | 1 |
| output noise, 93.75 to 106.25 kHz (uVrms) | noise | extracted, estimate | 224 | 189 | 258 | at most 200 (stretch row) | 1 |
| model f0 error against the ring-down (%) | ringdown | model | 0.030 | 0.015 | 0.026 | at most 1 | 1 |
| model Q error against the ring-down (%) | ringdown | model | 0.35 | 0.39 | 0.24 | at most 0.5 (project's own row) | 1 |
| model f0 (kHz), Icarus and Verilator alike | ringdown | model | 100.04 | 100.04 | 100.04 | none | 1 |
| model Q, Icarus and Verilator alike | ringdown | model | 7.860 | 7.782 | 7.852 | none | 1 |
| THD at 400 mVpp differential output (dB) | ringdown | model | -117.1 | -110.6 | -121.7 | at most -50 (stretch row) | 1 |
| sigma of Q over 30 mismatch samples of the ratios | model-q-sigma | model, extracted ratios | 0.0119 | | | none | 7 |
| failed checks of the control testbench and reset test | control | RTL, cells, model | 0 | | | 0 | 1 |
| worst setup slack, slow and fast, 5 % derate (ns) | flow | routed bpf_ctrl | 99.04 | | | at least 0 | 1 |
| worst hold slack, slow and fast, 5 % derate (ns) | flow | routed bpf_ctrl | 0.129 | | | at least 0 | 1 |
| routing and DRC violations | flow | routed bpf_ctrl | 0 | | | 0 | 1 |

The output before the pulse is measured without mismatch and is not the output offset. The OTAs' input offsets reach the bandpass output through both integrators (about 1.08 times OTA A's and twice OTA B's offset), and no row bounds the output offset with mismatch.

The OTA DC gain at 85 C and 1.08 V is listed under the corner whose devices and passives it uses. The control and flow figures have no corner of their own and are listed under typical. The setup slack is that of the asynchronous rst_n input against its 100 ns bound. The specification limits supply power at typical only. The rsil reference keeps the branch currents within 0.75 to 1.35 times typical over the corners, so the fast corner draws 499 uW.

At the crossings of supply and temperature outside the signoff corners, the ring-down on the extracted array gave the figures below (run 5, on the sources of 0755631, before the other blocks were drawn).

| crossing | f0 (kHz) | Q | peak gain (dB) | loss zero | output before the pulse, without mismatch (mV) | power (uW) |
|---|---|---|---|---|---|---|
| ss, 85 C, 1.08 V, wcs passives | 100.051 | 7.797 | -0.26 | 0.5563 | -0.0004 | 274 |
| ff, 85 C, 1.08 V, bcs passives | 100.042 | 7.776 | -0.27 | 0.5566 | -0.012 | 404 |

At the same crossings the model's Q lies within 0.34 % of the transistors', and its THD at 400 mVpp is -99.7 and -93.9 dB.

The drawn array measures 600.2 um x 352.6 um and carries 8425 fF of extracted wiring capacitance. It passes DRC and LVS in its own configuration (signoff/sc_array.toml, run 1), and LVS catches a strap with a missing via (a planted fault). The project's rule script (layout/rules.py, run 1) gives 7.6 um as the largest distance from an N+ region outside a well to a substrate tie, against 20 um (LU.b), and finds every wide-metal spacing class met. Clock coupling into the array is common mode: `make array-coupling` finds no pair of twin nets whose coupling to any phase line differs by more than 0.0017 fF, and 0.0011 fC of differential charge a cycle into integrator A.

| run | command |
|---|---|
| 1 | CI on a clean clone of commit 3cc6ae7 on 2026-12-25, every block drawn and extracted and the macro assembled (`bash .ci/run`, whose `make test` runs the rule script and `signoff run` on each configuration in signoff/) |
| 2 | `signoff sim signoff/sc_array.toml ratios --corner typical --samples 0` |
| 3 | `make offset-corners`, 30 seeds at each corner, outside CI on the sources of 0755631, before the blocks were drawn (CI runs the offset row at typical only) |
| 4 | `make ota-dc-crossings`, the OTA DC transfer at 85 C and 1.08 V with both passive corners |
| 5 | `make crossing-ringdowns`, which runs `signoff sim signoff/bisphase_bandpass.toml ringdown --corner slow,fast --at temp=85 --at vdd=1.08` |
| 6 | `make model-sweep model-thd` on the parameter files that the ring-downs of the CI run of 0755631 (before the blocks were drawn) wrote at each corner |
| 7 | `make model-q-sigma` on the typical parameter file of the CI run of 0755631 and the 30 samples of `signoff sim signoff/sc_array.toml ratios --corner typical --samples 30` |
| 8 | `make model-ota-fault` on the parameter file of each corner with the ota_loop log of a run with tests/faults/ota_cascode.patch applied (`signoff sim signoff/bisphase_bandpass.toml ota_loop` on a patched copy) |

## Plots

![Ring-down of the whole filter at typical](plots/ringdown.png)

The ring-down at typical on the extracted array (the CI run of 0755631, before the other blocks were drawn). A 0.6 V differential pulse of one clock period is applied after the release, and the bandpass output is sampled once a clock, 30 ns before the falling clk edge. The line is the fitted response, second order with a constant drive term and a direct-feedthrough term, run from the first two samples on the record's own input. The fit over these 103 samples gives the f0, Q, peak gain and zero of the results table at typical. The plot is drawn by doc/plots/ringdown.py (`make plots`).

![Swept-tone response of the model at the three corners](plots/sweep.png)

The swept-tone response of the bandpass output in the model at each corner, 50 to 150 kHz in 1 kHz steps (run 6). The phase is that of the once-a-clock output samples against the input samples. At 100 kHz it is near -59.2 deg, because the output follows the input by one clock and the loss zero lies at 1 - a3. The three corners lie within 0.1 dB of each other. Drawn by doc/plots/sweep.py.

![THD against output amplitude in the model](plots/thd.png)

THD of the bandpass output at 100 kHz against differential output amplitude in the model (run 6), harmonics 2 to 5 of the once-a-clock samples. Drawn by doc/plots/thd.py.

![Drawn capacitor array and switches](sc_array_layout.png)

The drawn sc_array, from its GDS by `make layout-png`. Bank A (13 x 12 units with its dummy ring) is on the left and bank B (11 x 10) on the right, each with its row of transmission gates below it.

![Drawn OTA](ota_layout.png)

The drawn OTA (155.4 um x 185.2 um). The input pair's cross-quad is at the top, the tail below it, then the top sources, the PMOS cascodes, the regulated cascodes and the two sink shares. The outp half is on the left and the outn half its mirror image on the right. Inputs leave at the top edge and the outputs, bias lines and cmc at the bottom.

![Drawn CMFB](cmfb_layout.png)

The drawn CMFB (98.0 um x 54.2 um): the eight transmission gates in one row at the bottom, the Metal3 channel above them, and the sense capacitors, refresh capacitors and end dummies in one mirrored row at the top.

![Drawn bias core](bias_core_layout.png)

The drawn bias core (128.3 um x 131.4 um), with the interdigitated vbp mirror at the top, the PMOS cascodes, the NMOS cascode and reference row, the vbn mirror and, on the right, the rsil resistor in ten segments between two dummies. The reference lines leave along the bottom edge and pd enters at the top, where its pulls and drain switches sit right of the rows. The start-up (39.5 um x 26.1 um) is a cell of its own.

![Drawn clock generator](clkgen_layout.png)

The drawn clkgen (156.0 um x 40.9 um). Phase 2 is phase 1 moved to the right, and the ten phase lines leave on the right at the heights of the array's phase bus. The power-down latches and the gated input stage sit at the left end, where pd enters.

Every picture is drawn from its block's GDS by `make layout-png`.

## Real-number model

model/bpf_model.sv is a real-number SystemVerilog model of the two integrators that runs unchanged in Icarus Verilog and Verilator. It steps once per clock phase. In phase 2 it conserves the charge at each summing node with the node at the OTA input that holds the output on the OTA's DC transfer curve, so that the finite gain both leaks each integrator and scales each transfer, and the curve gives the distortion. Each transfer then settles by 1 - exp(-t/tau) in the time left after slewing at the OTA's current limit. What is unsettled when phase 2 ends splits by charge conservation between the integrating capacitor and the branch top plates and completes in phase 1, and phase 1 starts from the pull of the next stage's emptied sampling capacitors. model/README.md gives its ports and parameter file.

The ringdown bench writes the parameter file of its own corner from runs made beside the transistor ring-down: the extracted ratios (ratios bench), each OTA's gain and loop crossing in each phase (ota_loop), the OTA's DC transfer (ota_dc) and its output current limit, measured on the transistor OTA, so that it follows the OTA's current split. It then runs the model in both simulators on the same pulse and prints the larger of the two errors in f0 and in Q against the transistors, at most 0.030 % and 0.39 % (run 1). The two simulators gave identical samples.

| model run | typical | slow | fast |
|---|---|---|---|
| f0 (kHz) and Q | 100.04, 7.860 | 100.04, 7.782 | 100.04, 7.852 |
| Q with the OTA fault (sink cascode gate on vbn, 33 to 38 dB of gain, run 8) | 6.23 | 6.12 | 6.52 |
| f0 with the OTA fault (kHz, run 8) | 99.23 | 99.19 | 99.40 |

The model's Q lies 0.4 % above the transistors' at typical and 0.4 % below at slow. The settling with charge conservation moves it by less than a millionth, because every step has settled long before its phase ends. At slow the ratios testbench reads alpha2 and alpha3 about 0.2 % above the counts, which the running filter does not show, and that is the larger part of the difference (note on the model's settling). With the OTA fault the model's Q falls by 17 to 21 %. No transistor ring-down was run with the fault. It is caught in CI by the project's own row on the OTA's gain, on a short bench.

The model contains the OTA's DC curve, finite gain, settling and slewing, and nothing else. Charge injection of the switches, the voltage coefficient of the capacitors and the CMFB are not modelled, so its THD of -110.6 to -121.6 dB at 400 mVpp (run 1) shows only that the OTAs' transfer curve is not the limit. The stretch row on THD is met in that sense. Over the 30 mismatch samples of the extracted ratios at typical the model's Q has a sigma of 0.0119, 0.15 % of its mean (run 7).

## Control logic

bpf_ctrl is synthesisable SystemVerilog (rtl/bpf_ctrl.sv). rst_n low or pd high resets every flip-flop at once, and a release of either passes a two-stage synchroniser and the 32-cycle hold. The flip-flops run on a gated clock: the kit's latch with reset (sg13g2_dlhrq_1), opened by a NOR2 of clk and pd and cleared by pd, enables an AND2 with clk, so in power-down clk reaches only those two gates, and the first clock pulse after pd falls is whole. The latch and the AND are instantiated kit cells, because Yosys maps a latch with this reset to one that pd opens, which would pass a cut pulse when pd falls while clk is high, and because the constraints define the clock at the AND's output. Yosys maps the rest to sg13g2 standard cells, and the OpenROAD flow places and routes the block, and every whole-filter bench simulates the routed netlist at transistor level.

Its testbench (benches/control_tb.sv) runs the RTL with the model in Icarus and checks that both integrators stay at zero through reset and through power-down and for exactly 32 cycles after the synchronised release of rst_n or pd while a non-zero input is applied, that rst_n or pd asserted in the middle of either phase clears them before the next clk edge, that an rst_n pulse during power-down releases nothing, and that the filter then rings as the counts' difference equations give it. A reset test (benches/reset_tb.sv) runs the RTL and the mapped netlist with the kit's cell models, with rst_n or pd asserted first, and fails on any unknown output from the first assertion on. Both gave no failure (run 1). A hold counter that releases one cycle early, planted as a fault, fails the testbench.

The kit's stock OpenROAD flow places and routes bpf_ctrl in a 120 um x 120 um block and times it at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate (flow/bpf_ctrl.sh). Its four pins stand at fixed positions where the macro's wires meet them, they are not buffered, and the clock tree, of sg13g2_buf_1, starts behind the clock gate, so that nothing in front of the gate but its own two cells toggles in power-down. The worst setup slack is 99.04 ns, on the asynchronous inputs against their 100 ns bound, and the worst hold slack is 0.129 ns (run 1). The router and the KLayout DRC leave no violation. The deck's 15 density and coverage items are not counted, because they are chip-level rules over 800 um windows that the block without fill cannot meet.

## Changes from the published circuit

The published circuit is single-ended. This one is fully differential, so each sign of the loop is a crossing of wires and not an inverting stage, and each OTA has its own switched-capacitor common-mode feedback.

Every branch capacitor is switched stray-insensitively. Its top plate connects only to a summing node or to vcm and its bottom plate only to a driven node, so the plate and switch parasitics do not enter the ratios. The summing-node switches are driven by the early phases p1e and p2e, which open before the signal switches, so that the charge injected when a branch opens does not depend on the signal (bottom-plate sampling). The input is sampled at that instant.

Every ratio is a ratio of unit capacitors, placed common-centroid with a complete ring of dummies in each bank. The p-half and n-half units of each capacitor are point-symmetric about the bank's centre, and within each half the branch units are interleaved with the integrating capacitor's about one centroid (exactly in bank B, within 0.77 um in bank A, where 29 units a half cannot share the centre of 24 and 2), so that a linear gradient moves each branch and its integrating capacitor together. The n-half row of switches is the p-half row translated, not mirrored, so that every net meets the phase lines as its twin does and clock coupling stays common mode. The sigma of each ratio over mismatch is given in the results, and stays under a tenth of its limit.

The published design feeds the input through a capacitor equal to a1. That gives a peak gain of +21.5 dB, and the specification asks for 0 dB, so the input branch here is 2/29 of C_A. The largest capacitor ratio is therefore C_A / C_in = 14.5 instead of the published 2.3.

## Loss zero

The bandpass of this structure has its loss zero at z = 1 - a3 and not at z = 1, because the pole of the damped integrator B, at z = 1 - a3, lies in the feedback path of integrator A and appears as a zero of the bandpass. By counts the zero lies at 0.5556. Its visible trace is a bandpass gain at DC of -21.6 dB, about 21.4 dB below the peak, instead of a null.

The ring-down fit measures the zero on the transistors at 0.5571, 0.5561 and 0.5571 at typical, slow and fast (run 1), and 0.5563 and 0.5566 at ss and ff, 85 C, 1.08 V (run 5). That is a shift of 0.44 from z = 1 and of 0.0005 to 0.0015 above 1 - a3 of the counts. The extracted alpha3 (0.44404 at typical, run 2) puts 1 - a3 at 0.5560. A shift of 0.004 to 0.006 reported earlier came from a fit without a constant drive term, which read the small offset of the output before the pulse as a moved zero (note on the ring-down fit's constant term).

## Noise

The output noise from 93.75 to 106.25 kHz is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. The noise bench takes the OTA's noise from .noise, adds the sampled kT/C of the extracted array, and puts both through the filter's noise transfer. It gives 224, 189 and 258 uVrms at typical, slow and fast (run 1), against the 200 uVrms of the specification's stretch row, which is therefore not met at typical and fast. The OTAs' sampled noise adds 1.6 times the power of the array's kT/C, and more than half of the OTA's noise comes from its PMOS top sources (`make noise-groups`). Three recorded changes of the OTA lowered the estimate at fast from 277 to at best 248 uVrms. Even an OTA with only its input pair's noise would leave about 190 uVrms at fast, so the row needs a larger unit capacitor with a proportionally larger OTA current. By estimate a 21 to 22 um unit would reach 198 to 189 uVrms at 0.5 to 0.58 mW, inside the 600 uW limit. The array is not changed in this build (note on the OTA's noise and swing).

## Limitation of the OTA swing at 85 C and 1.08 V

Each OTA must keep 60 dB of gain over a 0.15 V single-ended swing at every corner. It does so at the three signoff corners. At 85 C and 1.08 V the gain at the operating point stays between 67.2 and 68.2 dB (ota_loop, extracted array, run 1), but the swing over which it holds 60 dB is under 0.15 V at two of the four cases of devices and passives (OTA DC transfer on the schematic, run 4).

| case | peak gain (dB) | swing at 60 dB (V) |
|---|---|---|
| ss, 85 C, 1.08 V, wcs passives | 69.3 | 0.155 |
| ss, 85 C, 1.08 V, bcs passives | 66.4 | 0.110 |
| ff, 85 C, 1.08 V, bcs passives | 67.6 | 0.126 |
| ff, 85 C, 1.08 V, wcs passives | 70.6 | 0.168 |

The high side of the output limits the swing. At 1.08 V and 85 C the top PMOS and its cascode each need about 0.15 V of saturation voltage, which leaves too little of the 0.48 V between vcm and vdd, and the cascode leaves saturation about 0.1 V above vcm. Because the CMFB moves both outputs together, the differential gain follows the weaker side. The ring-down at both hot, low-supply crossings still meets the f0, Q and gain rows (run 5), but its signal stays small. No distortion figure covers these crossings. The attempts to widen the swing are recorded in the notes on the OTA gain at 85 C and 1.08 V and on the OTA's noise and swing, and this case is open.
