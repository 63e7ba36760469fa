# sc_array: drawn array

The array is drawn by layout/sc_array.tcl, which Magic runs in batch (`make layout`) to write build/layout/sc_array.gds with the top cell sc_array. The script places the kit's cap_cmim, sg13_lv_nmos and sg13_lv_pmos generators from two placement maps and joins them with straight straps.

![drawn array](../sc_array_layout.png)

## Banks

Both banks use a 20 um pitch and a full ring of dummies. Bank A is 13 x 12 units and bank B 11 x 10. Inside the ring the n-half unit of each place is the point image of the p-half unit through the bank's centre (upper case for the p half in the maps, lower case for the n half). The units of both halves are spread over the whole inner field and interleaved, so that each half's branch capacitors share a centroid with that half's integrating capacitor, and a linear gradient in either direction moves each capacitor with its integrating capacitor. Each half of C_in is a pair that is symmetric about bank A's centre by itself: cin_p takes the two middle units of the centre column and cin_n a diagonal pair beside them. The four spare inner units of bank B are dummies, also placed as two point-symmetric pairs.

Each column has four straps of each layer and one of them serves the ring's dummies, so a column may hold units of at most three capacitor nets. The maps were found by a seeded random search over point-symmetric maps that kept to this limit and preferred unlike neighbours. The search is not part of the project, and the unit tests check every property of the maps.

Bank B meets a common centroid exactly. In bank A the counts do not allow it. C_A has 29 units a half and the centre lies between two rows, so the row offsets of C_A's units cannot sum to zero and its centroid lies at least 10/29 um off the centre along the columns. Across the columns, the inner columns at an odd distance from the centre column hold 58 units of C_A and C_1, 29 of each half, so C_A or C_1 of each half keeps an odd column moment and lies at least 20/29 um off. The maps give C_A both offsets and place C_1 and C_in on the centre.

| capacitor | centroid of the p half from the bank's centre (um) | offset from its integrating capacitor (um) | mirrored-row maps (um) |
|---|---|---|---|
| C_A | (-0.69, -0.34) | | |
| C_1 | (0, 0) | 0.77 | 11.1 |
| C_in | (0, 0) | 0.77 | 52.1 |
| C_B | (0, 0) | | |
| C_2 | (0, 0) | 0 | 21.1 |
| C_3 | (0, 0) | 0 | 18.9 |

The n half is the point image, so its offsets are the same. The tests hold bank A within 0.8 um and bank B exactly.

Top plates (TopMetal1) are joined by vertical TopMetal2 straps over the units, and bottom plates (Metal5) by vertical Metal4 straps under them. The p-half nets of a column take its straps from the left and the n-half nets from the right, with the spare straps between them, so twin straps never lie side by side and the straps of each column are the point image of those of its twin column. Spare straps carry vcm on TopMetal2 and vss on Metal4, so every unit has the same straps across it. A grounded Metal5 strip fills each gap between unit rows, which shields the TopMetal2 straps from the Metal4 straps where no plate lies between them. The dummies connect between vcm and vss.

Below each bank lie two headers. The bottom-plate header (Metal3 lines) is nearer the bank and is covered by a grounded Metal5 plate. The top-plate header (TopMetal1 lines) is nearer the switches. A bottom-plate riser that crosses the top-plate header runs under a grounded Metal5 strip. Outside the gates, no top-plate strap crosses a driven net or a phase line without a vss-tied layer between them.

## Switch row

One row of transmission gates runs below both banks. The four gates of a branch and half sit side by side, and each pair of neighbouring gates shares the riser of the net between them. The n-half row of each bank is the p-half row moved right by a whole number of pitches (140 um in bank A, 120 um in bank B), with every net replaced by its twin, so every net meets each phase line exactly as its twin does and clock coupling stays common mode. A mirrored row does not, because the gates' inside is not mirrored with them (see the note on the mirrored switch rows). The risers of bottom-plate nets stand in the gaps between unit columns, clear of the Metal4 straps.

Below the NMOS devices run the substrate tie, the phase bus (Metal3, p1 to rstb), a vss line and the driven input and output lines (in, oa and ob on Metal3). The vss line keeps the top driven line (oa_n) from running beside p1 alone. The riser of a driven net ends on its own line below the vss line, so twin risers differ in length only there, away from the phase bus. The PMOS devices share one n-well with a well tie along its top edge. No top-plate strap uses Metal3. Inside each gate the PMOS gate line passes under the NMOS device's upper Metal3 bar (0.3 x 0.5 um), which on a p1e or p2e gate belongs to a top-plate net.

