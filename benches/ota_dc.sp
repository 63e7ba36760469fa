ota dc transfer with cmfb and bias

.include ../circuit/ota.spice
.include ../circuit/cmfb.spice
.include ../circuit/bias_core.spice
.include ../circuit/bias_start.spice
.options num_threads=1 method=gear reltol=1e-4

vsupply vdd 0 {vdd}
vpd pd 0 0
vref vcm 0 {vcm}

* cmfb held in phase 2, refresh capacitors across the outputs
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

xbias_core vbn vbp vbcn vbcp vbcm pd vdd 0 bias_core
xbias_start vbn vbp vbcp pd vdd 0 bias_start

* differential input on inp through 1 kohm, inn held at vcm
vdiff inp_source vcm 0
rinp inp_source inp 1k
rinn vcm inn 1k

xdut inp inn outp outn cmc vbn vbp vbcn vbcp vdd 0 ota
xcmfb outp outn cmcf vcm vbcm p1 p1b p2 p2b vdd 0 cmfb
vcmc cmc cmcf 0

* the sampled cmfb holds cmc = vocm - (vcm - vbcm) in steady state, and the cmc node has no
* dc path of its own, so a behavioural source sets that steady state through a choke
bcm cms 0 v=(v(outp)+v(outn))/2 - v(vcm) + v(vbcm)
lcm cms cmcf 1e6

xloadp outp 0 cap_cmim w=25u l=25u
xloadn outn 0 cap_cmim w=25u l=25u

.control
save v(outp) v(outn) v(vcm) v(inp) v(inn)
dc vdiff -4m 4m 4u
let vod = v(outp) - v(outn)
let gain = deriv(vod)
let n = length(gain)

* walk out from the point of highest gain while the gain stays at 60 dB or more
let peak = vecmax(gain)
let k = 0
let top = 0
while k < n
  if gain[k] = peak
    let top = k
  end
  let k = k + 1
end
let low = top
while (low > 0) & (gain[low] >= 1000)
  let low = low - 1
end
let high = top
while (high < n - 1) & (gain[high] >= 1000)
  let high = high + 1
end

* single-ended swing about vcm, and the crossing into the band
let peak_db = 20*log10(peak)
let swing_low = (vod[low+1])/2
let swing_high = (vod[high-1])/2
let vcm0 = v(vcm)[0]
let vocm_error = (v(outp)[top] + v(outn)[top])/2 - vcm0
echo "peak_gain_db = $&peak_db"
if peak >= 1000
  echo "swing_low_v = $&swing_low"
  echo "swing_high_v = $&swing_high"
  let swing = min(abs(swing_low), abs(swing_high))
  echo "swing_v = $&swing"
end
echo "vocm_error_v = $&vocm_error"

* the transfer curve, for the model
let vid = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata ota_transfer.dat vid vod
.endc

.end
