Design review
=============

The plan was reviewed once before design work, by reviewers who had only the specification and the plan, and a second set of cases was later raised against the plan by reading alone. Each fault below has a failing case, its severity, the fix or the reason for none, the test or run that covers it, and its status in the current build. "Pending" means that the covering part is not built yet and stands in the pending list of signoff.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 20 12

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - R1
     - high
     - A configuration of kind models runs no DRC, LVS or extraction, so a drawn array would go unchecked and a via fault in it would have nothing to fail.
     - The drawn sc_array gets an analog configuration of its own (DRC, LVS, extraction, one row on the array), and the models configuration takes the array through its layout key.
     - drc, lvs and pex of the sc_array configuration, and the via fault
     - built: the sc_array configuration passes DRC, LVS and extraction, and LVS catches the missing via (tests/faults/array_via.patch)
   * - R2
     - high
     - One unit of C_A opened on one half moves f0, Q and gain only inside their rows, and a schematic fault never reaches the extracted benches.
     - That fault is dropped. The circuit faults are a start-up branch that can never conduct (row startup) and an OTA sink cascode gated by vbn instead of vbcn (row q, and the gain the model reads).
     - the two circuit faults, and a model run with the OTA fault applied
     - both faults planted and caught. With the start-up fault the startup row prints nothing at typical and slow. At fast (ff, 85 C) junction leakage starts the core within 4.2 us, so the row still passes there. With the OTA fault ota_loop prints 29.8, 23.1 and 32.4 dB at typical, slow and fast, and ota_gain fails on those figures. In the model, with the ota_loop gains and crossings of the faulted OTA (make model-ota-fault), Q falls from 7.850 to 5.255 at typical, from 7.770 to 4.198 at slow and from 7.848 to 5.608 at fast.
   * - R3
     - medium
     - With rst_n wired straight to the clock generator, the integrators started on a raw edge before the reference and the CMFB loops had settled.
     - bpf_ctrl synchronises the release and holds the integrators for 32 cycles. It is mapped to kit standard cells and simulated at transistor level in every whole-filter testbench.
     - ringdown testbench, with rst_n released in mid phase and a check that vbn, vbp and both output common modes hold their final values (within 2 mV and 5 mV) at the last sample before rst falls, sampled once a clock; the fit prints nothing otherwise
     - built
   * - R4
     - high
     - Headroom and settling were budgeted at the easy corner. At ss, 85 C, 1.08 V the first output stack left 0.56 V against a 0.70 V peak, and slow-corner settling left out slewing.
     - Output stack sized for 0.10 V saturation at typical and at most 0.165 V at 85 C, cascode branches at half the tail, settling budgeted per phase at one slow corner.
     - OTA DC transfer at ss, 85 C, 1.08 V and ff, 85 C, 1.08 V (make ota-dc-crossings, result in the notes), and the ringdown rows at every corner
     - gain met, swing open: the OTA with regulated NMOS cascodes and an rsil reference (see D1) gives 64.9 to 65.4 dB at the operating point at 85 C and 1.08 V and 63.8 dB with ss devices and bcs passives. Its 60 dB swing there was 0.105 to 0.149 V at three of four cases against 0.15 V. With the changed current split (tail at two thirds of the top current) the gain there is 67.2 to 68.2 dB and the swing 0.110 and 0.126 V at ss and ff with bcs passives, 0.155 and 0.168 V with wcs (make ota-dc-crossings), listed as pending with five earlier and three later recorded attempts (notes on the OTA gain at 85 C and 1.08 V and on the OTA's noise and swing).
   * - R5
     - medium
     - A reference that never starts leaks picoamps and drifts slowly, so a settle time taken against its own final value passes.
     - settle_us is printed only when the reference current after 40 us lies within 5 % of the running operating point of the same corner, for a 10 us and a 1 ms supply ramp.
     - startup row at every corner, and the dead start-up fault
     - met at every corner. The reference is within 2 % before the supply reaches 90 % for both ramps, so settle_us is 0.
   * - R6
     - medium
     - At the fast corner kT/C alone gives 160 uV and an OTA noise factor near 3 adds half again, about 240 uV against 200 uV.
     - Noise is estimated at every corner with the OTA noise taken from .noise, and the measured noise factor decides the unit (16 or 20 um) before the array is drawn.
     - noise bench at every corner (stretch row)
     - open (stretch): 224, 189 and 259 uV at typical, slow and fast with the changed current split, 240, 203 and 277 uV before it. The OTAs' sampled noise adds 1.6 times the kT/C power, most of it from the top sources (note on the OTA's noise and swing). The unit stays at 16 um because a 20 um unit would need about 606 uW.
   * - R7
     - medium
     - CI was counted as six ring-downs although benches share no results, which put it near 130 CPU-minutes.
     - Start-up and its fault run on the bias block, the model's transistor record is 40 us, the layout fault is caught by LVS, and the slow-corner ring-down is timed.
     - run times in the results table of the README
     - open: one ring-down takes 1156 s at the slow corner on one core, over the 8 minute budget; the CI total is in the README
   * - R8
     - low
     - The Q loss from finite OTA gain was taken twice too large, so the 70 dB gain target was 10 dB too high.
     - Q is 7.82 at 70 dB and 7.68 at 60 dB. The OTA must give at least 60 dB at every corner over the swing.
     - ota_loop prints dc_gain_db, and the q row
     - met: with the regulated-cascode OTA dc_gain_db is 69.8, 67.8 and 70.6 dB at typical, slow and fast, and Q on the extracted array is 7.92, 7.87 and 7.93.
   * - R9
     - low
     - "Valid in phase 1" misled a next stage, because the emptied sampling capacitors pull the outputs down early in phase 1.
     - Outputs are specified valid in the last 100 ns of phase 1.
     - ringdown samples 30 ns before the falling clk edge
     - built

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 20 12

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - S1
     - medium
     - No clk level was assigned to phase 1. A source that steps its excitation on rising clk edges would, if phase 1 were clk low, still be moving when the input is sampled a few ns after that edge, and every row would still pass because the ring-down placed its own pulse.
     - Phase 1 is clk high. The input is sampled when p1e falls, a few ns after the falling clk edge, and the pin table gives the setup and hold times around that edge and the output window before it. The ring-down steps its input pulse on a rising clk edge, as ordinary logic would.
     - ringdown (input stepped at a rising clk edge) and the clkgen testbench (sample_delay_ns at every corner)
     - fixed

