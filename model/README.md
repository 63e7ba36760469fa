# Real-number model of the filter

bpf_model.sv models the two integrators of the filter once per clock phase with real numbers. It keeps the charge equations of the circuit and runs unchanged in Icarus (`iverilog -g2012`) and Verilator, and the two have given identical samples in every run compared so far. `make model` builds the stand-alone testbench bpf_run.sv in both simulators under build/model/.

## Operation

Every branch capacitor samples its source in phase 1 (clk high) and moves its charge into its integrator in phase 2, so that with ideal amplifiers

    V_A(n) = V_A(n-1) + a_in V_in(n-1) - a1 V_B(n-1)
    V_B(n) = V_B(n-1) + a2 V_A(n-1) - a3 V_B(n-1)

In phase 2 the charge at each summing node is conserved with the node at -u, where u is the OTA input that holds the output V on its DC transfer curve. The OTA's gain A therefore both leaks each integrator (by the sum of its branch ratios over A) and scales each transfer (by 1 / (1 + 1/(beta A))). The implicit equation is solved by Newton steps kept inside a bracket that always holds the root, at most 40 of them. The output then moves towards its new value by 1 - exp(-t/tau) of the step in the settling time that is left after slewing at the OTA's slew limit.

A phase 2 that ends before its step has settled leaves the summing node off virtual ground by beta e, where e is the part of the step still to come and beta = 1 / (1 + L), with L the sum of the integrator's branch ratios. When the branch switches open, the branch top plates take their share L / (1 + L) of e with them to vcm. The integrating capacitor keeps the rest, and the output completes it in phase 1, so the integrator's charge holds the output

    held = out + (next - out) / (1 + L)

where next is the settled output of the transfer and out the output at the end of phase 2. The summing node's own capacitance to ground would raise the share that is kept, and the model leaves it out.

In phase 1 each integrating capacitor holds its charge, while the emptied sampling capacitors of the following branches share charge with the output and pull it towards zero, to (1 - pull) times its value at the end of phase 2. The output recovers from there towards held with the OTA's phase 1 time constant and slew limit, and the branches sample the value reached. An unsettled phase 1 therefore changes what the branches sample but not the charge of the integrator, and the next phase 2 starts from the sampled value.

With every step settled the model reduces to the difference equations above with the finite-gain loss, and an unsettled fraction e of a phase 2 step lowers that transfer by e L / (1 + L), not by e.

A low rst_n clears both integrators at once and holds them at zero. Both outputs are valid in phase 1. In phase 2 they show the integrator outputs at the end of the transfer.

| port | direction | type | function |
|---|---|---|---|
| clk | input | logic | 1 MHz, phase 1 while high |
| rst_n | input | logic | integrators held at zero while low |
| in_diff | input | real | differential input (V) |
| bp_diff | output | real | bandpass differential output (V) |
| lp_diff | output | real | lowpass differential output (V) |

Real ports work in both simulators, so no bit-vector form is needed.

## Parameter file

The model reads the file named by `+params=FILE` at time 0. Each line is `name value` in SI units, and a line that begins with `#` is a comment. The model stops with `$fatal`, and both simulators exit with status 1, when the file is missing, a line has the wrong number of words or a value that is not a number, a name is unknown or given twice, a needed name is missing, a pull lies outside [0, 1), or the table is not ascending.

