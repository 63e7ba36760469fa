.subckt bisphase_bandpass vdd vss clk rst_n pd vcm in_p in_n bp_p bp_n lp_p lp_n

* reset release and phases
xctrl clk rst_n pd rst_n_sync vdd vss bpf_ctrl
xclock clk rst_n_sync pd p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vdd vss clkgen

* reference
xbias_core vbn vbp vbcn vbcp vbcm pd vdd vss bias_core
xbias_start vbn vbp vbcp pd vdd vss bias_start

* capacitor array and switches
xarray in_p in_n sa_p sa_n bp_p bp_n sb_p sb_n lp_p lp_n vcm p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vdd vss sc_array

* integrator a, bandpass
xota_a sa_n sa_p bp_p bp_n cmc_a vbn vbp vbcn vbcp vdd vss ota
xcmfb_a bp_p bp_n cmc_a vcm vbcm p1 p1b p2 p2b vdd vss cmfb

* integrator b, lowpass
xota_b sb_n sb_p lp_p lp_n cmc_b vbn vbp vbcn vbcp vdd vss ota
xcmfb_b lp_p lp_n cmc_b vcm vbcm p1 p1b p2 p2b vdd vss cmfb

.ends bisphase_bandpass
