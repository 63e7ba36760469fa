clkgen driving sc_array and the cmfb switches

.include ../circuit/clkgen.spice
.include ../circuit/sc_array.spice
.options num_threads=1 method=gear reltol=1e-4

* gate loads for the switches of both cmfb instances
.subckt gate_load_n g vcm vss width=8u
xm vcm g vcm vss sg13_lv_nmos w={width} l=0.13u ng=20 as={0.18u*width} ad={0.18u*width} ps={1.1*width} pd={1.1*width}
.ends gate_load_n
.subckt gate_load_p g vcm vdd width=8u
xm vcm g vcm vdd sg13_lv_pmos w={width} l=0.13u ng=20 as={0.18u*width} ad={0.18u*width} ps={1.1*width} pd={1.1*width}
.ends gate_load_p

vsupply vdd 0 {vdd}
vpd pd 0 0
vref vcm 0 {vcm}

* bench clock, 2 ns edges through 100 ohm
vclk clk_source 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk clk_source clk 100
xcclk clk 0 cparasitic c=50f
vrst rst_n 0 {vdd}

xdut clk rst_n pd p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vdd 0 clkgen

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

* array with every plate and summing node held at vcm, as by the otas
xarray vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vdd 0 sc_array

* four 1 um nmos and four 2 um pmos per cmfb
xl9 p1 vcm 0 gate_load_n width=8u
xl10 p2 vcm 0 gate_load_n width=8u
xl11 p1b vcm vdd gate_load_p width=16u
xl12 p2b vcm vdd gate_load_p width=16u


.control
save v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(vdd)
tran 0.2n 5u
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata clkgen.txt v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(vdd)
.endc

.end
