ota1 and ota2 output common mode with the switched CMFB
.param period=325.52n
.param tclk=1.5u
.param clocks=96
.option method=gear reltol=1e-4
.csparam tstep = {period/64}
.csparam tstop = {tclk + clocks*period}

* AMPLIFIER HELD AT A DIFFERENTIAL OUTPUT
* Equal input and feedback capacitors with equal resistors beside them give a
* feedback factor of one half at every frequency, so the outputs settle to
* vcmo + swing and vcmo - swing while the summing nodes sit at vcmi. Each
* feedback resistor returns through a vcmo - vcmi shift, so at the target it
* carries no common-mode current that the CMFB would have to supply.
.subckt hold1 vdd vcmi vcmo outp outn p1 p1_b p2 p2_b swing=0
iib ib 0 pwl(0 0 1u 10u)
vsource_p sourcep vcmi {swing}
vsource_n sourcen vcmi {-swing}
xamp vdd 0 sump sumn outp outn ib vcmo p1 p1_b p2 p2_b ota1
xinput_p sourcep sump cap_cmim w=63.2u l=63.2u $ 6.0 pF, as Cs
xinput_n sourcen sumn cap_cmim w=63.2u l=63.2u
xfeedback_p sumn outp cap_cmim w=63.2u l=63.2u $ 6.0 pF, as Ci1
xfeedback_n sump outn cap_cmim w=63.2u l=63.2u
rinput_p sourcep sump 1meg
rinput_n sourcen sumn 1meg
eshift_p returnp outp vcmi vcmo 1
eshift_n returnn outn vcmi vcmo 1
rfeedback_p returnp sumn 1meg
rfeedback_n returnn sump 1meg
xwire_sp sump 0 cparasitic c=30f
xwire_sn sumn 0 cparasitic c=30f
xwire_op outp 0 cparasitic c=30f
xwire_on outn 0 cparasitic c=30f
.ends hold1

* ota2 at its own scale, with resistors large enough that their differential
* current stays small against its 2.5 uA sources
.subckt hold2 vdd vcmi vcmo outp outn p1 p1_b p2 p2_b swing=0
iib ib 0 pwl(0 0 1u 5u)
vsource_p sourcep vcmi {swing}
vsource_n sourcen vcmi {-swing}
xamp vdd 0 sump sumn outp outn ib vcmo p1 p1_b p2 p2_b ota2
xinput_p sourcep sump cap_cmim w=25.8u l=25.8u $ 1.0 pF, about C2s + C2r
xinput_n sourcen sumn cap_cmim w=25.8u l=25.8u
xfeedback_p sumn outp cap_cmim w=25.8u l=25.8u $ 1.0 pF, as Ci2
xfeedback_n sump outn cap_cmim w=25.8u l=25.8u
rinput_p sourcep sump 4meg
rinput_n sourcen sumn 4meg
eshift_p returnp outp vcmi vcmo 1
eshift_n returnn outn vcmi vcmo 1
rfeedback_p returnp sumn 4meg
rfeedback_n returnn sump 4meg
xwire_sp sump 0 cparasitic c=10f
xwire_sn sumn 0 cparasitic c=10f
xwire_op outp 0 cparasitic c=30f
xwire_on outn 0 cparasitic c=30f
.ends hold2

* SUPPLY AND COMMON MODES
vdd vdd 0 pwl(0 0 1u {vdd})
vcmi vcmi 0 {0.2*vdd}
vcmo vcmo 0 {vdd/2}

* CLOCK
vclk clk_source 0 pulse(0 {vdd} {tclk} 1n 1n {period/2-1n} {period})
rclk clk_source clk 50
xphases vdd 0 clk 0 vdd p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b dac_a dac_b gap clock_phases
xwire_p1 p1 0 cparasitic c=60f
xwire_p2 p2 0 cparasitic c=60f
xwire_p1b p1_b 0 cparasitic c=40f
xwire_p2b p2_b 0 cparasitic c=40f

* SAMPLING STROBES
* fall late in phase 1 and late in phase 2
vlate1 late1 0 pulse(1 0 {tclk+130n} 1n 1n {period/2} {period})
vlate2 late2 0 pulse(1 0 {tclk+period/2+115n} 1n 1n {period/2} {period})

* AMPLIFIERS UNDER TEST
* per side, at the gain row's 120 mV and at 230 mV, in both signs
xota1_p120 vdd vcmi vcmo outp_1 outn_1 p1 p1_b p2 p2_b hold1 swing=0.12
xota1_n120 vdd vcmi vcmo outp_2 outn_2 p1 p1_b p2 p2_b hold1 swing=-0.12
xota1_p230 vdd vcmi vcmo outp_3 outn_3 p1 p1_b p2 p2_b hold1 swing=0.23
xota1_n230 vdd vcmi vcmo outp_4 outn_4 p1 p1_b p2 p2_b hold1 swing=-0.23
xota2_p120 vdd vcmi vcmo outp_5 outn_5 p1 p1_b p2 p2_b hold2 swing=0.12
xota2_n120 vdd vcmi vcmo outp_6 outn_6 p1 p1_b p2 p2_b hold2 swing=-0.12
xota2_p230 vdd vcmi vcmo outp_7 outn_7 p1 p1_b p2 p2_b hold2 swing=0.23
xota2_n230 vdd vcmi vcmo outp_8 outn_8 p1 p1_b p2 p2_b hold2 swing=-0.23

.control
set num_threads=1
save v(late1) v(late2) v(vcmo)
+ v(outp_1) v(outn_1) v(outp_2) v(outn_2) v(outp_3) v(outn_3) v(outp_4) v(outn_4)
+ v(outp_5) v(outn_5) v(outp_6) v(outn_6) v(outp_7) v(outn_7) v(outp_8) v(outn_8)
tran $&tstep $&tstop 0 0.5n

* Only the levels late in each phase are read, so a grid of 64 points a clock is enough.
linearize
foreach k 1 2 3 4 5 6 7 8
  let cm_$k = (v(outp_$k) + v(outn_$k)) / 2 - v(vcmo)
  let side_$k = (v(outp_$k) - v(outn_$k)) / 2
end
set numdgt=15
wrdata cmfb.txt v(late1) v(late2) cm_1 side_1 cm_2 side_2 cm_3 side_3 cm_4 side_4
+ cm_5 side_5 cm_6 side_6 cm_7 side_7 cm_8 side_8
.endc
.end
