# sc_array: drawn array

The array is drawn by layout/sc_array.tcl, which Magic runs in batch (`make layout`) to write build/layout/sc_array.gds with the top cell sc_array. The script places the kit's cap_cmim, sg13_lv_nmos and sg13_lv_pmos generators from two placement maps and joins them with straight straps.

![drawn array](../sc_array_layout.png)

## Banks

Both banks use a 20 um pitch and a full ring of dummies. Bank A is 13 x 12 units and bank B 11 x 10. In the inner field the p-half of each capacitor sits on the left, and its n-half is the point image through the bank's centre, so a linear gradient in either direction moves each capacitor and its integrating capacitor together. Within a half, C_A and C_1 (and C_B with C_2 and C_3) alternate as a checkerboard. Each half of C_in is a pair that is symmetric about bank A's centre by itself: cin_p takes the two middle units of the centre column and cin_n a diagonal pair beside them. The four spare inner units of bank B are dummies.

Top plates (TopMetal1) are joined by vertical TopMetal2 straps over the units, and bottom plates (Metal5) by vertical Metal4 straps under them. Every column carries four straps of each layer. Spare straps carry vcm on TopMetal2 and vss on Metal4, so every unit has the same straps across it. A grounded Metal5 strip fills each gap between unit rows, which shields the TopMetal2 straps from the Metal4 straps where no plate lies between them. The dummies connect between vcm and vss.

Below each bank lie two headers. The bottom-plate header (Metal3 lines) is nearer the bank and is covered by a grounded Metal5 plate. The top-plate header (TopMetal1 lines) is nearer the switches. A bottom-plate riser that crosses the top-plate header runs under a grounded Metal5 strip. Outside the gates, no top-plate strap crosses a driven net or a phase line without a vss-tied layer between them.

## Switch row

One row of transmission gates runs below both banks. The four gates of a branch and half sit side by side, and each pair of neighbouring gates shares the riser of the net between them. The n-half row is the mirror image of the p-half row about the bank's centre line. The risers of bottom-plate nets stand in the gaps between unit columns, clear of the Metal4 straps. Below the NMOS devices run the substrate tie, the phase bus (Metal3, p1 to rstb) and the driven input and output lines (in, oa and ob on Metal3). The PMOS devices share one n-well with a well tie along its top edge. No top-plate strap uses Metal3. Inside each gate the PMOS gate line passes under the NMOS device's upper Metal3 bar (0.3 x 0.5 um), which on a p1e or p2e gate belongs to a top-plate net.

| gate | devices | fingers x width | branches |
|---|---|---|---|
| sc_tg48 | sg13_lv_nmos, sg13_lv_pmos | 8 x 6 um | C_1 |
| sc_tg16 | sg13_lv_nmos, sg13_lv_pmos | 4 x 4 um | C_2, C_3 |
| sc_tg4 | sg13_lv_nmos, sg13_lv_pmos | 1 x 4 um | C_in |
| sc_tg2 | sg13_lv_nmos, sg13_lv_pmos | 1 x 2 um | integrator reset |

Every port of the schematic is labelled on metal in the top cell: the phase lines, in, oa and ob on Metal3, the summing nodes and vcm on TopMetal1, vdd on the well tie and vss on the substrate tie.

## Results

| figure | value | source | command |
|---|---|---|---|
| area | 211,630 um2 (600.2 x 352.6 um) | layout | `signoff run signoff/sc_array.toml --only drc,lvs,pex,faults -j 2` |
| DRC | zero errors | layout | same |
| LVS | match | layout | same |
| wiring capacitance (sc_array.wiring_fF) | 8021 fF | extracted layout, capacitance only | same |
| via fault array_via | caught by lvs | layout with the patch | same |

The ratios bench at typical, nominal, with `signoff sim signoff/sc_array.toml ratios --corner typical --samples 0 -j 1` (and `--schematic` for the schematic):

| ratio | schematic | extracted layout | shift |
|---|---|---|---|
| alpha1 | 0.82757 | 0.82776 | +0.023 % |
| alpha2 | 0.44444 | 0.44464 | +0.045 % |
| alpha3 | 0.44441 | 0.44447 | +0.014 % |
| alpha_in | 0.068964 | 0.068967 | +0.004 % |

The mismatch rows on the extracted array, 30 samples at typical, with `signoff run signoff/sc_array.toml --only pex,spec -j 2`. `signoff sim signoff/sc_array.toml ratios --corner typical --samples 30 -j 2` gives the same figures.

| row | sigma/mean | limit |
|---|---|---|
| alpha1_sigma | 0.000126 | 0.0025 |
| alpha2_sigma | 0.000199 | 0.0025 |
| alpha3_sigma | 0.000202 | 0.0025 |

Most of the wiring capacitance lies between vss and the driven nets, bottom plates and phase lines (3.2 pF), and between top-plate nets and vcm or other top-plate nets (2.2 pF), none of which moves charge into a summing node. The largest couplings from a top-plate net to a driven net are the fringe of each unit's own plates (about 1.2 fF a unit, which scales with the count and leaves the ratios alone) and 3.7 fF from sa_p to c1_p_left and from c1_p_right to oa_p (the same on the n half), where the checkerboard puts a top plate beside a neighbour's bottom plate. Each of these is under 0.05 % of its capacitor.

## Design failures

**Switches 8 times too wide.** The first trial drew the 48 um gate as eight fingers of 48 um each. The kit's Magic generator takes w as the width of one finger, while the netlist and the kit's SPICE conversion give the total. The script now passes the finger width (6 um for 8 fingers, 4 um for 4 fingers).

**Stale cells in the trial.** A second trial run read the .mag file that the first had saved, found none of its generated subcells, and failed to write the GDS. The script saves no .mag file, and `make layout` runs Magic in a fresh folder under build/layout/.

**N-well tie at the well's edge (NW.d, NW.e).** The well tie ran to the very end of the n-well, so N+ Activ touched the well's edge. The tie now stops 1 um inside the well at both ends.

**Notches at the gate contacts (M2.b, M2.d).** The generator's gate contact bar is a comb of Metal2 pads on a thinner bar. A 0.3 um gate stub that landed between two pads left 5 nm notches, and the single-finger devices' upper bar was below the Metal2 minimum area. Both bars of every device are now filled with a full Metal2 rectangle.
