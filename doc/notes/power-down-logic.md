# Power-down in bpf_ctrl and clkgen

## bpf_ctrl

pd is combined with rst_n into one active-low reset, `reset_n = rst_n && !pd`, which clears the two synchroniser flip-flops, the hold counter and rst_n_sync. pd high therefore acts as rst_n low. The assertion of either pin is asynchronous and clears the integrators in mid-phase. The release of either pin reaches the counter only through the synchroniser, so rst_n_sync rises on the 34th rising clk edge after pd falls (with rst_n high), as after a release of rst_n, and the hold stays at 32 cycles. A glitch of the combining gate can only assert the reset, and the worst it does is restart the hold. rst_n released while pd is high starts nothing.

The flow constrains pd like rst_n (an input delay of 0, a 100 ns bound on its paths, no hold check).

| pin | direction | function |
|---|---|---|
| clk | input | clock |
| rst_n | input | asynchronous reset, active low |
| pd | input | power-down, active high, asynchronous |
| rst_n_sync | output | integrator release to clkgen |

The SPICE subcircuit keeps this order (then vdd, vss), which rtl/bpf_ctrl_spice.py fixes instead of taking Yosys's.

## clkgen

In power-down every phase line is off (p1, p1e, p2 and p2e low, p1b, p1eb, p2b and p2eb high), rst is high and rstb low, whatever rst_n does. The array's switches then all stay open except the reset gates across the integrating capacitors, which matches what bpf_ctrl asks for, and the clock generator draws only leakage and the charge of the clock's own input nets. The clock still runs into the input inverters.

Each phase block is requested by a NOR2 in the input block (req1 from ckb and stop1, req2 from ck and stop2) in place of ck and ckb themselves, so a phase ends at once, in its normal order (early line first, late line a delay later), when pd rises. The two stop lines come from two small NAND set-reset latches. pd high sets both at once. After pd falls, stop1 is cleared only after ck has fallen (through an extra inverter, ckd), and stop2 only after ckb has fallen, so each stop line is released while the clock holds its own request low. The first phase after pd falls therefore starts on a clock edge and is whole, and the phase that follows it sees the normal non-overlap. A release that comes a few gate delays after a clock edge starts that phase late by as much, and the enable path still keeps it clear of the other phase. rst comes from a NAND2 of rst_n and the inverted pd in place of the first reset inverter. In power-down the clock toggles only ckb, ck and ckd inside the input block, while the req1 and req2 tracks to the phase blocks stay low. The phase blocks are unchanged.

The latch gates are 0.5 um NMOS and PMOS, because they drive one gate each and leak least that way. The power-down inverter and ckd are 0.5 um and 1 um. The request NOR2s have 1 um NMOS and two 4 um PMOS in series, so they drive the tracks as the 1 um and 2 um clock inverter did. The reset NAND2 has 1 um NMOS in series, so rst falls as fast as before.

## Figures

The control bench (`make control`) passes with no failed check (control, reset_rtl, reset_rtl_pd_first, reset_gates and reset_gates_pd_first all 0). It checks that the integrators stay at zero while pd is high for longer than a hold, that pd rising in mid-phase clears them at once in either phase, that rst_n pulsed while pd is high releases nothing, and that rst_n_sync rises exactly on the 34th rising edge after pd falls. A bpf_ctrl whose reset ignores pd fails 512 checks of the control bench.

`make control-flow` gives a worst setup slack of 98.91 ns (rst_n and pd against their 100 ns bound) and a worst hold slack of 0.122 ns (99.40 and 0.127 ns before pd), with no routing, antenna or DRC violation. The planted early release (control_release) still applies at its new line and fails the control bench (232 failed checks on a patched copy).

The bpf_ctrl testbench with pd tied low (`signoff sim signoff/bisphase_bandpass.toml bpf_ctrl --corner typical`, mapped cells, extracted clkgen) gives release_cycles 34, release_delay_ns 1.222 and rst_glitches 0 with the power-down clkgen. The same run with the new bpf_ctrl and the clkgen before power-down gave 34, 1.164 ns and 0.

