* flat netlist with couplings as Magic writes them, the substrate capacitors marked floating
X0 sa_p oa_p cap_cmim l=16u w=16u
C0 c1_p_right p1eb 2.02034f
C1 c1_n_right p1eb 1.41785f
C2 p2eb c1_p_right 1.41785f
C3 p2eb c1_n_right 2.02034f
C4 p2eb sa_p 2.59975f
C5 sa_n p2eb 1.6422f
C6 p2eb sa_p 0.4f
C7 ob_p p1 2.7483f
C8 ob_n p1 2.7489f
C9 p1b cin_p_left 0.0005p
C10 p1e vss 28.0402f **FLOATING
C11 p2 oa_n 0.3f
C12 p2e sb_p 1e-15
C13 p2b sb_n 0.5f
C14 rst vcm 0.47231f
C15 rstb vcm 0.1f
C16 p1 sb_n 1.0e-16
C17 rst c1_n_right 0
