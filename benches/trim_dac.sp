trim dac codes -63 to +63 on the first integrator
* The schedule, phases, load and analysis are shared with the deck of integrator1
* alone, which feeds the core's bias pins from ideal sources in place of the bias block.
.include $ROOT/benches/trim_dac_body.sp

* DEVICE UNDER TEST
xbias vdd 0 ib1 ib2 vcmi vcmo bias
xint vdd 0 vinp vinn vref test trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ p1 p1_b p1e p2 p2_b p2e dac_a dac_b gap ib1 vcmi vcmo v1p v1n integrator1
.include $ROOT/circuits/integrator1.sp

* SECOND BIAS OUTPUT
* diode-connected PMOS in place of the second OTA's bias input
xib2 ib2 ib2 vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.end