The clkgen rows (`signoff sim signoff/bisphase_bandpass.toml clkgen --corner typical,slow,fast`, extracted clkgen and array):

| corner | nonoverlap_ns | early_ns | phase_ns | sample_delay_ns | edge_ns |
|---|---|---|---|---|---|
| typical | 5.759 | 4.788 | 486.85 | 1.468 | 1.271 |
| slow | 6.148 | 5.089 | 484.75 | 2.333 | 1.831 |
| fast | 5.772 | 4.616 | 487.55 | 1.064 | 0.968 |

The falling clk edge reaches p1e up to 0.08 ns later than with the clkgen before power-down (2.25 ns at slow), because the request tracks are driven by a NOR2. The cell grew from 4113.5 um2 to 5929.0 um2 (clkgen.area_um2 of `signoff run -j 1 signoff/clkgen.toml`, which ended SIGNOFF PASS).

benches/clkgen_pd.sp drives pd high, low and high again four times with the clock running, with a rst_n pulse while pd is high, and benches/clkgen_pd.py prints the largest distance of a phase line, rst or rstb from its power-down rail (in % of vdd), the clock generator's own supply current averaged over whole clock cycles in power-down, and the non-overlap, early lead and shortest fully-on phase over the first 2.6 us after each fall of pd. It is not a configured bench. It was run directly in ngspice with the kit's corner libraries and the extracted clkgen that `signoff extract signoff/clkgen.toml clkgen` wrote, with the schematic array:

| corner | pd_off_error_pct | pd_current_ua | wake_nonoverlap_ns | wake_early_ns | wake_phase_ns |
|---|---|---|---|---|---|
| typical | 0.002 | 0.086 | 5.895 | 4.785 | 487.47 |
| slow | 0.003 | 0.065 | 6.333 | 5.084 | 485.72 |
| fast | 0.003 | 0.349 | 5.911 | 4.616 | 487.99 |

Every line stays within 0.01 % of vdd of its power-down rail, and rst stays high through the rst_n pulse. After each fall of pd the phases meet the non-overlap and early lead of the running clock generator, and no phase is shorter than a normal one. A copy of the deck with pd high and the clock held low gives the leakage alone, 0.217 uA at the fast corner and nothing measurable at typical, so 0.13 uA of the 0.349 uA at fast is the clock toggling the input inverters and their local nets. The leakage is within the plan's 0.25 uA for clkgen, but the clocked part takes 0.13 uA of the 0.2 uA that the plan shares between the clock input stage and bpf_ctrl. Each run took 270 to 290 s of one core.

The deck is short enough to become a row of the filter's configuration (one run of about 5 minutes at each corner), with the off error at most 10 %, the wake non-overlap and early lead within the clkgen rows' 2 to 15 ns, and every wake phase at least 480 ns. The current belongs to the macro's power-down row.

## Design failures

**Three-input NAND that the row cannot draw.** The first power-down clkgen was to gate each phase with a NAND3 in place of the request NAND2. The layout script draws every gate as NMOS and PMOS pairs with one lane for each strip, and the middle device of a three-high NMOS stack has two inner strips facing the PMOS output strip, so no orientation kept the lanes apart ("no orientation of pair req_mid req_mid2 / n vdd keeps its lanes apart"). The stop lines were then put on a NOR2 in place of the inverter after the request NAND2, a gate that the row already draws, and later moved to the input block (below).

**Clock toggling the tracks to both phase blocks in power-down.** The next power-down clkgen stopped each phase with that NOR2 on its early path and left ck and ckb running to both phase blocks. With its extracted netlist the deck above gave 0.407 uA at the fast corner, of which only 0.209 uA was leakage (the same deck with the clock held low), so the clock alone took the plan's whole 0.2 uA for the clock input stage and bpf_ctrl. Its wake figures were as good as now (5.903 ns non-overlap, 487.95 ns shortest phase at fast). The stop lines now gate the two requests in the input block, so that the long tracks stay low in power-down, and the phase blocks are back to their former gates. That brought the fast corner to 0.349 uA.
