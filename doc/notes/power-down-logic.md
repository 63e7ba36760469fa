# Power-down in bpf_ctrl and clkgen

## bpf_ctrl

pd is combined with rst_n into one active-low reset, `reset_n = rst_n && !pd`, which clears the two synchroniser flip-flops, the hold counter and rst_n_sync. pd high therefore acts as rst_n low. The assertion of either pin is asynchronous and clears the integrators in mid-phase. The release of either pin reaches the counter only through the synchroniser, so rst_n_sync rises on the 34th rising clk edge after pd falls (with rst_n high), as after a release of rst_n, and the hold stays at 32 cycles. A glitch of the combining gate can only assert the reset, and the worst it does is restart the hold. rst_n released while pd is high starts nothing.

The flip-flops run on gclk, which is clk gated by a latch and an AND2. The latch (sg13g2_dlhrq_1, its D tied high) is opened by a NOR2 of clk and pd and cleared by pd, so it is transparent only while clk and pd are both low. In power-down the latch is cleared and closed, the NOR2 is held low by pd and the AND2 by the cleared latch, so clk reaches only the inputs of those two gates and no node inside bpf_ctrl toggles. When pd falls while clk is high, the latch stays closed until clk falls, so the first gclk pulse after pd falls starts on a rising clk edge and is whole. The gate does not touch the release path of rst_n, and the hold stays at 34 rising clk edges after a release of either pin.

The latch is the kit's cell, instantiated in the RTL. Written as an RTL latch with the same reset, Yosys mapped it to a latch without reset that pd opens (its gate a NAND2 of clk and the inverted pd, its data the inverted pd). That latch opens when pd falls while clk is high and lets gclk rise in the middle of a clk pulse. The kit's integrated clock-gating cell (sg13g2_lgcp_1) is not used, because Yosys maps no RTL to it, the kit's OpenROAD platform lists it as don't-use, and its latch has clock inverters of its own that would toggle in power-down. The RTL benches of `make control` compile the kit's cell models together with the RTL.

The flow constrains pd like rst_n (an input delay of 0, a 100 ns bound on its paths, no hold check). OpenSTA times the latch's output at the AND2 as a clock-gating check. In the routed block the clock tree buffers clk ahead of the NOR2 and the AND2 (a root buffer, three delay buffers, two leaf buffers and a load buffer), and these toggle in power-down. The macro simulates the mapped netlist, which has no clock tree, so its power-down current leaves them out.

| pin | direction | function |
|---|---|---|
| clk | input | clock |
| rst_n | input | asynchronous reset, active low |
| pd | input | power-down, active high, asynchronous |
| rst_n_sync | output | integrator release to clkgen |

The SPICE subcircuit keeps this order (then vdd, vss), which rtl/bpf_ctrl_spice.py fixes instead of taking Yosys's.

## clkgen

In power-down every phase line is off (p1, p1e, p2 and p2e low, p1b, p1eb, p2b and p2eb high), rst is high and rstb low, whatever rst_n does. The array's switches then all stay open except the reset gates across the integrating capacitors, which matches what bpf_ctrl asks for. The clock input is held as well, so the clock generator draws only leakage and clk reaches only the first gate.

The first gate of the clock input is a NOR2 of clk and halt in place of an inverter, so ckb is the inverted clk while halt is low. halt is a NOR2 of pdb and run1. It rises only after pd has set stop1, and falls as soon as pdb rises. While it is high, ckb is low and ck high, and clk sits on the outer PMOS of the NOR2, so the node between the two PMOS stays charged and nothing behind the pin toggles.