| gate | devices | fingers x width | branches |
|---|---|---|---|
| sc_tg48 | sg13_lv_nmos, sg13_lv_pmos | 8 x 6 um | C_1 |
| sc_tg16 | sg13_lv_nmos, sg13_lv_pmos | 4 x 4 um | C_2, C_3 |
| sc_tg4 | sg13_lv_nmos, sg13_lv_pmos | 1 x 4 um | C_in |
| sc_tg2 | sg13_lv_nmos, sg13_lv_pmos | 1 x 2 um | integrator reset |

Every port of the schematic is labelled on metal in the top cell: the phase lines, in, oa and ob on Metal3, the summing nodes and vcm on TopMetal1, vdd on the well tie and vss on the substrate tie.

## Results

The figures of the present layout come from `signoff run -j 2 signoff/sc_array.toml` (SIGNOFF PASS). Those of the layout with mirrored rows (commit a3abd07) are as this note recorded them then, from `signoff run signoff/sc_array.toml --only drc,lvs,pex,faults -j 2` and `--only pex,spec`.

| figure | value | mirrored rows | source |
|---|---|---|---|
| area (sc_array.area_um2) | 211,630 um2 (600.2 x 352.6 um) | same | layout |
| DRC | zero errors | zero errors | layout |
| LVS | match | match | layout |
| wiring capacitance (sc_array.wiring_fF) | 8425 fF | 8021 fF | extracted layout, capacitance only |
| via fault array_via | caught by lvs | caught by lvs | layout with the patch |

The ratios testbench at typical, nominal, with `signoff sim signoff/sc_array.toml ratios --corner typical --samples 0` (and `--schematic` for the schematic):

| ratio | schematic | extracted layout | shift | mirrored rows, extracted |
|---|---|---|---|---|
| alpha1 | 0.82757 | 0.82753 | -0.005 % | 0.82776 |
| alpha2 | 0.44444 | 0.44421 | -0.052 % | 0.44464 |
| alpha3 | 0.44441 | 0.44404 | -0.083 % | 0.44447 |
| alpha_in | 0.068964 | 0.068976 | +0.017 % | 0.068967 |

The mismatch rows on the extracted array, 30 samples at typical, from the same `signoff run`:

| row | sigma/mean | mirrored rows | limit |
|---|---|---|---|
| alpha1_sigma | 0.000101 | 0.000126 | 0.0025 |
| alpha2_sigma | 0.000152 | 0.000199 | 0.0025 |
| alpha3_sigma | 0.000202 | 0.000202 | 0.0025 |

Most of the wiring capacitance lies between vss and the driven nets, bottom plates and phase lines, and between top-plate nets and vcm or other top-plate nets, none of which moves charge into a summing node. The largest couplings from a top-plate net to a driven net are the fringe of each unit's own plates (about 1.2 fF a unit, which scales with the count and leaves the ratios alone) and a few fF between a top plate and a neighbour's bottom plate. With the halves interleaved, some of these neighbours belong to the other half (3.6 fF from sa_p to oa_n), which counts against the capacitor in the differential circuit and moves the ratios by under 0.09 %.

Interleaving the halves also puts twin nets beside each other, which makes up most of the wiring capacitance added since the mirrored rows. The table gives the capacitance between the p-half and n-half nets of each group, from the same flat extractions as the phase-line table below. Between the summing nodes of integrator A (with the C_1 and C_in top plates that join them in phase 2) it adds 0.41 pF to each side in the differential circuit, which lowers integrator A's feedback factor in phase 2 by about 2 %. Between oa_p and oa_n it adds 0.24 pF to each side of OTA A's load. Both slow the settling of integrator A slightly. The whole-filter ring-down on this array will show by how much, and it was not run with this layout here.

| nets, p half against n half | translated rows (fF) | mirrored rows (fF) |
|---|---|---|
| sa, c1_right and cin_right | 366 | 162 |
| sb, c2_right and c3_right | 247 | 111 |
| oa | 172 | 53 |
| ob | 90 | 56 |

## Phase-line coupling

