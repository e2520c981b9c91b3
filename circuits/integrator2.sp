.subckt integrator2 vdd vss inp inn vref p1 p1_b p1e p2 p2_b p2e dac_a dac_b gap ib2 vcmi vcmo outp outn

* BOTTOM-PLATE SAMPLING
* v1 sits near vdd/2, where a lone NMOS is weak at 1.08 V, so every switch here
* is a transmission gate. Both of its devices are near threshold at 0.55 V at
* slow, where 1 and 2 um gates reached 51 kohm, a 26 ns time constant with C2s.
xsample_pn bottomp p1 inp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 9.3 kohm at most with its PMOS at slow, 4.7 ns
xsample_pp bottomp p1_b inp vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ twice the NMOS for the lower hole mobility
xsample_nn bottomn p1 inn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 9.3 kohm at most with its PMOS at slow, 4.7 ns
xsample_np bottomn p1_b inn vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ twice the NMOS for the lower hole mobility
xshort_n bottomp p2 bottomn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ passes the common mode of v1, the worst level
xshort_p bottomp p2_b bottomn vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ twice the NMOS
* 18.2 um square cmim, 0.50 pF, a2 = C2s / Ci2 = 1/2
xcs_p topp bottomp cap_cmim w=18.2u l=18.2u
xcs_n topn bottomn cap_cmim w=18.2u l=18.2u

* TOP PLATES
xcm_p topp p1e vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm_n topn p1e vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* holds the top plates at vcmi through the gap, as in the first integrator
xhold_p topp gap vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_n topn gap vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsum_p topp p2e sumn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsum_n topn p2e sump vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire_tp topp vss cparasitic c=15f
xwire_tn topn vss cparasitic c=15f

* ONE-BIT DAC
* Same phase order and gap return as the first integrator. C2r / C2s = 0.8 sets
* the feedback that gives the (1 - z^-1)^2 noise transfer.
xcr_p topp dacp cap_cmim w=16.3u l=16.3u
xcr_n topn dacn cap_cmim w=16.3u l=16.3u
xref_p dacp dac_b vref vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgnd_p dacp dac_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgap_p dacp gap vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xref_n dacn dac_a vref vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgnd_n dacn dac_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgap_n dacn gap vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* INTEGRATING AMPLIFIER
* 25.8 um square cmim, 1.0 pF
xci_p sumn outp cap_cmim w=25.8u l=25.8u
xci_n sump outn cap_cmim w=25.8u l=25.8u
xwire_sp sump vss cparasitic c=10f
xwire_sn sumn vss cparasitic c=10f
xamp vdd vss sump sumn outp outn ib2 vcmo p1 p1_b p2 p2_b ota2

.ends integrator2