Each phase block is requested by a NOR2 in the input block (req1 from ckb and stop1, req2 from ck and stop2), so a phase ends at once, in its normal order (early line first, late line a delay later), when pd rises. The two stop lines come from two small NAND set-reset latches that pd sets together. After pd falls, stop1 is cleared only once ck has fallen (through an extra inverter, ckd), and stop2 only once stop1 is clear and ck has risen again, because the set NAND2 of stop2 takes run1 in place of pdb. The first phase after pd falls is therefore always phase 1, on the first rising clk edge that follows a falling one, and it is whole, as is the phase 2 after it. stop2 must wait for stop1, because the end of the hold pulls ck low at once when clk is low, and with stop2 already clear that edge would start a phase 2 at the moment pd falls, cut short by the next rising clk edge. A release that comes a few gate delays after a clock edge starts that phase late by as much, and the enable path still keeps it clear of the other phase. rst comes from a NAND2 of rst_n and the inverted pd in place of the first reset inverter. The phase blocks are unchanged.

The latch gates are 0.5 um NMOS and PMOS, because they drive one gate each and leak least that way. The power-down inverter and ckd are 0.5 um and 1 um, and so is halt's NOR2. The input NOR2 has 0.74 um NMOS and two 2.24 um PMOS in series, so that its pull-up matches the 1.12 um PMOS of the inverter it replaces. The request NOR2s have 1 um NMOS and two 4 um PMOS in series, so they drive the tracks as the 1 um and 2 um clock inverter did. The reset NAND2 has 1 um NMOS in series, so rst falls as fast as before.

## Figures

The control bench (`make control`) passes with no failed check (control, reset_rtl, reset_rtl_pd_first, reset_gates and reset_gates_pd_first all 0), with the clock gate in both the RTL and the mapped netlist. It checks that the integrators stay at zero while pd is high for longer than a hold, that pd rising in mid-phase clears them at once in either phase, that rst_n pulsed while pd is high releases nothing, and that rst_n_sync rises exactly on the 34th rising edge after pd falls, with pd falling in either half of the clock period. A bpf_ctrl whose reset ignores pd fails 1020 checks of the control bench, and the planted early release (control_release) still applies at its new line and fails 232 (both on patched copies).

The gate itself was checked in an ngspice deck outside the project's benches, at typical on the mapped netlist with the kit's cell netlists, the bench clock's 2 ns edges through 100 ohm and pd falling in mid-high, in mid-low, 2 ns before a rising clk edge, 1 ns after one and 1 ns before a falling edge. gclk stays below 0.2 mV while pd is high, and every gclk pulse after pd falls rises 0.33 ns after a rising clk edge and lasts 499.96 to 499.97 ns. With pd falling 1 ns after a rising edge, that clk pulse is skipped whole and gclk resumes on the next one.

`make control-flow` gives a worst setup slack of 98.88 ns (rst_n and pd against their 100 ns bound) and a worst hold slack of 0.125 ns (98.91 and 0.123 ns before the clock gate), with no routing, antenna or DRC violation. The clock-gating check on the AND2 has 0.22 ns of hold slack at the fast corner and 499.11 ns of setup slack at the slow corner, since the latch's output must only settle within the low half of the period. The flow took 55 s wall and 44 s of user CPU.

The bpf_ctrl testbench with pd tied low (`signoff sim signoff/bisphase_bandpass.toml bpf_ctrl --corner typical`, mapped cells, extracted clkgen) gives release_cycles 34, release_delay_ns 1.575 and rst_glitches 0. Before the clock gate and the held clock input it gave 34, 1.222 ns and 0. The release is 0.35 ns later because the flip-flops are clocked through the AND2. The run took 418 s of one core.

The clkgen rows (`signoff sim signoff/bisphase_bandpass.toml clkgen --corner typical,slow,fast -j 1`, extracted clkgen and array):

| corner | nonoverlap_ns | early_ns | phase_ns | sample_delay_ns | edge_ns |
|---|---|---|---|---|---|
| typical | 5.815 | 4.816 | 486.61 | 1.467 | 1.271 |
| slow | 6.217 | 5.120 | 484.52 | 2.409 | 1.832 |
| fast | 5.817 | 4.644 | 487.29 | 1.031 | 0.969 |

