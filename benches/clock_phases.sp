two-phase clock generator
.param period=325.52n
.param tclk=1.5u
.param tdata=6n
.option method=gear reltol=1e-4
.csparam half = {period/2}
.csparam first = {tclk}

* SUPPLY AND INPUTS
vdd vdd 0 pwl(0 0 1u {vdd})
vclk clk_source 0 pulse(0 {vdd} {tclk} 1n 1n {period/2-1n} {period})
rclk clk_source clk 50
vd d_source 0 pulse(0 {vdd} {tclk+tdata} 1n 1n {period-1n} {2*period})
rd d_source d 50
vdb db_source 0 pulse({vdd} 0 {tclk+tdata} 1n 1n {period-1n} {2*period})
rdb db_source d_b 50

xphases vdd 0 clk d d_b p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b dac_a dac_b gap clock_phases

* SWITCH AND WIRE LOADS
xload1 p1 0 cparasitic c=200f
xload2 p2 0 cparasitic c=200f
xload3 p1_b 0 cparasitic c=100f
xload4 p2_b 0 cparasitic c=100f
xload5 p1e 0 cparasitic c=150f
xload6 p2e 0 cparasitic c=150f
xload7 p1e_b 0 cparasitic c=60f
xload8 p2e_b 0 cparasitic c=60f
xload9 dac_a 0 cparasitic c=80f
xload10 dac_b 0 cparasitic c=80f
xload11 gap 0 cparasitic c=60f

.control
set num_threads=1
save all
let tstop = first + 6 * 2 * half
tran 0.1n $&tstop 0 0.5n

let supply = v(vdd)
let vhalf = supply[length(supply) - 1] / 2
* Phase 2 of the third clock is under way at t2, phase 1 at t1, and the next phase 2 at t3.
let t2 = first + 6 * half - half / 2
let t1 = t2 + half
let t3 = t1 + half

meas tran on1 when v(p1)=$&vhalf rise=1 td=$&t2
meas tran on1e when v(p1e)=$&vhalf rise=1 td=$&t2
meas tran on1b when v(p1_b)=$&vhalf fall=1 td=$&t2
meas tran on1eb when v(p1e_b)=$&vhalf fall=1 td=$&t2
meas tran off1 when v(p1)=$&vhalf fall=1 td=$&t1
meas tran off1e when v(p1e)=$&vhalf fall=1 td=$&t1
meas tran off1b when v(p1_b)=$&vhalf rise=1 td=$&t1
meas tran off1eb when v(p1e_b)=$&vhalf rise=1 td=$&t1
meas tran off2 when v(p2)=$&vhalf fall=1 td=$&t2
meas tran off2e when v(p2e)=$&vhalf fall=1 td=$&t2
meas tran off2b when v(p2_b)=$&vhalf rise=1 td=$&t2
meas tran off2eb when v(p2e_b)=$&vhalf rise=1 td=$&t2
meas tran on2 when v(p2)=$&vhalf rise=1 td=$&t1
meas tran on2e when v(p2e)=$&vhalf rise=1 td=$&t1
meas tran on2b when v(p2_b)=$&vhalf fall=1 td=$&t1
meas tran on2eb when v(p2e_b)=$&vhalf fall=1 td=$&t1
meas tran next2 when v(p2)=$&vhalf fall=1 td=$&t3
meas tran next2e when v(p2e)=$&vhalf fall=1 td=$&t3
meas tran gapon when v(gap)=$&vhalf rise=1 td=$&t2
meas tran gapoff when v(gap)=$&vhalf fall=1 td=$&t2
let dac = v(dac_a) + v(dac_b)
meas tran dacoff when dac=$&vhalf fall=1 td=$&t2
meas tran dacon when dac=$&vhalf rise=1 td=$&t2
meas tran iavg avg i(vdd) from=$&t2 to=$&tstop

let lastoff2 = max(max(off2, off2e), max(off2b, off2eb))
let firston1 = min(min(on1, on1e), min(on1b, on1eb))
let lastoff1 = max(max(off1, off1e), max(off1b, off1eb))
let firston2 = min(min(on2, on2e), min(on2b, on2eb))
let nonoverlap_ns = 1e9 * min(firston1 - lastoff2, firston2 - lastoff1)
let early_lead_ns = 1e9 * min(min(off1 - off1e, off1b - off1eb), min(next2 - next2e, off2b - off2eb))
let width1_ns = 1e9 * min(off1 - on1, off1e - on1e)
let width2_ns = 1e9 * min(next2 - on2, next2e - on2e)
let width_ns = min(width1_ns, width2_ns)
let gap_ns = 1e9 * (gapoff - gapon)
let gap_clearance_ns = 1e9 * min(gapon - dacoff, dacon - gapoff)
let idd_ua = -1e6 * iavg
print nonoverlap_ns early_lead_ns width1_ns width2_ns width_ns gap_ns gap_clearance_ns idd_ua

* INTERNAL EDGES
set numdgt=15
wrdata edges.txt v(clk) v(vdd) v(xphases.clk_b) v(xphases.start1_b) v(xphases.head1s) v(p1e) v(p1e_b) v(xphases.lead1) v(xphases.late1) v(xphases.late1_s) v(p1_b) v(p1) v(xphases.delay1) v(xphases.free2) v(xphases.start2_b) v(xphases.head2s) v(p2e) v(p2e_b) v(xphases.lead2) v(xphases.late2) v(xphases.late2_s) v(p2_b) v(p2) v(xphases.delay2) v(xphases.free1) v(dac_a) v(dac_b) v(xphases.gapp1) v(xphases.gapp2) v(xphases.ready) v(xphases.gap_b) v(gap)
.endc
.end
