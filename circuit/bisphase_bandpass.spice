.subckt bisphase_bandpass vdd vss clk rst_n vcm in_p in_n bp_p bp_n lp_p lp_n

* reset release and phases
xctrl clk rst_n rst_n_sync vdd vss bpf_ctrl
xclock clk rst_n_sync p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vdd vss clkgen

* reference
xbias_core vbn vbp vbcn vbcp vbcm vdd vss bias_core
xbias_start vbn vbp vbcp vdd vss bias_start

* capacitor array and switches
xarray in_p in_n sa_p sa_n bp_p bp_n sb_p sb_n lp_p lp_n vcm p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vdd vss sc_array

* integrator a, bandpass
xota_a sa_n sa_p bp_p bp_n cmc_a vbn vbp vbcn vbcp vdd vss ota
xcmfb_a bp_p bp_n cmc_a vcm vbcm p1 p1b p2 p2b vdd vss cmfb

* integrator b, lowpass
xota_b sb_n sb_p lp_p lp_n cmc_b vbn vbp vbcn vbcp vdd vss ota
xcmfb_b lp_p lp_n cmc_b vcm vbcm p1 p1b p2 p2b vdd vss cmfb

* wiring between blocks
xw_sa_p sa_p vss cparasitic c=15f
xw_sa_n sa_n vss cparasitic c=15f
xw_sb_p sb_p vss cparasitic c=15f
xw_sb_n sb_n vss cparasitic c=15f
xw_bp_p bp_p vss cparasitic c=40f
xw_bp_n bp_n vss cparasitic c=40f
xw_lp_p lp_p vss cparasitic c=40f
xw_lp_n lp_n vss cparasitic c=40f
xw_vbn vbn vss cparasitic c=30f
xw_vbp vbp vss cparasitic c=30f
xw_vbcn vbcn vss cparasitic c=30f
xw_vbcp vbcp vss cparasitic c=30f
xw_vbcm vbcm vss cparasitic c=30f
xw_sync rst_n_sync vss cparasitic c=10f
xw_clk clk vss cparasitic c=20f
xw_rst_n rst_n vss cparasitic c=20f

* phase lines along the array
* the macro's wiring from clkgen along the array is not drawn yet, and these loads stand for it
xw_p1 p1 vss cparasitic c=100f
xw_p1b p1b vss cparasitic c=100f
xw_p1e p1e vss cparasitic c=100f
xw_p1eb p1eb vss cparasitic c=100f
xw_p2 p2 vss cparasitic c=100f
xw_p2b p2b vss cparasitic c=100f
xw_p2e p2e vss cparasitic c=100f
xw_p2eb p2eb vss cparasitic c=100f
xw_rst rst vss cparasitic c=20f
xw_rstb rstb vss cparasitic c=20f
.ends bisphase_bandpass