The falling clk edge reaches p1e 0.08 ns later at slow than before the input NOR2 (2.333 ns), and 0.03 ns earlier at fast.

`signoff run -j 1 signoff/clkgen.toml` ended SIGNOFF PASS in 205 s wall and 203 s of user CPU. DRC has zero errors, LVS matches, and clkgen_via (moved to its new line) fails LVS. Its rows on the extracted clkgen alone give a least non-overlap of 5.944 ns (typical) and a least early lead of 4.641 ns (fast). The cell grew from 5929.0 um2 to 6376.9 um2 (clkgen.area_um2) for the input NOR2 and halt's NOR2. `python3 layout/rules.py build/layout/clkgen.gds` prints every figure within its rule (largest LU.b distance 2.06 um).

benches/clkgen_pd.sp drives pd high, low and high again four times with the clock running, with a rst_n pulse while pd is high, and benches/clkgen_pd.py prints the largest distance of a phase line, rst or rstb from its power-down rail (in % of vdd), the clock generator's own supply current averaged over whole clock cycles in power-down, and the non-overlap, early lead and shortest fully-on phase over the first 3.1 us after each fall of pd. pd stays low for at least 4 us each time, because the first phase may start up to 1 us after pd falls. It was first run at each corner by `signoff sim` on a configuration in build/ that held signoff/clkgen.toml's library and corners with this deck as its only bench, so on the extracted clkgen with the schematic array:

| corner | pd_off_error_pct | pd_current_ua | wake_nonoverlap_ns | wake_early_ns | wake_phase_ns |
|---|---|---|---|---|---|
| typical | 0.002 | 0.005 | 5.943 | 4.813 | 487.22 |
| slow | 0.002 | -0.003 | 6.397 | 5.116 | 485.48 |
| fast | 0.002 | 0.226 | 5.956 | 4.641 | 487.73 |

Every line stays within 0.01 % of vdd of its power-down rail, and rst stays high through the rst_n pulse. After each fall of pd, in either half of the clock period and at a clock edge, the first phase is phase 1 on the next rising clk edge that follows a falling one, the phases meet the non-overlap and early lead of the running clock generator, and no phase is shorter than a normal one. The current is now the clock generator's leakage alone, within the noise of the average at typical and slow. Each run took 290 to 330 s of one core.

signoff/clkgen.toml now runs the deck at typical, with the off error at most 10 %, the wake non-overlap within the clkgen rows' 2 to 15 ns, and every wake phase at least 480 ns, because a run takes about 5 minutes of one core and the three corners lie far inside those limits. In CI on 3cc6ae7 it gave 0.002 %, 5.943 ns and 487.2 ns. The current belongs to the macro's power-down row.

## Power-down current of the macro

`signoff sim signoff/bisphase_bandpass.toml powerdown --corner typical,slow,fast -j 1 --out build/signoff/d-pd` after `make build`, with the bias, OTAs, CMFBs, array and clkgen extracted and reduced and bpf_ctrl's mapped schematic:

| corner | powerdown_current_ua before the clock gates | powerdown_current_ua | bias_off_mv |
|---|---|---|---|
| typical | 0.693 | 0.140 | 0.59 |
| slow | 0.467 | 0.015 | 0.08 |
| fast | 1.675 | 0.829 | 0.56 |

Each block's share at the fast corner comes from signoff's deck of that run with a 0 V source in each block's supply (ngspice, one core), once as it is and once with the clock inputs of bpf_ctrl and clkgen held at vss:

| block | clock running (uA) | both clock inputs held (uA) |
|---|---|---|
| bpf_ctrl | 0.276 | 0.275 |
| clkgen | 0.247 | 0.249 |
| bias_core | 0.083 | 0.083 |
| bias_start | 0.000 | 0.000 |
| two OTAs | 0.208 | 0.208 |
| two CMFBs | 0.001 | 0.001 |
| array | 0.016 | 0.016 |
| total | 0.829 | 0.831 |

