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

The capacitor array is drawn (layout/sc_array.tcl) and every whole-filter bench, the ratios, ota_loop, cascode_loop and noise simulate its extracted netlist (capacitance only). The OTA, CMFB, bias and clkgen are hand-written transistor netlists with estimated wire loads, and bpf_ctrl is the kit's transistor-level standard cells. Nothing here is from the model. Unless a line says otherwise, the figures were printed by the `signoff run` of a clean-clone CI run on 2026-12-24 (commit a1527cf), worst over corners and samples where only one figure is given, and the extracted ratios by `signoff sim signoff/sc_array.toml ratios --corner typical --samples 0`.

| figure | bench | typical | slow | fast | limit |
|---|---|---|---|---|---|
| f0 (kHz) | ringdown | 100.005 | 99.996 | 99.992 | 99 to 101 |
| Q | ringdown | 7.916 | 7.874 | 7.932 | 7.2 to 8.8 |
| peak bandpass gain (dB) | ringdown | -0.17 | -0.22 | -0.15 | -1.5 to 1.5 |
| loss zero | ringdown | 0.5608 | 0.5594 | 0.5616 | (1 - a3 = 0.5556 by counts) |
| supply power (uW) | ringdown | 351 | 256 | 498 | at most 600 at typical |
| alpha1, alpha2, alpha3 sigma/mean (%) | ratios, 30 samples | 0.013, 0.020, 0.020 | | | at most 0.25 |
| OTA offset, 3 sigma (mV) | ota_offset, 30 samples | within -2.46 | within -2.48 | within -2.47 | within 9 |
| phase margin, phase 1 (deg) | ota_loop | 86.9 | 86.8 | 82.1 | at least 60 |
| phase margin, phase 2 (deg) | ota_loop | 89.8 | 107.4 | 85.7 | at least 60 |
| phase margin, CMFB (deg) | ota_loop | 94.1 | 103.9 | 93.6 | at least 60 |
| phase margin, regulated cascodes (deg) | cascode_loop | 64.5 | 65.1 | 63.2 | at least 60 (project's own row) |
| OTA DC gain (dB) | ota_loop | 69.8 | 67.8 | 70.6 | at least 60 (project's own row) |
| OTA DC gain at 85 C and 1.08 V (dB) | ota_loop | 65.4 | 65.4 | 64.9 | at least 60 (project's own row) |
| OTA output common mode against vcm (mV) | ota_loop | 3.7 | 13.7 | 7.7 | at most 25 (project's own row) |
| reference settling after 90 % of vdd (us) | startup | 0 | 1.1 | 0 | at most 20 |
| output noise, 93.75 to 106.25 kHz (uVrms, estimate) | noise | 240 | 203 | 277 | at most 200 (stretch) |

The offset at slow and fast comes from `make offset-corners` (30 seeds each), outside CI, which runs the offset row at typical only.

Outside CI, `make crossings` ran every block's testbench at -40 C and 1.08 V, at 85 C and 1.08 V, and with the passives crossed against the devices. Every block meets its rows there, except the OTA's 60 dB swing, which is 0.105 to 0.149 V at three of the four cases at 85 C and 1.08 V against a budget of 0.15 V. The ring-down at ss and ff, 85 C, 1.08 V gave f0 of 99.99 and 99.97 kHz and Q of 7.86 and 7.85. The tables are in the notes on the crossings.

On the schematic array (with estimated wire loads, and the first OTA) the ring-down gave a loss zero of 0.5555. On the extracted array it lies at 0.559 to 0.562, although the extracted ratios lie within 0.045 % of the schematic's (alpha1 0.82776, alpha2 0.44464, alpha3 0.44447, alpha_in 0.068967 at typical). The cause of that shift has not been found yet.

The drawn array measures 600.2 um x 352.6 um with 8021 fF of extracted wiring capacitance, passes DRC and LVS in its own configuration (signoff/sc_array.toml), and layout/rules.py gives 7.6 um for LU.b and meets every wide-metal spacing class (Metal5 plates at exactly 0.6 um).

The rsil reference keeps the branch currents within 0.75 to 1.35 times typical over the corners, so the fast corner draws 498 uW. The specification limits supply power at typical only.

The noise figure is an estimate from .noise and the sampled kT/C of the array, because ngspice has no periodic noise analysis and its devices are silent in transient.

| run time | |
|---|---|
| one ring-down on the extracted array, one core, seven simulations side by side | about 32 minutes of CPU |
| one ring-down on the schematic array at the slow corner, one core (`make ringdown-slow`) | 1156 s |
| CI, whole (`make test` inside `bash .ci/run` on a clean clone of commit cdfea27, 8 cores) | 2021 s wall, 9431 s user CPU |
| CI, whole, on commit a1527cf, with two other ring-downs running for its first 25 minutes | 2215 s wall, 9708 s user CPU |
| CI, whole, on commit efe112f, on an otherwise idle machine | 1900 s wall, 8873 s user CPU |

The ring-down is over its 8 minute budget and CI is over its 30 minute aim on 8 cores. On 2 cores the CPU time above means about 80 minutes. Trials of the ring-down's tolerance and step are in the notes.

## Open items

signoff/pending lists every row that is not met and every part of the specification that is not built yet: the real-number model and its bench, the control logic's benches and flow, the control fault, the OTA's swing at 85 C and 1.08 V, the ring-down and CI run times, and the datasheet. CI prints the list.

## Usage

The project needs these tools on the PATH: ngspice (45), Yosys with read_slang, Magic, python3 with numpy, pytest and KLayout's module klayout, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the sign-off command of this machine. `signoff` judges every figure against the locked limits of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

Ring-down at typical, printing f0, Q, peak gain, the loss zero and power:

    make ringdown

All tests, from source (the command that CI runs):

    make test

`make test` builds the mapped bpf_ctrl and the drawn array, runs the unit tests of the measurement scripts, measures LU.b and the wide-metal spacing rules on the array's GDS with layout/rules.py, and runs `signoff run` whole on each configuration in signoff/ (signoff/sc_array.toml judges the drawn array alone, with DRC, LVS and extraction). Other targets: `make layout` (the array's GDS under build/layout), `make layout-png`, `make rules`, `make ringdown-slow` (timed ring-down at the slow corner), `make ota-dc-crossings` (OTA DC transfer at the supply and temperature crossings), `make crossings` (every block's testbench at the crossings, with a summary), `make crossing-ringdowns` (ring-downs at 85 C and 1.08 V), `make offset-corners` (30 offset seeds at each corner), `make sc_array` (regenerate the array netlist), `make clkgen-check` and `make bpf_ctrl-check`.
