comparator decision time at 1 mV
.param period=325.52n
.param tclk=1.5u
.param gap=5.4n
.param overdrive=0.5m
* At reltol=1e-4 the integration error on the 0.6 V inputs reaches a few tenths
* of a millivolt, and decisions at 0.5 mV come out at random.
.option method=gear reltol=1e-6
.csparam half = {period/2}
.csparam first = {tclk}
.csparam evaluate = {gap-1n}

* SUPPLY AND CLOCK
* clk stands for gap, high for the 5.4 ns that the clock_phases bench gives the gap
* at fast, its shortest, and low through phase 1 and phase 2
vdd vdd 0 pwl(0 0 1u {vdd})
vclk clk_source 0 pulse(0 {vdd} {tclk+period/2} 1n 1n {gap-1n} {period})
rclk clk_source clk 50

* INPUTS
* The sign alternates every clock, changing while the comparator precharges.
* Each input is a v2 node: its own 0.15 pF, driven through ota2's closed-loop
* output resistance in the gap (Comparator notes, section Kickback at v2).
vinp inp_source 0 pulse({vdd/2-overdrive} {vdd/2+overdrive} {tclk} 1n 1n {period-1n} {2*period})
rinp inp_source inp 12k
xload_p inp 0 cparasitic c=150f
vinn inn_source 0 pulse({vdd/2+overdrive} {vdd/2-overdrive} {tclk} 1n 1n {period-1n} {2*period})
rinn inn_source inn 12k
xload_n inn 0 cparasitic c=150f

xcomp vdd 0 inp inn clk d d_b comparator

* DAC PHASE GATES
* Each output drives two NMOS and two PMOS gates of the DAC-phase transmission
* gates. Their channels are tied to the rail that turns them on.
xgate_dn1 0 d 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate_dn2 0 d 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate_dp1 vdd d vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgate_dp2 vdd d vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgate_bn1 0 d_b 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate_bn2 0 d_b 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate_bp1 vdd d_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgate_bp2 vdd d_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwire_d d 0 cparasitic c=40f
xwire_db d_b 0 cparasitic c=40f

* OUTPUT BUFFER
xbs_p bs d_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbs_n bs d_b 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire_bs bs 0 cparasitic c=20f

.control
set num_threads=1
save v(vdd) v(clk) v(d) v(d_b) v(inp) v(inn)
let clocks = 8
let tstop = first + clocks * 2 * half
tran 0.05n $&tstop 0 0.5n

let supply = v(vdd)
let vhalf = supply[length(supply) - 1] / 2

* DECISION TIME
* The third evaluation sees a positive input and the fourth a negative one, and
* each follows a decision of the other sign.
let edge_up = first + 5 * half
let edge_down = edge_up + 2 * half
let from_up = edge_up - 2n
let from_down = edge_down - 2n
meas tran clk_up when v(clk)=$&vhalf rise=1 td=$&from_up
meas tran clk_down when v(clk)=$&vhalf rise=1 td=$&from_down
meas tran decided_up when v(d)=$&vhalf rise=1 td=$&from_up
meas tran decided_down when v(d_b)=$&vhalf rise=1 td=$&from_down
let resolve_ns = 1e9 * max(decided_up - clk_up, decided_down - clk_down)

* WRONG DECISIONS
* d is read just before each following evaluation, so a wrong decision and a
* latch that loses its state both count.
let failures = 0
let k = 0
while k < clocks - 1
  let sample = first + (2 * k + 3) * half - 3n
  let sign = 1 - 2 * (k - 2 * floor(k / 2))
  meas tran d_now find v(d) at=$&sample
  meas tran d_b_now find v(d_b) at=$&sample
  if sign gt 0
    if d_now lt 0.9 * 2 * vhalf or d_b_now gt 0.1 * 2 * vhalf
      let failures = failures + 1
    end
  else
    if d_now gt 0.1 * 2 * vhalf or d_b_now lt 0.9 * 2 * vhalf
      let failures = failures + 1
    end
  end
  let k = k + 1
end

* KICKBACK AT V2
* Largest move of either input, and of their difference, from its level 2 ns
* before the clock rises until the clock falls, over a decision of each sign.
let difference = v(inp) - v(inn)
let kickback_v2_mv = 0
let kickback_v2_diff_mv = 0
let k = 0
while k < 2
  let from = edge_up + 2 * k * half - 2n
  let to = edge_up + 2 * k * half + evaluate
  meas tran before_p find v(inp) at=$&from
  meas tran before_n find v(inn) at=$&from
  meas tran before_d find difference at=$&from
  meas tran high_p max v(inp) from=$&from to=$&to
  meas tran low_p min v(inp) from=$&from to=$&to
  meas tran high_n max v(inn) from=$&from to=$&to
  meas tran low_n min v(inn) from=$&from to=$&to
  meas tran high_d max difference from=$&from to=$&to
  meas tran low_d min difference from=$&from to=$&to
  let move = max(max(high_p - before_p, before_p - low_p), max(high_n - before_n, before_n - low_n))
  let kickback_v2_mv = max(kickback_v2_mv, 1e3 * move)
  let kickback_v2_diff_mv = max(kickback_v2_diff_mv, 1e3 * max(high_d - before_d, before_d - low_d))
  let k = k + 1
end

print resolve_ns failures kickback_v2_mv kickback_v2_diff_mv
.endc
.end
