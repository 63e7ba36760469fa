# OTA noise and swing: three attempts

## Symptom

The noise bench estimated 240, 203 and 277 uVrms at typical, slow and fast against the 200 uVrms of the specification's stretch row, and the OTA's gain held 60 dB over only 0.105 to 0.149 V of single-ended swing at three of the four 85 C, 1.08 V cases against the plan's 0.15 V. In both the OTAs' sampled noise was about twice the power of the array's kT/C.

## Where the noise comes from

`make noise-groups` runs the noise bench at one corner and then each of its four decks (each OTA in each phase, with its real load) again with every device's contribution printed. At the fast corner the OTA's integrated output noise divided as below with the OTA as it stood (percent of the power of each deck).

| deck | output noise (uVrms) | input pair | top sources | PMOS cascodes | vbn sinks | cmc sinks | cascode amplifiers | rest |
|---|---|---|---|---|---|---|---|---|
| A, phase 1 | 96.1 | 19.4 | 52.5 | 7.0 | 10.6 | 7.1 | 2.7 | 0.8 |
| A, phase 2 | 102.0 | 21.3 | 56.2 | 3.1 | 9.0 | 7.5 | 1.9 | 0.9 |
| B, phase 1 | 53.2 | 22.3 | 55.8 | 2.8 | 8.9 | 7.5 | 1.9 | 0.9 |
| B, phase 2 | 123.0 | 20.5 | 55.2 | 4.2 | 9.4 | 7.4 | 2.1 | 1.0 |

The top sources carry 60 uA each, twice the current of each input device, at a saturation voltage of about 0.16 V, so their gm is larger than the pair's. About a quarter of every deck's noise is the kit's induced gate noise, most of it from the top sources' 768 um2 gates. The bias lines add nothing measurable, because their noise is common mode.

The OTA's sampled noise power scales with its noise factor and not with its gm, since a larger gm widens the noise bandwidth by as much as it lowers the noise density. With only the input pair's noise the OTA share at fast would be about 40 % of the kT/C power, so a noiseless load would still give about 190 uVrms. A folded cascode whose top sources carry at least the pair's current in 0.2 V of headroom cannot come near that, so the stretch row is out of reach by the OTA alone at this unit capacitor. The supply power at typical is now 351 uW against 600 uW, which leaves room for a larger unit capacitor with more OTA current, a change of the array and not of the OTA.

## Attempts

Every figure is from the schematic OTA, CMFB and bias with the drawn array's extracted netlist where the bench holds the array. Noise is the noise bench (`signoff sim signoff/bisphase_bandpass.toml noise --corner X`), the swing is the OTA DC transfer at the 85 C, 1.08 V cases (`make ota-dc-crossings`), the gain and margins are ota_loop and cascode_loop at the three corners, the common mode is the OTA DC testbench's at the point of peak gain, and the current is the supply current of the OTA testbench (OTA, CMFB and bias) at typical.

| | as built | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|---|
| change | tail 60 uA, cascodes 30 uA, sinks 15 + 15 uA | tail 76 uA, cascodes 20 uA, sinks 7 uA on vbn and 13 uA on cmc | attempt 1 with every vbp device at half width | tail 90 uA, cascodes 13 uA, sinks 3.5 + 9 uA |
| noise, typical / slow / fast (uVrms) | 240 / 203 / 277 | 224 / 189 / 259 | 217 / 183 / 251 | 215 / 182 / 248 |
| OTA share of the kT/C power at fast | 198 % | 162 % | 145 % | 139 % |
| top sources / input pair in deck A, phase 2, at fast | 56 % / 21 % | 56 % / 27 % | 51 % / 30 % | 56 % / 31 % |
| swing at 60 dB, ss wcs / ss bcs / ff bcs / ff wcs (V) | 0.149 / 0.105 / 0.122 / 0.164 | 0.155 / 0.110 / 0.126 / 0.168 | 0.141 / 0.095 / 0.113 / 0.158 | 0.155 / 0.113 / 0.132 / 0.173 |
| DC gain, three corners (dB) | 67.8 to 70.6 | 70.7 to 73.2 | 68.9 to 72.4 | 72.7 to 75.3 |
| DC gain at 85 C and 1.08 V (dB) | 64.9 to 65.4 | 67.2 to 68.2 | 65.9 to 66.7 | 69.6 to 70.3 |
| worst phase margin, phase 1 (deg) | 82.1 | 78.8 | 80.0 | 74.0 |
| worst regulated cascode margin (deg) | 63.2 | 63.0 | 62.5 | 62.5 |
| common mode at peak gain, typical / slow / fast (mV) | +3.8 / +14.2 / -8.1 | +2.0 / +12.0 / -9.3 | +5.7 / +15.1 / -4.9 | -3.4 / +13.1 / -22.6 |
| supply current at typical (uA) | 158.8 | 159.3 | 161.3 | 159.7 |

Attempt 1 moves current from the cascode branches into the tail and keeps the top sources as they were, so the supply current does not change. The pair's gm rises by about a quarter and the sinks' falls by a third, which takes a sixth off the OTA's noise power and adds 3 dB of gain. The lower cascode current lowers the cascode's saturation voltage, which widens the swing by 4 to 6 mV. The cmc share carries most of the smaller sink current, because with an even split the sink current, now the difference between the top and half the tail, made the common mode move by 25 mV between slow and fast. A first cut with the sinks at 11 + 9 uA gave -21.5 mV at fast, and one with a 17.5 um cmc device gave -25.1 mV.

Attempt 2 halves the width of the top sources and of their replicas in the bias, to raise their saturation voltage and lower their gm. Their share falls only from 56 to 51 %, while the swing falls below the first build at every hot case, because the top source now leaves saturation first.

Attempt 3 moves more current into the tail. The noise falls by another 4 %, but the common mode now spans 36 mV between slow and fast in the DC testbench, against the 25 mV row, because the sink current is the difference of two currents that are each four to five times larger.

The ring-down at the slow corner ran on the extracted array with attempt 1 and with attempt 3 (`signoff sim signoff/bisphase_bandpass.toml ringdown --corner slow` on a copy of the tree with each OTA). With the fit as it stood both met every ring-down row, with f0 100.013 and 100.023 kHz, Q 7.904 and 7.919, peak gain -0.186 and -0.170 dB and 257 and 258 uW, so the starved cascode while slewing did not show in the figures.

## Fix

Attempt 1 is taken. Attempt 3 has the lowest noise, but its common-mode spread leaves no margin on the common-mode row. Neither the noise stretch row nor the swing at ss and ff with bcs passives at 85 C and 1.08 V is reached, and both stay on the pending list with the figures of attempt 1 and the best figures of the attempts (248 uVrms and 0.113 V, attempt 3).
