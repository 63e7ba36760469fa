reference start-up from 0 V with both otas as load

.include ../circuit/ota.spice
.include ../circuit/bias_core.spice
.include ../circuit/bias_start.spice
.options num_threads=1 method=gear reltol=1e-4

* three copies: supply stepped with a kick into the running state, 10 us ramp, 1 ms ramp
vstep vdd_k 0 {vdd}
vramp10 vdd_a 0 pwl(0 0 10u {vdd})
vramp1m vdd_b 0 pwl(0 0 1m {vdd})
vpd pd 0 0
vmeter meter 0 {vcm}

* the kick pulls vbp and vbcp down for 1 us, so the running state needs no start-up branch
ikickp vbp_k 0 pwl(0 0 1u 0 1.01u 20u 2u 20u 2.01u 0)
ikickc vbcp_k 0 pwl(0 0 1u 0 1.01u 20u 2u 20u 2.01u 0)

.subckt loads vbn vbp vbcn vbcp vbcm vdd vss meter
* cmc held on vbcm, a heavier load than the sense capacitors give it
xota_a outan outap outap outan vbcm vbn vbp vbcn vbcp vdd vss ota
xota_b outbn outbp outbp outbn vbcm vbn vbp vbcn vbcp vdd vss ota
xloadap outap vss cap_cmim w=25u l=25u
xloadan outan vss cap_cmim w=25u l=25u
xloadbp outbp vss cap_cmim w=25u l=25u
xloadbn outbn vss cap_cmim w=25u l=25u
* copy of the core current
xcopy meter vbn vss vss sg13_lv_nmos w=30u l=6u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u
.ends loads

* running reference, the core alone, so that an injector left on cannot move it
.subckt core_reference vdd vss pd meter vbp vbcp
xcore vbn vbp vbcn vbcp vbcm pd vdd vss bias_core
xloads vbn vbp vbcn vbcp vbcm vdd vss meter loads
.ends core_reference

* ramped references, the two halves joined as in the filter, through the injector meters
.subckt ramped_reference vdd vss pd meter vbp vbcp start_p start_c
xcore vbn vbp vbcn vbcp vbcm pd vdd vss bias_core
xstart vbn start_p start_c pd vdd vss bias_start
xloads vbn vbp vbcn vbcp vbcm vdd vss meter loads
.ends ramped_reference

xkicked vdd_k 0 pd meter_k vbp_k vbcp_k core_reference
xramp_a vdd_a 0 pd meter_a vbp_a vbcp_a start_p_a start_c_a ramped_reference
xramp_b vdd_b 0 pd meter_b vbp_b vbcp_b start_p_b start_c_b ramped_reference
vik meter meter_k 0
via meter meter_a 0
vib meter meter_b 0
vinjpa vbp_a start_p_a 0
vinjca vbcp_a start_c_a 0
vinjpb vbp_b start_p_b 0
vinjcb vbcp_b start_c_b 0

.control
save i(vik) i(via) i(vib) i(vinjpa) i(vinjca) i(vinjpb) i(vinjcb)
tran 20n 940u 0 100n uic

* a transient that stopped early keeps its rows, and linearize would stretch them to 940 us
set finished = 0
if time[length(time) - 1] > 939.99e-6
  set finished = 1
end

let iref_k = i(vik)
let iref_a = i(via)
let iref_b = i(vib)
let inject_a = abs(i(vinjpa)) + abs(i(vinjca))
let inject_b = abs(i(vinjpb)) + abs(i(vinjcb))

* uniform 20 ns grid, so index k is time k*20 ns
linearize iref_k iref_a iref_b inject_a inject_b
let t = time

* running state from the kicked core, 39 to 40 us
let running = mean(iref_k[1950,2000])

* 10 us ramp: 90 % at 9 us, final value at 49 us
let final_a = mean(iref_a[2440,2450])
let away_a = abs(iref_a[450,2450] - final_a) gt 0.02*final_a
let settle_a = vecmax(away_a*t[450,2450]) - 9u

* 1 ms ramp: 90 % at 900 us, final value at 940 us
let final_b = mean(iref_b[46990,47000])
let away_b = abs(iref_b[45000,47000] - final_b) gt 0.02*final_b
let settle_b = vecmax(away_b*t[45000,47000]) - 900u

let worst = max(settle_a, settle_b)
let worst = max(worst, 0)*1e6
let error_a = abs(final_a/running - 1)
let error_b = abs(final_b/running - 1)
echo "running $&running, ramp 10 us: final $&final_a settles $&settle_a, ramp 1 ms: final $&final_b settles $&settle_b"

* injector current over the same final stretches
let injector_a = mean(inject_a[2440,2450])
let injector_b = mean(inject_b[46990,47000])
let injector = max(injector_a, injector_b)
echo "injector current: ramp 10 us $&injector_a, ramp 1 ms $&injector_b"

* no figure unless both ramps end within 5 % of the running state
if $finished & (running > 1u) & (error_a < 0.05) & (error_b < 0.05)
  echo "settle_us = $&worst"
end

* a copy that never started injects nothing and says nothing about the running state
if $finished & (running > 1u) & (final_a > 0.5*running) & (final_b > 0.5*running)
  let injector_pct = 100*injector/running
  echo "injector_pct = $&injector_pct"
end
.endc

.end
