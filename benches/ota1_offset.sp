ota1 input offset at 0, 27 and 100 C
.option method=gear reltol=1e-4

* SUPPLY AND BIAS
* The bias block sets the tail current and both common modes, so its own
* temperature behaviour enters the drift.
vdd vdd 0 {vdd}
xbias vdd 0 ib1 ib2 vcmi vcmo bias
xload2 ib2 ib2 vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* UNITY FEEDBACK
* The differential output is fed back to the differential input around vcmi,
* so the input pair sits at its own common mode. The input difference then
* equals the offset to within 1/A.
einp inp 0 vol='v(vcmi) - (v(outp) - v(outn)) / 2'
einn inn 0 vol='v(vcmi) + (v(outp) - v(outn)) / 2'
xota vdd 0 inp inn outp outn ib1 vcmo vdd 0 0 vdd ota1
xwire_op outp 0 cparasitic c=30f
xwire_on outn 0 cparasitic c=30f

* COMMON-MODE FEEDBACK AT DC
* The switched-capacitor loop leaves its control node without a DC path. It is
* driven to the level at which the switched capacitors move no charge.
ecmfb xota.feedback 0 vol='v(xota.reference) + (v(outp) + v(outn)) / 2 - v(vcmo)'

* SAMPLED CAPACITANCE
* An offset at ota1's input moves the charge of every capacitor that its top
* plates switch between vcmi and the summing node, so it reaches the modulator
* input times that capacitance over Cs. The top-plate capacitors of the first
* integrator are copied here and driven from an AC source; their current over
* that of Cs alone is the factor.
vsampled sampled 0 dc 0.24 ac 1
xsampled_s sampled 0 cap_cmim w=63.2u l=63.2u
xsampled_r sampled 0 cap_cmim w=40u l=40u
xsampled_trim sampled 0 cap_cmim w=14.8u l=14.8u
xsampled_wire sampled 0 cparasitic c=80f
xsampled_sum sampled 0 vcmi 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsampled_cm sampled 0 vcmi 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vsampling sampling 0 dc 0.24 ac 1
xsampling_s sampling 0 cap_cmim w=63.2u l=63.2u

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(ib1) v(vcmo) v(vcmi) i(vdd) i(vsampled) i(vsampling)
dc temp 0 100 1

let offset = 1e6 * (v(inp) - v(inn))
meas dc offset_0c find offset at=0
meas dc offset_27c find offset at=27
meas dc offset_100c find offset at=100
let offset_0c_uv = offset_0c
let offset_27c_uv = offset_27c
let offset_100c_uv = offset_100c
let change_0c_uv = offset_0c_uv - offset_27c_uv
let change_100c_uv = offset_100c_uv - offset_27c_uv
let offset_change_uv = max(abs(change_0c_uv), abs(change_100c_uv))
let output_cm = (v(outp) + v(outn)) / 2 - v(vcmo)
let output_cm_mv = 1e3 * vecmax(abs(output_cm))
meas dc idd_27c find i(vdd) at=27
let idd_27c_ua = -1e6 * idd_27c
print offset_0c_uv offset_27c_uv offset_100c_uv offset_change_uv change_0c_uv change_100c_uv output_cm_mv idd_27c_ua

* REFERRAL FACTOR
ac lin 1 1k 1k
let referral_factor = abs(i(vsampled) / i(vsampling))
print referral_factor
.endc
.end
