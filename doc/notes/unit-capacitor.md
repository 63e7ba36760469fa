# Unit capacitor: 16 um kept

The unit capacitor stays at 16 um x 16 um (0.387 pF at typical, measured by the noise bench on one cap_cmim unit).

The OTA's input-referred white noise from .noise is 12.1 nV/rtHz at typical and 12.7 nV/rtHz at fast, which is an excess factor of 2.98 and 2.97 over the input pair's own channel noise (1 + (gm_top + gm_sink)/gm_in). These are scratch .noise runs of the OTA with its CMFB and bias, outside the project's benches. The noise bench (benches/noise.py) then puts the OTAs' sampled noise and the kT/C of the array through the filter's noise transfer:

| corner | kT/C alone | OTA share of the power | estimate, 93.75 to 106.25 kHz |
|---|---|---|---|
| typical | 139 uV | 197 % | 240 uV |
| slow | 117 uV | 194 % | 201 uV |
| fast | 160 uV | 204 % | 280 uV |

A 20 um unit lowers the kT/C power by 1.56 times, but it loads each OTA with 1.56 times the capacitance, so the same settling needs about 1.4 times the OTA current. With two OTAs at 162 uA each and 41 uA of bias, that is about 505 uA or 606 uW at typical, above the 600 uW limit. To first order the OTAs' sampled noise scales with the load as kT/C does, so the fast-corner estimate would fall from 280 uV to about 224 uV, still above the 200 uV stretch row. The binding power row therefore decides, and the unit stays at 16 um.
