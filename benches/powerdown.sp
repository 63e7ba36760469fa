power-down current of the whole macro with the clock running
.include ../circuit/bisphase_bandpass.spice
.options num_threads=1 method=gear reltol=1e-4 cshunt=1e-14

* supply ramp from 0 V, with pd and rst_n rising with it
vsupply vdd 0 pwl(0 0 1u {vdd})
vpd pd 0 pwl(0 0 1u {vdd})
vref vcm_source 0 {vcm}
rref vcm_source vcm 100

* bench clock, 2 ns edges through 100 ohm
vclk clk_source 0 pulse(0 {vdd} 1u 2n 2n 498n 1u)
rclk clk_source clk 100
vrst rst_n 0 pwl(0 0 1u {vdd})

* inputs at vcm
xdut vdd 0 clk rst_n pd vcm vcm vcm bp_p bp_n lp_p lp_n bisphase_bandpass

* the operating point with pd high does not converge at slow, so every node starts at vss and
* the floating ones (outputs, summing nodes, stack nodes of the off branches) leak toward their
* balance during the record. That reads about 0.1 uA high at typical against a start from the
* operating point.
.control
save i(vsupply) v(vdd) v(xdut.vbn) v(xdut.vbp) v(xdut.vbcn) v(xdut.vbcp) v(xdut.vbcm)
tran 2n 6u uic

* a transient that stopped early would average over a shorter record
set finished = 0
if time[length(time) - 1] > 5.999e-6
  set finished = 1
end

* four whole clock cycles, 2 to 6 us, from 1 us after the supply and the clock are up
if $finished
  meas tran supply_avg avg i(vsupply) from=2u to=6u
  let powerdown_current_ua = -supply_avg*1e6
  echo "powerdown_current_ua = $&powerdown_current_ua"

  let late = time ge 2u
  let off_n = max(max(abs(v(xdut.vbn)), abs(v(xdut.vbcn))), abs(v(xdut.vbcm)))
  let off_p = max(abs(v(vdd) - v(xdut.vbp)), abs(v(vdd) - v(xdut.vbcp)))
  let bias_off_mv = vecmax(late*max(off_n, off_p))*1e3
  echo "bias_off_mv = $&bias_off_mv"
end
.endc

.end
