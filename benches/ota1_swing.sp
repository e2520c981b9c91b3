ota1 gain over its output swing
.option method=gear reltol=1e-6 vntol=1e-9 itl1=1000

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
iib ib 0 10u
vcmi vcmi 0 {0.2 * vdd}
vcmo vcmo 0 {vdd / 2}

* INPUT SWEEP
* The input difference is swept open loop and carried a thousandfold in scaled,
* so that the solver's tolerances stay far below its steps.
vscaled scaled 0 dc 0
einp inp 0 vol='v(vcmi) + v(scaled) / 2000'
einn inn 0 vol='v(vcmi) - v(scaled) / 2000'
xota vdd 0 inp inn outp outn ib vcmo vdd 0 0 vdd ota1
xwire_op outp 0 cparasitic c=30f
xwire_on outn 0 cparasitic c=30f

* COMMON-MODE FEEDBACK AT DC
* The switched-capacitor loop leaves its control node without a DC path. It is
* driven to the level at which the switched capacitors move no charge.
ecmfb xota.feedback 0 vol='v(xota.reference) + (v(outp) + v(outn)) / 2 - v(vcmo)'

.control
set num_threads=1
save v(scaled) v(outp) v(outn) v(vcmo)

* 1.5 mV of input difference drives the differential output past 240 mV in
* both signs at every corner. A sweep that falls short is refused below.
dc vscaled -1.5 1.5 5m
let output = v(outp) - v(outn)
let input = v(scaled) / 1000
let gain = deriv(output) / deriv(input)
let common_mode = vecmax(abs((v(outp) + v(outn)) / 2 - v(vcmo)))
let covered = (vecmin(output) lt -0.24) & (vecmax(output) gt 0.24)

* JUDGED SWING
* 120 mV per side is 240 mV differential.
let judged = abs(output) le 0.24
let judged_gain = gain * judged + 1e12 * (1 - judged)
let common_mode_mv = 1e3 * common_mode
if covered
  let gain_swing_db = db(vecmin(judged_gain))
  let gain_peak_db = db(vecmax(gain * judged))
  print gain_swing_db gain_peak_db common_mode_mv
else
  echo "Failure: ota1_swing did not reach 240 mV differential in both signs"
  print covered
end
.endc
.end
