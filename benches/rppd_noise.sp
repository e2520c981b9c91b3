rppd thermal noise in .noise
.option method=gear reltol=1e-4

* RESISTOR UNDER TEST
* The bias block's beta-multiplier resistor, fed by a current source so that
* its own noise reaches the node. A plain resistor of the same value beside it
* gives 4kTR through the simulator's own noise model.
itest 0 test dc 1u ac 1
xtest test 0 0 rppd w=0.5u l=92u b=0
ireference 0 reference dc 1u ac 0
rreference reference 0 50k

.control
set num_threads=1
op
let resistance = v(test) / 1u
let resistance_kohm = 1e-3 * resistance
alter rreference = $&resistance

* One point a decade, so that index 1 is 10 Hz and index 6 is 1 MHz.
noise v(test) itest dec 1 1 10meg
alter ireference acmag=1
alter itest acmag=0
noise v(reference) ireference dec 1 1 10meg
let rppd_10hz_nv = noise1.onoise_spectrum[1]
let rppd_1mhz_nv = noise1.onoise_spectrum[6]
let reference_1mhz_nv = noise3.onoise_spectrum[6]

let density_10hz_nv = 1e9 * rppd_10hz_nv
let density_1mhz_nv = 1e9 * rppd_1mhz_nv
let thermal_nv = 1e9 * reference_1mhz_nv
let resistance_kohm = op1.resistance_kohm
let ratio_to_4ktr = (rppd_1mhz_nv / reference_1mhz_nv)^2
print resistance_kohm density_10hz_nv density_1mhz_nv thermal_nv ratio_to_4ktr
.endc
.end
