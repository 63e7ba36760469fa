* garbled, a finger without its width
.subckt garbled a g vss
X0 a g vss vss sg13_lv_nmos ad=2p pd=10u as=3p ps=12u l=0.5u
.ends garbled
