capacitor ratios of sc_array, differential, against ideal virtual grounds

.include ../circuit/sc_array.spice
.options num_threads=1 method=gear reltol=1e-4

vsupply vdd 0 {vdd}
vref vcm 0 {vcm}

* phases, 2 ns edges through 100 ohm
* p1e falls 5 ns before p1, and every line of one phase is low 7 ns before the other rises
vp1 p1_source 0 pulse(0 {vdd} 14n 2n 2n 489n 1u)
vp1b p1b_source 0 pulse({vdd} 0 14n 2n 2n 489n 1u)
vp1e p1e_source 0 pulse(0 {vdd} 14n 2n 2n 484n 1u)
vp1eb p1eb_source 0 pulse({vdd} 0 14n 2n 2n 484n 1u)
vp2 p2_source 0 pulse(0 {vdd} 514n 2n 2n 489n 1u)
vp2b p2b_source 0 pulse({vdd} 0 514n 2n 2n 489n 1u)
vp2e p2e_source 0 pulse(0 {vdd} 514n 2n 2n 484n 1u)
vp2eb p2eb_source 0 pulse({vdd} 0 514n 2n 2n 484n 1u)
rp1 p1_source p1 100
rp1b p1b_source p1b 100
rp1e p1e_source p1e 100
rp1eb p1eb_source p1eb 100
rp2 p2_source p2 100
rp2b p2b_source p2b 100
rp2e p2e_source p2e 100
rp2eb p2eb_source p2eb 100
vrst rst_source 0 0
vrstb rstb_source 0 {vdd}
rrst rst_source rst 100
rrstb rstb_source rstb 100

* steps of 0.1 V per side, 5 ns edges through 500 ohm
* The step keeps the branch charge (1.9 pC differential on c1, 0.15 pC on cin) far above
* the switch charge. Bottom-plate switching leaves that charge nearly independent of the
* signal, and the baseline cycle subtracted from every window removes its constant part.
voa_p oa_source_p 0 pwl(0 {vcm} 3.1u {vcm} 3.105u {vcm+0.1})
voa_n oa_source_n 0 pwl(0 {vcm} 3.1u {vcm} 3.105u {vcm-0.1})
vob_p ob_source_p 0 pwl(0 {vcm} 4.1u {vcm} 4.105u {vcm+0.1})
vob_n ob_source_n 0 pwl(0 {vcm} 4.1u {vcm} 4.105u {vcm-0.1})
vin_p in_source_p 0 pwl(0 {vcm} 5.1u {vcm} 5.105u {vcm+0.1})
vin_n in_source_n 0 pwl(0 {vcm} 5.1u {vcm} 5.105u {vcm-0.1})
roa_p oa_source_p oa_p 500
roa_n oa_source_n oa_n 500
rob_p ob_source_p ob_p 500
rob_n ob_source_n ob_n 500
rin_p in_source_p in_p 500
rin_n in_source_n in_n 500

* ideal virtual grounds
vsa_p sa_p 0 {vcm}
vsa_n sa_n 0 {vcm}
vsb_p sb_p 0 {vcm}
vsb_n sb_n 0 {vcm}

xdut in_p in_n sa_p sa_n oa_p oa_n sb_p sb_n ob_p ob_n vcm p1 p1b p1e p1eb p2 p2b p2e p2eb
+ rst rstb vdd 0 sc_array

* differential charge out of each summing node pair, 1 V per pC
fqa_p 0 qa vsa_p 1
fqa_n qa 0 vsa_n 1
cqa qa 0 1p
rqa qa 0 1e12
fqb_p 0 qb vsb_p 1
fqb_n qb 0 vsb_n 1
cqb qb 0 1p
rqb qb 0 1e12

.control
save v(qa) v(qb) v(oa_p) v(oa_n) v(ob_p) v(ob_n) v(in_p) v(in_n)
tran 1n 6.05u
linearize

* sample index is the time in ns
let a = v(qa)
let b = v(qb)
let oa = v(oa_p) - v(oa_n)
let ob = v(ob_p) - v(ob_n)
let vin = v(in_p) - v(in_n)

* each window less the same window one cycle earlier
let charge_ca = (a[3490] - a[3050]) - (a[2490] - a[2050])
let charge_c2 = (b[4010] - b[3502]) - (b[3010] - b[2502])
let charge_cb = (b[4490] - b[4050]) - (b[3490] - b[3050])
let charge_c1 = (a[5010] - a[4502]) - (a[4010] - a[3502])
let charge_c3 = (b[5010] - b[4502]) - (b[4010] - b[3502])
let charge_cin = (a[6010] - a[5502]) - (a[5010] - a[4502])
let step_oa = oa[3490] - oa[2490]
let step_ob = ob[4490] - ob[3490]
let step_in = vin[5490] - vin[4490]

* print nothing unless every step arrived and every branch moved at least one unit of charge
let least = abs(charge_c1)
if abs(charge_c2) < least
  let least = abs(charge_c2)
end
if abs(charge_c3) < least
  let least = abs(charge_c3)
end
if abs(charge_cin) < least
  let least = abs(charge_cin)
end
if abs(step_oa - 0.2) < 0.01 & abs(step_ob - 0.2) < 0.01 & abs(step_in - 0.2) < 0.01
  if abs(charge_ca) > 1 & abs(charge_cb) > 1 & least > 0.05
    let cap_a = charge_ca / step_oa
    let cap_b = charge_cb / step_ob
    let alpha1 = charge_c1 / step_ob / cap_a
    let alpha2 = -charge_c2 / step_oa / cap_b
    let alpha3 = charge_c3 / step_ob / cap_b
    let alpha_in = -charge_cin / step_in / cap_a
    print alpha1 alpha2 alpha3 alpha_in
  end
end
.endc

.end
