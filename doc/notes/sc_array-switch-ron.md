# sc_array: switch resistance at the slow corner

The branch switches are transmission gates sized so that 2 Ron C stays at 27 ns at the slow corner (ss, 1.08 V, -40 C, capacitors wcs). The sizing point was 0.6 V, where the 48 um gate of C_1 measures 1.31 kOhm and 2 Ron C on C_1 (10.2 pF at wcs) is 26.7 ns.

A DC sweep of the gates alone, with 1 mV across each, shows that the slow corner does not hold this figure over the signal range (0.45 to 0.75 V). Both devices are close to threshold there, so Ron peaks sharply just below vcm.

| corner | Ron of 48 um at 0.6 V | worst Ron in 0.45 to 0.75 V | at |
|---|---|---|---|
| typical | 105 Ohm | 139 Ohm | 0.69 V |
| slow | 1.31 kOhm | 1.96 kOhm | 0.57 V |
| fast | 35 Ohm | 50 Ohm | 0.745 V |

The 16 um and 4 um gates scale with width, so the C_2, C_3 and C_in branches have the same time constants as C_1.

Only the phase 1 gate on the source side (p1) sees the signal. The gates on the right plate and the phase 2 gate on the left plate sit at vcm, so the transfer in phase 2 keeps 26.7 ns. Sampling in phase 1 charges through one gate at the worst voltage and one at vcm, which gives 33 ns on C_1 at the slow corner (40 ns with both gates at the worst voltage).

The sizes are unchanged so far. Making only the p1 gates 1.5 times wider (72, 24, 24 and 6 um) brings the sampling path back to 27 ns at 0.57 V, and it raises the load on p1 and p1b from 168 um to 252 um of gate per line. That change also needs the clock generator's p1 drivers resized, so it waits for a ring-down at the slow corner that shows whether the longer sampling time costs settling.
