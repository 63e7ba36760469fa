# bpf_ctrl flow: density rules in the block's DRC

The KLayout DRC of the routed bpf_ctrl (the flow's `make drc` with the platform's sg13g2_minimal deck, run by flow/bpf_ctrl.sh) reports 15 items. Every one of them is a global density rule or a coverage rule over 800 um x 800 um windows (AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d, TM2.c/d), taken over the 120 um x 120 um block, which carries no fill of its own. These rules hold for the whole chip after its fill, not for a block inside the macro.

benches/flow.py therefore counts a DRC item as a violation unless its rule's description in the report names a density or a coverage ratio, and prints the number left out on a line of its own. Every other rule of the deck counts, together with the detailed router's DRC errors, the antenna nets, and the maximum slew, capacitance and fanout violations of the final report. `make control-flow` gave 0 counted violations and 15 density and coverage items on the routed layout.
