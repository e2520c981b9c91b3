.subckt rosense vdd vss clk vinp vinn vref trim6 trim5 trim4 trim3 trim2 trim1 trim0 test bs

* BIAS AND CLOCKS
xbias vdd vss ib1 ib2 vcmi vcmo bias
xclock vdd vss clk d d_b p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b dac_a dac_b gap clock_phases

* INTEGRATORS
xint1 vdd vss vinp vinn vref test trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ p1 p1_b p1e p2 p2_b p2e dac_a dac_b gap ib1 vcmi vcmo v1p v1n integrator1
xint2 vdd vss v1p v1n vref p1 p1_b p1e p2 p2_b p2e dac_a dac_b gap ib2 vcmi vcmo v2p v2n integrator2

* QUANTIZER
* The comparator evaluates in the gap, after the second integrator's top plates
* have opened, and its SR latch holds d through the next phase 1 and phase 2.
* Clocked by p2_b it kept evaluating through phase 1 and flipped at fast when p2e
* rose, so the 1-bit DAC delivered no net charge on those clocks.
xcomp vdd vss v2p v2n gap d d_b comparator
* output buffer, so the pin load never reaches the latch
xbs_p bs d_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbs_n bs d_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
* clock and reference nets run the length of both integrators
xwire_clk clk vss cparasitic c=60f
xwire_p1 p1 vss cparasitic c=60f
xwire_p2 p2 vss cparasitic c=60f
xwire_p1e p1e vss cparasitic c=40f
xwire_p2e p2e vss cparasitic c=40f
xwire_p1b p1_b vss cparasitic c=40f
xwire_p2b p2_b vss cparasitic c=40f
xwire_da dac_a vss cparasitic c=40f
xwire_db dac_b vss cparasitic c=40f
xwire_gap gap vss cparasitic c=40f
xwire_vref vref vss cparasitic c=50f
xwire_v1p v1p vss cparasitic c=30f
xwire_v1n v1n vss cparasitic c=30f
xwire_vcmi vcmi vss cparasitic c=50f
xwire_vcmo vcmo vss cparasitic c=50f

.ends rosense