The table lists every phase line that couples unequally (by more than 0.005 fF) into a pair of twin nets in either layout, from a flat extraction of each layout with every coupling capacitance (`make array-coupling`, which draws the layout of commit a3abd07 again beside the present one and runs layout/coupling.py). Before is the layout with mirrored rows and after the present one. The last rows give the differential charge (p minus n) that the ratios testbench, with its three signal steps held at vcm, puts into each integrator every cycle at typical on that netlist. Both are from the extracted layout. After the change no twin pair differs by more than 0.0017 fF on any phase line.

| phase line | twin nets | before p (fF) | before n (fF) | after p (fF) | after n (fF) |
|---|---|---|---|---|---|
| p1 | c1_p_left, c1_n_left | 1.360 | 1.405 | 1.360 | 1.360 |
| p1 | c2_p_left, c2_n_left | 0.617 | 0.637 | 0.617 | 0.617 |
| p1 | c3_p_left, c3_n_left | 0.637 | 0.616 | 0.637 | 0.637 |
| p1 | cin_p_left, cin_n_left | 0.167 | 0.153 | 0.167 | 0.167 |
| p1 | in_p, in_n | 0.371 | 0.495 | 0.361 | 0.361 |
| p1 | oa_p, oa_n | 1.158 | 8.711 | 1.138 | 1.139 |
| p1 | ob_p, ob_n | 2.735 | 2.749 | 2.718 | 2.719 |
| p1b | c1_p_left, c1_n_left | 1.991 | 1.418 | 1.991 | 1.991 |
| p1b | c2_p_left, c2_n_left | 1.089 | 0.661 | 1.089 | 1.089 |
| p1b | c3_p_left, c3_n_left | 0.661 | 1.078 | 0.661 | 0.661 |
| p1b | cin_p_left, cin_n_left | 0.578 | 0.224 | 0.578 | 0.578 |
| p1b | in_p, in_n | 0.441 | 0.812 | 0.441 | 0.441 |
| p1b | oa_p, oa_n | 1.087 | 1.546 | 1.087 | 1.088 |
| p1b | ob_p, ob_n | 3.290 | 3.145 | 3.145 | 3.145 |
| p1e | c1_p_right, c1_n_right | 1.369 | 1.405 | 1.369 | 1.369 |
| p1e | c2_p_right, c2_n_right | 0.615 | 0.637 | 0.615 | 0.615 |
| p1e | c3_p_right, c3_n_right | 0.637 | 0.615 | 0.637 | 0.637 |
| p1e | cin_p_right, cin_n_right | 0.167 | 0.153 | 0.167 | 0.167 |
| p1eb | c1_p_left, c1_n_left | 0.000 | 0.050 | 0.000 | 0.000 |
| p1eb | c1_p_right, c1_n_right | 2.020 | 1.418 | 2.020 | 2.020 |
| p1eb | c2_p_left, c2_n_left | 0.000 | 0.023 | 0.000 | 0.000 |
| p1eb | c2_p_right, c2_n_right | 1.067 | 0.661 | 1.067 | 1.067 |
| p1eb | c3_p_left, c3_n_left | 0.023 | 0.000 | 0.023 | 0.023 |
| p1eb | c3_p_right, c3_n_right | 0.661 | 1.067 | 0.661 | 0.661 |
| p1eb | cin_p_right, cin_n_right | 0.578 | 0.224 | 0.578 | 0.578 |
| p1eb | sa_p, sa_n | 0.050 | 0.000 | 0.050 | 0.050 |
| p2 | c1_p_left, c1_n_left | 1.405 | 1.369 | 1.405 | 1.405 |
| p2 | c2_p_left, c2_n_left | 0.637 | 0.615 | 0.637 | 0.637 |
| p2 | c3_p_left, c3_n_left | 0.615 | 0.637 | 0.615 | 0.615 |
| p2 | cin_p_left, cin_n_left | 0.153 | 0.167 | 0.153 | 0.153 |
| p2b | c1_p_left, c1_n_left | 1.418 | 2.020 | 1.418 | 1.418 |
| p2b | c1_p_right, c1_n_right | 0.050 | 0.000 | 0.050 | 0.050 |
| p2b | c2_p_left, c2_n_left | 0.661 | 1.067 | 0.661 | 0.661 |
| p2b | c2_p_right, c2_n_right | 0.023 | 0.000 | 0.023 | 0.023 |
| p2b | c3_p_left, c3_n_left | 1.067 | 0.661 | 1.067 | 1.067 |
| p2b | c3_p_right, c3_n_right | 0.000 | 0.023 | 0.000 | 0.000 |
| p2b | cin_p_left, cin_n_left | 0.224 | 0.578 | 0.224 | 0.224 |
| p2b | oa_p, oa_n | 0.413 | 0.436 | 0.413 | 0.413 |
| p2b | ob_p, ob_n | 0.671 | 0.643 | 0.643 | 0.643 |
| p2e | c1_p_right, c1_n_right | 1.405 | 1.369 | 1.405 | 1.405 |
| p2e | c2_p_right, c2_n_right | 0.637 | 0.615 | 0.637 | 0.637 |
| p2e | c3_p_right, c3_n_right | 0.615 | 0.637 | 0.615 | 0.615 |
| p2e | cin_p_right, cin_n_right | 0.153 | 0.167 | 0.153 | 0.153 |
| p2e | sa_p, sa_n | 1.536 | 1.558 | 1.536 | 1.536 |
| p2eb | c1_p_right, c1_n_right | 1.418 | 2.020 | 1.418 | 1.418 |
| p2eb | c2_p_right, c2_n_right | 0.661 | 1.067 | 0.661 | 0.661 |
| p2eb | c3_p_right, c3_n_right | 1.067 | 0.661 | 1.067 | 1.067 |
| p2eb | cin_p_right, cin_n_right | 0.224 | 0.578 | 0.224 | 0.224 |
| p2eb | ob_p, ob_n | 0.621 | 0.631 | 0.621 | 0.621 |
| p2eb | sa_p, sa_n | 2.600 | 1.642 | 2.600 | 2.600 |
| rst | oa_p, oa_n | 0.605 | 0.549 | 0.605 | 0.605 |
| rst | ob_p, ob_n | 0.813 | 0.756 | 0.813 | 0.813 |
| rst | sa_p, sa_n | 0.137 | 0.149 | 0.137 | 0.137 |
| rst | sb_p, sb_n | 0.137 | 0.150 | 0.137 | 0.137 |
| rstb | c2_p_left, c2_n_left | 0.049 | 0.064 | 0.049 | 0.049 |
| rstb | c3_p_left, c3_n_left | 0.064 | 0.054 | 0.064 | 0.064 |
| rstb | in_p, in_n | 0.267 | 0.238 | 0.267 | 0.267 |
| rstb | oa_p, oa_n | 0.875 | 0.740 | 0.875 | 0.875 |
| rstb | ob_p, ob_n | 1.098 | 1.012 | 1.142 | 1.142 |
| rstb | sa_p, sa_n | 0.289 | 0.490 | 0.289 | 0.289 |
| rstb | sb_p, sb_n | 0.339 | 0.468 | 0.339 | 0.339 |

