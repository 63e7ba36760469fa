* a capacitor line cut short
C0 c1_p_right p1eb 2.02034f
C1 c1_n_right p1eb
