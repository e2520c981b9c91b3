.subckt integrator1 vdd vss vinp vinn vref test trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ p1 p1_b p1e p2 p2_b p2e dac_a dac_b gap ib1 vcmi vcmo outp outn

* TEST ISOLATION
xtest_p test_b test vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtest_n test_b test vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* series switch in the sampling path, so its 4 um matches the sampling switch
xiso_p inp_s test_b vinp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xiso_n inn_s test_b vinn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtie_p inp_s test vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtie_n inn_s test vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BOTTOM-PLATE SAMPLING
* about 250 ohm at 1.08 V, so 6 pF settles in under 3 ns of the 150 ns phase
xsample_p bottomp p1 inp_s vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsample_n bottomn p1 inn_s vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* shorting the bottom plates sends no common-mode charge, even with Cs+ and Cs- mismatched
xshort bottomp p2 bottomn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Cs, Cr1 and Ci1 are built of one 19.95 um square cmim unit (0.600 pF), so the
* layout can place them in common-centroid arrays. Ten units give Cs = Ci1 = 6.0 pF,
* set by kT/C, and four give Cr1 = 2.4 pF, so Cr1/Cs = 0.40 exactly.
xcs_p1 topp bottomp cap_cmim w=19.95u l=19.95u
xcs_p2 topp bottomp cap_cmim w=19.95u l=19.95u
xcs_p3 topp bottomp cap_cmim w=19.95u l=19.95u
xcs_p4 topp bottomp cap_cmim w=19.95u l=19.95u
xcs_p5 topp bottomp cap_cmim w=19.95u l=19.95u
xcs_p6 topp bottomp cap_cmim w=19.95u l=19.95u
xcs_p7 topp bottomp cap_cmim w=19.95u l=19.95u
xcs_p8 topp bottomp cap_cmim w=19.95u l=19.95u
xcs_p9 topp bottomp cap_cmim w=19.95u l=19.95u
xcs_p10 topp bottomp cap_cmim w=19.95u l=19.95u
xcs_n1 topn bottomn cap_cmim w=19.95u l=19.95u
xcs_n2 topn bottomn cap_cmim w=19.95u l=19.95u
xcs_n3 topn bottomn cap_cmim w=19.95u l=19.95u
xcs_n4 topn bottomn cap_cmim w=19.95u l=19.95u
xcs_n5 topn bottomn cap_cmim w=19.95u l=19.95u
xcs_n6 topn bottomn cap_cmim w=19.95u l=19.95u
xcs_n7 topn bottomn cap_cmim w=19.95u l=19.95u
xcs_n8 topn bottomn cap_cmim w=19.95u l=19.95u
xcs_n9 topn bottomn cap_cmim w=19.95u l=19.95u
xcs_n10 topn bottomn cap_cmim w=19.95u l=19.95u

* TOP PLATES
* The early phases open these before the bottom plates, so the charge they inject
* does not depend on the signal.
xcm_p topp p1e vcmi vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcm_n topn p1e vcmi vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The top plates stay at vcmi through the gap, so the DAC's return to vss removes
* all of Cr1's charge. As wide as the phase-1 switch, since they carry the same charge.
xhold_p topp gap vcmi vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhold_n topn gap vcmi vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsum_p topp p2e sumn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsum_n topn p2e sump vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ONE-BIT DAC
* d = 1 puts the plus side's Cr1 at vss in phase 1 and at vref in phase 2, which
* feeds back a negative input. Both bottom plates return to vss in the gap under top
* plates held at vcmi, so each side draws exactly Cr1 vref per clock whatever the bitstream.
* four units, 2.4 pF, sets the ±80 mV DAC full scale
xcr_p1 topp dacp cap_cmim w=19.95u l=19.95u
xcr_p2 topp dacp cap_cmim w=19.95u l=19.95u
xcr_p3 topp dacp cap_cmim w=19.95u l=19.95u
xcr_p4 topp dacp cap_cmim w=19.95u l=19.95u
xcr_n1 topn dacn cap_cmim w=19.95u l=19.95u
xcr_n2 topn dacn cap_cmim w=19.95u l=19.95u
xcr_n3 topn dacn cap_cmim w=19.95u l=19.95u
xcr_n4 topn dacn cap_cmim w=19.95u l=19.95u
xref_p dacp dac_b vref vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgnd_p dacp dac_a vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgap_p dacp gap vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ returns Cr1 to vss well within the 10 ns gap at slow
xref_n dacn dac_a vref vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgnd_n dacn dac_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgap_n dacn gap vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* TRIM DAC
xtrim vdd vss vref trim6 trim5 trim4 trim3 trim2 trim1 trim0 p1 p2 topp topn trim_dac

* INTEGRATING AMPLIFIER
* ten units, 6.0 pF, a1 = Cs / Ci1 = 1
xci_p1 sumn outp cap_cmim w=19.95u l=19.95u
xci_p2 sumn outp cap_cmim w=19.95u l=19.95u
xci_p3 sumn outp cap_cmim w=19.95u l=19.95u
xci_p4 sumn outp cap_cmim w=19.95u l=19.95u
xci_p5 sumn outp cap_cmim w=19.95u l=19.95u
xci_p6 sumn outp cap_cmim w=19.95u l=19.95u
xci_p7 sumn outp cap_cmim w=19.95u l=19.95u
xci_p8 sumn outp cap_cmim w=19.95u l=19.95u
xci_p9 sumn outp cap_cmim w=19.95u l=19.95u
xci_p10 sumn outp cap_cmim w=19.95u l=19.95u
xci_n1 sump outn cap_cmim w=19.95u l=19.95u
xci_n2 sump outn cap_cmim w=19.95u l=19.95u
xci_n3 sump outn cap_cmim w=19.95u l=19.95u
xci_n4 sump outn cap_cmim w=19.95u l=19.95u
xci_n5 sump outn cap_cmim w=19.95u l=19.95u
xci_n6 sump outn cap_cmim w=19.95u l=19.95u
xci_n7 sump outn cap_cmim w=19.95u l=19.95u
xci_n8 sump outn cap_cmim w=19.95u l=19.95u
xci_n9 sump outn cap_cmim w=19.95u l=19.95u
xci_n10 sump outn cap_cmim w=19.95u l=19.95u
xamp vdd vss sump sumn outp outn ib1 vcmo p1 p1_b p2 p2_b ota1

.ends integrator1
