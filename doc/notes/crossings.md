# Blocks at the crossings of supply, temperature and passives

Each block's shortest testbench is run once, outside CI, at the crossings that the specification's supply, temperature and passive ranges allow. Three crossings keep a signoff corner's own passives and are reached with `signoff sim ... --at temp=T --at vdd=V`. For the two passive crossings the decks of the matching hot, low-supply run are copied with their cells file and .spiceinit, the kit's resistor, capacitor and HBT sections are swapped, and the copies run in ngspice with the same post scripts. ss devices take bcs passives, because bcs rsil raises the branch currents and 85 C and 1.08 V leave them the least headroom. ff devices take wcs passives, where the lowest gm meets the largest capacitors.

| crossing | process | temperature | supply | passives | run as |
|---|---|---|---|---|---|
| slow_cold | ss | -40 C | 1.08 V | wcs | signoff sim, slow corner |
| ff_hot_low_supply | ff | 85 C | 1.08 V | bcs | signoff sim, fast corner |
| ss_hot_low_supply | ss | 85 C | 1.08 V | wcs | signoff sim, slow corner |
| ss_bcs_hot_low_supply | ss | 85 C | 1.08 V | bcs | copied decks of ss_hot_low_supply |
| ff_wcs_hot_low_supply | ff | 85 C | 1.08 V | wcs | copied decks of ff_hot_low_supply |

`make crossings` runs every bench at every crossing, and the OTA DC transfer through `make ota-dc-crossings`, and writes one line for each bench and crossing to summary.txt in its folder. A bench that prints nothing, or whose simulation or post script fails, gets the line "no figure", and the target then fails once the whole summary is written. The signoff runs' lines carry the figures that signoff sim printed (five significant digits), and the copies' lines carry the bench's own digits.

## Source of the figures

Every figure in the result tables was printed by one run of `make crossings` on 2026-12-24, with the regulated-cascode OTA, the rsil reference and the sinks split evenly between vbn and cmc, apart from the f0 and Q shifts computed from its ratios. The OTA's 40 fF compensation of its cascode amplifiers was added after this run. It changes no DC figure and moved the phase margins of ota_loop by less than 0.1 deg at the signoff corners. The figures are from the schematic, except that the ota_loop, clkgen and ratios testbenches simulate the extracted layout of sc_array, whose cells file begins with "sc_array, extracted by Magic". The passive copies reuse those cells files. Their cap_cmim units follow the swapped capacitor section, while the extracted wiring capacitors are fixed values. The startup and bpf_ctrl testbenches contain no array, and the OTA DC transfer runs hand-made decks of the ota, cmfb and bias schematics. Nothing here is from the model.

## OTA DC transfer

The OTA must give at least 60 dB over a 0.15 V single-ended swing at every corner. The three signoff corners are listed with the crossings, and slow is the slow_cold crossing.

| case | process | temperature | supply | passives | peak gain | swing at 60 dB | output common mode against vcm | status |
|---|---|---|---|---|---|---|---|---|
| typical | tt | 27 C | 1.20 V | typ | 70.8 dB | 0.302 V | +3.8 mV | met |
| slow (slow_cold) | ss | -40 C | 1.08 V | wcs | 68.5 dB | 0.233 V | +14.2 mV | met |
| fast | ff | 85 C | 1.32 V | bcs | 71.9 dB | 0.328 V | -8.1 mV | met |
| ss_85c_1v08 (ss_hot_low_supply) | ss | 85 C | 1.08 V | wcs | 66.3 dB | 0.149 V | +3.4 mV | swing missed |
| ss_bcs_85c_1v08 (ss_bcs_hot_low_supply) | ss | 85 C | 1.08 V | bcs | 64.0 dB | 0.105 V | +5.7 mV | swing missed |
| ff_85c_1v08 (ff_hot_low_supply) | ff | 85 C | 1.08 V | bcs | 65.2 dB | 0.122 V | -6.7 mV | swing missed |
| ff_wcs_85c_1v08 (ff_wcs_hot_low_supply) | ff | 85 C | 1.08 V | wcs | 67.5 dB | 0.164 V | -9.5 mV | met |

The gain at the operating point holds 60 dB at every case, but the swing is missed at three of the four hot, low-supply cases. The cause and the attempts are in the note on the OTA gain at 85 C and 1.08 V. This is open.

