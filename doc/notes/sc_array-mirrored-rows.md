# sc_array: mirrored switch rows

The first drawn array placed the n-half switch row of each bank as the mirror image of the p-half row about the bank's centre line. Mirroring moved each gate as a whole but kept its inside unmirrored, so a net that sat on the lower source bar of its gate in the p half sat on the upper bar in the n half, next to the other end of the phase stubs. Every top-plate net therefore met the phase lines at other distances than its twin. The bus order added a second asymmetry of the same kind: the last driven line (oa_n) ran beside p1 over the whole row, while oa_p lay one line further away.

## Effect

A flat extraction of the drawn array with every coupling capacitance (`make array-coupling`, which runs layout/coupling.py) gave, among others, 2.020 fF from c1_p_right to p1eb against 1.418 fF from c1_n_right, 0.578 fF against 0.224 fF for cin_right, 2.600 fF from sa_p to p2eb against 1.642 fF from sa_n, and 1.158 fF from oa_p to p1 against 8.711 fF from oa_n. The ratios testbench with its three signal steps held at vcm, run at typical on that netlist, puts 2.246 fC of differential charge (sa_p minus sa_n) into integrator A every cycle. That is a fixed input offset which a symmetric circuit should not have. Integrator B gets none, because the unequal couplings of C_2 and C_3 cancel in the same summing node.

## Fix

layout/sc_array.tcl now draws the n-half row as the p-half row moved right by a whole number of unit pitches (140 um in bank A, 120 um in bank B), with every net replaced by its twin. A grounded Metal3 line separates the driven lines from the phase bus. The unit tests run the layout script with Magic's commands recorded and check that every gate, riser, strap and device of the n-half row, from the line under the phase bus up to the headers, is the p-half row translated.

## Result

The same command on the new layout gives the figures below, from the extracted layout at typical. The full table by phase line is in the note on the sc_array layout.

| figure | mirrored rows | translated rows |
|---|---|---|
| largest p-to-n difference of one phase line into a pair of twin nets | 7.553 fF (p1 into oa) | 0.0017 fF (p1 into oa) |
| twin pairs that differ by more than 0.005 fF on any phase line | 61 | none |
| differential charge per cycle into integrator A | 2.246 fC | 0.0011 fC |
| differential charge per cycle into integrator B | 0.0000 fC | -0.0005 fC |
