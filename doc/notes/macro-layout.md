# Macro: assembled layout

The hard macro is assembled by layout/bisphase_bandpass.tcl, which Magic runs in batch (`make macro`). It reads the GDS of every drawn block from build/layout and bpf_ctrl's routed GDS from the OpenROAD flow (`make control-flow`), places them as instances of the top cell bisphase_bandpass, joins them with straight straps from typed lists, and writes build/macro/bisphase_bandpass.gds and the LEF abstract build/macro/bisphase_bandpass.lef. The blocks are read after `gds readonly true`, so every block reaches the macro's GDS exactly as its own script or the flow wrote it. The macro is 1222.5 um wide and 532.6 um tall (651,100 um2), and its origin is the array's.

## Floorplan

The array stays in the middle with its own coordinates. Each OTA stands beside the end of its bank's summing-node header, turned so that its input edge faces the array and its output edge faces away, and its CMFB stands beyond the output edge. clkgen abuts the array's phase bus at its left end, so that clkgen's phase lines continue straight into the bus. bpf_ctrl sits below clkgen, and the bias cells below the array between the OTAs.

| instance | cell | orientation | origin (um) | lower-left corner (um) | size (um) |
|---|---|---|---|---|---|
| xarray | sc_array | as drawn | (0, 0) | (-40.1, 0) | 600.2 x 352.6 |
| xclock | clkgen | as drawn | (-148.74, 0) | (-150.34, 14) | 110.34 x 37.28 |
| xota_a | ota | mirrored about the diagonal (inputs east) | (-230, 132) | (-232.3, 54.3) | 185.2 x 155.4 |
| xota_b | ota | turned 90 degrees (inputs west) | (747.9, 132) | (565, 54.3) | 185.2 x 155.4 |
| xcmfb_a | cmfb | mirrored east to west | (-256.3, 103.5) | (-352.3, 103.5) | 98 x 54.2 |
| xcmfb_b | cmfb | as drawn | (774.2, 103.5) | (772.2, 103.5) | 98 x 54.2 |
| xbias_core | bias_core | as drawn | (200, -165) | (185.5, -164.75) | 128.34 x 125.41 |
| xbias_start | bias_start | as drawn | (327.5, -165) | (320, -164.75) | 33.5 x 26.08 |
| xctrl | bpf_ctrl | mirrored east to west | (-45, -150) | (-165, -150) | 120 x 120 |

Both OTAs sit at the same height, so the two integrators' summing-node and output wires have the same shapes.

## Wiring

The summing-node header lines (sa_p, sa_n, sb_p, sb_n on TopMetal1) run out of the array's ends and turn towards their OTA inputs, still on TopMetal1, and drop to Metal3 just outside the OTA. At each end the line of the upper header turns first, so that the two lines of one integrator never cross. They pass no phase line, no driven net and no other integrator's line. Their only neighbours are each other, vcm and the array's vss line, which they cross, so they need no shield.

Between each OTA and its CMFB a channel holds one Metal4 slot for each net that the pair exchanges with the rest of the macro: the four bias lines, both outputs, vbcm, vcm and the four phase lines of the CMFB. The pins reach their slots on Metal3 stubs, and the two outputs lie next to each other with bias lines on either side, away from the phase slots. The outputs drop to the array's driven lines (oa on the left, ob on the right), which run on to the pins on the macro's sides. The CMFBs take p1, p1b, p2 and p2b from the phase lines, which are extended from clkgen's open end on the left and from the array's right end. Every output and phase line crosses both lines of a pair alike, so their coupling is common mode. The bias cells' lines turn up to five Metal3 tracks that run below the array from channel to channel, and vcm reaches both channels on TopMetal1 from the array's own vcm line.

clk and rst_n_sync run between bpf_ctrl and clkgen on Metal4 beside bpf_ctrl's west edge, away from the array. The vcm line passes over one edge of each OTA, where its coupling adds capacitance to one side of the OTA only. vcm is a fixed level, so it injects no charge.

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

The flow resynthesises and buffers bpf_ctrl, so its routed netlist differs from the mapped netlist of `make build` (27 cells against 23, with a clock tree and hold buffers). LVS takes the routed netlist: mk/macro.mk converts the flow's 6_final.v into build/macro/bpf_ctrl_routed.spice with rtl/bpf_ctrl_spice.py. Both are the same logic of rtl/bpf_ctrl.sv.

## Checks and figures

## Design failures

**The left CMFB's inputs left open.** The first match failed because the stubs to the mirrored CMFB started 0.3 um short of its lines (note on the CMFB stubs).

**Via3 endcaps at the channel slots (V3.c1).** The stubs ended on their slots' centres, which left the Via3 there without its Metal3 endcap (note on the Via3 endcaps).
