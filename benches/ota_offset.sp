ota offset in unity feedback with cmfb, bias and clock generator

.include ../circuit/ota.spice
.include ../circuit/cmfb.spice
.include ../circuit/bias_core.spice
.include ../circuit/bias_start.spice
.include ../circuit/clkgen.spice
* the stack and delay nodes of the clock generator carry no wire load, and Newton fails on
* them at some phase releases at ff and 85 C. cshunt gives every node 10 fF, as in the ring-down.
.options num_threads=1 method=gear reltol=1e-4 cshunt=1e-14

vsupply vdd 0 {vdd}
vpd pd 0 0
vref vcm_source 0 {vcm}
rref vcm_source vcm 100
xdecouple vcm 0 cap_cmim w=60u l=60u

* bench clock, 2 ns edges through 100 ohm
vclk clk_source 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk clk_source clk 100
vrst rst_n 0 {vdd}
xclock clk rst_n pd p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vdd 0 clkgen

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

xbias_core vbn vbp vbcn vbcp vbcm pd vdd 0 bias_core
xbias_start vbn vbp vbcp pd vdd 0 bias_start

* outputs tied back to the opposite inputs
xdut outn outp outp outn cmc vbn vbp vbcn vbcp vdd 0 ota
xcmfb outp outn cmc vcm vbcm p1 p1b p2 p2b vdd 0 cmfb

* output loads
xloadp outp 0 cap_cmim w=25u l=25u
xloadn outn 0 cap_cmim w=25u l=25u

* the operating point has no dc path on cmc and starts the clock generator between its two
* phases, so Newton can fail on some mismatch draws at ss and -40 C. The nodeset places the
* outputs, cmc and phase 2 where the first clock edge finds them.
.nodeset v(outp)={vcm} v(outn)={vcm} v(cmc)=0.4
.nodeset v(p1)=0 v(p1b)={vdd} v(p1e)=0 v(p1eb)={vdd} v(p2)={vdd} v(p2b)=0 v(p2e)={vdd} v(p2eb)=0

.control
save v(outp) v(outn) v(vcm)
tran 2n 24u
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2 - v(vcm)

* a transient that stopped early keeps its rows, and linearize would stretch them to 24 us
set finished = 0
if time[length(time) - 1] > 23.99e-6
  set finished = 1
end
linearize vod vocm

* last 4 us of the uniform 2 ns grid
let offset = mean(vod[10000,12000])
let cmerror = mean(vocm[10000,12000])
let cmspread = maximum(vocm[10000,12000]) - minimum(vocm[10000,12000])

* no common-mode figure unless the transient reached its end and the loop settled
if $finished & (cmspread < 0.02)
  let cm_error_mv = cmerror*1000
  echo "cm_error_mv = $&cm_error_mv"
end

* no offset unless the common mode also settled near vcm
if $finished & (abs(cmerror) < 0.05) & (cmspread < 0.02)
  let offset_mv = offset*1000
  echo "offset_mv = $&offset_mv"
end
.endc

.end
