trim dac codes -63 to +63 on integrator1 alone
* The schedule, phases, load and analysis are those of the modulator's trim_dac deck.
.include $ROOT/benches/trim_dac_body.sp

* IDEAL BIAS
* The bias block's design values: a 10 uA sink on ota1's bias diode and the
* common-mode divider's taps at a fifth and a half of the supply.
iib1 ib1 0 10u
bvcmi vcmi 0 v = 0.2 * v(vdd)
bvcmo vcmo 0 v = 0.5 * v(vdd)

* DEVICE UNDER TEST
xint vdd 0 vinp vinn vref test trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ p1 p1_b p1e p2 p2_b p2e dac_a dac_b gap ib1 vcmi vcmo v1p v1n integrator1
.include $ROOT/circuits/integrator1.sp
.end
