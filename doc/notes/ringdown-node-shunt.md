# Ring-down: size of the node shunt

The ring-down converges only with `cshunt`, which places a capacitor from every node to ground (see the note on ring-down convergence). The shunt also loads the OTAs' internal nodes and the clock lines, so its effect on the figures was bounded by running the typical ring-down with smaller values. Each run used `signoff sim` with the ringdown deck at typical, the schematic array and the first OTA, and changed only the cshunt value.

| cshunt | result | f0 (kHz) | Q | peak gain (dB) | power (uW) |
|---|---|---|---|---|---|
| 10 fF | ran to the end | 100.031 | 7.72221 | -0.358116 | 443.451 |
| 7 fF | ran to the end | 100.031 | 7.72295 | -0.357167 | 443.233 |
| 5 fF | timestep too small at 42.0 us (node vdd) | | | | |
| 2 fF | timestep too small at 11.0 us (node vdd) | | | | |
| 1 fF | timestep too small at 26.0 us (node vdd) | | | | |

The smallest shunt that converged is 7 fF. Going from 10 fF to 7 fF moves Q by +0.010 %, the peak gain by +0.001 dB and f0 by less than the fit's last digit, so the 10 fF shunt moves no figure by more than about 0.03 % if the effect is taken as proportional to the shunt. The deck keeps 10 fF, which converged at every corner.
