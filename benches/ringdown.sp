ringdown of the whole filter from a 0 v supply
.include $ROOT/circuit/bisphase_bandpass.spice

.param trelease=5.27u tpulse=43u pulse=0.6 tstop=146u

* supply, reference and clock
vdd vdd_src 0 pwl(0 0 2u {vdd})
vpd pd 0 0
rsupply vdd_src vdd 0.5
csupply vdd 0 100p
vcm vcm_src 0 pwl(0 0 2u {vcm})
rvcm vcm_src vcm 100
vclk clk_src 0 pulse(0 {vdd} 3u 2n 2n 498n 1u)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease+2n} {vdd})
rrst rst_src rst_n 1k

* input pulse, stepped on a rising clk edge for one cycle
vinp inp_src 0 pwl(0 0 2u {vcm} {tpulse} {vcm} {tpulse+5n} {vcm+pulse/2} {tpulse+1u} {vcm+pulse/2} {tpulse+1u+5n} {vcm})
vinn inn_src 0 pwl(0 0 2u {vcm} {tpulse} {vcm} {tpulse+5n} {vcm-pulse/2} {tpulse+1u} {vcm-pulse/2} {tpulse+1u+5n} {vcm})
rinp inp_src in_p 1k
rinn inn_src in_n 1k

xdut vdd 0 clk rst_n pd vcm in_p in_n bp_p bp_n lp_p lp_n bisphase_bandpass

* wiring of the macro
* these loads stand for the macro's wiring between its blocks in the whole-filter testbench. They
* sit here and not in the top netlist because the drawn macro's LVS refuses ideal elements.
xw_sa_p xdut.sa_p 0 cparasitic c=15f
xw_sa_n xdut.sa_n 0 cparasitic c=15f
xw_sb_p xdut.sb_p 0 cparasitic c=15f
xw_sb_n xdut.sb_n 0 cparasitic c=15f
xw_bp_p bp_p 0 cparasitic c=40f
xw_bp_n bp_n 0 cparasitic c=40f
xw_lp_p lp_p 0 cparasitic c=40f
xw_lp_n lp_n 0 cparasitic c=40f
xw_vbn xdut.vbn 0 cparasitic c=30f
xw_vbp xdut.vbp 0 cparasitic c=30f
xw_vbcn xdut.vbcn 0 cparasitic c=30f
xw_vbcp xdut.vbcp 0 cparasitic c=30f
xw_vbcm xdut.vbcm 0 cparasitic c=30f
xw_sync xdut.rst_n_sync 0 cparasitic c=10f
xw_clk clk 0 cparasitic c=20f
xw_rst_n rst_n 0 cparasitic c=20f
xw_p1 xdut.p1 0 cparasitic c=100f
xw_p1b xdut.p1b 0 cparasitic c=100f
xw_p1e xdut.p1e 0 cparasitic c=100f
xw_p1eb xdut.p1eb 0 cparasitic c=100f
xw_p2 xdut.p2 0 cparasitic c=100f
xw_p2b xdut.p2b 0 cparasitic c=100f
xw_p2e xdut.p2e 0 cparasitic c=100f
xw_p2eb xdut.p2eb 0 cparasitic c=100f
xw_rst xdut.rst 0 cparasitic c=20f
xw_rstb xdut.rstb 0 cparasitic c=20f

* next stage
cbp_p bp_p 0 1p
cbp_n bp_n 0 1p
clp_p lp_p 0 1p
clp_n lp_n 0 1p

* 10 fF on every node: the kit's flip-flops leave floating stack nodes that stall newton on clock edges
* klu: about 9 % faster than sparse on this matrix, with the same figures
.options num_threads=1 method=trap reltol=1e-4 cshunt=1e-14 klu
.csparam tstop={tstop}
.control
save v(clk) v(in_p) v(in_n) v(bp_p) v(bp_n) v(lp_p) v(lp_n) v(xdut.rst) v(xdut.vbn) v(xdut.vbp) i(vdd)
tran 5n $&tstop uic
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata ringdown.dat v(clk) v(in_p) v(in_n) v(bp_p) v(bp_n) v(lp_p) v(lp_n) v(xdut.rst) v(xdut.vbn) v(xdut.vbp) i(vdd)
.endc
.end
