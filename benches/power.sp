modulator supply power after start-up
.param period=325.52n
.param tramp=2u
.param allowance=64
.param clocks=128
.csparam tstart = {tramp + allowance * period}
.csparam tstop = {tramp + clocks * period}
.csparam supply = {vdd}
* same settings as rosense/modulator.py
.option method=gear reltol=3e-4 abstol=1e-10 vntol=1e-5
.include $ROOT/circuits/integrator1.sp
.include $ROOT/circuits/integrator2.sp
.include $ROOT/circuits/rosense.sp

* SUPPLY RAMP AND CLOCK
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vclk clk_source 0 pulse(0 {vdd} {tramp} 1n 1n {period/2-1n} {period})
rclk clk_source clk 50

* INPUTS AT ZERO, TRIM CLEAR, TEST LOW
vinp inp_source 0 0.05
rinp inp_source vinp 50
vinn inn_source 0 0.05
rinn inn_source vinn 50
vref ref_source 0 {vref}
rref ref_source vref 50
vlow low_source 0 0
rtest low_source test 50
rtrim6 low_source trim6 50
rtrim5 low_source trim5 50
rtrim4 low_source trim4 50
rtrim3 low_source trim3 50
rtrim2 low_source trim2 50
rtrim1 low_source trim1 50
rtrim0 low_source trim0 50

xdut vdd 0 clk vinp vinn vref trim6 trim5 trim4 trim3 trim2 trim1 trim0 test bs rosense
cpin bs 0 20f

.control
set num_threads=1
save i(vsupply)
tran 0.5n $&tstop 0 0.5n
meas tran supply_avg avg i(vsupply) from=$&tstart to=$&tstop
let power_uw = -1e6 * supply * supply_avg
print power_uw
.endc
.end
