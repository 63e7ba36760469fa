# bpf_ctrl flow: power grid too wide for a small core

The first run of flow/bpf_ctrl.sh had a 50 um x 50 um core in a 90 um x 90 um die and stopped in the floorplan's power grid with `[ERROR PDN-0185] Insufficient width (49.44 um) to add straps on layer TopMetal1`. The platform's grid places TopMetal1 and TopMetal2 straps at a 13.6 um offset and 75.6 um pitch and asks for about 40 um of strap width in the core, which a 50 um core cannot hold. The platform's grid is kept, and the core is 80 um x 80 um in a 120 um x 120 um die (17.5 um is the least margin for the core ring). The 27 cells fill about 10 % of it.