## OTA loops

The ota_loop testbench loads each OTA with its array in each phase. The phase margins must be at least 60 deg (the specification's row), the DC gain at least 60 dB, and the output common mode within 25 mV of vcm (the project's own rows).

| crossing | phase margin, phase 1 | phase margin, phase 2 | phase margin, CMFB | DC gain | common-mode error | status |
|---|---|---|---|---|---|---|
| slow_cold | 86.8 deg | 107.3 deg | 103.9 deg | 67.8 dB | 13.7 mV | met |
| ff_hot_low_supply | 85.3 deg | 88.6 deg | 94.1 deg | 64.9 dB | 6.4 mV | met |
| ss_hot_low_supply | 96.1 deg | 96.9 deg | 95.1 deg | 65.4 dB | 3.3 mV | met |
| ss_bcs_hot_low_supply | 95.1 deg | 98.4 deg | 95.9 deg | 63.8 dB | 5.5 mV | met |
| ff_wcs_hot_low_supply | 86.4 deg | 89.0 deg | 93.4 deg | 66.4 dB | 9.1 mV | met |

## Reference start-up

The startup testbench ramps the supply of the bias block, loaded by both OTAs, from 0 V in 10 us and in 1 ms. The reference must settle within 20 us of the supply reaching 90 % of vdd (the specification's row).

| crossing | settle time | status |
|---|---|---|
| slow_cold | 1.10 us | met |
| ff_hot_low_supply | 0.76 us | met |
| ss_hot_low_supply | 0.28 us | met |
| ss_bcs_hot_low_supply | 0.42 us | met |
| ff_wcs_hot_low_supply | 0.94 us | met |

## Clock generator

The clkgen testbench drives the extracted array's switch gates. The non-overlap and the early-phase gap must be positive, and every phase must stay fully on for at least 470 ns, the time that the settling budget leaves. The sample delay is the time from the falling clk edge to the fall of p1e, against the 5 ns for which the input must be held after that edge.

| crossing | non-overlap | early gap | phase fully on | sample delay | slowest edge | status |
|---|---|---|---|---|---|---|
| slow_cold | 5.03 ns | 4.51 ns | 486.9 ns | 1.79 ns | 1.73 ns | met |
| ff_hot_low_supply | 6.18 ns | 5.22 ns | 486.1 ns | 1.05 ns | 1.19 ns | met |
| ss_hot_low_supply | 7.34 ns | 6.18 ns | 482.7 ns | 1.72 ns | 1.85 ns | met |
| ss_bcs_hot_low_supply | 7.37 ns | 6.17 ns | 482.9 ns | 1.68 ns | 1.77 ns | met |
| ff_wcs_hot_low_supply | 6.16 ns | 5.22 ns | 486.0 ns | 1.08 ns | 1.25 ns | met |

## Reset release

The bpf_ctrl testbench powers up bpf_ctrl (the kit's transistor-level cells) and clkgen, and releases rst_n in the middle of phase 1. rst must fall on the 34th rising clk edge after the release (two synchroniser cycles and the 32-cycle hold), with no glitch on rst.

| crossing | release cycles | delay after the edge | rst glitches | status |
|---|---|---|---|---|
| slow_cold | 34 | 1.77 ns | 0 | met |
| ff_hot_low_supply | 34 | 1.02 ns | 0 | met |
| ss_hot_low_supply | 34 | 1.66 ns | 0 | met |
| ss_bcs_hot_low_supply | 34 | 1.65 ns | 0 | met |
| ff_wcs_hot_low_supply | 34 | 1.03 ns | 0 | met |

## Capacitor ratios

The ratios testbench measures the charge that each branch of the extracted array transfers into ideal virtual grounds. The count ratios are 24/29 = 0.82759 (alpha1), 8/18 = 0.44444 (alpha2 and alpha3) and 2/29 = 0.068966 (alpha_in). The last two columns give the shift of f0 and Q that the printed alpha1, alpha2 and alpha3 alone would cause, computed from the filter's denominator z^2 - (2 - a3) z + (1 - a3 + a1 a2) by the natural mapping against the same for the count ratios. The rows allow f0 within 1 % and Q within 10 %.

| crossing | alpha1 | alpha2 | alpha3 | alpha_in | f0 shift | Q shift | status |
|---|---|---|---|---|---|---|---|
| slow_cold | 0.82788 (+0.035 %) | 0.44519 (+0.168 %) | 0.44563 (+0.267 %) | 0.068967 | +0.12 % | -0.47 % | met |
| ff_hot_low_supply | 0.82781 (+0.027 %) | 0.44467 (+0.051 %) | 0.44462 (+0.040 %) | 0.068966 | +0.04 % | +0.19 % | met |
| ss_hot_low_supply | 0.82779 (+0.025 %) | 0.44469 (+0.055 %) | 0.44470 (+0.057 %) | 0.068967 | +0.04 % | +0.09 % | met |
| ss_bcs_hot_low_supply | 0.82784 (+0.031 %) | 0.44470 (+0.058 %) | 0.44472 (+0.062 %) | 0.068967 | +0.05 % | +0.12 % | met |
| ff_wcs_hot_low_supply | 0.82777 (+0.022 %) | 0.44464 (+0.044 %) | 0.44459 (+0.034 %) | 0.068966 | +0.03 % | +0.16 % | met |

At slow_cold alpha2 and alpha3 sit 0.17 % and 0.27 % above their counts, against 0.06 % or less at 85 C. Their effects on Q partly cancel. The cause of the cold shift was not looked into.

## Misses

The OTA's 60 dB swing is under 0.15 V at ss_hot_low_supply, ss_bcs_hot_low_supply and ff_hot_low_supply. Every other block meets its limit or budget at every crossing.

## Reset release testbench at 85 C and 1.08 V

### Symptom

The bpf_ctrl testbench stopped with "Timestep too small" at three crossings and printed no figure: at 39.0 us on node rst_n at ss_hot_low_supply (`make crossings`), at 16.0 us on node clk at ss_bcs_hot_low_supply and at 11.5 us on node clk at ff_wcs_hot_low_supply. The same deck completes at slow_cold and ff_hot_low_supply.

### Cause

Each stop falls on a rising clock edge, where the kit's flip-flops switch, with a step near 2e-21 s. It is the failure described in the note on ring-down convergence. Nodes between two stacked devices that are both off float inside the kit's flip-flops, which carry no wiring capacitance, and Newton fails on them when the next edge switches the stack. The logic itself is not at fault, as the runs below show. A largest step of 1 ns instead of 2 ns (the ss_hot_low_supply deck copied and run by hand in ngspice) made it worse, with a stop at 11.5 us on node clk.

### Fix

The failing decks were copied and run by hand in ngspice with the ring-down's 10 fF node shunt (cshunt=1e-14 added to their .options line), with the same post script. All three ran to the end.

| crossing | release cycles | delay after the edge | rst glitches |
|---|---|---|---|
| ss_hot_low_supply | 34 | 1.66 ns | 0 |
| ss_bcs_hot_low_supply | 34 | 1.65 ns | 0 |
| ff_wcs_hot_low_supply | 34 | 1.03 ns | 0 |

The shunt also delays the edges of the logic. The ff_hot_low_supply deck, which completes without it, gave 34 cycles and no glitch with it too, but its release delay grew from 0.57 ns to 1.02 ns. The count and the glitches are the figures that the hold needs, and the shunt moved neither.

The testbench now carries the shunt, and the reset release table above comes from it.

## Ring-down at 85 C and 1.08 V

`signoff sim signoff/bisphase_bandpass.toml ringdown --corner slow,fast --at temp=85 --at vdd=1.08` (the recipe of `make crossing-ringdowns`) ran the whole filter once at each hot, low-supply crossing, on the extracted array, with the OTA as it stands (regulated cascodes with their 40 fF compensation, split sinks) and the rsil reference.

| crossing | f0 | Q | peak gain | loss zero | power |
|---|---|---|---|---|---|
| ss, 85 C, 1.08 V, wcs | 99.989 kHz | 7.855 | -0.230 dB | 0.5598 | 273 uW |
| ff, 85 C, 1.08 V, bcs | 99.969 kHz | 7.853 | -0.231 dB | 0.5609 | 403 uW |

The rows allow f0 from 99 to 101 kHz, Q from 7.2 to 8.8 and peak gain within 1.5 dB. The same run without the compensation gave the same figures within 0.0001 of Q and 0.0001 dB.
