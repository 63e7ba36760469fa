ota loop gains with the capacitor array held in each phase

.include ../circuit/ota.spice
.include ../circuit/cmfb.spice
.include ../circuit/bias_core.spice
.include ../circuit/bias_start.spice
.include ../circuit/sc_array.spice
* with every block extracted the operating point at fast, and at slow devices at 85 C and 1.08 V,
* found no solution (trouble with node vcm). 1 Tohm from each node to ground lets it converge and
* moves the gain by 0.001 dB and the margins by 0.002 deg where both converge.
* With the extracted fingers merged, Sparse's operating point still failed at typical and KLU's
* converged, with the same figures as Sparse's on the unmerged netlist.
.options num_threads=1 method=gear reltol=1e-4 rshunt=1e12 klu
.csparam vdd_level = {vdd}

vsupply vdd 0 {vdd}
vpd pd 0 0
vref vcm_source 0 {vcm}
rref vcm_source vcm 100

* static phases through 100 ohm, phase 1 to start
vp1 p1s 0 {vdd}
vp1b p1bs 0 0
vp1e p1es 0 {vdd}
vp1eb p1ebs 0 0
vp2 p2s 0 0
vp2b p2bs 0 {vdd}
vp2e p2es 0 0
vp2eb p2ebs 0 {vdd}
vrst rsts 0 0
vrstb rstbs 0 {vdd}
rp1 p1s p1 100
rp1b p1bs p1b 100
rp1e p1es p1e 100
rp1eb p1ebs p1eb 100
rp2 p2s p2 100
rp2b p2bs p2b 100
rp2e p2es p2e 100
rp2eb p2ebs p2eb 100
rrst rsts rst 100
rrstb rstbs rstb 100

* input held at vcm through the source impedance
rinp vcm in_p 1k
rinn vcm in_n 1k

xbias_core vbn vbp vbcn vbcp vbcm pd vdd 0 bias_core
xbias_start vbn vbp vbcp pd vdd 0 bias_start
xarray in_p in_n sa_p sa_n oa_p oa_n sb_p sb_n ob_p ob_n vcm p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vdd 0 sc_array

* ota a, probes between the summing nodes and the gates
xota_a gan gap oa_p oa_n cmca vbn vbp vbcn vbcp vdd 0 ota
xcmfb_a oa_p oa_n cmcfa vcm vbcm p1 p1b p2 p2b vdd 0 cmfb
vja_p gap sa_p dc 0 ac 0
vja_n gan sa_n dc 0 ac 0 180
ija_p 0 sa_p dc 0 ac 0
ija_n 0 sa_n dc 0 ac 0 180
vjca cmca cmcfa dc 0 ac 0
ijca 0 cmcfa dc 0 ac 0

* ota b
xota_b gbn gbp ob_p ob_n cmcb vbn vbp vbcn vbcp vdd 0 ota
xcmfb_b ob_p ob_n cmcfb vcm vbcm p1 p1b p2 p2b vdd 0 cmfb
vjb_p gbp sb_p dc 0 ac 0
vjb_n gbn sb_n dc 0 ac 0 180
ijb_p 0 sb_p dc 0 ac 0
ijb_n 0 sb_n dc 0 ac 0 180
vjcb cmcb cmcfb dc 0 ac 0
ijcb 0 cmcfb dc 0 ac 0

* output loads
xloadap oa_p 0 cap_cmim w=25u l=25u
xloadan oa_n 0 cap_cmim w=25u l=25u
xloadbp ob_p 0 cap_cmim w=25u l=25u
xloadbn ob_n 0 cap_cmim w=25u l=25u

* operating point without clocks
* the summing nodes have no dc path in a held phase, so a 1 MH choke from each output closes
* the differential loop at dc only. The cmc node of a switched-capacitor cmfb has no dc path
* either. Its steady state holds cmc = vocm - (vcm - vbcm), the charge that the refresh
* capacitors carry, so a behavioural source sets exactly that through a 1 MH choke. Chokes and
* not resistors, because the gate leakage of the sinks would drop tens of mV across a large
* resistor. Above 1 kHz, where the sweep starts, they are open (6 Gohm and more).
ldca_p oa_p sa_p 1e6
ldca_n oa_n sa_n 1e6
ldcb_p ob_p sb_p 1e6
ldcb_n ob_n sb_n 1e6
bcma cmsa 0 v=(v(oa_p)+v(oa_n))/2 - v(vcm) + v(vbcm)
bcmb cmsb 0 v=(v(ob_p)+v(ob_n))/2 - v(vcm) + v(vbcm)
lcma cmsa cmcfa 1e6
lcmb cmsb cmcfb 1e6

.control
save v(gap) v(gan) v(sa_p) v(sa_n) v(oa_p) v(oa_n) v(gbp) v(gbn) v(sb_p) v(sb_n) v(ob_p) v(ob_n) v(vcm) v(cmca) v(cmcfa) v(cmcb) v(cmcfb) i(vja_p) i(vja_n) i(vjb_p) i(vjb_n) i(vjca) i(vjcb)

