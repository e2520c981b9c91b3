ota1 loop gain inside integrator1 in phase 1 and phase 2
.option method=gear reltol=1e-4 itl1=1000

* The command bench writes integrator1_open, integrator1 flat with ota1's input
* pair gates (loop_gatep, loop_gaten) apart from the summing nodes and its core's
* source gates (loop_control) apart from the CMFB control, and includes it
* ahead of this deck.

* SECOND INTEGRATOR'S SAMPLING GATES
.subckt next_stage vdd output p1 p1_b
xwire output 0 cparasitic c=30f $ the top level's wire from integrator1 to integrator2
xgate_n next p1 output 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ integrator2's sampling gate
xgate_p next p1_b output vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnext next 0 cap_cmim w=18.2u l=18.2u $ C2s, 0.50 pF
* bench-only DC path for phase 2, where the gate is open
rnext next 0 1e9
.ends next_stage

* LOOPS UNDER TEST
* Each loop is opened by a series voltage probe and a shunt current probe on the
* amplifier's side (Middlebrook's double injection), as in the ota1_ac deck. The
* differential loops are opened between the summing nodes and the input pair's
* gates, the common-mode loops between the CMFB control and the core's source
* gates, each with the other loop closed.
* The summing nodes and the CMFB control have no DC path in the circuit, so each
* gets a 1e12 H inductor, a short for gate current and open far below 1 Hz: the
* summing nodes to vcmi, and the control to reference + vout_cm - vcmo through a
* 1 s low-pass. The bottom plates float in phase 2 and get 1e9 ohm to ground.
* Pins in the order of integrator1: vdd vss vinp vinn vref test trim6 to trim0,
* p1 p1_b p1e p2 p2_b p2e dac_a dac_b gap ib1 vcmi vcmo outp outn, then sump sumn
* loop_gatep loop_gaten feedback loop_control reference bottomp bottomn.
* The phases hold d = 1, so dac_a is high in phase 1 and dac_b in phase 2.
vdd vdd 0 {vdd}
vref vref 0 {vref}
* mid-range of the 0 to 0.1 V input common mode
vinput vinput 0 0.05

* DIFFERENTIAL, PHASE 1 AND PHASE 2
iib_1 ib_1 0 10u
vcmi_1 vcmi_1 0 {0.2 * vdd}
vcmo_1 vcmo_1 0 {vdd / 2}
xcore_1 vdd 0 vinput vinput vref 0 0 0 0 0 0 0 0
+ vdd 0 vdd 0 vdd 0 vdd 0 0 ib_1 vcmi_1 vcmo_1 outp_1 outn_1
+ yp_1 yn_1 xp_1 xn_1 feedback_1 feedback_1 reference_1 bottomp_1 bottomn_1 integrator1_open
xnextp_1 vdd outp_1 vdd 0 next_stage
xnextn_1 vdd outn_1 vdd 0 next_stage
vdp_1 xp_1 yp_1 dc 0 ac 0
vdn_1 xn_1 yn_1 dc 0 ac 0
idp_1 0 xp_1 dc 0 ac 0
idn_1 0 xn_1 dc 0 ac 0
ldp_1 yp_1 vcmi_1 1e12
ldn_1 yn_1 vcmi_1 1e12
lcm_1 feedback_1 filter_1 1e12
cfilter_1 filter_1 0 1
rfilter_1 filter_1 settle_1 1e6
ecm_1 settle_1 0 vol='v(reference_1) + (v(outp_1) + v(outn_1)) / 2 - v(vcmo_1)'
rbottomp_1 bottomp_1 0 1e9
rbottomn_1 bottomn_1 0 1e9

iib_2 ib_2 0 10u
vcmi_2 vcmi_2 0 {0.2 * vdd}
vcmo_2 vcmo_2 0 {vdd / 2}
xcore_2 vdd 0 vinput vinput vref 0 0 0 0 0 0 0 0
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 ib_2 vcmi_2 vcmo_2 outp_2 outn_2
+ yp_2 yn_2 xp_2 xn_2 feedback_2 feedback_2 reference_2 bottomp_2 bottomn_2 integrator1_open
xnextp_2 vdd outp_2 0 vdd next_stage
xnextn_2 vdd outn_2 0 vdd next_stage
vdp_2 xp_2 yp_2 dc 0 ac 0
vdn_2 xn_2 yn_2 dc 0 ac 0
idp_2 0 xp_2 dc 0 ac 0
idn_2 0 xn_2 dc 0 ac 0
ldp_2 yp_2 vcmi_2 1e12
ldn_2 yn_2 vcmi_2 1e12
lcm_2 feedback_2 filter_2 1e12
cfilter_2 filter_2 0 1
rfilter_2 filter_2 settle_2 1e6
ecm_2 settle_2 0 vol='v(reference_2) + (v(outp_2) + v(outn_2)) / 2 - v(vcmo_2)'
rbottomp_2 bottomp_2 0 1e9
rbottomn_2 bottomn_2 0 1e9