Every share is now leakage, and the clock adds nothing measurable. The OTAs, the bias and clkgen are within the plan's 0.22, 0.1 and 0.25 uA. The leakage of bpf_ctrl's 28 cells, which the plan did not list, is the largest single share.

## Design failures

**Three-input NAND that the row cannot draw.** The first power-down clkgen was to gate each phase with a NAND3 in place of the request NAND2. The layout script draws every gate as NMOS and PMOS pairs with one lane for each strip, and the middle device of a three-high NMOS stack has two inner strips facing the PMOS output strip, so no orientation kept the lanes apart ("no orientation of pair req_mid req_mid2 / n vdd keeps its lanes apart"). The stop lines were then put on a NOR2 in place of the inverter after the request NAND2, a gate that the row already draws, and later moved to the input block (below).

**Clock toggling the tracks to both phase blocks in power-down.** The next power-down clkgen stopped each phase with that NOR2 on its early path and left ck and ckb running to both phase blocks. With its extracted netlist the deck above gave 0.407 uA at the fast corner, of which only 0.209 uA was leakage (the same deck with the clock held low), so the clock alone took the plan's whole 0.2 uA for the clock input stage and bpf_ctrl. Its wake figures were as good as now (5.903 ns non-overlap, 487.95 ns shortest phase at fast). The stop lines now gate the two requests in the input block, so that the long tracks stay low in power-down, and the phase blocks are back to their former gates. That brought the fast corner to 0.349 uA.

**Clock running through bpf_ctrl and clkgen's input in power-down.** With the first power-down logic the macro drew 1.675 uA at the fast corner with pd high (0.693 and 0.467 uA at typical and slow), against the row's 1 uA. The flip-flops of bpf_ctrl saw every clock edge although they were held in reset (0.643 uA), and clkgen's input inverters and their local nets toggled (0.255 uA). The flip-flops now run on a gated clock and clkgen's first input gate is held in power-down (see above). The first clock gate tried, a latch transparent while clk was low with the inverted pd as its data (an inverter on clk and sg13g2_dlhq_1), still passed every edge through that inverter and the latch's own clock inverters. It took 0.099 uA in the macro at fast and left the row at 0.921 uA there. The latch that pd clears and holds closed removed that part as well.

**Clock-tree buffers in front of the clock gate.** The figures above simulate bpf_ctrl's mapped netlist, which has no clock tree. The routed block, which the macro contains, had nine sg13g2_buf_4 of clock tree, and the ones between the clk pin and the gate toggled in power-down. With the routed netlist in the filter's configuration the powerdown deck read 0.520, 0.339 and 1.528 uA at typical, slow and fast. The constraints now define the clock at the output of the gate's AND (the kit's sg13g2_and2_1, instance gate_and, so that the constraints can name it), so that the clock tree starts behind the gate and stands still in power-down, where clk meets only the gate's NOR and AND. That gave 1.002 uA at fast, with the flow's input and output buffers still toggling and leaking and three sg13g2_buf_4 of tree. The flow now leaves the block's pins unbuffered (DONT_BUFFER_PORTS) and builds the tree of sg13g2_buf_1 (CTS_BUF_LIST), which gives 0.140, 0.015 and 0.865 uA at typical, slow and fast on the routed netlist (`signoff sim signoff/bisphase_bandpass.toml powerdown --corner typical,slow,fast`, extracted blocks with their fingers merged). `make control-flow` then gave a worst setup slack of 99.04 ns and a worst hold slack of 0.129 ns with no violation, and `make control` no failed check. The filter's configuration simulates the routed netlist in every whole-filter bench, because it is the one that the macro's LVS matches. The flow also places the block's four pins at fixed positions (flow/bpf_ctrl/io.tcl), where the macro's wires meet them, because the first gated block came out of the flow with its pins moved and the macro's LVS failed on the three inputs.
