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

In power-down every phase line is off (p1, p1e, p2 and p2e low, p1b, p1eb, p2b and p2eb high), rst is high and rstb low, whatever rst_n does. The array's switches then all stay open except the reset gates across the integrating capacitors, which matches what bpf_ctrl asks for, and no node of the clock generator draws static current. The clock still runs into the input inverters.

Each phase block has a stop input on the first gate of its early path (a NOR2 in place of the inverter after the request NAND), so a phase is ended at once, in its normal order (early line first, late line a delay later), when pd rises. The two stop lines come from two small NAND set-reset latches. pd high resets both latches at once. After pd falls, stop1 is cleared only after ck has fallen (through an extra inverter, ckd), and stop2 only after ckb has fallen, so each phase is released while its own request is low. The first phase after pd falls therefore starts on a clock edge and is whole, and the phase that follows it sees the normal non-overlap. A release that comes together with a clock edge simply waits for the next one. rst comes from a NAND2 of rst_n and the inverted pd in place of the first reset inverter.

The latch gates are 0.5 um NMOS and PMOS, because they drive one gate each and leak least that way. The power-down inverter and ckd are 0.5 um and 1 um. The phase NOR2 has 1 um NMOS and two 4 um PMOS in series, so the early path drives as the 1 um and 2 um inverter did. The reset NAND2 has 1 um NMOS in series, so rst falls as fast as before.

## Figures

The control bench (`make control`) passes with no failed check (control, reset_rtl, reset_rtl_pd_first, reset_gates and reset_gates_pd_first all 0). It checks that the integrators stay at zero while pd is high for longer than a hold, that pd rising in mid-phase clears them at once in either phase, that rst_n pulsed while pd is high releases nothing, and that rst_n_sync rises exactly on the 34th rising edge after pd falls. A bpf_ctrl whose reset ignores pd fails 512 checks of the control bench.

`make control-flow` gives a worst setup slack of 98.91 ns (rst_n and pd against their 100 ns bound) and a worst hold slack of 0.122 ns, with no routing, antenna or DRC violation.

The bpf_ctrl testbench with pd tied low (`signoff sim signoff/bisphase_bandpass.toml bpf_ctrl --corner typical`, mapped cells, extracted clkgen) gives release_cycles 34, release_delay_ns 1.212 and rst_glitches 0 with the power-down clkgen. The same run before the clkgen change, with the new bpf_ctrl only, gave 34, 1.164 ns and 0.

The clkgen rows (`signoff sim signoff/bisphase_bandpass.toml clkgen --corner typical,slow,fast`, extracted clkgen and array):

| corner | nonoverlap_ns | early_ns | phase_ns | sample_delay_ns | edge_ns |
|---|---|---|---|---|---|
| typical | 5.778 | 4.785 | 486.76 | 1.582 | 1.274 |
| slow | 6.201 | 5.083 | 484.59 | 2.502 | 1.836 |
| fast | 5.764 | 4.610 | 487.51 | 1.142 | 0.970 |

The falling clk edge reaches p1e 0.19 to 0.25 ns later than with the first drawing, because the request NAND now drives the larger NOR2 and longer wires. The cell grew from 4113.5 um2 to 5791.7 um2.

benches/clkgen_pd.sp drives pd high, low and high again four times with the clock running, with a rst_n pulse while pd is high, and benches/clkgen_pd.py prints the largest distance of a phase line, rst or rstb from its power-down rail (in % of vdd), the clock generator's own supply current averaged over whole clock cycles in power-down, and the non-overlap, early lead and shortest fully-on phase over the first 2.6 us after each fall of pd. It is not a configured bench. It was run directly in ngspice with the kit's corner libraries, first with the schematic clkgen and then with the netlist that `signoff extract signoff/clkgen.toml clkgen` wrote:

| corner | netlist | pd_off_error_pct | pd_current_ua | wake_nonoverlap_ns | wake_early_ns | wake_phase_ns |
|---|---|---|---|---|---|---|
| typical | schematic | 0.015 | 0.069 | 5.044 | 4.340 | 489.02 |
| slow | schematic | 0.013 | 0.046 | 5.234 | 4.531 | 487.74 |
| fast | schematic | 0.016 | 0.329 | 5.170 | 4.208 | 489.30 |
| typical | extracted | 0.019 | 0.141 | 5.908 | 4.782 | 487.37 |
| slow | extracted | 0.021 | 0.113 | 6.388 | 5.080 | 485.55 |
| fast | extracted | 0.021 | 0.407 | 5.903 | 4.608 | 487.95 |

Every line stays within 0.03 % of vdd of its power-down rail, and rst stays high through the rst_n pulse. After each fall of pd the phases meet the non-overlap and early lead of the running clock generator, and no phase is shorter than a normal one. The same deck with the extracted clkgen, pd high and the clock held low draws 0.209 uA at the fast corner and nothing measurable at typical, so about 0.2 uA of the 0.407 uA at fast is the clock toggling the input inverters and the ck and ckb tracks to both phase blocks. That is the whole of the plan's 0.2 uA for the clock input stage and bpf_ctrl together, while the leakage is within the 0.25 uA of its own line. Each run took 240 to 305 s of one core.

The deck is short enough to become a row of the filter's configuration (one run of about 5 minutes at each corner), with the off error at most 10 %, the wake non-overlap and early lead within the clkgen rows' 2 to 15 ns, and every wake phase at least 480 ns. The current belongs to the macro's power-down row.

## Design failures

**Three-input NAND that the row cannot draw.** The first power-down clkgen gated each phase with a NAND3 in place of the request NAND2. The layout script draws every gate as NMOS and PMOS pairs with one lane for each strip, and the middle device of a three-high NMOS stack has two inner strips facing the PMOS output strip, so no orientation kept the lanes apart ("no orientation of pair req_mid req_mid2 / n vdd keeps its lanes apart"). The stop line now enters the NOR2 that replaces the inverter after the NAND2, which the row already draws.
