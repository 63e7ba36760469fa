power-down current of the whole macro with the clock running
.include ../circuit/bisphase_bandpass.spice
.options num_threads=1 method=gear reltol=1e-4 cshunt=1e-14

vsupply vdd 0 {vdd}
vpd pd 0 {vdd}
vref vcm_source 0 {vcm}
rref vcm_source vcm 100

* bench clock, 2 ns edges through 100 ohm
vclk clk_source 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk clk_source clk 100
vrst rst_n 0 {vdd}

* inputs at vcm
xdut vdd 0 clk rst_n pd vcm vcm vcm bp_p bp_n lp_p lp_n bisphase_bandpass

* the operating point has pd high from the start, so every floating node (the outputs, the
* summing nodes and the stack nodes of the off branches) begins where its leakage balances,
* as after a long power-down
.control
save i(vsupply) v(vdd) v(xdut.vbn) v(xdut.vbp) v(xdut.vbcn) v(xdut.vbcp) v(xdut.vbcm)
tran 2n 6u

* a transient that stopped early would average over a shorter record
set finished = 0
if time[length(time) - 1] > 5.999e-6
  set finished = 1
end

* four whole clock cycles, 2 to 6 us, after two cycles of the clock in power-down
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
