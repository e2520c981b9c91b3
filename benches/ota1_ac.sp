ota1 loop gain in the phase-1 and phase-2 networks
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
xgate_pn nextp p1 outp 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xgate_pp nextp p1_b outp vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xgate_nn nextn p1 outn 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xgate_np nextn p1_b outn vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnext_p nextp 0 cap_cmim w=18.2u l=18.2u
xnext_n nextn 0 cap_cmim w=18.2u l=18.2u

* bench-only DC paths for the nodes that a held phase leaves floating
rbottom_p bottomp 0 1e9
rbottom_n bottomn 0 1e9
rnext_p nextp 0 1e9
rnext_n nextn 0 1e9
.ends network1

* LOOPS UNDER TEST
* Each loop is opened by a series voltage probe and a shunt current probe on the
* amplifier's side (Middlebrook's double injection), which is exact for a
* bilateral break. The differential loops run on the whole ota1, one per phase.
* The common-mode loops run on its core and CMFB network instantiated apart, so
* that the loop can be opened between them.
* The summing nodes and the CMFB control have no DC path in the circuit, so each
* gets a 1e12 H inductor, a short for gate current and open far below 1 Hz: the
* summing nodes to vcmi, and the control to reference + vout_cm - vcmo through a
* 1 s low-pass. That is the level at which the switched capacitors move no
* charge from cycle to cycle, so the operating point is the one the switched
* circuit settles to.
vdd vdd 0 {vdd}

* DIFFERENTIAL, PHASE 1 AND PHASE 2
iib_1 ib_1 0 10u
vcmi_1 vcmi_1 0 {0.2 * vdd}
vcmo_1 vcmo_1 0 {vdd / 2}
vsupply1 vdd vdd_1 0
xota_1 vdd_1 0 xp_1 xn_1 outp_1 outn_1 ib_1 vcmo_1 vdd 0 0 vdd ota1
xnet1 vdd yp_1 yn_1 outp_1 outn_1 vcmi_1 vdd 0 0 network1
vdp_1 xp_1 yp_1 dc 0 ac 0
vdn_1 xn_1 yn_1 dc 0 ac 0
idp_1 0 xp_1 dc 0 ac 0
idn_1 0 xn_1 dc 0 ac 0
ldp_1 yp_1 vcmi_1 1e12
ldn_1 yn_1 vcmi_1 1e12
lcm_1 xota_1.feedback filter_1 1e12
cfilter_1 filter_1 0 1
rfilter_1 filter_1 settle_1 1e6
ecm_1 settle_1 0 vol='v(xota_1.reference) + (v(outp_1) + v(outn_1)) / 2 - v(vcmo_1)'

iib_2 ib_2 0 10u
vcmi_2 vcmi_2 0 {0.2 * vdd}
vcmo_2 vcmo_2 0 {vdd / 2}
vsupply2 vdd vdd_2 0
xota_2 vdd_2 0 xp_2 xn_2 outp_2 outn_2 ib_2 vcmo_2 0 vdd vdd 0 ota1
xnet2 vdd yp_2 yn_2 outp_2 outn_2 vcmi_2 0 vdd vdd network1
vdp_2 xp_2 yp_2 dc 0 ac 0
vdn_2 xn_2 yn_2 dc 0 ac 0
idp_2 0 xp_2 dc 0 ac 0
idn_2 0 xn_2 dc 0 ac 0
ldp_2 yp_2 vcmi_2 1e12
ldn_2 yn_2 vcmi_2 1e12
lcm_2 xota_2.feedback filter_2 1e12
cfilter_2 filter_2 0 1
rfilter_2 filter_2 settle_2 1e6
ecm_2 settle_2 0 vol='v(xota_2.reference) + (v(outp_2) + v(outn_2)) / 2 - v(vcmo_2)'

* COMMON MODE, PHASE 1 AND PHASE 2
iib_3 ib_3 0 10u
vcmi_3 vcmi_3 0 {0.2 * vdd}
vcmo_3 vcmo_3 0 {vdd / 2}
xcore3 vdd 0 inp_3 inn_3 outp_3 outn_3 ib_3 feedbackx_3 reference_3 ota1_core
xcmfb3 vdd 0 outp_3 outn_3 vcmo_3 reference_3 feedbacky_3 vdd 0 0 vdd ota1_cmfb
xnet3 vdd inp_3 inn_3 outp_3 outn_3 vcmi_3 vdd 0 0 network1
vcm_3 feedbackx_3 feedbacky_3 dc 0 ac 0
icm_3 0 feedbackx_3 dc 0 ac 0
ldp_3 inp_3 vcmi_3 1e12
ldn_3 inn_3 vcmi_3 1e12
lcm_3 feedbackx_3 filter_3 1e12
cfilter_3 filter_3 0 1
rfilter_3 filter_3 settle_3 1e6
ecm_3 settle_3 0 vol='v(reference_3) + (v(outp_3) + v(outn_3)) / 2 - v(vcmo_3)'

