# Macro: assembled layout

The hard macro is assembled by layout/bisphase_bandpass.tcl, which Magic runs in batch (`make macro`). It reads the GDS of every drawn block from build/layout and bpf_ctrl's routed GDS from the OpenROAD flow (`make control-flow`), places them as instances of the top cell bisphase_bandpass, joins them with straight straps from typed lists, and writes build/macro/bisphase_bandpass.gds and the LEF abstract build/macro/bisphase_bandpass.lef. The blocks are read after `gds readonly true`, so every block reaches the macro's GDS exactly as its own script or the flow wrote it. The macro is 1222.5 um wide and 532.6 um tall (651,100 um2), and its origin is the array's.

## Floorplan

The array stays in the middle with its own coordinates. Each OTA stands beside the end of its bank's summing-node header, turned so that its input edge faces the array and its output edge faces away, and its CMFB stands beyond the output edge. clkgen abuts the array's phase bus at its left end, so that clkgen's phase lines continue straight into the bus. bpf_ctrl sits below clkgen, and the bias cells below the array between the OTAs.

| instance | cell | orientation | origin (um) | lower-left corner (um) | size (um) |
|---|---|---|---|---|---|
| xarray | sc_array | as drawn | (0, 0) | (-40.1, 0) | 600.2 x 352.6 |
| xclock | clkgen | as drawn, east edge on the phase bus | (-187.82, 0) | (-189.42, 14) | 149.42 x 39.68 |
| xota_a | ota | mirrored about the diagonal (inputs east) | (-230, 134.5) | (-232.3, 56.8) | 185.2 x 155.4 |
| xota_b | ota | turned 90 degrees (inputs west) | (747.9, 134.5) | (565, 56.8) | 185.2 x 155.4 |
| xcmfb_a | cmfb | mirrored east to west | (-256.3, 106) | (-352.3, 106) | 98 x 54.2 |
| xcmfb_b | cmfb | as drawn | (774.2, 106) | (772.2, 106) | 98 x 54.2 |
| xbias_core | bias_core | as drawn | (200, -165) | (185.5, -164.75) | 128.34 x 131.41 |
| xbias_start | bias_start | as drawn | (327.5, -165) | (320, -164.75) | 39.5 x 26.08 |
| xctrl | bpf_ctrl | mirrored east to west | (-45, -150) | (-165, -150) | 120 x 120 |

clkgen is placed by its own outline, with its lower-right corner at (-40, 14) on the array's phase bus, so that a change of its width moves only its west end. Both OTAs sit at the same height, so the two integrators' summing-node and output wires have the same shapes.

## Wiring

The summing-node header lines (sa_p, sa_n, sb_p, sb_n on TopMetal1) run out of the array's ends and turn towards their OTA inputs, still on TopMetal1, and drop to Metal3 just outside the OTA. At each end the line of the upper header turns first, so that the two lines of one integrator never cross. They pass no phase line, no driven net and no other integrator's line. Their only neighbours are each other, vcm and the array's vss line, which they cross, so they need no shield.

Between each OTA and its CMFB a channel holds one Metal4 slot for each net that the pair exchanges with the rest of the macro: the four bias lines, both outputs, vbcm, vcm and the four phase lines of the CMFB. The pins reach their slots on Metal3 stubs, and the two outputs lie next to each other with bias lines on either side, away from the phase slots. The outputs drop to the array's driven lines (oa on the left, ob on the right), which run on to the pins on the macro's sides. The CMFBs take p1, p1b, p2 and p2b from the phase lines, which are extended from clkgen's open end on the left and from the array's right end. Every output and phase line crosses both lines of a pair alike, so their coupling is common mode. The bias cells' lines turn up to five Metal3 tracks that run below the array from channel to channel, and vcm reaches both channels on TopMetal1 from the array's own vcm line.