| name | meaning |
|---|---|
| alpha1, alpha2, alpha3, alpha_in | capacitor ratios C_1/C_A, C_2/C_B, C_3/C_B, C_in/C_A (a negative value swaps that branch's sign) |
| gain_a, gain_b | DC gain of each OTA (V/V) |
| tau_a_phase1, tau_a_phase2, tau_b_phase1, tau_b_phase2 | closed-loop settling time constant of each OTA in each phase (s) |
| slew_a_phase1, slew_a_phase2, slew_b_phase1, slew_b_phase2 | differential output slew limit (V/s) |
| settle_time | time of a phase left for settling (s) |
| pull_a, pull_b | fraction of each output that the emptied sampling capacitors take at the start of phase 1, in [0, 1) |
| transfer_points | number of `transfer` rows |
| transfer VIN VOUT | one row of the OTA's DC transfer curve, differential, with both columns strictly ascending |

The table serves both OTAs. Its centre is the point of zero output, so an offset in the table is ignored, and its input axis is scaled per OTA so that the slope there equals gain_a or gain_b. Beyond its ends the table is extended along its end segments. model/ideal.params holds the unit-capacitor counts with ideal amplifiers. benches/model_params.py takes each pull as the units of the sampling capacitors on that output (8 of C_2 on A, 24 of C_1 and 8 of C_3 on B) over the output's whole phase 1 load of the settling budget (12.0 and 35.8 units), which gives 0.667 and 0.894, and ideal.params carries the same values.

## Running the model

model/run_model.py runs the testbench in either simulator. The testbench releases rst_n just after a rising clk edge, applies one stimulus value a cycle just after each rising edge and records bp_diff, lp_diff and in_diff 30 ns before each falling edge. Values pass through the files as the hexadecimal of `$realtobits`, so no digits are lost. The script raises `ModelError` when a simulator fails, prints a fatal error, or leaves a sample that is missing, unknown, infinite or not a number.

| function | result |
|---|---|
| `simulate(params, stimulus, simulator, workdir)` | bandpass, lowpass and input samples, one a stimulus value |
| `ringdown(params, simulator, workdir)` | f0_khz, q, zero and peak_gain_db from the ring-down after a 0.6 V pulse one cycle long, fitted as in the ringdown bench; raises `FitError` when the fit finds no complex pole pair or leaves more than 0.1 % rms of the record unexplained |
| `sweep(params, simulator, workdir, frequencies)` | (frequency, magnitude in dB, phase in degrees) for each tone |
| `thd(params, simulator, workdir, output_vpp)` | THD in dB at 100 kHz |
| `q_sigma(params, simulator, workdir, folder, count)` | mean and sigma of Q over the ratios of a mismatch run |
| `ota_fault(params, simulator, workdir, gains_file)` | ring-down figures with gain_a and gain_b from another file |

`params` is a file name or the dictionary that `load_params` returns, and `with_values(params, name=value)` gives a changed copy. The simulator is `icarus` or `verilator`.

A tone is applied for 400 cycles before the 200 cycles that are measured, which is 16 time constants of the pole pair at Q = 8. The sweep fits a sine and an offset at the tone's frequency to the output and input samples, so the phase is that of the bandpass samples against the input samples at the same instants. At f0 this phase is near -58.7 deg with the counts, because of the clock of delay from input to output and the loss zero at 1 - a3. For THD the input amplitude is found by four secant steps from the small-signal gain, so that the fundamental of the samples has output_vpp peak to peak. The record holds exactly 20 periods. THD sums the second to fifth harmonics. The fifth lies at the Nyquist frequency, where the samples hold only its component in phase with the clock, and that real bin is counted with its whole power.

The command line takes the same steps:

    python3 model/run_model.py ringdown --params model/ideal.params
    python3 model/run_model.py sweep --params FILE --simulator verilator --frequencies 95e3 100e3
    python3 model/run_model.py thd --params FILE --output-vpp 0.2 0.4 --csv thd.csv
    python3 model/run_model.py q-sigma --params FILE --samples build/model/q_sigma
    python3 model/run_model.py ota-fault --params FILE --gains GAINS

Without `--simulator` every command runs in both simulators. The gains file of ota-fault is either a parameter file with gain_a and gain_b, or an ota_loop log, from which the phase 2 gains (the charge moves in phase 2) and the settling time constants of both phases are taken.

## Make targets

| target | result |
|---|---|
| model | build/model/icarus/bpf_run.vvp and build/model/verilator/bpf_run |
| model-params | build/model/params/CORNER/model.params for typical, slow and fast, from the block benches of the model_parameters bench (`signoff sim`) |
| model-sweep | build/model/sweep_CORNER.csv, 50 to 150 kHz in 1 kHz steps, for each corner's build/model/params/CORNER/model.params |
| model-thd | build/model/thd_CORNER.csv, 0.05 to 0.5 Vpp |
| model-q-sigma | mean and sigma of Q over the 30 samples of a ratios run in build/model/q_sigma, with the typical parameter file |
| model-ota-fault | ring-down figures with the gains and time constants of MODEL_GAINS=FILE and the typical parameter file |

The mismatch samples come from `signoff sim signoff/sc_array.toml ratios --corner typical --samples 30 --out build/model/q_sigma`. MODEL_PARAMS_DIR, MODEL_RESULTS and MODEL_SIMULATOR (verilator by default) move the inputs, the results and the simulator.
