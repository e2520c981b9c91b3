.subckt ota1 vdd vss inp inn outp outn ib vcmo p1 p1_b p2 p2_b
* The core and its CMFB are separate subcircuits, so that the AC bench can
* open the common-mode loop between them.
xcore vdd vss inp inn outp outn ib feedback reference ota1_core
xcmfb vdd vss outp outn vcmo reference feedback p1 p1_b p2 p2_b ota1_cmfb
.ends ota1

.subckt ota1_core vdd vss inp inn outp outn ib control reference

* BIAS
xdiode ib ib vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 4 um fingers, matched by every PMOS mirror
xsink_bias nbias ib vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsink_diode nbias nbias vss vss sg13_lv_nmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ one sink finger, so the sinks carry ten times its 5 uA
xncasc_bias ncasc ib vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xncasc_diode ncasc ncasc vss vss sg13_lv_nmos w=0.5u l=6u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak diode puts the fold nodes near 0.3 V
xpcasc_bias pcasc nbias vss vss sg13_lv_nmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpcasc_diode pcasc pcasc vdd vdd sg13_lv_pmos w=0.5u l=1.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak diode leaves the sources about 0.25 V

* INPUT PAIR
xtail tail ib vdd vdd sg13_lv_pmos w=64u l=1u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u $ 80 uA, for the gm that the pair's gate capacitance costs in settling
xinput_p foldn inp tail tail sg13_lv_pmos w=1152u l=1u ng=96 as=222.48p ad=218.88p ps=1213.08u pd=1188.48u $ 1152 um2 for the 1/f budget, short to stay in weak inversion
xinput_n foldp inn tail tail sg13_lv_pmos w=1152u l=1u ng=96 as=222.48p ad=218.88p ps=1213.08u pd=1188.48u

* FOLDED CASCODE
xsink_p foldp nbias vss vss sg13_lv_nmos w=120u l=8u ng=10 as=26.4p ad=22.8p ps=148.4u pd=123.8u $ 50 uA, long for gain and to cut their 1/f at the input
xsink_n foldn nbias vss vss sg13_lv_nmos w=120u l=8u ng=10 as=26.4p ad=22.8p ps=148.4u pd=123.8u
xncasc_p outp ncasc foldp vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ small gate keeps the fold pole high for the phase-1 margin
xncasc_n outn ncasc foldn vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpcasc_p outp pcasc sourcep vdd sg13_lv_pmos w=12u l=0.3u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xpcasc_n outn pcasc sourcen vdd sg13_lv_pmos w=12u l=0.3u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xsource_p sourcep control vdd vdd sg13_lv_pmos w=32u l=4u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ 10 uA, long to cut their 1/f at the input
xsource_n sourcen control vdd vdd sg13_lv_pmos w=32u l=4u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* CMFB REFERENCE
* A replica of one output half, whose source gate settles where that half
* balances with its output near vcmo, so the CMFB no longer carries the offset
* between the sources and the diode at ib. It repeats every finger, since
* narrower or longer fingers miss the half's current by tens of percent.
* The source is diode-connected without its PMOS cascode, which keeps the
* modulator within 250 MOS and moves the balance by less than 3.5 mV.
xreplica_source reference reference vdd vdd sg13_lv_pmos w=32u l=4u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xreplica_ncasc reference ncasc replica_fold vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xreplica_sink replica_fold nbias vss vss sg13_lv_nmos w=120u l=8u ng=10 as=26.4p ad=22.8p ps=148.4u pd=123.8u $ 50 uA
xreplica_tail replica_tail ib vdd vdd sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ half the tail, 40 uA
* The input device is diode-connected, so that the replica tail sits about
* as far below vdd as the real tail.
xreplica_input replica_fold replica_fold replica_tail replica_tail sg13_lv_pmos w=1152u l=1u ng=96 as=222.48p ad=218.88p ps=1213.08u pd=1188.48u
.ends ota1_core

.subckt ota1_cmfb vdd vss outp outn vcmo reference control p1 p1_b p2 p2_b

* SENSE CAPACITORS
xsense_p outp control cap_cmim w=11u l=11u $ 180 fF, which also loads the output for the phase-1 margin
xsense_n outn control cap_cmim w=11u l=11u

* SWITCHED CAPACITORS
* Charged to vcmo - reference in phase 2 and shared with the sense capacitors
* in phase 1, so the control settles at reference + vout_cm - vcmo.
* The sources' long gates hold several pF on the control node, so the switched
* capacitors are large enough to move it within a few clocks of start-up.
xswitched_p topp bottom cap_cmim w=20u l=20u $ 600 fF
xswitched_n topn bottom cap_cmim w=20u l=20u
* A lone PMOS with its gate at vss is subthreshold below mid-supply at slow,
* where the low output sits, so every switch is a transmission gate.
* In phase 1 the outputs must charge the switched capacitors to v1 through these
* gates, and at 1 um the charge still flowed at the trim bench's strobe at slow,
* so the gates are four times that.
xout_pn topp p1 outp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ a quarter of the 54 kohm of a 1 um gate at slow, 8 ns on 600 fF
xout_pp topp p1_b outp vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xout_nn topn p1 outn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xout_np topn p1_b outn vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcontrol_n bottom p1 control vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcontrol_p bottom p1_b control vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtarget_pn topp p2 vcmo vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtarget_pp topp p2_b vcmo vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtarget_nn topn p2 vcmo vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtarget_np topn p2_b vcmo vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xreference_n bottom p2 reference vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xreference_p bottom p2_b reference vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends ota1_cmfb
