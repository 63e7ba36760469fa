reset release through bpf_ctrl and clkgen from power-up

.include ../build/bpf_ctrl/bpf_ctrl.spice
.include ../circuit/clkgen.spice
* 10 fF on every node, as in the ring-down: the kit's flip-flops leave floating stack nodes that
* stall newton on clock edges at 85 C and 1.08 V
.options num_threads=1 method=gear reltol=1e-4 cshunt=1e-14

.subckt gate_load_n g vcm vss width=170u
xm vcm g vcm vss sg13_lv_nmos w={width} l=0.13u ng=20 as={0.18u*width} ad={0.18u*width} ps={1.1*width} pd={1.1*width}
.ends gate_load_n
.subckt gate_load_p g vcm vdd width=170u
xm vcm g vcm vdd sg13_lv_pmos w={width} l=0.13u ng=20 as={0.18u*width} ad={0.18u*width} ps={1.1*width} pd={1.1*width}
.ends gate_load_p

* supply from 0 V in 2 us
vsupply vdd 0 pwl(0 0 2u {vdd})
vpd pd 0 0
vref vcm 0 {vcm}

vclk clk_source 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk clk_source clk 100
xcclk clk 0 cparasitic c=50f

* rst_n released in the middle of phase 1, well clear of both clock edges
vrst rst_source 0 pwl(0 0 6.25u 0 6.252u {vdd})
rrst rst_source rst_n 100
xcrst rst_n 0 cparasitic c=50f

xctrl clk rst_n pd rst_n_sync vdd 0 bpf_ctrl
xclk clk rst_n_sync pd p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vdd 0 clkgen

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

xl1 p1 vcm 0 gate_load_n
xl2 p1e vcm 0 gate_load_n
xl3 p2 vcm 0 gate_load_n
xl4 p2e vcm 0 gate_load_n
xl5 p1b vcm vdd gate_load_p
xl6 p1eb vcm vdd gate_load_p
xl7 p2b vcm vdd gate_load_p
xl8 p2eb vcm vdd gate_load_p
xl9 p1 vcm 0 gate_load_n width=8u
xl10 p2 vcm 0 gate_load_n width=8u
xl11 p1b vcm vdd gate_load_p width=8u
xl12 p2b vcm vdd gate_load_p width=8u
xl13 rst vcm 0 gate_load_n width=16u
xl14 rstb vcm vdd gate_load_p width=16u

* release_cycles counts the rising clk edges after rst_n rises, up to and including
* the edge at which rst falls, so 34 is expected
.control
save v(clk) v(rst_n) v(rst) v(vdd)
tran 10n 44u 0 2n uic
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata release.txt v(clk) v(rst_n) v(rst) v(vdd)
.endc

.end
