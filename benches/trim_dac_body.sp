.param period=325.52n
.param tclk=1.5u
.param tpin=30n
.param tstrobe=130n
.param vcm_in=0.05
.param vcal=5m
.param calibrate=64
.param sweep=88
.param last=728
* At a 10 ns step the trapezoidal rule came closer to a gear run at 2 ns than gear did.
.option method=trap reltol=1e-4
.option xtrtol=7
.csparam tstep = {period/16}
.csparam tstop = {tclk + last*period + tstrobe + 20n}

* SUPPLY AND REFERENCE
vdd vdd 0 pwl(0 0 1u {vdd})
vref ref_source 0 {vref}
rref ref_source vref 50

* PADS
* Each analog pin carries its pad and wire. Without it vref is a node of a few fF
* behind 50 ohm, and the reference switches closing on it stopped runs at slow
* and fast with 'timestep too small'.
xpad_ref vref 0 cparasitic c=1p
xpad_inp vinp 0 cparasitic c=1p
xpad_inn vinn 0 cparasitic c=1p

* CLOCK
vclk clk_level 0 pulse(0 1 {tclk} 1n 1n {period/2-1n} {period})
bclk clk_source 0 v = v(vdd) * v(clk_level)
rclk clk_source clk 50

* SCHEDULE
* Clocks 0 to 63 start the bias and the integrator with every clock steered.
* Clocks 64 to 87 calibrate with test low, +5 mV then -5 mV, each as four units
* of a steering clock and a pair. From clock 88 every ten clocks measure one
* magnitude m from 0 to 63: a steering clock, a pair at +m and a pair at -m,
* then again with the pairs' d order reversed. Pins and inputs change early in
* phase 1 with the top plates at vcmi.
vtest test_level 0 pwl(0 0 1u 1 {tclk+calibrate*period+tpin} 1 {tclk+calibrate*period+tpin+1n} 0
+ {tclk+sweep*period+tpin} 0 {tclk+sweep*period+tpin+1n} 1)
btest test_source 0 v = v(vdd) * v(test_level)
rtest test_source test 50
vinp inp_source 0 pwl(0 {vcm_in} {tclk+calibrate*period+tpin} {vcm_in}
+ {tclk+calibrate*period+tpin+1n} {vcm_in+vcal/2} {tclk+(calibrate+12)*period+tpin} {vcm_in+vcal/2}
+ {tclk+(calibrate+12)*period+tpin+1n} {vcm_in-vcal/2} {tclk+sweep*period+tpin} {vcm_in-vcal/2}
+ {tclk+sweep*period+tpin+1n} {vcm_in})
rinp inp_source vinp 50
vinn inn_source 0 pwl(0 {vcm_in} {tclk+calibrate*period+tpin} {vcm_in}
+ {tclk+calibrate*period+tpin+1n} {vcm_in-vcal/2} {tclk+(calibrate+12)*period+tpin} {vcm_in-vcal/2}
+ {tclk+(calibrate+12)*period+tpin+1n} {vcm_in+vcal/2} {tclk+sweep*period+tpin} {vcm_in+vcal/2}
+ {tclk+sweep*period+tpin+1n} {vcm_in})
rinn inn_source vinn 50

* TRIM PINS
* The magnitude counts units of ten clocks, so bit b is a pulse of period 20 * 2^b clocks.
vbit0 bit0_level 0 pulse(0 1 {tclk+(sweep+10)*period+tpin} 1n 1n {10*period-1n} {20*period})
vbit1 bit1_level 0 pulse(0 1 {tclk+(sweep+20)*period+tpin} 1n 1n {20*period-1n} {40*period})
vbit2 bit2_level 0 pulse(0 1 {tclk+(sweep+40)*period+tpin} 1n 1n {40*period-1n} {80*period})
vbit3 bit3_level 0 pulse(0 1 {tclk+(sweep+80)*period+tpin} 1n 1n {80*period-1n} {160*period})
vbit4 bit4_level 0 pulse(0 1 {tclk+(sweep+160)*period+tpin} 1n 1n {160*period-1n} {320*period})
vbit5 bit5_level 0 pulse(0 1 {tclk+(sweep+320)*period+tpin} 1n 1n {320*period-1n} {640*period})
vsign sign_level 0 pulse(0 1 {tclk+(sweep+13)*period+tpin} 1n 1n {2*period-1n} {5*period})
btrim0 trim0_source 0 v = v(vdd) * v(bit0_level)
btrim1 trim1_source 0 v = v(vdd) * v(bit1_level)
btrim2 trim2_source 0 v = v(vdd) * v(bit2_level)
btrim3 trim3_source 0 v = v(vdd) * v(bit3_level)
btrim4 trim4_source 0 v = v(vdd) * v(bit4_level)
btrim5 trim5_source 0 v = v(vdd) * v(bit5_level)
btrim6 trim6_source 0 v = v(vdd) * v(sign_level)
rtrim0 trim0_source trim0 50
rtrim1 trim1_source trim1 50
rtrim2 trim2_source trim2 50
rtrim3 trim3_source trim3 50
rtrim4 trim4_source trim4 50
rtrim5 trim5_source trim5 50
rtrim6 trim6_source trim6 50

