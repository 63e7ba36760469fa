clkgen power-down entry and exit with the clock running

.include ../circuit/clkgen.spice
.include ../circuit/sc_array.spice
.options num_threads=1 method=gear reltol=1e-4

.subckt gate_load_n g vcm vss width=8u
xm vcm g vcm vss sg13_lv_nmos w={width} l=0.13u ng=20 as={0.18u*width} ad={0.18u*width} ps={1.1*width} pd={1.1*width}
.ends gate_load_n
.subckt gate_load_p g vcm vdd width=8u
xm vcm g vcm vdd sg13_lv_pmos w={width} l=0.13u ng=20 as={0.18u*width} ad={0.18u*width} ps={1.1*width} pd={1.1*width}
.ends gate_load_p

vsupply vdd 0 {vdd}
vref vcm 0 {vcm}

* clkgen's own supply current
vsense vdd vdd_clkgen 0

vclk clk_source 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk clk_source clk 100
xcclk clk 0 cparasitic c=50f

* rst_n pulses low while pd is high and must not reach rst
vrst rst_n 0 pwl(0 {vdd} 1.25u {vdd} 1.252u 0 2.25u 0 2.252u {vdd})

* pd falls in clk high and rises in phase 2, falls in clk low and rises in phase 1, falls
* 1 ns before a falling clk edge and rises in phase 2, then falls with a rising clk edge
vpd pd 0 pwl(0 {vdd} 3.25u {vdd} 3.252u 0 7.75u 0 7.752u {vdd} 9.75u {vdd} 9.752u 0
+ 14.25u 0 14.252u {vdd} 15.497u {vdd} 15.499u 0 19.75u 0 19.752u {vdd} 21.0u {vdd} 21.002u 0)

xdut clk rst_n pd p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vdd_clkgen 0 clkgen

* phase lines along the array
* the macro's wiring from clkgen along the array is not drawn yet, and these loads stand for it
xwire_p1 p1 0 cparasitic c=100f
xwire_p1b p1b 0 cparasitic c=100f
xwire_p1e p1e 0 cparasitic c=100f
xwire_p1eb p1eb 0 cparasitic c=100f
xwire_p2 p2 0 cparasitic c=100f
xwire_p2b p2b 0 cparasitic c=100f
xwire_p2e p2e 0 cparasitic c=100f
xwire_p2eb p2eb 0 cparasitic c=100f
xwire_rst rst 0 cparasitic c=20f
xwire_rstb rstb 0 cparasitic c=20f

xarray vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vdd 0 sc_array

xl9 p1 vcm 0 gate_load_n width=8u
xl10 p2 vcm 0 gate_load_n width=8u
xl11 p1b vcm vdd gate_load_p width=16u
xl12 p2b vcm vdd gate_load_p width=16u

.control
save v(clk) v(pd) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(rst) v(rstb) v(vdd) i(vsense)
tran 0.2n 25u
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata clkgen_pd.txt v(clk) v(pd) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(rst) v(rstb) v(vdd) i(vsense)
.endc

.end
