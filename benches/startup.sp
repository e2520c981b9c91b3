bias start-up from a supply ramp
.param tramp=5u
.option method=gear reltol=1e-4
.csparam ramp = {tramp}

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 {tramp} {vdd})

xbias vdd 0 ib1 ib2 vcmi vcmo bias

* OTA INPUT DIODES
* The two diode-connected PMOS loads stand for the inputs of the first and second OTA.
vsense1 vdd load1 0
xload1 ib1 ib1 load1 load1 sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vsense2 vdd load2 0
xload2 ib2 ib2 load2 load2 sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SAMPLING CAPACITORS
xsample1 vcmi 0 cap_cmim w=45u l=45u
xsample2 vcmo 0 cap_cmim w=45u l=45u

.control
set num_threads=1
save v(vdd) i(vdd) i(vsense1) i(vsense2) v(vcmi) v(vcmo)
let tstop = ramp + 35u
let tfrom = tstop - 2u
tran 10n $&tstop 0 20n

meas tran ib1_final avg i(vsense1) from=$&tfrom to=$&tstop
meas tran ib2_final avg i(vsense2) from=$&tfrom to=$&tstop
meas tran idd_final avg i(vdd) from=$&tfrom to=$&tstop
meas tran vcmi_final avg v(vcmi) from=$&tfrom to=$&tstop
meas tran vcmo_final avg v(vcmo) from=$&tfrom to=$&tstop

let supply = v(vdd)
let vfinal = supply[length(supply) - 1]
let t90 = vecmax((supply lt 0.9 * vfinal) * time)
let late1 = vecmax((abs(i(vsense1) - ib1_final) gt 0.05 * abs(ib1_final)) * time)
let late2 = vecmax((abs(i(vsense2) - ib2_final) gt 0.05 * abs(ib2_final)) * time)
let settle_us = 1e6 * (max(late1, late2) - t90)
if settle_us lt 0
  let settle_us = 0
end
* A bias that never starts sits within 5 % of its own near-zero final value, so it reports the whole span.
if ib1_final lt 1e-6
  let settle_us = 1e6 * time[length(time) - 1]
end

let ib1_ua = 1e6 * ib1_final
let ib2_ua = 1e6 * ib2_final
let idd_ua = -1e6 * idd_final
let vcmi_v = vcmi_final
let vcmo_v = vcmo_final
let ramp_us = 1e6 * ramp
print ramp_us settle_us ib1_ua ib2_ua idd_ua vcmi_v vcmo_v
.endc
.end