Review of the first circuit and of the layout, model and logic plan
-------------------------------------------------------------------

Raised after the first whole filter ran, against the changed plan for the layout, the model, the logic, the faults and the run time.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 20 12

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - L1
     - high
     - A model record of 40 us cannot hold a ring-down, because bpf_ctrl holds the integrators for 32 cycles. A record long enough would be a second whole-filter transient at every corner.
     - The model is compared inside the ringdown bench, which runs the one whole-filter transient of its corner together with the OTA and ratio runs of that corner and the model in both simulators. The rows model_agreement and thd read ringdown.model_f0_error_pct and ringdown.model_thd_db.
     - ringdown bench at every corner, row model_agreement
     - built: benches/ringdown_bench.py starts the ring-down, runs ratios, ota_loop, ota_dc and the OTA's current limit beside it, writes the model's parameter file and runs the model in Icarus and Verilator. At typical the model's f0 is 0.092 % from the transistors' (signoff sim of the ringdown bench); the other corners are in the README's results
   * - L2
     - high
     - CI's CPU time was not budgeted. The slow ring-down alone took 1156 s of one core and set the critical path on 8 cores, and three ring-downs with faults aimed at row q would have taken 29 to 64 minutes on 2 cores.
     - One whole-filter transient a corner, faults aimed at short benches, and the ring-down's tolerance and largest step relaxed where the figures do not move.
     - ring-down trials in the notes on its run time, CI's wall and CPU time in the README
     - open: reltol 5e-4 and a 20 ns largest step moved Q by 0.005 % and halved the slow ring-down on the schematic array, but stalled at typical and slow on the extracted array, so the deck keeps reltol 1e-4 and 5 ns. The release now comes at 5.27 us (3.3 % fewer time points, no figure moved) and the sc_array configuration runs on one core beside the filter's. CI on a clean clone of 98555e4 took 1716 s wall and 8809 s of CPU on 8 cores, and on 66aba84, with the same benches, 2093 s and 10280 s on a slower spell of the machine. With the ring-down on the KLU solver CI on 11d704d took 1618 s wall and 8448 s of CPU, and on 1229760 1950 s and 10104 s, so the 30 minute aim is met only on the machine's faster spells and stays pending (ci-time). One ring-down with its block benches and the model takes 1508 to 1517 s there against the 8 minute budget, listed as pending (ringdown-time). CI on 0755631, with the repaired benches, took 1664 s wall and 8683 s of CPU, ring-down transients 1498 to 1546 s.
   * - L3
     - high
     - The OTA fault had no row that could fail. At 46 dB of gain f0 moves 0.5 % in the transistors and the model alike, and a fault on row q would rerun the ring-down at every corner.
     - The project's own row ota_gain on ota_loop's dc_gain_db (at least 60 dB) at every corner, which the fault fails. A recorded model run with the fault shows the model's Q move.
     - fault ota_cascode on row ota_gain, and the model run
     - fault planted and caught: ota_loop prints 29.8, 23.1 and 32.4 dB at typical, slow and fast with it (the testbench now prints its gain at any operating point and the common-mode error as the row ota_common_mode); the model's Q falls from 7.850 to 5.255 at typical, 4.198 at slow and 5.608 at fast with the faulted OTA's gains and crossings (make model-ota-fault)
   * - L4
     - low
     - Top-plate straps of different branches can never be kept apart in bank A, and the rule guarded the wrong neighbours. What matters is coupling to a driven net (10 fF to oa adds 0.09 % to C_A).
     - Top-plate straps of one bank run side by side on TopMetal2. They stay off the driven nets and phase lines (Metal3 and Metal4), and grounded Metal5 shields them where they cross.
     - extracted ratios and alpha rows of the sc_array configuration, q on the extracted array
     - built: the largest coupling from a top-plate net to a driven net away from a unit's own plates is 3.6 fF (sa_p to oa_n, where the interleaved halves meet), and the extracted ratios lie within 0.083 % of the schematic's
   * - L5
     - low
     - C_in as a central 2 x 2 quad sits half a pitch off the centre of bank A's 11 x 10 field and breaks point symmetry.
     - cin_p takes the two middle units of the centre column and cin_n a diagonal pair beside them, each pair symmetric about the centre.
     - placement map of layout/sc_array.tcl and its unit tests, extracted alpha_in
     - built: alpha_in is 0.068976 extracted against 0.068964 on the schematic
   * - D2
     - low
     - The ring-down converges only with a 10 fF shunt on every node, which also loads the OTAs' inner nodes and the clock lines, and its effect was not bounded.
     - The typical ring-down was run with smaller shunts.
     - runs in the note on the node shunt
     - bounded: 1, 2 and 5 fF stop with "timestep too small", 7 fF runs and moves Q by +0.010 % and the gain by 0.001 dB against 10 fF
   * - D1
     - medium
     - The OTA gives 56.0 dB at ss, 85 C, 1.08 V and 57.7 dB at ff, 85 C, 1.08 V against 60 dB, because the constant-gm reference raises the branch currents about 1.5 times hot and the saturation voltages eat the 1.08 V stack.
     - Regulated NMOS cascodes, each driven by a small PMOS-input amplifier that holds the sink drain on a replica of the old cascode source, and a reference on rsil whose temperature coefficient keeps the branch currents within 0.75 to 1.35 times typical. The sinks are split evenly between vbn and cmc (see M2 below and the note on the ring-down's common-mode step).
     - rows ota_gain (every corner) and ota_gain_hot_low_supply (85 C, 1.08 V), make crossings, and the crossing ring-downs
     - fixed for the gain: 67.8 to 70.6 dB at the corners and 64.9 to 65.4 dB at 85 C and 1.08 V. The ring-down at ss and ff, 85 C, 1.08 V gives f0 99.99 and 99.97 kHz and Q 7.86 and 7.85 on the extracted array with the earlier fit, and 100.05 and 100.04 kHz and Q 7.80 and 7.78 with the repaired fit, the redrawn array and the changed OTA (make crossing-ringdowns). The swing stays open (R4).
   * - D3
     - medium
     - At the slow corner the offset bench stops at its initial point for seeds 18 and 22, so two samples give no figure, and the row runs at typical only.
     - Node sets at the bench's operating point let every slow seed start. Two fast seeds stopped in mid transient on an undamped node of the clock generator, and the bench now carries the 10 fF node shunt of the ring-down and prints nothing for a transient that stopped early.
     - make offset-corners, 30 seeds at typical, slow and fast
     - fixed: 30 of 30 seeds at each corner, 3 sigma within -2.46, -2.48 and -2.47 mV; with the changed OTA within -2.32, -2.32 and -2.36 mV

Review of the changed OTA and bias
----------------------------------

Raised against the plan as changed by the regulated NMOS cascodes, the rsil reference, the even split of the sinks, the common-mode row and the ring-down's sampled settling check, by a reviewer who had only the specification and the changed plan. Figures marked as estimates are the reviewer's hand calculations.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 20 12

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - M1
     - medium
     - Each cascode amplifier closes a loop of its own, and no bench shows its stability, which the specification asks of every feedback amplifier. Estimated crossing near 31 MHz.
     - The loop was broken at the outp cascode gate of both OTAs (voltage and current injection). It crossed at about 56 MHz with 57.4 to 60.1 deg of margin, so each amplifier output now carries a 5 um x 5 um cap_cmim, which gives 63.1 to 66.8 deg at about 30 to 42 MHz, above the 27 MHz crossing of the main loops.
     - row cascode_pm (benches/cascode_loop.py) at every corner, and the same bench at 85 C, 1.08 V (note on the cascode loop)
     - fixed: 64.5, 65.1 and 63.2 deg at typical, slow and fast, 63.6 to 66.8 deg at 85 C and 1.08 V, 57.9 deg at typical without the capacitors
   * - M2
     - low
     - The common-mode row at 50 mV is looser than the swing it protects: at ss, 85 C, 1.08 V only 0.10 V of swing is left at 60 dB.
     - The row ota_common_mode now allows 25 mV. The sinks' even split halved the error, to 13.7 mV at worst (slow).
     - row ota_common_mode at every corner, and make crossings
     - fixed: 3.7, 13.7 and 7.7 mV at typical, slow and fast on the behavioural loop; the row now reads the switched CMFB (E5) and gives +2.3, +12.9 and -10.6 mV
   * - M3
     - low
     - The OTA fault must still move a figure of the model, and the changed plan named only ota_gain.
     - The recorded model run with the fault stays planned with the model.
     - model run with tests/faults/ota_cascode.patch
     - run: Q from 7.850 to 5.255 at typical, 7.770 to 4.198 at slow, 7.848 to 5.608 at fast (make model-ota-fault with the faulted OTA's ota_loop log)
   * - M4
     - low
     - The noise paragraph of the plan (an OTA noise factor adding 50 % in power) gives 196 uVrms and not the 240 uVrms it states. Estimated 203 uVrms at fast with the new devices.
     - None in the design: the noise testbench measures the OTA share from .noise instead of the factor.
     - noise testbench at every corner (stretch row)
     - open (stretch): the OTAs add 1.6 times the kT/C power after the change of the current split, twice before it (see O1)
   * - M5
     - low
     - The changed plan did not say what the ring-down does when its settling check fails, and a common-mode loop that settled only within each phase would look the same at both sampling instants.
     - The ring-down prints no figure and exits non-zero when the check fails, so every ring-down row fails. Settling within a phase is what the fitted f0, Q and gain measure.
     - unit tests of benches/ringdown.py (a step inside the phase passes, a settling common mode on either output fails), ringdown rows
     - built
   * - M6
     - low
     - With a current-constant reference the worst settling moves to 85 C with wcs passives. Estimated 435 ns for OTA A in phase 2 against about 470 ns.
     - None beyond the run: the ring-down at ss, 85 C, 1.08 V with wcs passives gives Q 7.86, 0.2 % from the slow corner's figure.
     - crossing ring-downs
     - met
   * - M7
     - medium
     - The cascode amplifier's output cannot rise far above its PMOS input pair's source, and its input devices may leave saturation when the cascode gate needs sinkref plus a large Vgs (estimate at ss, -40 C).
     - None: a collapsed amplifier would take the OTA's gain down with it, and the gain holds at every corner and crossing.
     - rows ota_gain and ota_gain_hot_low_supply, ota_loop in make crossings (67.8 dB at ss, -40 C, 1.08 V)
     - met at every corner and crossing run. A recorded operating point gives the amplifier's input device 58 to 90 mV above its saturation voltage at the corners and at 85 C, 1.08 V (note on the cascode loop); no bench in CI prints it

Review of the specification as built
------------------------------------

Raised after every locked row was met, by reading the netlists, the layout script and the benches, with three runs made outside the project: one typical ring-down on the schematic array, a refit of CI's three ring-down records with a constant drive term, and an extraction of the drawn array with coupling capacitances.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 20 12

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - E1
     - high
     - The ring-down's fit had no constant term. On the extracted array the bandpass sits -0.28 to -0.55 mV off zero before the pulse and still moves after the release, and the fit read that as Q and zero: 7.916, 7.874, 7.932 and 0.5608, 0.5594, 0.5616, where a fit with a constant term gives 7.834, 7.805, 7.840 and 0.5568, 0.5560, 0.5569 on the same records.
     - The fit carries a constant drive term and a direct-feedthrough term, and the model's ring-down uses the same fit. A fit that leaves more than 0.1 % of the record unexplained prints nothing.
     - unit tests of benches/ringdown.py on records of the counts' difference equations with a constant drive from the release, a feedthrough at the pulse sample, both and neither (the counts' f0, Q, zero and peak gain within 0.01 %), and with a drift; ringdown rows at every corner
     - fixed: on the redrawn array with the changed OTA, Q is 7.831, 7.813 and 7.832 and the zero 0.5566, 0.5559 and 0.5567 at typical, slow and fast (signoff sim of the ringdown bench at the three corners, same commit as CI), against 0.5556 by counts
   * - E2
     - medium
     - The p-half and n-half switch rows were mirrored, so each phase line coupled unequally into the two halves (c1_p_right to p1eb 2.02 fF against 1.42 fF, sa_p to p2eb 2.60 fF against 1.64 fF) and put 2.24 fC of differential charge into integrator A every cycle.
     - The n-half rows are the p-half rows translated by a whole number of pitches, and a vss line runs between the driven lines and the phase bus. The ring-down prints the bandpass output at the last sample before the pulse, and a row of the project's own holds it within 0.1 mV.
     - row output_before_pulse at every corner; `make array-coupling` (every phase line's coupling into each pair of twin nets, and the charge per cycle into each integrator from the ratios testbench with its steps held); tests of the rows in tests/test_sc_array.py
     - fixed: the charge per cycle into integrator A fell from 2.246 fC to 0.0011 fC and no twin pair differs by more than 0.0017 fF on any phase line (make array-coupling); the output before the pulse is -0.00006, -0.034 and -0.018 mV at typical, slow and fast, against -0.55 and -0.48 mV at typical and slow on the mirrored rows
   * - E3
     - medium
     - The model lost the whole unsettled part of each phase-2 step and pulled phase 1 fully to vcm, and its Q was 0.45 % below the refitted transistors' at slow with no row on Q.
     - The model keeps the unsettled part with charge conservation between the integrating capacitor and the branch top plates, and starts phase 1 from the real pull of the emptied sampling capacitors. The ring-down prints the model's Q error, and a row of the project's own holds it within 0.5 %.
     - row model_q_agreement at every corner; model unit tests with hand-derived settling results in both simulators
     - built, met: the model's Q error is 0.37, 0.40 and 0.26 % at typical, slow and fast. The charge-conserving settling moves the model's Q by less than 1e-6, because every step settles long before its phase ends. The error comes instead from the ratios that the ratios testbench reads at slow, 0.17 and 0.27 % above the counts for alpha2 and alpha3 on the earlier array, while the running filter does not show that shift (note on the model's settling). Its cause is not traced, and slow has the least margin
   * - E4
     - medium
     - The start-up testbench took its running reference from a copy of the same cell with its start-up branch, so an injector that never turns off shifted both alike and passed.
     - The bias is two subcircuits, its core and its start-up. The testbench takes the running reference from a kicked core alone and prints the injector current at the end of each ramp, and a row of the project's own holds it under 1 % of the core current. A sense pull-down drawn ten times too narrow, so that the injectors never turn off, is a planted fault on that row.
     - row startup_injector at every corner, fault startup_injector (tests/faults/startup_injector.patch)
     - built: 0.021, 0.00006 and 0.61 % at typical, slow and fast (signoff sim of the startup testbench); with the fault 491, 585 and 401 %. When the bias is drawn, its core and start-up must be drawn as two leaf cells, because a flat extraction of the whole bias would leave the testbench simulating the schematic halves (note on the start-up testbench's running reference)
   * - E5
     - low
     - The row ota_common_mode was measured on a behavioural common-mode loop, so the switched CMFB's injection and leakage were never in it.
     - The row reads the offset testbench's common mode, which runs the OTA with its switched CMFB, the bias and the clock generator, and holds it within 25 mV of vcm on either side.
     - row ota_common_mode at every corner
     - built: +2.3, +12.9 and -10.6 mV at typical, slow and fast with the changed OTA (signoff sim of ota_offset without mismatch), +2.5 and -8.3 mV at ss and ff, 85 C, 1.08 V
   * - E6
     - low
     - Within each half the branch capacitors' centroids sat off their integrating capacitor's (C_2 and C_3 about 20 um from C_B, C_in 52 um from C_A).
     - The maps were redrawn with the rows. Bank B has an exact common centroid in each half, and in bank A C_A sits 0.77 um from the centroid of C_1 and C_in, because 29 units a half cannot share a centre with 24 and 2 on this grid (note on the array's layout).
     - tests of the maps in tests/test_sc_array.py (counts, ring, point symmetry, centroid bounds)
     - built
   * - E7
     - low
     - The output before the pulse, measured without mismatch, read as the output offset.
     - The rows say "without mismatch" and the datasheet names the OTA offsets' path.
     - none (documents)
     - closed, no row bounds the output offset

Review of the plan for the drawn macro and power-down
-----------------------------------------------------

Raised against the plan's sections on drawn blocks, the macro, power-down and run time, which are not built yet. The fixes stand in the plan and the parts stand in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 20 12

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - P1
     - high
     - The start-up's pull-up conducts always, so with only the bias lines pulled off the injectors fight the pull-ups (275, 229 and 307 uA), and with sense merely held low the pull-up alone draws 0.65 to 1.03 uA against a 1 uA row.
     - In power-down the pull-up's gate goes to pd and an NMOS on pd holds sense at vss.
     - power-down current row at every corner
     - built: bias_start's pull-up has its gate on pd and xsoff holds sense at vss. The bias and both OTAs draw 0.012, 0.0004 and 0.30 uA at typical, slow and fast in power-down on the schematic (note on the bias's power-down); the whole macro's current is the powerdown_current row (datasheet, section Power-down)
   * - P2
     - medium
     - A bias branch left on in power-down cannot be planted as a fault, because every branch hangs on vbn or vbp and a missing pull is caught nowhere.
     - The fault is the start-up's sense not held off in power-down.
     - that fault on the power-down current row
     - built: tests/faults/powerdown_sense.patch puts the gates of both xsup and xsoff on vss, in the schematic and the drawn start-up alike, and the powerdown deck then reads 522 uA at typical (the fault alone on xsoff leaves xsup off and sense below 0.5 mV, so no row could see it). The filter's configuration runs it at every corner
   * - P3
     - high
     - Power-down rows inside the ring-down would make their fault rerun three ring-downs, and a whole-macro ring-down would add 1,500 s of CPU.
     - The power-down current comes from a short deck, wake-up is folded into the existing ring-down, and the macro's row is a short transient, with a CPU budget for each part.
     - CI's CPU time against the budget
     - built as planned: the powerdown deck takes about 40 s a corner, wake-up is the ring-down's wakeup_us, and the macro's row is a 44 us transient on the merged extraction (489 to 574 s a corner). The whole-filter testbenches simulate the drawn blocks with their parallel fingers merged (note on the merged fingers), which halved the ring-down. CI's time is in the README
   * - P4
     - medium
     - An OTA's DC gain does not move with capacitance and f0 moves 0.045 % per 10 fF, so rows on them cannot fail on a broken layout.
     - The OTA's configuration holds the cascode and main loop margins on the extracted OTA, and the macro's row is the bandpass output before the pulse.
     - those rows
     - built for the OTA: signoff/ota.toml holds the phase-1 and phase-2 margins and the regulated cascode loops' margin on the extracted OTA alone at every corner (81.6, 63.6 and 73.0 deg in phase 1 at typical, slow and fast, against the schematic OTA's 84.2, 65.2 and 75.2 deg in the same configuration). Each drawn block has a configuration with a row that its layout can fail and a missing-via fault on LVS (note on the drawn blocks). The output row on the ring-down is built (E2). The macro's row is built: signoff/macro.toml holds the bandpass output at the ring-down's sample before the pulse on the whole extracted macro within 0.1 mV at every corner (+0.0007, -0.0348 and -0.0186 mV at typical, slow and fast in the macro's own run; note on the macro's layout).
   * - P5
     - medium
     - Wake-up counted from pd to the release is always 34 clock edges, and a short pd leaves every node near its running value.
     - The ring-down starts from the state a long power-down leaves and prints the settling of the reference and both common modes after pd falls, judged against the hold, which stays at 22 cycles or more.
     - wake-up row in the ring-down
     - built: pd is held high through the supply ramp, every node starts at 0 V, which is where a long power-down leaves the floating outputs (2.7 and 6.3 mV at typical and fast in the operating point with pd high), and pd falls where rst_n was released. wakeup_us prints only when the reference and both common modes are settled before the release: 12.2 and 13.2 us at typical and slow (`signoff sim signoff/bisphase_bandpass.toml ringdown --corner typical,slow`), against the hold of 32 cycles, which stays at 32

Review of the changed OTA current split
---------------------------------------

Raised against the plan as changed by the OTA's current split (the tail at about two thirds of the top sources' current, cascode branches at 20 uA, sinks mostly on cmc), by a reviewer who had only the specification and the changed plan and ran decks of a comparable OTA of its own with the kit's models. Its transistor figures are estimates for that OTA, not for this one.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 20 12

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - O1
     - medium
     - The unit-size argument does not hold. Scaling capacitors and OTA current together leaves the OTA's share of the noise unchanged, so a 20 um unit gives about 208 uV at fast and not 190 uV, and it needs about 465 to 475 uW at typical, not the 606 uW once estimated (the reference has since lowered the currents). A 21 um unit would give about 198 uV and a 22 um unit 189 uV, at an estimated 0.5 to 0.58 mW.
     - None in this build: the unit stays at 16 um and the noise stretch row stays pending with the route named. The unit decision is reopened for a later change of the array.
     - noise testbench at every corner (stretch row)
     - open (noise-stretch)
   * - O2
     - low
     - The sink current is now the difference between the top current and half the tail, so errors in either reach the output common mode amplified (reviewer's OTA: +15.5 mV mean and 2.75 mV sigma at ss, 85 C, 1.08 V, against +5.4 mV before).
     - The cmc share carries most of the sink current and was sized so that the common mode is centred between slow and fast.
     - row ota_common_mode at every corner on the switched CMFB, and the same testbench at 85 C, 1.08 V
     - met: +2.3, +12.9 and -10.6 mV at typical, slow and fast, +2.5 and -8.3 mV at ss and ff, 85 C, 1.08 V (signoff sim of ota_offset without mismatch); the even split gave +4.5, +15.6 and -9.5 mV
   * - O3
     - low
     - The plan's settling table still assumes the old slew current. With the starved split the largest output current per side is the top current less half the tail, which the reviewer recomputed to 244, 403, 390 and 295 ns against 470 ns, and a model that took half the tail as its current limit would slew 1.8 times too fast.
     - None in the design: the model's current limit is measured on the transistor OTA at each corner (the output-current testbench of the model's parameters), so it follows the split.
     - model_parameters prints slew_a_phase2_v_per_us, ringdown rows at every corner
     - met: the ring-down rows hold at every corner with the changed split (Q 7.813 at slow), and model_f0_error_pct is at most 0.028 %

Review of the drawn blocks
--------------------------

Raised against the plan as changed by drawing every block (the bias as two leaf cells, each block's own configuration and row, the wiring estimates that stay between the blocks, the loop testbench's node shunt and the slower ring-down), by a reviewer who had only the specification and the changed plan. Figures marked as estimates are the reviewer's hand calculations.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 20 12

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - B1
     - high
     - With the bias split in two, neither cell has a pd port, the start-up's pull-up has its gate on vss and nothing holds sense in power-down. At ff, 85 C, 1.32 V with pd high, vbn falls, sense rises and both injectors conduct against the pd pulls on vbp and vbcp, an estimated 135 uA each. The P1 NMOS alone would leave the ungated pull-up's 0.6 to 0.8 uA (estimate), 1.4 uA in all against 1 uA.
     - pd joins the ports of both bias_core and bias_start. The pull-up's gate goes to pd and the P1 NMOS holding sense at vss sits in bias_start, in the schematic and in layout/bias.tcl alike, when power-down is built.
     - power-down current deck and its fault (P2) at every corner, on the extracted pair
     - closed: both bias cells carry pd, the pull-up's gate is on pd and xsoff in bias_start holds sense at vss, drawn alike (note on the bias's power-down)
   * - B2
     - high
     - The ring-down on every extracted block takes 1.5 to 1.6 times as long as on the extracted array alone (2336 to 2435 s against 1498 to 1546 s), not the 1.1 times of the plan's run-time table. The reviewer's recomputed total is 14,740 to 15,181 s of CPU against 13,000 s, and about 45 minutes on 8 cores against 35. The split of the cores for the side configurations assumes four cores.
     - The cost was measured in CI on 49f26e7: 3935 s wall and 15,512 s of user CPU on 8 cores, over both budgets, with ring-down transients of 2119 to 2183 s and the dead start-up fault's startup testbench at slow taking about 1470 s. Two cuts of the ring-down were tried (note on the ring-down's run time): a shorter record, which the specification's 100 us fit rules out, and a trtol of 20, which saves 22 % but moves the output before the pulse by up to 0.26 % of its limit. The block configurations need no extra cores on a 2-core machine, where the filter's run takes both and the side runs share them.
     - CI's wall and CPU time, recorded in the README and the note on CI's run time
     - closed for CI: every whole-filter bench now simulates the drawn blocks with their parallel fingers merged (note on the merged fingers), and CI on 3cc6ae7 took 1788 s wall and 10,302 s of user CPU with the macro and power-down added, the ring-down transients 1180 to 1229 s and the faults 114 s. The ring-down stays over the plan's 8 minutes (pending ringdown-time)
   * - B3
     - medium
     - The 1 Tohm node shunt of the loop testbench could hide a node of the extracted netlist that truly floats, for example an OTA dummy whose gate via is missing, which would sit near 0 V in simulation and drift in silicon.
     - None in the design. Without the shunt, every block's extraction converged at fast as soon as any one other block was its schematic again (runs in the note on the loop testbench's operating point), so no block carries a net that stops the operating point, and the failure needs all of them together. A floating net that lets Newton converge is already held by ngspice's gmin (1 pS), which the shunt does not change in kind.
     - ota_loop at every corner with and without the shunt (note on the loop testbench's operating point)
     - closed
   * - B4
     - medium
     - The bias configuration's row cannot fail on a layout that loses its mirror interdigitation or its dummies, and its 20 us limit is not derived from the hold.
     - None: the 20 us limit is the specification's startup limit, which the filter's configuration also holds, and the hold of 32 cycles was set against the measured cold-start need (R3). The maps of the drawn bias are checked against the schematic by a unit test (tests/test_bias_layout.py), and a lost dummy or a changed finger fails LVS.
     - bias configuration at every corner, unit tests of the bias maps
     - open, low: no row measures the mirrors' matching on the drawn bias
   * - B5
     - medium
     - The common-mode row of the CMFB (within 25 mV) is loose against the OTA's swing at ss, 85 C, 1.08 V with bcs passives (0.110 V), and it is measured with no differential signal, so sense capacitors that differ by 10 % (estimate: 4.8 mV of common mode at signal rate) pass it.
     - None in this build. The common mode at the 85 C, 1.08 V crossings is +2.5 and -8.3 mV (O2), and the swing there stays pending (ota-swing). A common-mode testbench with a held differential output is listed as pending.
     - ota_offset at every corner; the planned testbench with ±0.1 V held at the output
     - pending (cmfb-signal)
   * - B6
     - low
     - The OTA's margin rows catch only gross layout faults: a folding node would need about 1.37 pF (estimate) to lose the phase-1 margin at fast, and a cross-quad drawn AABB, missing end dummies or translated halves pass LVS and every row.
     - None in this build: the twin-net capacitances of the extracted OTA are compared by hand in the OTA's layout note (largest difference 1.2 fF). A script that holds matched centroids and twin-net capacitances is not built.
     - the OTA's layout note
     - open, low
   * - B7
     - medium
     - If the clock generator's row reads only p1, p2, p1e and p2e, a complement that lags its phase by 3 ns passes with 2 ns of non-overlap while its PMOS conducts 1 ns into the other phase.
     - None needed: the non-overlap is taken over every line of each phase, complements included (a complement counts as on from below 90 % of vdd), and the early lead over both the phase and the complement pairs.
     - clkgen testbench and its unit tests (tests/test_clock_timing.py)
     - closed
   * - B8
     - low
     - The wiring estimates between the blocks are lumped to ground and carry no coupling, so 40 fF from bank A's summing node to ob (about 500 um of parallel run, estimate) would move Q by 2.4 % unseen until the macro is drawn.
     - The macro's extraction gets the coupling table that the array has (layout/coupling.py), with limits on summing-node coupling to driven nets and phase lines, when the macro is built.
     - the macro's configuration and its coupling table
     - open, low: the macro is drawn and its output row holds the charge that coupling would put into integrator A. The coupling table is not built as a script with limits. A reading of the macro's flat extraction made outside the project finds the wiring outside the blocks adding at most 0.023 fF between a summing node and an output, no difference between twin summing nodes in their coupling to any phase line, and at most 0.006 fF between twin outputs (clk into bp_p and bp_n)

Review of the macro and power-down as built
-------------------------------------------

Raised against the plan as changed by the merged fingers of the whole-filter testbenches, the wiring estimates in the ring-down testbench, the assembled macro and its configuration, the power-down circuits (drain switches in the bias, the clock gate of the control logic, the gated input of the clock generator) and the wake-up row, by a reviewer who had only the specification and the changed plan and ran short decks of its own with the kit's models and cells. Figures marked as estimates are the reviewer's hand calculations.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 20 12

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - R1
     - high
     - The power-down deck simulated bpf_ctrl's mapped netlist, which has no clock tree, while the routed block put its clock-tree buffers in front of the clock gate, where they toggle in power-down. Two sg13g2_buf_4 with 60 fF of wire add about 0.18 uA at ff, 85 C, 1.32 V (the reviewer's deck), which takes the fast corner to about 1.01 uA.
     - The clock is defined at the gate's output (the AND is the kit's cell, gate_and), so the clock tree starts behind the gate and is static in power-down. The block's pins are not buffered and its tree uses sg13g2_buf_1. The filter's configuration simulates the routed netlist, the one that the macro's LVS matches. With the routed netlist and the old constraints the fast corner read 1.53 uA; with the tree behind the gate and buffered ports 1.002 uA; with unbuffered ports and the small tree 0.865 uA (`signoff sim signoff/bisphase_bandpass.toml powerdown --corner typical,slow,fast`).
     - powerdown_current at every corner on the routed netlist, and the powerdown_sense fault on the same deck
     - closed
   * - R2
     - medium
     - The CPU budget had 160 s of headroom and left out the clock generator's power-down testbench, the rule script on the macro and the extractions of `make reduced`. On 2 cores the serial build and a last ring-down alone would take the wall to about 7,380 s (estimate), and on 8 cores the filter's configuration would get only 4 cores.
     - The filter's configuration now gets all cores but three on 8 cores. The array and two blocks share one core, and the macro runs on two cores followed by the other blocks. CI's wall and CPU time are recorded in the README and the note on CI's run time.
     - CI's wall and CPU time
     - closed on 8 cores: CI on 3cc6ae7 took 1788 s wall and 10,302 s of user CPU, 79 % of the CPU budget; no run on 2 cores was made
   * - R3
     - medium
     - With pd held high through the ring-down's supply ramp, no run starts the whole filter from a 0 V ramp with pd low, so the cold-start need against the 32-cycle hold is no longer watched, and no wake-up figure at fast was recorded.
     - None in the design. The ring-down starts every node at 0 V and lets the bias and both common-mode loops start only when pd falls, which is the cold start with the supply already up, and its release still requires the reference and both common modes settled (the fit gives no figure otherwise). The supply ramp itself is the startup row's case. wakeup_us at fast is 11.2 us (`signoff sim signoff/bisphase_bandpass.toml ringdown --corner fast`).
     - wakeup and the ring-down's settled check at every corner, startup at every corner
     - closed
   * - R4
     - medium
     - The ring-down's pd is high for only about 5 us, so the floating nodes start where the ramp leaves them and not where a long power-down leaks them. If the outputs leaked to vdd and cmc to vss, the CMFB would need 9 to 18 more cycles (estimate).
     - None needed: the operating point of the powerdown deck with pd high and the clock held puts the outputs at 2.7 and 6.3 mV, the summing nodes with them, and cmc at 45 and 9 mV, at typical and fast, so a long power-down leaves them at vss, where the ring-down starts them.
     - that operating point (a run outside CI), and wakeup at every corner
     - closed
   * - R5
     - low
     - The ring-down's wire loads hang on nodes of the top instance by hierarchical name, and a misspelt name makes a new net that ngspice keeps quiet, so the load would be lost without a failure.
     - tests/test_ringdown_loads.py holds every hierarchical name of the ring-down testbench against the nets of the top netlist, and finds a renamed one. The estimates against the macro's extraction: the wiring outside the blocks adds about 33 fF to each summing node against 15 fF estimated, and at most about 65 fF to p1 and p2 and nearly none to the early phases against 100 fF estimated (a reading of the macro's flat extraction outside the project's scripts).
     - the unit test
     - closed for the names; the estimates stay, beside the macro's own row on its extraction
   * - R6
     - low
     - The plan places the top-plate straps on Metal6 and Metal7, which the kit does not have, says that the macro's LVS takes the mapped cells, and its port tables lack pd.
     - The project's documents give the layers as drawn (TopMetal2 over the banks), the routed netlist for LVS and pd on every port list. The plan itself is not the project's to edit.
     - the datasheet and the notes on the macro's layout
     - closed in the project's documents
   * - R7
     - low
     - If the fault copy kept the merged bias netlist of the unpatched layout, signoff's match against the patched schematic would fail first, and the fault would be caught by the mismatch and not by the power-down row.
     - The fault's build is `make reduced`, which extracts and merges the patched layout in the copy.
     - the powerdown_sense fault in CI
     - closed
