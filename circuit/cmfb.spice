* switched-capacitor common-mode feedback

.subckt cmfb outp outn cmc vcm vbcm p1 p1b p2 p2b vdd vss

* sense capacitors, bottom plate on the driven output
* 340 fF each against about 0.34 pF of sink gates on cmc at typical, so in phase 1 cmc takes
* 0.65 of the output common mode. Doubling them would give 0.79 for 340 fF more on each output.
xccp cmc outp cap_cmim w=15u l=15u
xccn cmc outn cap_cmim w=15u l=15u

* refresh capacitors
* 152 fF, so each phase 2 shares away about 31 % of the error held on the sense capacitors
xcsp tsp bsp cap_cmim w=10u l=10u
xcsn tsn bsn cap_cmim w=10u l=10u

* minimum switches
* about 5 kohm at vcm (typical) gives a refresh capacitor a time constant under 1 ns, and a
* larger channel would only put more charge on cmc

* phase 1, refresh capacitors to vcm and vbcm
xn1bp bsp p1 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1bp bsp p1b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1tp tsp p1 vbcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1tp tsp p1b vbcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1bn bsn p1 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1bn bsn p1b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1tn tsn p1 vbcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1tn tsn p1b vbcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* phase 2, refresh capacitors across output and cmc
xn2bp bsp p2 outp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2bp bsp p2b outp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2tp tsp p2 cmc vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2tp tsp p2b cmc vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2bn bsn p2 outn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2bn bsn p2b outn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2tn tsn p2 cmc vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2tn tsn p2b cmc vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends cmfb