* COMMON MODE, PHASE 1 AND PHASE 2
iib_3 ib_3 0 10u
vcmi_3 vcmi_3 0 {0.2 * vdd}
vcmo_3 vcmo_3 0 {vdd / 2}
xcore_3 vdd 0 vinput vinput vref 0 0 0 0 0 0 0 0
+ vdd 0 vdd 0 vdd 0 vdd 0 0 ib_3 vcmi_3 vcmo_3 outp_3 outn_3
+ inp_3 inn_3 inp_3 inn_3 feedbacky_3 feedbackx_3 reference_3 bottomp_3 bottomn_3 integrator1_open
xnextp_3 vdd outp_3 vdd 0 next_stage
xnextn_3 vdd outn_3 vdd 0 next_stage
vcm_3 feedbackx_3 feedbacky_3 dc 0 ac 0
icm_3 0 feedbackx_3 dc 0 ac 0
ldp_3 inp_3 vcmi_3 1e12
ldn_3 inn_3 vcmi_3 1e12
lcm_3 feedbackx_3 filter_3 1e12
cfilter_3 filter_3 0 1
rfilter_3 filter_3 settle_3 1e6
ecm_3 settle_3 0 vol='v(reference_3) + (v(outp_3) + v(outn_3)) / 2 - v(vcmo_3)'
rbottomp_3 bottomp_3 0 1e9
rbottomn_3 bottomn_3 0 1e9

iib_4 ib_4 0 10u
vcmi_4 vcmi_4 0 {0.2 * vdd}
vcmo_4 vcmo_4 0 {vdd / 2}
xcore_4 vdd 0 vinput vinput vref 0 0 0 0 0 0 0 0
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 ib_4 vcmi_4 vcmo_4 outp_4 outn_4
+ inp_4 inn_4 inp_4 inn_4 feedbacky_4 feedbackx_4 reference_4 bottomp_4 bottomn_4 integrator1_open
xnextp_4 vdd outp_4 0 vdd next_stage
xnextn_4 vdd outn_4 0 vdd next_stage
vcm_4 feedbackx_4 feedbacky_4 dc 0 ac 0
icm_4 0 feedbackx_4 dc 0 ac 0
ldp_4 inp_4 vcmi_4 1e12
ldn_4 inn_4 vcmi_4 1e12
lcm_4 feedbackx_4 filter_4 1e12
cfilter_4 filter_4 0 1
rfilter_4 filter_4 settle_4 1e6
ecm_4 settle_4 0 vol='v(reference_4) + (v(outp_4) + v(outn_4)) / 2 - v(vcmo_4)'
rbottomp_4 bottomp_4 0 1e9
rbottomn_4 bottomn_4 0 1e9

.control
set num_threads=1

* OPERATING POINT
op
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
  let vout_cm = op1.vout_cm
  let vout_diff_mv = op1.vout_diff_mv
  let crossover_phase1_mhz = 1e-6 * crossing1
  let crossover_phase2_mhz = 1e-6 * crossing2
  let crossover_cm_phase1_mhz = 1e-6 * crossing3
  let crossover_cm_phase2_mhz = 1e-6 * crossing4
  let pm_phase1_deg = margin1
  let pm_phase2_deg = margin2
  let cm_pm_phase1_deg = margin3
  let cm_pm_phase2_deg = margin4
  print gain_db vout_cm vout_diff_mv crossover_phase1_mhz crossover_phase2_mhz
  print crossover_cm_phase1_mhz crossover_cm_phase2_mhz
  print pm_phase1_deg pm_phase2_deg cm_pm_phase1_deg cm_pm_phase2_deg
else
  echo "Error: ota1_loop found no crossover, no margin or a wrong operating point"
  print found op1.bias_ok op1.vout_cm
end

* CURVES
wrdata loop_gain.txt magnitude1 lead1 magnitude2 lead2 magnitude3 lead3 magnitude4 lead4
.endc
.end
