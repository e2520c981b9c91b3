* integrator1 as a schematic, with ota1 a subcircuit of two
.subckt integrator1 vdd vss vinp vinn vref test trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ p1 p1_b p1e p2 p2_b p2e dac_a dac_b gap ib1 vcmi vcmo outp outn
xsum_p topp p2e sumn vss sg13_lv_nmos w=4u l=0.13u
xsum_n topn p2e sump vss sg13_lv_nmos w=4u l=0.13u
xcs_p topp bottomp cap_cmim w=19.95u l=19.95u
xcs_n topn bottomn cap_cmim w=19.95u l=19.95u
xci_p sumn outp cap_cmim w=19.95u l=19.95u
xci_n sump outn cap_cmim w=19.95u l=19.95u
xamp vdd vss sump sumn outp outn ib1 vcmo p1 p1_b p2 p2_b ota1
.ends integrator1

.subckt ota1 vdd vss inp inn outp outn ib vcmo p1 p1_b p2 p2_b
xcore vdd vss inp inn outp outn ib feedback reference ota1_core
xcmfb vdd vss outp outn vcmo reference feedback p1 p1_b p2 p2_b ota1_cmfb
.ends ota1

.subckt ota1_core vdd vss inp inn outp outn ib control reference
xtail tail ib vdd vdd sg13_lv_pmos w=64u l=1u ng=16 $ 80 uA
xinput_p foldn inp tail tail sg13_lv_pmos w=1152u l=1u ng=96
xinput_n foldp inn tail tail sg13_lv_pmos w=1152u l=1u ng=96
xsource_p outp control vdd vdd sg13_lv_pmos w=32u l=4u ng=8
xsource_n outn control vdd vdd sg13_lv_pmos w=32u l=4u ng=8
xreplica_source reference reference vdd vdd sg13_lv_pmos w=32u l=4u ng=8
.ends ota1_core

.subckt ota1_cmfb vdd vss outp outn vcmo reference control p1 p1_b p2 p2_b
xsense_p outp control cap_cmim w=11u l=11u
xsense_n outn control cap_cmim w=11u l=11u
xcontrol_n bottom p1 control vss sg13_lv_nmos w=4u l=0.13u
xreference_n bottom p2 reference vss sg13_lv_nmos w=4u l=0.13u
.ends ota1_cmfb