* STEERING COMPARATOR
* A pair's two clocks take d from the clock's parity, high on odd clocks, so the
* 1-bit DAC's charge cancels over the pair and the pair's d order is set by the
* schedule, not by v1. Every other clock takes d from the sign of v1 at the
* rising clock edge, as the comparator would, which holds v1 near zero against
* the untrimmed offset. With five clocks to a sweep unit, the unit's two halves
* take opposite orders. The flags change three quarters into a clock, away from
* the edge and the strobe. They and the window and strobe below are functions of
* time rather than pulses, since they drive nothing of the circuit and a pulse's
* corners would each cost the run a burst of short steps.
vwindow_cal window_cal 0 pwl(0 0 {tclk+(calibrate+0.5)*period} 0 {tclk+(calibrate+0.5)*period+1n} 1
+ {tclk+(sweep+0.5)*period} 1 {tclk+(sweep+0.5)*period+1n} 0)
.func every(start, width, repeat) {(time >= start) * (time - start - floor((time - start) / repeat) * repeat < width)}
bfirst_cal first_cal 0 v = every(tclk+(calibrate+0.75)*period, period, 3*period)
bsecond_cal second_cal 0 v = every(tclk+(calibrate+1.75)*period, period, 3*period)
bfirst_plus first_plus 0 v = every(tclk+(sweep+0.75)*period, period, 5*period)
bsecond_plus second_plus 0 v = every(tclk+(sweep+1.75)*period, period, 5*period)
bfirst_minus first_minus 0 v = every(tclk+(sweep+2.75)*period, period, 5*period)
bsecond_minus second_minus 0 v = every(tclk+(sweep+3.75)*period, period, 5*period)
bparity parity 0 v = every(tclk+0.75*period, period, 2*period)
bpair pair 0 v = v(window_cal) * v(second_cal) + v(second_plus) + v(second_minus)
bmeasured measured 0 v = v(window_cal) * (v(first_cal) + v(second_cal))
+ + v(first_plus) + v(second_plus) + v(first_minus) + v(second_minus)
* The comparator looks at v1 only in a window around the rising clock edge, where
* v1 has settled, so its zero crossings in the phase-2 transient raise no events.
bwindow window 0 v = every(tclk-40n, 58n, period)
babove above 0 v = v(window) * (0.5 + 0.5 * tanh((v(v1p) - v(v1n)) / 1m))
.model level_digital adc_bridge(in_low=0.5 in_high=0.5)
.model clock_digital adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model digital_level dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
.model flop d_dff(clk_delay=9n ic=0)
.model gate_and d_and
.model gate_or d_or
.model gate_not d_inverter
aclk [clk] [clk_digital] clock_digital
alevels [above measured parity] [above_digital measured_digital parity_digital] level_digital
anot measured_digital steer_digital gate_not
aplanned [measured_digital parity_digital] planned_digital gate_and
asteer [steer_digital above_digital] steered_digital gate_and
anext [planned_digital steered_digital] next_digital gate_or
aflop next_digital clk_digital null null d_digital d_b_digital flop
adac [d_digital d_b_digital] [d_level d_b_level] digital_level
bd d_source 0 v = v(vdd) * v(d_level)
bd_b d_b_source 0 v = v(vdd) * v(d_b_level)
rd d_source d 50
rd_b d_b_source d_b 50

* SAMPLING STROBE
* falls late in phase 1, where v1 and the pins are settled
bstrobe strobe 0 v = 1 - every(tclk+tstrobe, period/2, period)

