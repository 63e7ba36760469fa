bandpass output of the extracted macro after the reset hold, with no input
.include $ROOT/circuit/bisphase_bandpass.spice

* supply and reference as in the ring-down; the clock starts at the end of the ramp and rst_n is
* released 0.27 us later, so the last sample is the fourth after the hold, as the ring-down's sample
* before its pulse is
.param trelease=2.27u tstop=39.6u

vdd vdd_src 0 pwl(0 0 2u {vdd})
vpd pd 0 0
rsupply vdd_src vdd 0.5
csupply vdd 0 100p
vcm vcm_src 0 pwl(0 0 2u {vcm})
rvcm vcm_src vcm 100
vclk clk_src 0 pulse(0 {vdd} 2u 2n 2n 498n 1u)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease+2n} {vdd})
rrst rst_src rst_n 1k

* inputs held at vcm
rinp vcm in_p 1k
rinn vcm in_n 1k

xdut vdd 0 clk rst_n pd vcm in_p in_n bp_p bp_n lp_p lp_n bisphase_bandpass

cbp_p bp_p 0 1p
cbp_n bp_n 0 1p
clp_p lp_p 0 1p
clp_n lp_n 0 1p

* the same node shunt as the ring-down, for the flip-flops' floating stack nodes
.options num_threads=1 method=trap reltol=1e-4 cshunt=1e-14 klu
.csparam tstop={tstop}
.control
save v(clk) v(bp_p) v(bp_n) v(xdut.rst)
tran 5n $&tstop uic
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata macro_output.dat v(clk) v(bp_p) v(bp_n) v(xdut.rst)
.endc
.end
