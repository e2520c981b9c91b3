ota1 noise in the phase-2 network
.option method=gear reltol=1e-4 itl1=1000

* FIRST INTEGRATOR NETWORK
* The integrator's capacitors and switches, with the switch gates held at the
* analysed phase. The trim units are lumped into one capacitor of their total.
.subckt network1 vdd sump sumn outp outn vcmi p1 p1_b p2
xci_p sumn outp cap_cmim w=63.2u l=63.2u
xci_n sump outn cap_cmim w=63.2u l=63.2u
xwire_sp sump 0 cparasitic c=30f
xwire_sn sumn 0 cparasitic c=30f
xsum_p topp p2 sumn 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsum_n topn p2 sump 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcm_p topp p1 vcmi 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcm_n topn p1 vcmi 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcs_p topp bottomp cap_cmim w=63.2u l=63.2u
xcs_n topn bottomn cap_cmim w=63.2u l=63.2u
xcr_p topp 0 cap_cmim w=40u l=40u
xcr_n topn 0 cap_cmim w=40u l=40u
xtrim_p topp 0 cap_cmim w=14.8u l=14.8u
xtrim_n topn 0 cap_cmim w=14.8u l=14.8u
xwire_tp topp 0 cparasitic c=80f
xwire_tn topn 0 cparasitic c=80f
xsample_p bottomp p1 0 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsample_n bottomn p1 0 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xshort bottomp p2 bottomn 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xwire_bp bottomp 0 cparasitic c=60f
xwire_bn bottomn 0 cparasitic c=60f

* second integrator's sampling gates and capacitors
xwire_op outp 0 cparasitic c=30f
xwire_on outn 0 cparasitic c=30f
xgate_pn nextp p1 outp 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate_pp nextp p1_b outp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgate_nn nextn p1 outn 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate_np nextn p1_b outn vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnext_p nextp 0 cap_cmim w=18.2u l=18.2u
xnext_n nextn 0 cap_cmim w=18.2u l=18.2u

* bench-only DC paths for the nodes that a held phase leaves floating
rbottom_p bottomp 0 1e9
rbottom_n bottomn 0 1e9
rnext_p nextp 0 1e9
rnext_n nextn 0 1e9
.ends network1

* AMPLIFIER IN PHASE 2
* As in the ota1_ac bench's phase-2 loop, with the voltage probe of one side
* kept as the noise input. Its gain to the output makes the input-referred
* spectrum ota1's own differential input noise, with the network's switches.
vdd vdd 0 {vdd}
iib ib 0 10u
vcmi vcmi 0 {0.2 * vdd}
vcmo vcmo 0 {vdd / 2}
xota vdd 0 xp xn outp outn ib vcmo 0 vdd vdd 0 ota1
xnet vdd yp yn outp outn vcmi 0 vdd vdd network1
vinput xp yp dc 0 ac 1
vreturn xn yn dc 0
lp yp vcmi 1e12
ln yn vcmi 1e12
lcm xota.feedback filter 1e12
cfilter filter 0 1
rfilter filter settle 1e6
ecm settle 0 vol='v(xota.reference) + (v(outp) + v(outn)) / 2 - v(vcmo)'

* SAMPLED CAPACITANCE
* An offset or slow noise voltage at ota1's input moves the charge of every
* capacitor that its top plates switch between vcmi and the summing node, so it
* reaches the modulator input times that capacitance over Cs. The top-plate
* capacitors are copied here and driven from an AC source; their current over
* that of Cs alone is the factor.
vsampled sampled 0 dc {0.2 * vdd} ac 1
xsampled_s sampled 0 cap_cmim w=63.2u l=63.2u
xsampled_r sampled 0 cap_cmim w=40u l=40u
xsampled_trim sampled 0 cap_cmim w=14.8u l=14.8u
xsampled_wire sampled 0 cparasitic c=80f
xsampled_sum sampled 0 vcmi 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsampled_cm sampled 0 vcmi 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vsampling sampling 0 dc {0.2 * vdd} ac 1
xsampling_s sampling 0 cap_cmim w=63.2u l=63.2u

.control
set num_threads=1

* OPERATING POINT
op
let offset = abs(v(outp) + v(outn) - 2 * v(vcmo))
let bias_ok = offset lt 0.1

* REFERRAL FACTOR
ac lin 1 1k 1k
let factor = abs(i(vsampled) / i(vsampling))

* SPECTRUM
alter vsampled acmag=0
alter vsampling acmag=0
noise v(outp, outn) vinput dec 20 1 100meg
setplot noise1
let input_density = inoise_spectrum
let output_density = onoise_spectrum
set numdgt=15
wrdata ota1_noise.txt input_density output_density

if op1.bias_ok
  let referral_factor = ac1.factor
  let vout_cm = (op1.v(outp) + op1.v(outn)) / 2
  print referral_factor vout_cm
else
  echo "Failure: ota1_noise found a wrong operating point"
  print op1.offset
end
.endc
.end
