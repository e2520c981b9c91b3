* UNIT BANKS
* A bank of 2^k units is two banks of 2^(k-1), so every unit is its own
* cap_cmim with its own mismatch draw and the same outline as in the layout.
.subckt trim_units1 top bottom
* 1.8 x 1.8 um cmim, 5.15 fF, step 2 vref Ct / Cs = 0.172 mV
xc top bottom cap_cmim w=1.8u l=1.8u
.ends trim_units1

.subckt trim_units2 top bottom
xa top bottom trim_units1
xb top bottom trim_units1
.ends trim_units2

.subckt trim_units4 top bottom
xa top bottom trim_units2
xb top bottom trim_units2
.ends trim_units4

.subckt trim_units8 top bottom
xa top bottom trim_units4
xb top bottom trim_units4
.ends trim_units8

.subckt trim_units16 top bottom
xa top bottom trim_units8
xb top bottom trim_units8
.ends trim_units16

.subckt trim_units32 top bottom
xa top bottom trim_units16
xb top bottom trim_units16
.ends trim_units32

.subckt trim_dac vdd vss vref trim6 trim5 trim4 trim3 trim2 trim1 trim0 p1 p2 topp topn

* SIGN MUX
* phase_a = trim6 ? p2 : p1 and phase_b = trim6 ? p1 : p2. A positive code puts the
* plus side's toggled node at vref in phase 1 and at vss in phase 2, which adds a
* positive input-referred offset; the minus side runs the opposite order.
xsign_p sign_b trim6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsign_n sign_b trim6 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* mux gates drive four small toggle gates, so minimum transmission gates suffice
xma1_n phase_a sign_b p1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xma1_p phase_a trim6 p1 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xma2_n phase_a trim6 p2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xma2_p phase_a sign_b p2 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb1_n phase_b sign_b p2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmb1_p phase_b trim6 p2 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb2_n phase_b trim6 p1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmb2_p phase_b sign_b p1 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* TOGGLED NODES
* 1 um switches charge up to 0.33 pF in well under a nanosecond at 0.1 V
xref_p togglep phase_a vref vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgnd_p togglep phase_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xref_n togglen phase_b vref vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgnd_n togglen phase_a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BIT COMPLEMENTS
xinv5_p bit5_b trim5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv5_n bit5_b trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinv4_p bit4_b trim4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv4_n bit4_b trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinv3_p bit3_b trim3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv3_n bit3_b trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinv2_p bit2_b trim2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv2_n bit2_b trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinv1_p bit1_b trim1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv1_n bit1_b trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinv0_p bit0_b trim0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv0_n bit0_b trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* STATIC BIT SWITCHES, PLUS SIDE
* These never toggle during a measurement, so they inject no charge. 0.5 um keeps
* the 32-unit bank's time constant under 1 ns.
xs5p_on bank5p trim5 togglep vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs5p_off bank5p bit5_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs4p_on bank4p trim4 togglep vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs4p_off bank4p bit4_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs3p_on bank3p trim3 togglep vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs3p_off bank3p bit3_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2p_on bank2p trim2 togglep vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2p_off bank2p bit2_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1p_on bank1p trim1 togglep vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1p_off bank1p bit1_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs0p_on bank0p trim0 togglep vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs0p_off bank0p bit0_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* STATIC BIT SWITCHES, MINUS SIDE
xs5n_on bank5n trim5 togglen vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs5n_off bank5n bit5_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs4n_on bank4n trim4 togglen vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs4n_off bank4n bit4_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs3n_on bank3n trim3 togglen vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs3n_off bank3n bit3_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2n_on bank2n trim2 togglen vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2n_off bank2n bit2_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1n_on bank1n trim1 togglen vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1n_off bank1n bit1_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs0n_on bank0n trim0 togglen vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs0n_off bank0n bit0_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* UNITS
xu5p topp bank5p trim_units32
xu4p topp bank4p trim_units16
xu3p topp bank3p trim_units8
xu2p topp bank2p trim_units4
xu1p topp bank1p trim_units2
xu0p topp bank0p trim_units1
xu5n topn bank5n trim_units32
xu4n topn bank4n trim_units16
xu3n topn bank3n trim_units8
xu2n topn bank2n trim_units4
xu1n topn bank1n trim_units2
xu0n topn bank0n trim_units1

.ends trim_dac