| charge per cycle, p minus n (fC) | before | after |
|---|---|---|
| into integrator A | 2.2463 | 0.0011 |
| into integrator B | 0.0000 | -0.0005 |

## Design failures

**Mirrored switch rows.** The n-half rows were drawn mirrored, which put 2.246 fC of differential clock charge into integrator A every cycle. They are now translated (see the note on the mirrored switch rows).

**Switches 8 times too wide.** The first trial drew the 48 um gate as eight fingers of 48 um each. The kit's Magic generator takes w as the width of one finger, while the netlist and the kit's SPICE conversion give the total. The script now passes the finger width (6 um for 8 fingers, 4 um for 4 fingers).

**Stale cells in the trial.** A second trial run read the .mag file that the first had saved, found none of its generated subcells, and failed to write the GDS. The script saves no .mag file, and `make layout` runs Magic in a fresh folder under build/layout/.

**N-well tie at the well's edge (NW.d, NW.e).** The well tie ran to the very end of the n-well, so N+ Activ touched the well's edge. The tie now stops 1 um inside the well at both ends.

**Notches at the gate contacts (M2.b, M2.d).** The generator's gate contact bar is a comb of Metal2 pads on a thinner bar. A 0.3 um gate stub that landed between two pads left 5 nm notches, and the single-finger devices' upper bar was below the Metal2 minimum area. Both bars of every device are now filled with a full Metal2 rectangle.
