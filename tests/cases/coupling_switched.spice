* a 100 fF capacitor switched from vss to vdd on its bottom plate and from vcm to sa_p on its top plate
* every cycle, so that it delivers 100 fF x 1.2 V = 120 fC into sa_p and nothing into sa_n
X1 bottom p1 vss vss sg13_lv_nmos w=1u l=0.13u
X2 bottom p2b vdd vdd sg13_lv_pmos w=2u l=0.13u
X3 top p1e vcm vss sg13_lv_nmos w=1u l=0.13u
X4 top p2e sa_p vss sg13_lv_nmos w=1u l=0.13u
C0 top bottom 100f
C1 rst vss 0
