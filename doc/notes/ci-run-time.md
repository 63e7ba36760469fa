# CI run time

CI runs `make test` inside `bash .ci/run`. Its cost is set by the three whole-filter ring-downs, one a corner, each with its block benches and the model beside it, and by the sc_array configuration, which runs on one core beside the filter's configuration. The plan budgets 13,000 s of user CPU (about 110 minutes on 2 cores, inside the two-hour limit) and 35 minutes on 8 cores. The README gives the latest run. Earlier runs, all on clean clones on 8 cores with the machine otherwise idle, are listed here.

| run | wall and CPU time |
|---|---|
| CI, whole (`make test` inside `bash .ci/run` on a clean clone of commit 98555e4, 8 cores, otherwise idle) | 1716 s wall, 8809 s user CPU, 56 s system |
| bisphase_bandpass spec rows in that run (three ring-downs and the other benches, 7 cores) | 1622 s |
| sc_array run beside it on one core | about 990 s |
| one ring-down with its block benches and the model, in that run | 1579 to 1620 s wall |
| the flow bench in that run | 55 s wall, 44 s user, 14 s system |
| `signoff run --release` of bisphase_bandpass on the same clone, sc_array beside it | 2003 s wall, 9164 s user CPU for both, ring-downs 1923 to 1948 s |
| CI, whole, on a clean clone of commit 66aba84 (README and pending list changed against 98555e4 only), same figures | 2093 s wall, 10280 s user CPU, 67 s system, ring-downs 1897 to 1993 s |
| CI, whole, on a clean clone of commit 11d704d (ring-down on the KLU solver), same figures within the fit's noise, SIGNOFF PASS on both configurations | 1618 s wall, 8448 s user CPU, 43 s system, ring-downs 1508 to 1517 s |
| CI, whole, on a clean clone of commit 1229760 (two script mends, same figures), SIGNOFF PASS on both configurations | 1950 s wall, 10104 s user CPU, 50 s system |
| CI, whole, on a clean clone of commit 0755631 (repaired fit, redrawn array, changed OTA, injector row), SIGNOFF PASS on both configurations | 1664 s wall, 8683 s user CPU, 43 s system, ring-down transients 1498 to 1546 s |
| CI, whole, on a clean clone of commit a3abd07 (README and pending list against 1229760), SIGNOFF PASS on both configurations | 1925 s wall, 9101 s user CPU |
| CI on commit efe112f, before the earlier release and the parallel sc_array run | 1900 s wall, 8873 s user CPU |

The same ring-downs took 18 to 23 % longer in the release run and in the CI run of 66aba84 than in the CI run of 98555e4, with the same simulations side by side and about 17 % more CPU time for the same work, so the speed of this machine varies by about that much. The ring-down then moved to ngspice's KLU solver, which took 7.8 % less CPU than Sparse in a side-by-side trial with the same figures (note on the ring-down's run time), and CI on 11d704d took 1618 s. CI on 1229760, with the same benches, took 1950 s and 20 % more CPU than on 11d704d.

## Drawn blocks

CI on a clean clone of 49f26e7, with every block drawn and extracted and the five block configurations beside the filter's, ended SIGNOFF PASS on all six configurations in 3935 s wall and 15,512 s of user CPU (73 s system) on 8 cores. That is over the plan's 35 minutes and 13,000 s. The filter's spec rows took 2193 s, with ring-down transients of 2119 to 2183 s, and its faults another 1683 s after them, most of it the dead start-up fault's startup testbench at slow (about 1470 s), where the unstarted reference leaves the nodes of six extracted OTAs to drift. The startup testbench itself took 103 to 129 s a corner against about 25 s with the OTA's schematic.

## Merged fingers, the macro and power-down

CI on a clean clone of 3cc6ae7, with every block simulated with its parallel fingers merged (note on the merged fingers) and with the macro's configuration, the power-down deck and its fault and clkgen's power-down testbench added, ended SIGNOFF PASS on all seven configurations in 1788 s wall and 10,302 s of user CPU (81 s system) on 8 cores. That is inside the plan's 35 minutes and 13,000 s and the 30 minute aim. The filter's spec rows took 1347 s on 5 cores, with ring-down transients of 1180 to 1229 s, and its five faults 114 s after them. The macro's configuration took 1011 s on 2 cores beside them, its three 44 us transients 437 to 453 s each, followed by the OTA's and clkgen's configurations (702 s). The array's, CMFB's and bias's configurations took 1458 s on one core. layout/rules.py on the macro takes about 150 s of the serial part before the sign-off runs. CI on a clean clone of 97771dc, where three script mends (shared helpers in clock_timing.py and ringdown.py, one parametrised test) changed no figure, ended SIGNOFF PASS on all seven configurations in 1720 s wall and 10,026 s of user CPU (78 s system).