* END OF PHASE 2
* The leak is the charge left on the top plates when phase 2 ends. The summing
* node still moves after that, so its level late in phase 1 is not the one that leaked.
* A track and hold outside the circuit follows the summing-node voltage through
* phase 2 and holds it from half a nanosecond before the rising clock edge, before
* p2e opens, until the next phase 2, so the strobe reads it with the other levels.
* A small conductance while holding gives the node an operating point and moves
* the held value by about 0.01 % of its distance from the summing node by the strobe.
* The track starts over 20 ns, which the step control passes in a few steps.
vtrack track 0 pulse(0 1 {tclk+0.6*period} 20n 1n {0.4*period-21.5n} {period})
bhold 0 summing_end i = (v(track) + 0.1u) * (v(xint.sumn) - v(xint.sump) - v(summing_end)) * 10m
chold summing_end 0 1p

* PHASES
* Ideal phases with the clock generator's edges at tt, from its bench, so that the
* core is measured alone and the extracted integrator1 can run in its place. Edges
* cross mid-supply at these times after the clock edge that sets them.
.param edge=0.5n
.param early_end=1.4n
.param late_end=5.6n
.param gap_start=7.1n
.param gap_end=13.7n
.param early_start=14.2n
.param late_start=15.2n
.param half={period/2}
vp1e p1e_level 0 pulse(0 1 {tclk+early_start-edge/2} {edge} {edge} {half+early_end-early_start-edge} {period})
vp1 p1_level 0 pulse(0 1 {tclk+late_start-edge/2} {edge} {edge} {half+late_end-late_start-edge} {period})
vp2e p2e_level 0 pulse(0 1 {tclk+half+early_start-edge/2} {edge} {edge} {half+early_end-early_start-edge} {period})
vp2 p2_level 0 pulse(0 1 {tclk+half+late_start-edge/2} {edge} {edge} {half+late_end-late_start-edge} {period})
vgap gap_level 0 pulse(0 1 {tclk+gap_start-edge/2} {edge} {edge} {gap_end-gap_start-edge} {period})
bp1e p1e 0 v = v(vdd) * v(p1e_level)
bp1 p1 0 v = v(vdd) * v(p1_level)
bp1_b p1_b 0 v = v(vdd) * (1 - v(p1_level))
bp2e p2e 0 v = v(vdd) * v(p2e_level)
bp2 p2 0 v = v(vdd) * v(p2_level)
bp2_b p2_b 0 v = v(vdd) * (1 - v(p2_level))
bgap gap 0 v = v(vdd) * v(gap_level)
* d changes in the gap, where both DAC phases are low, as the comparator's does.
bdac_a dac_a 0 v = v(vdd) * (v(d_level) * v(p1_level) + (1 - v(d_level)) * v(p2_level))
bdac_b dac_b 0 v = v(vdd) * (v(d_level) * v(p2_level) + (1 - v(d_level)) * v(p1_level))

* SECOND INTEGRATOR SAMPLING NETWORK
* The next stage's input, as drawn in integrator2, with its summing nodes held
* at vcmi where the second OTA would hold them.
xload_pn load_bottomp p1 v1p 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_pp load_bottomp p1_b v1p vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xload_nn load_bottomn p1 v1n 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_np load_bottomn p1_b v1n vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xload_short_n load_bottomp p2 load_bottomn 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_short_p load_bottomp p2_b load_bottomn vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xload_cs_p load_topp load_bottomp cap_cmim w=18.2u l=18.2u
xload_cs_n load_topn load_bottomn cap_cmim w=18.2u l=18.2u
xload_cm_p load_topp p1e vcmi 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_cm_n load_topn p1e vcmi 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_sum_p load_topp p2e vcmi 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_sum_n load_topn p2e vcmi 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_wire_p load_topp 0 cparasitic c=15f
xload_wire_n load_topn 0 cparasitic c=15f
xload_v1p v1p 0 cparasitic c=40f
xload_v1n v1n 0 cparasitic c=40f

.control
set num_threads=1
save v(strobe) v(vdd) v(v1p) v(v1n) v(xint.sump) v(xint.sumn) v(summing_end) v(d) v(pair)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(test) v(vinp) v(vinn)
tran $&tstep $&tstop 0 10n

* Only the levels late in phase 1 are read, so a grid of 16 points a clock keeps the file small.
linearize
let v1 = v(v1p) - v(v1n)
let summing = v(xint.sumn) - v(xint.sump)
let cm = (v(v1p) + v(v1n)) / 2
let vin = v(vinp) - v(vinn)
set numdgt=15
wrdata trim_dac.txt v(strobe) v(vdd) v1 summing v(summing_end) cm v(d) v(pair)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(test) vin
.endc