iib_4 ib_4 0 10u
vcmi_4 vcmi_4 0 {0.2 * vdd}
vcmo_4 vcmo_4 0 {vdd / 2}
xcore4 vdd 0 inp_4 inn_4 outp_4 outn_4 ib_4 feedbackx_4 reference_4 ota1_core
xcmfb4 vdd 0 outp_4 outn_4 vcmo_4 reference_4 feedbacky_4 0 vdd vdd 0 ota1_cmfb
xnet4 vdd inp_4 inn_4 outp_4 outn_4 vcmi_4 0 vdd vdd network1
vcm_4 feedbackx_4 feedbacky_4 dc 0 ac 0
icm_4 0 feedbackx_4 dc 0 ac 0
ldp_4 inp_4 vcmi_4 1e12
ldn_4 inn_4 vcmi_4 1e12
lcm_4 feedbackx_4 filter_4 1e12
cfilter_4 filter_4 0 1
rfilter_4 filter_4 settle_4 1e6
ecm_4 settle_4 0 vol='v(reference_4) + (v(outp_4) + v(outn_4)) / 2 - v(vcmo_4)'

.control
set num_threads=1

* OPERATING POINT
op
let idd_ua = 1e6 * i(vsupply2)
let vout_cm = (v(outp_2) + v(outn_2)) / 2
let vout_diff_mv = 1e3 * (v(outp_2) - v(outn_2))
let offset = abs(v(outp_1) + v(outn_1) - 2 * v(vcmo_1))
let offset = max(offset, abs(v(outp_2) + v(outn_2) - 2 * v(vcmo_2)))
let offset = max(offset, abs(v(outp_3) + v(outn_3) - 2 * v(vcmo_3)))
let offset = max(offset, abs(v(outp_4) + v(outn_4) - 2 * v(vcmo_4)))
let bias_ok = offset lt 0.1

* DIFFERENTIAL INJECTION
alter vdp_1 acmag=1
alter vdn_1 acmag=-1
alter vdp_2 acmag=1
alter vdn_2 acmag=-1
ac dec 20 1 10g
alter vdp_1 acmag=0
alter vdn_1 acmag=0
alter vdp_2 acmag=0
alter vdn_2 acmag=0
alter idp_1 acmag=1
alter idn_1 acmag=-1
alter idp_2 acmag=1
alter idn_2 acmag=-1
ac dec 20 1 10g

* COMMON-MODE INJECTION
alter vcm_3 acmag=1
alter vcm_4 acmag=1
ac dec 20 1 10g
alter vcm_3 acmag=0
alter vcm_4 acmag=0
alter icm_3 acmag=1
alter icm_4 acmag=1
ac dec 20 1 10g

* LOOP GAINS
* T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -vreturn / vforward from the
* voltage probe and Ti = ireturn / iforward from the current probe.
foreach phase 1 2
  let tv = -(ac1.v(yp_$phase) - ac1.v(yn_$phase)) / (ac1.v(xp_$phase) - ac1.v(xn_$phase))
  let ti = (ac2.i(vdp_$phase) - ac2.i(vdn_$phase)) / (2 - ac2.i(vdp_$phase) + ac2.i(vdn_$phase))
  let loop$phase = (tv * ti - 1) / (tv + ti + 2)
end
foreach phase 3 4
  let tv = -ac3.v(feedbacky_$phase) / ac3.v(feedbackx_$phase)
  let ti = ac4.i(vcm_$phase) / (1 - ac4.i(vcm_$phase))
  let loop$phase = (tv * ti - 1) / (tv + ti + 2)
end
let gain = (ac1.v(outp_2) - ac1.v(outn_2)) / (ac1.v(xp_2) - ac1.v(xn_2))

* MARGINS
* Each measure starts from a sentinel, so a failed one is caught and not read
* as an earlier value.
let found = 1
foreach loop 1 2 3 4
  let magnitude$loop = db(loop$loop)
  let lead$loop = 180 + cph(loop$loop) * 180 / pi
  let crossing$loop = -1
  meas ac crossing$loop when magnitude$loop=0 fall=1
  let found = found & (crossing$loop gt 0)
end
let measured = 0
if found & op1.bias_ok
  let margin1 = -999
  let margin2 = -999
  let margin3 = -999
  let margin4 = -999
  meas ac margin1 find lead1 at=$&crossing1
  meas ac margin2 find lead2 at=$&crossing2
  meas ac margin3 find lead3 at=$&crossing3
  meas ac margin4 find lead4 at=$&crossing4
  let measured = (margin1 gt -999) & (margin2 gt -999) & (margin3 gt -999) & (margin4 gt -999)
end
if found & op1.bias_ok & measured
  let gain_db = db(gain[0])
  let idd_ua = op1.idd_ua
  let vout_cm = op1.vout_cm
  let vout_diff_mv = op1.vout_diff_mv
  let crossover_phase1_mhz = 1e-6 * crossing1
  let crossover_phase2_mhz = 1e-6 * crossing2
  let pm_phase1_deg = margin1
  let pm_phase2_deg = margin2
  let cm_pm_phase1_deg = margin3
  let cm_pm_phase2_deg = margin4
  print gain_db idd_ua vout_cm vout_diff_mv crossover_phase1_mhz crossover_phase2_mhz
  print pm_phase1_deg pm_phase2_deg cm_pm_phase1_deg cm_pm_phase2_deg
else
  echo "Error: ota1_ac found no crossover, no margin or a wrong operating point"
  print found op1.bias_ok op1.vout_cm
end

* CURVES FOR THE DATASHEET
wrdata loop_gain.txt magnitude1 lead1 magnitude2 lead2
.endc
.end