* results live in shell variables, since every analysis opens a new plot
set pm1 = 1000
set pm2 = 1000
set pmcm = 1000
set gain = 1e12
set missing = 0

foreach pass 1 2
  if $pass = 2
    alter vp1 dc = 0
    alter vp1b dc = $&vdd_level
    alter vp1e dc = 0
    alter vp1eb dc = $&vdd_level
    alter vp2 dc = $&vdd_level
    alter vp2b dc = 0
    alter vp2e dc = $&vdd_level
    alter vp2eb dc = 0
  end

  op

  * voltage injection in all four loops at once
  * the held phases couple the loops only through the shared bias and vcm, and the symmetric
  * halves keep differential and common mode apart
  alter ija_p acmag = 0
  alter ija_n acmag = 0
  alter ijb_p acmag = 0
  alter ijb_n acmag = 0
  alter ijca acmag = 0
  alter ijcb acmag = 0
  alter vja_p acmag = 1
  alter vja_n acmag = 1
  alter vjb_p acmag = 1
  alter vjb_n acmag = 1
  alter vjca acmag = 1
  alter vjcb acmag = 1
  ac dec 40 1k 1g
  set voltage_run = "$curplot"
  let tva = -(v(sa_p) - v(sa_n))/(v(gap) - v(gan))
  let tvb = -(v(sb_p) - v(sb_n))/(v(gbp) - v(gbn))
  let tvca = -v(cmcfa)/v(cmca)
  let tvcb = -v(cmcfb)/v(cmcb)
  let ga = abs((v(oa_p) - v(oa_n))/(v(gap) - v(gan)))
  let gb = abs((v(ob_p) - v(ob_n))/(v(gbp) - v(gbn)))
  let least = min($gain, min(ga[0], gb[0]))
  set gain = $&least

  * current injection
  alter vja_p acmag = 0
  alter vja_n acmag = 0
  alter vjb_p acmag = 0
  alter vjb_n acmag = 0
  alter vjca acmag = 0
  alter vjcb acmag = 0
  alter ija_p acmag = 1
  alter ija_n acmag = 1
  alter ijb_p acmag = 1
  alter ijb_n acmag = 1
  alter ijca acmag = 1
  alter ijcb acmag = 1
  ac dec 40 1k 1g
  let tia = (2 + i(vja_p) - i(vja_n))/(i(vja_n) - i(vja_p))
  let tib = (2 + i(vjb_p) - i(vjb_n))/(i(vjb_n) - i(vjb_p))
  let tica = (1 + i(vjca))/(-i(vjca))
  let ticb = (1 + i(vjcb))/(-i(vjcb))

  * middlebrook's combination of the two injections
  let loopa = ({$voltage_run}.tva*tia - 1)/({$voltage_run}.tva + tia + 2)
  let loopb = ({$voltage_run}.tvb*tib - 1)/({$voltage_run}.tvb + tib + 2)
  let loopca = ({$voltage_run}.tvca*tica - 1)/({$voltage_run}.tvca + tica + 2)
  let loopcb = ({$voltage_run}.tvcb*ticb - 1)/({$voltage_run}.tvcb + ticb + 2)

  * phase margin at the first unity crossing, interpolated
  foreach name loopa loopb loopca loopcb
    let loop = $name
    let mag = abs(loop)
    let phase = cph(loop)*180/pi
    let margin = -1
    let crossing = 0
    let k = 1
    let n = length(mag)
    if mag[0] > 1
      while k < n
        if mag[k] < 1
          let margin = 180 + phase[k-1] + (phase[k] - phase[k-1])*(1 - mag[k-1])/(mag[k] - mag[k-1])
          let crossing = real(frequency[k])/1e6
          let k = n
        end
        let k = k + 1
      end
    end
    if margin < 0
      let count = $missing + 1
      set missing = $&count
    end
    let margin_$name = margin
    let mhz_$name = crossing
  end
  let least = min($pmcm, min(margin_loopca, margin_loopcb))
  set pmcm = $&least
  let pmdiff = min(margin_loopa, margin_loopb)
  if $pass = 1
    set pm1 = $&pmdiff
  else
    set pm2 = $&pmdiff
  end
  let ga_db = 20*log10({$voltage_run}.ga[0])
  let gb_db = 20*log10({$voltage_run}.gb[0])
  echo "phase $pass: margin a $&margin_loopa b $&margin_loopb, cm a $&margin_loopca cm b $&margin_loopcb (degrees)"
  echo "phase $pass: crossing a $&mhz_loopa b $&mhz_loopb, cm a $&mhz_loopca cm b $&mhz_loopcb (MHz), gain a $&ga_db b $&gb_db (dB)"
end

* the gain stands at any operating point, so a fault that moves the outputs off vcm is still
* judged on its gain; margins need a unity crossing in every loop
let gain_db = 20*log10($gain)
echo "dc_gain_db = $&gain_db"
if $missing = 0
  echo "pm_phase1_deg = $pm1"
  echo "pm_phase2_deg = $pm2"
  echo "pm_cm_deg = $pmcm"
end
.endc

.end
