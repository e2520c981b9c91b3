* integrator1 whose plus input gate sits on another net
.subckt integrator1 vdd vss vinp vinn vref test trim6 trim5 trim4 trim3 trim2 trim1 trim0 p1 p1_b p1e p2 p2_b p2e dac_a dac_b gap ib1 vcmi vcmo outp outn
X0 xamp_xcore_foldp sumn xamp_xcore_tail xamp_xcore_tail sg13_lv_pmos w=1152u l=1u ng=96 as=391.68p ad=391.68p ps=2369.28u pd=2369.28u
X2 xamp_xcore_foldn inp xamp_xcore_tail xamp_xcore_tail sg13_lv_pmos w=1152u l=1u ng=96 as=391.68p ad=391.68p ps=2369.28u pd=2369.28u
X3 xamp_xcore_tail ib1 vdd vdd sg13_lv_pmos w=64u l=1u ng=16 as=21.76p ad=21.76p ps=138.88u pd=138.88u
X5 sump outn cap_cmim l=19.95u w=19.95u
X6 sumn outp cap_cmim l=19.95u w=19.95u
X7 topp p2e sumn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
X8 topn p2e sump vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
X9 topp bottomp cap_cmim l=19.95u w=19.95u
X10 topn bottomn cap_cmim l=19.95u w=19.95u
X11 xamp_xcore_replica_fold sump xamp_xcore_replica_tail xamp_xcore_replica_tail sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
X43 xamp_xcore_sourcep xamp_feedback vdd vdd sg13_lv_pmos w=32u l=4u ng=8 as=10.88p ad=10.88p ps=69.44u pd=69.44u
X172 xamp_xcore_sourcen xamp_feedback vdd vdd sg13_lv_pmos w=32u l=4u ng=8 as=10.88p ad=10.88p ps=69.44u pd=69.44u
X36 xamp_reference xamp_reference vdd vdd sg13_lv_pmos w=32u l=4u ng=8 as=10.88p ad=10.88p ps=69.44u pd=69.44u
X216 outp xamp_feedback cap_cmim l=11u w=11u
X289 xamp_xcmfb_bottom p1 xamp_feedback vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cw109 ib1 xamp_feedback 5.6334e-16
Cw356 sumn xamp_feedback 1.2566e-16
.ends integrator1
