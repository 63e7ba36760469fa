* self-biased cascode beta multiplier, core

.subckt bias_core vbn vbp vbcn vbcp vbcm pd vdd vss

* core, 7.2 uA a branch at typical, each device a replica of its ota counterpart
xm3 top1 vbp vdd vdd sg13_lv_pmos w=48u l=2u ng=2 as=16.3p ad=9.12p ps=97.36u pd=48.76u
xm3c vbn vbcp top1 vdd sg13_lv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm1 vbn vbn vss vss sg13_lv_nmos w=30u l=6u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u

xm4 top2 vbp vdd vdd sg13_lv_pmos w=48u l=2u ng=2 as=16.3p ad=9.12p ps=97.36u pd=48.76u
xm4c vbp vbcp top2 vdd sg13_lv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm2c m2cd vbcn deg vss sg13_lv_nmos w=30u l=3u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u
xm2a deg vbn src vss sg13_lv_nmos w=30u l=6u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u
xm2b deg vbn src vss sg13_lv_nmos w=30u l=6u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u
xm2d deg vbn src vss sg13_lv_nmos w=30u l=6u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u
xm2e deg vbn src vss sg13_lv_nmos w=30u l=6u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u

* silicided poly, because its +3100 ppm/K offsets the weak-inversion law of the core. The
* branch currents then stay within 0.75 to 1.35 times typical over the corners instead of 0.6
* to 1.55 times, which keeps the 85 C saturation voltages inside a 1.08 V output stack.
* 8.3 kohm keeps the slow corner's current where the settling budget puts it
* drawn as ten straight 59.46 um segments in series, which match one 60 um resistor with nine
* bends within 0.01 % at typical and 0.25 % at the slow corner's passives
xr1 src res1 vss rsil w=0.5u l=59.46u b=0
xr2 res1 res2 vss rsil w=0.5u l=59.46u b=0
xr3 res2 res3 vss rsil w=0.5u l=59.46u b=0
xr4 res3 res4 vss rsil w=0.5u l=59.46u b=0
xr5 res4 res5 vss rsil w=0.5u l=59.46u b=0
xr6 res5 res6 vss rsil w=0.5u l=59.46u b=0
xr7 res6 res7 vss rsil w=0.5u l=59.46u b=0
xr8 res7 res8 vss rsil w=0.5u l=59.46u b=0
xr9 res8 res9 vss rsil w=0.5u l=59.46u b=0
xr10 res9 vss vss rsil w=0.5u l=59.46u b=0

* cascode gate references, 3.6 uA each
xpbn top3 vbp vdd vdd sg13_lv_pmos w=24u l=2u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xpbnc vbcn vbcp top3 vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdbcn vbcn vbcn vss vss sg13_lv_nmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

xdbcp vbcp vbcp vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnbp nbpd vbn vss vss sg13_lv_nmos w=15u l=6u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u

* cmc reference, 7.2 uA into a replica of the cmc-gated sink
xpcm top4 vbp vdd vdd sg13_lv_pmos w=48u l=2u ng=2 as=16.3p ad=9.12p ps=97.36u pd=48.76u
xpcmc vbcm vbcp top4 vdd sg13_lv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xdcm vbcm vbcm vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* power-down
* 1/1 um: a 1 um channel keeps the off leakage of the pulls far below the branch currents in
* operation, and each pull still empties its line within a microsecond
xinvn pdb pd vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvp pdb pd vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffn vbn pd vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffcn vbcn pd vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffcm vbcm pd vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffp vbp pdb vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffcp vbcp pdb vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* xm2c and xnbp would each hold the full supply with their gates at vss in power-down and leak
* 0.32 and 0.14 uA at fast. A switch in each drain stacks a second off device. Both devices
* are cascodes or current sinks, so the 40 to 80 mV across each switch in operation does not
* move the bias; 2/0.5 um keeps that drop low where vbp sits 0.38 V below vdd at fast.
xswc vbp pdb m2cd vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xswn vbcp pdb nbpd vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends bias_core
