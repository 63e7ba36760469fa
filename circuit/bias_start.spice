* start-up of the bias core

.subckt bias_start vbn vbp vbcp pd vdd vss
* the weak pull-up keeps the injectors on until the core mirror sinks more than it sources
xsup sense pd vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsdn sense vbn vss vss sg13_lv_nmos w=7.5u l=6u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
xsip vbp sense vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsic vbcp sense vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* holds sense low in power-down, where xsup is off; 1/1 um like the injectors, because only
* leakage opposes it and its own leakage must not slow the pull-up at start
xsoff sense pd vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bias_start