Inside the array a vss line separates the driven lines from the phase bus. It continues beside the extended driven lines to both sides of the macro, so that p1 couples into each output as much as into its twin (note on the outputs' shield).

clk and rst_n_sync run between bpf_ctrl and clkgen on Metal4 risers west of both, away from the array. pd rises from its pin to bpf_ctrl, and a Metal3 track of its own below the bias tracks takes it west to clkgen and east to the top ends of both bias cells' pd risers. The vcm line passes over one edge of each OTA, where its coupling adds capacitance to one side of the OTA only. vcm is a fixed level, so it injects no charge.

## Supplies

The array's top-plate straps use TopMetal2 over the banks, so no supply strap crosses a bank. Two buses (vss and vdd, each 5 um of TopMetal1) run under the whole macro. Every block has a via stack to TopMetal2 on its own supply rails, and a TopMetal2 riser carries it down to its bus, where it lands on a TopVia2. The other bus is crossed without a via.

| block | vss and vdd reached at |
|---|---|
| sc_array | its substrate and well tie rails, at both ends of the switch rows |
| clkgen | its rails, joined on Metal1 to the array's tie rails at the abutment |
| ota | its Metal3 rails, at the edge that faces down |
| cmfb | its tie rails, run out on Metal1 to a free corner of the cell |
| bias_core, bias_start | their Metal3 supply risers; the vdd stacks step aside on TopMetal1 |
| bpf_ctrl | the feet of its TopMetal1 rings |

## Pins and LEF

Every pin of the top netlist is labelled on the macro's outline, with the schematic's name, over the end of its wire. Magic's `lef write -hide` writes the LEF, with the pins and one obstruction over the rest of the cell on every layer. `make pin-map` writes doc/pin_map.md from the LEF with layout/pin_map.py. views/bisphase_bandpass.v is a blackbox of the ports for placement and connectivity.

## LVS of the control logic

The flow resynthesises and buffers bpf_ctrl, so its routed netlist differs from the mapped netlist of `make build` (31 cells against 28 with the clock gate, with a clock tree of three buffers behind the gate and a hold delay). LVS takes the routed netlist: mk/macro.mk converts the flow's 6_final.v into build/macro/bpf_ctrl_routed.spice with rtl/bpf_ctrl_spice.py, and the filter's configuration simulates the same netlist. Both are synthesised from rtl/bpf_ctrl.sv.

## Checks and figures

`/usr/bin/time -v signoff run -j 2 signoff/macro.toml`, after `make macro macro-reduced` on the layout of this note, ended SIGNOFF PASS in 1081 s wall and 1674 s of user CPU, against the plan's 1,900 s for this configuration. DRC has zero errors, LVS matches against circuit/bisphase_bandpass.spice with every block's schematic and bpf_ctrl's routed netlist, the LEF check passes, and the fault macro_via (the TopVia2 of the start-up's vdd riser left out) fails LVS. The extraction gives 13,967 fF of wiring capacitance (bisphase_bandpass.wiring_fF). `python3 layout/rules.py build/macro/bisphase_bandpass.gds`, run on the macro before the power-down route, gave 17.96 um as the largest distance from N+ outside a well to a substrate tie (20 um allowed) and every space beside a wide line within its rule.

The output row (macro_output) simulates the whole extracted macro with its parallel fingers merged (`make macro-reduced`, 987 devices against Magic's 1473), with pd low and no input, and prints the bandpass differential output at the fourth once-a-clock sample after the hold, which is where the ring-down takes its sample before the pulse. In that run:

| corner | output_before_pulse_mv | transient (s, one core) |
|---|---|---|
| typical | +0.0007 | 574 |
| slow | -0.0348 | 557 |
| fast | -0.0186 | 489 |

The limit is 0.1 mV either way. In the same extraction every phase line couples into sa_p and sa_n alike, and into sb_p and sb_n alike, to the printed 0.001 fF (p2eb 2.60 fF into each of sa_p and sa_n, the largest). p1 couples 1.256 and 1.258 fF into bp_p and bp_n, and 2.835 and 2.836 fF into lp_p and lp_n.

The deck's run time was chosen on the macro before the power-down route, with a copy of the top netlist without its wire loads, at typical (`signoff sim ... macro_output --corner typical`, extracted layout). The clock starts at the end of the supply ramp (2 us) and rst_n is released at 2.27 us, 1 us and 3 us earlier than in the ring-down of that time, and the merged netlist is simulated, which together took the transient from 821 s to 441 s. The output moved by less than 0.03 uV.

| deck | netlist | time step | transient (s) | output (mV) |
|---|---|---|---|---|
| clock at 3 us, release at 5.27 us | Magic's | 5 ns | 821 | -0.001074 |
| clock at 2 us, release at 2.27 us | Magic's | 5 ns | 766 | -0.001050 |
| clock at 2 us, release at 2.27 us | Magic's | 10 ns | 727 | -0.001076 |
| clock at 2 us, release at 2.27 us | fingers merged | 5 ns | 441 | -0.001063 |
| clock at 2 us, release at 2.27 us | fingers merged | 10 ns | 544 | -0.001072 |

The 5 ns step of the ring-down is kept.

## Design failures

**The left CMFB's inputs left open.** The first match failed because the stubs to the mirrored CMFB started 0.3 um short of its lines (note on the CMFB stubs).

**Via3 endcaps at the channel slots (V3.c1).** The stubs ended on their slots' centres, which left the Via3 there without its Metal3 endcap (note on the Via3 endcaps).

**clkgen overlapping the array.** The power-down gating made clkgen 3.46 um wider, and its fixed origin pushed it into the array's substrate tie. It is now placed by its own outline (note on clkgen's abutment).

**One output nearer the phase lines than its twin.** Outside the array the extended driven lines had no vss line between them and the phase lines, and p1 coupled 3.95 fF into bp_n against 1.26 fF into bp_p. The vss line now runs on beside them (note on the outputs' shield).

## Pins of the control logic

The flow places bpf_ctrl's pins itself, and with the gated clock it moved all four of them, so that the macro's wires met none of the three inputs and its LVS failed ("port clk lacks 1 sg13_lv_nmos gate"). flow/bpf_ctrl/io.tcl now fixes the pins where the macro's wires meet them: clk and rst_n_sync on the block's east edge at y = 50.82 and 67.62 um, rst_n and pd on its west edge at 66.78 and 65.94 um (the block's own coordinates, mirrored east to west in the macro). With the gated block the macro's DRC, LVS, extraction and LEF checks pass (`signoff run signoff/macro.toml --only drc,lvs,pex,lef`).
