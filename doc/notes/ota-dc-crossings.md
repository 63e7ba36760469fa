# OTA DC transfer at the crossings

The OTA, its CMFB (held in phase 2) and the bias block are swept open loop in benches/ota_dc.sp. The differential input is stepped by 4 uV over +/-4 mV on inp, and the small-signal gain is the slope of the differential output. The swing is the single-ended output excursion about vcm over which that gain stays at 60 dB or more. The cmc node has no DC path in a held phase, so the testbench sets the switched-capacitor steady state (cmc = vocm - (vcm - vbcm)) through a choke. `make ota-dc-crossings` runs the two crossings below directly in ngspice on one thread, with the sg13_lv corner models and bcs passives, and writes build/ota_dc_crossings/summary.txt.

## Results

The figures below are for the first OTA (unregulated NMOS cascodes, rppd reference) and the two crossings that the target then ran. The OTA as it stands and the seven cases that the target now runs are in the notes on the OTA gain at 85 C and 1.08 V and on the crossings.

| case | process | temperature | supply | passives | peak gain | swing at 60 dB | status |
|---|---|---|---|---|---|---|---|
| typical | tt | 27 C | 1.20 V | typ | 62.3 dB | 0.218 V | pass |
| slow | ss | -40 C | 1.08 V | wcs | 62.3 dB | 0.176 V | pass |
| fast | ff | 85 C | 1.32 V | bcs | 62.0 dB | 0.153 V | pass |
| ss_85c_1v08 | ss | 85 C | 1.08 V | bcs | 56.0 dB | none | fail |
| ff_85c_1v08 | ff | 85 C | 1.08 V | bcs | 57.7 dB | none | fail |

The requirement is 60 dB over 0.15 V single-ended. The three signoff corners were run with the same deck outside the make target.

## Failures

Both hot, low-supply crossings miss 60 dB even at the operating point. The reference current is proportional to absolute temperature and rises further with bcs rppd, so the branch currents are about 1.5 times typical at ss, 85 C. The saturation voltages then reach 0.16 to 0.19 V on all four output devices, which leaves too little of 1.08 V for the NMOS cascode and sink to reach their intrinsic gain. At ff, 85 C and 1.08 V the NMOS cascode (gm/gds about 33) and the sink set the limit. A regulated NMOS cascode or a reference with a flatter temperature law would be needed to meet these cases, and neither is in the first circuit.
