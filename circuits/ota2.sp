.subckt ota2 vdd vss inp inn outp outn ib vcmo p1 p1_b p2 p2_b
* The core and its CMFB are separate subcircuits, so that the AC bench can
* open the common-mode loop between them.
xcore vdd vss inp inn outp outn ib feedback reference ota2_core
xcmfb vdd vss outp outn vcmo reference feedback p1 p1_b p2 p2_b ota2_cmfb
.ends ota2

.subckt ota2_core vdd vss inp inn outp outn ib control reference

* BIAS
xdiode ib ib vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4 um fingers, matched by every PMOS mirror
xsink_bias nbias ib vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_diode nbias nbias vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one sink finger, so the sinks carry three times its 2.5 uA
xncasc_bias ncasc ib vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xncasc_diode ncasc ncasc vss vss sg13_lv_nmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak diode puts the fold nodes near 0.3 V
xpcasc_bias pcasc nbias vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpcasc_diode pcasc pcasc vdd vdd sg13_lv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak diode leaves the sources about 0.25 V

* INPUT PAIR
xtail tail ib vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 10 uA
xinput_p foldn inp tail tail sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xinput_n foldp inn tail tail sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* FOLDED CASCODE
xsink_p foldp nbias vss vss sg13_lv_nmos w=6u l=4u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u $ 7.5 uA, long because their gds sets the gain
xsink_n foldn nbias vss vss sg13_lv_nmos w=6u l=4u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
xncasc_p outp ncasc foldp vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xncasc_n outn ncasc foldn vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpcasc_p outp pcasc sourcep vdd sg13_lv_pmos w=3u l=0.3u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpcasc_n outn pcasc sourcen vdd sg13_lv_pmos w=3u l=0.3u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsource_p sourcep control vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.5 uA as in the replica that sets the CMFB reference
xsource_n sourcen control vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CMFB REFERENCE
* A replica of one output half, whose source gate settles where that half
* balances with its output near vcmo, so the CMFB no longer carries the offset
* between the sources and the diode at ib. It repeats every finger, since
* narrower or longer fingers miss the half's current by tens of percent.
xreplica_source replica_source reference vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreplica_pcasc reference pcasc replica_source vdd sg13_lv_pmos w=3u l=0.3u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xreplica_ncasc reference ncasc replica_fold vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreplica_sink replica_fold nbias vss vss sg13_lv_nmos w=6u l=4u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u $ 7.5 uA
xreplica_tail replica_tail ib vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ half the tail, 5 uA
* The input device is diode-connected, so that the replica tail sits about
* as far below vdd as the real tail.
xreplica_input replica_fold replica_fold replica_tail replica_tail sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
.ends ota2_core

.subckt ota2_cmfb vdd vss outp outn vcmo reference control p1 p1_b p2 p2_b

* SENSE CAPACITORS
xsense_p outp control cap_cmim w=7.75u l=7.75u $ 90 fF, so the switches' charge moves the common mode a third as far as at 30 fF
xsense_n outn control cap_cmim w=7.75u l=7.75u

* SWITCHED CAPACITORS
* Charged to vcmo - reference in phase 2 and shared with the sense capacitors
* in phase 1, so the control settles at reference + vout_cm - vcmo.
xswitched_p topp bottom cap_cmim w=5.5u l=5.5u $ 45 fF, half the sense capacitors
xswitched_n topn bottom cap_cmim w=5.5u l=5.5u
* A lone PMOS with its gate at vss is subthreshold below mid-supply at slow,
* where the low output sits, so every switch is a transmission gate.
xout_pn topp p1 outp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 131 kohm at most with its PMOS at slow, 5.9 ns on 45 fF
xout_pp topp p1_b outp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout_nn topn p1 outn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xout_np topn p1_b outn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcontrol_n bottom p1 control vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcontrol_p bottom p1_b control vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtarget_pn topp p2 vcmo vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtarget_pp topp p2_b vcmo vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtarget_nn topn p2 vcmo vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtarget_np topn p2_b vcmo vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreference_n bottom p2 reference vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreference_p bottom p2_b reference vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ota2_cmfb
