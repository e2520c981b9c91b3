# Trim DAC notes

## Measurement

The trim_dac bench runs the first integrator alone, with its trim pins stepped through every complete code from 0, +1, -1, +2, -2 up to +63, -63. Each code is measured on two balanced clock pairs, one with d high on its first clock and one with d low on its first clock. The 1-bit DAC's charge cancels over each pair, so the change of v1 across a pair is the code's charge, and whatever charge the 1-bit DAC or the order itself leaves cancels in the mean of the two pairs. A calibration with test low and a differential input of +5 mV and then -5 mV refers that charge to the input, and each input is also measured on two pairs of each order.

Three effects that a plain pair difference would miss are handled in the bench and in rosense/trim_dac.py.

- The untrimmed offset integrates open loop. A 2 mV offset walks v1 by 4 mV a pair, or more than 1 V over the sweep, so the integrator would leave its ±230 mV range on most mismatch samples. A steering clock before every two pairs takes d from the sign of v1, as the comparator would, and holds v1 near zero. Steering clocks are not measured. The measured clocks take d from the clock's parity, so a pair's order is set by the schedule and not by v1.
- ota1's finite gain leaks v1 back by the switched top-plate capacitance times the summing-node error at the end of each phase 2. The summing node still moves after phase 2 ends, most at slow, so the bench holds its voltage from half a nanosecond before each rising clock edge in a track and hold outside the circuit, and the post script reads that held value. One least-squares fit gives the leak ratio, the charge of each code and input, and a charge that one d order adds to every pair. Every code's two pairs sit at different levels of v1, so the 127 codes together determine the leak ratio.
- The fit then takes each pair's charge with the leak removed and refers each order to its own code 0. A code's offset is the mean of its two orders. The post script refuses a run in which any code's two orders read more than 20 µV apart, and names the code and the two levels of v1.

The schedule is 64 start-up clocks, 24 calibration clocks (each input as four units of a steering clock and a pair, in alternating orders) and 64 units of ten clocks. A unit holds a magnitude m and is a steering clock, a pair at +m and a pair at -m with d high first, then a steering clock and the same two pairs with d low first. That is 729 clocks in all, against 397 with one pair a code, and every code is measured.

Besides step_uv, min_step_uv and range_mv, the post script prints for every code its offset in each order with v1 at the start of that pair, as code_12_high_first_uv and code_12_high_first_v1_mv, code_negative_12_low_first_uv and so on. It also prints pair_spread_uv, the largest difference between a code's two orders, and order_difference_uv, the difference between the orders at code 0.

## Simulation settings

The bench drives the core with ideal phases, not with the clock generator. Each phase is a pulse whose edges cross mid-supply where the clock_phases bench puts them at tt (`signoff sim signoff/rosense.toml clock_phases --corner tt --samples 0`), with 0.5 ns edges. After the rising clock edge p2e falls at 1.4 ns, p2 at 5.6 ns, the gap lasts from 7.1 to 13.7 ns, p1e rises at 14.2 ns and p1 at 15.2 ns, and phase 2 repeats the same times after the falling edge. dac_a and dac_b follow p1 or p2 as d selects, and d changes at 9 ns, inside the gap, as the comparator's does. The core is then measured alone, the extracted integrator1 can take the schematic's place, and no internal edge of the clock generator stops the run (section Stop at fast on sample 4).

The deck uses the trapezoidal rule at reltol=1e-4 with a 10 ns maximum step. The flags, the strobe and the comparator window are functions of time rather than pulses, since they drive nothing of the circuit and each corner of a pulse costs the run a burst of short steps, and the track and hold starts tracking over 20 ns. Runs of the whole 729 clocks at tt from scratch copies of the signoff run's deck, side by side with five other runs, gave these figures on the schematic.

| setting | step_uv | min_step_uv | range_mv | inl_uv | pair_spread_uv | points a clock | CPU s |
|---|---|---|---|---|---|---|---|
| gear, 2 ns step, pulses (through `signoff sim`) | 171.98 | 171.48 | 10.807 | 0.50 | 0.14 | about 450 | 690 |
| gear, 10 ns step, functions of time | 172.15 | 170.88 | 10.807 | 0.51 | 0.52 | 325 | 543 |
| trapezoidal, 10 ns step, functions of time | 172.02 | 171.41 | 10.807 | 0.55 | 0.20 | 271 | 443 |

The trapezoidal rule came within 0.1 µV of the 2 ns gear run in every step figure and took a third less CPU time, so the bench uses it. With the clock generator the same bench took 32 to 40 minutes a run.

Through `signoff sim signoff/rosense.toml trim_dac --corner slow,fast --samples 0 -j 2` on the schematic, with the bench as committed, slow gave step_uv 172.61 µV, min_step_uv 168.89 µV, range_mv 10.754 mV and inl_uv 1.90 µV with the two orders within 4.9 µV, and fast gave 173.56 µV, 171.97 µV, 10.870 mV and 1.01 µV with the orders within 1.4 µV. Each run took about 7.7 CPU minutes beside six other runs. The mismatch samples were not run outside CI.

ngspice lowers trtol to 1 for the whole circuit once XSPICE devices are present, which doubled the time points. The deck sets xtrtol=7, so the steering logic costs nothing measurable.

## Stop at fast on sample 4

In CI the run at fast on mismatch sample 4 stopped on 'timestep too small' at 72.2 µs, which left trim_monotonic and trim_range unmeasured there.

### Cause

We built that run's deck again from a run folder of `signoff sim signoff/rosense.toml trim_dac --corner fast --samples 4` with seed 4 and the bench with one pair a code, and saved every node from 70 µs. It stopped at 72.154 µs, 16.5 ns after the rising clock edge of clock 217, after eleven steps of 0.5 ns. Over its last three points free1 rises from 0.18 to 0.54 V as delay2's starved ramp crosses the threshold of free1's inverter, which ends the gap and starts p1e. One clock earlier the same nodes passed the same voltages at the same point of the clock, and the run went on. So the circuit does nothing new there. The step control cannot see an edge that a slow internal ramp sets off and took a 0.5 ns step across it, which is the failure described in Known traps, section 'Why whole-modulator runs stop on timestep too small'. The bench's pads do not reach free1, so the fix is in the bench's settings.

### Fix

The deck holds the step short where the clock generator's delayed edges fall, with the step windows of the whole-modulator decks (doc/modulator_notes.md) made finer. Two unconnected 1 pF capacitors are driven in quadrature at 150 MHz from 6 to 34 ns after each rising and each falling clock edge, which covers the rise of free1, 16.5 ns after the rising edge in this run, and the latest edges that the clock_phases bench finds at every corner, up to 31.1 ns after a clock edge at slow with that clock generator and 27.7 ns with the present one (doc/clock_phases_notes.md). A test deck at reltol=1e-4 gave steps of at most 0.29 ns, median 0.20 ns, inside such a window and 0.5 ns outside.

The rebuilt deck with windows to 30 ns passed 72.2 µs and ran to the end of its 76 µs. It took 1,149 time points a clock against 931 without the windows over the same 70 to 72.15 µs, and about 14 % more CPU time a microsecond.

A full run of the two-order bench with the windows at fast on sample 4, from the same kind of rebuilt deck with the post script run on its output, reached the end in about 40 minutes side by side with other runs. It gave step_uv 175.2 µV, min_step_uv 171.3 µV and range_mv 10.869 mV, with a leak ratio of 1.463 and the two orders within 2.4 µV. This was one run from a rebuilt deck, not `signoff sim`. On the present circuit, with the clock generator's slowed edges and the replica CMFB reference, `signoff sim signoff/rosense.toml trim_dac --corner fast --samples 0 -j 1` on the schematic gave step_uv 173.1 µV, min_step_uv 172.1 µV and range_mv 10.871 mV, with a leak ratio of 1.459 and the two orders within 1.2 µV. The mismatch samples at fast and tt, and sample 3 at slow, were not run with the new bench outside CI.


The bench has since left the clock generator out and runs on ideal phases (section Simulation settings), so the step windows and the 0.5 ns step are gone from it.

## Steps off at slow

In CI, trim_step read 222.0 µV at slow on mismatch sample 1 and 216.8 µV on sample 4, with smallest steps of 115.9 and 119.2 µV, while tt and fast read 173.6 to 184.6 µV (design review, third review, finding 18). That was the bench with one pair a code, whose d order followed v1, and with the leak taken from the summing node late in phase 1.

### Cause

We reran sample 1 at slow with that bench (`signoff sim signoff/rosense.toml trim_dac --corner slow --samples 4 -j 2`, schematic, with samples 2 to 4 stopped) and read its pairs again. It gave 222.0 and 115.9 µV as in CI, with a leak ratio of 1.214 against the nominal 1.46. The large and small steps alternate between codes -44 and -30, where the codes were read at v1 near 10 mV and near 89 mV in turn, all with d high first. So the error followed the level of v1, and the leak correction did not remove it. A scratch copy of the same deck at reltol=1e-5, run with ngspice on the run folder's deck and .spiceinit, gave 222.0 and 115.9 µV again, every code within 0.18 µV of the reltol=1e-4 run and the same d on every clock, so the simulator's tolerance is not the cause. The leak ratio came from the six calibration and code-0 conditions alone, and the two pairs of each input were also two d orders (d high first at +44.1 mV, d low first at -23.5 mV for +5 mV), so the order's charge entered the ratio. Each input on its own gave a ratio between 0.72 and 1.94.

The new bench holds the summing node at the end of phase 2. On sample 1 at slow it differs from its level late in phase 1 by +0.72 mV after a clock with d high and by -0.75 mV after a clock with d low, and that difference changes with v1, by 0.85 µV a millivolt after d high and 0.47 µV a millivolt after d low, with curvatures of opposite sign. Its sign follows the 1-bit DAC's step, which points to ota1 still settling that step when phase 2 ends. The top plates then leak a charge that the summing node no longer shows late in phase 1, and that charge is nonlinear in v1 and signed by d. A ratio fitted to the phase-1 error absorbs part of it and leaves the rest as an error that follows v1. The charge that leaks is the one at the end of phase 2, so the bench now takes the leak from there.

From the same run of the new bench we can split the two changes. With the phase-1 error in the fit in place of the held one, the two orders still give 154.4 to 193.7 µV, a leak ratio of 1.023, and pairs up to 41.4 µV apart, which the post script would refuse. With the held error each order alone gives 165.7 to 172.2 µV. So the end-of-phase-2 error is the fix, and the two orders are the check that shows it.

### Results

From `signoff sim signoff/rosense.toml trim_dac --corner slow --samples 4 -j 2` on the schematic, with the bench as committed with the two-order measurement (before the step windows below).

| sample | step_uv | min_step_uv | range_mv | leak_ratio | pair_spread_uv | order_difference_uv |
|---|---|---|---|---|---|---|
| 1, before (one pair a code) | 222.0 | 115.9 | 10.73 | 1.214 | | |
| 1 | 172.0 | 165.7 | 10.754 | 1.461 | 1.9 | -0.56 |
| 2 | 179.4 | 164.2 | 10.749 | 1.458 | 3.0 | -0.64 |
| 3 | not run to the end | | | | | |
| 4, before (one pair a code, CI) | 216.8 | 119.2 | | | | |
| 4 | 173.2 | 169.4 | 10.751 | 1.460 | 3.1 | -0.03 |

trim_step is met at slow on samples 1, 2 and 4. We stopped sample 3 early in this run to make room for the run at fast below, so the four-sample set at slow is not complete. Under the bench with one pair a code, CI found only samples 1 and 4 over the limit at slow. The leak ratio now comes out at the nominal 1.46 on every sample, and the two orders of every code agree within 3.1 µV, so the 20 µV refusal leaves a wide margin. Each run of 729 clocks took 32 to 33 minutes with other simulations on every core.


## Orders apart at fast on the extracted core

In the CI run of commit 6eed592 the post script refused the fits at fast on samples 2 and 3, on the extracted integrator1, where a code's two orders read 22.2 and 21.1 µV apart against the 20 µV bound. Samples 1 and 4 at fast came within 19.3 and 19.2 µV, while tt and slow stayed within 6.6 to 11.1 µV. We fitted each code's difference between its orders against the difference of v1 at the starts of its two pairs. At tt and slow the fit leaves at most 5.9 µV. At fast it leaves 13.4 to 19.9 µV, and the widest differences fall on codes whose two pairs start about 85 mV apart in v1, so at fast the reading follows v1 in a way that the linear leak correction does not remove. On the schematic the orders at fast were within 1.2 µV, so the extracted core brings it in. We made two runs from scratch copies, each `make layout` and then `signoff sim signoff/rosense.toml trim_dac --corner fast --samples 2 -j 2`, which runs samples 1 and 2.

| change | sample 1 pair_spread_uv | sample 2 pair_spread_uv | result |
|---|---|---|---|
| none (CI run of commit 6eed592) | 19.3 | 22.2 | sample 2 refused |
| reltol 3e-5 in place of 1e-4 | 20.0 | 18.5 | both met, step_uv 194.9 and 198.8 µV, about twice the CPU time |
| the extracted coupling of each output to its replica neighbour (outp to replica_fold, 111 fF, outn to reference, 140 fF) moved to vss by hand | 16.3 | 28 codes over 20 µV | sample 2 refused |

The tighter tolerance moves the spread by a few microvolts either way and leaves it at the bound, so it is not the cause. Moving the outputs' couplings to vss makes sample 2 worse, so the two outputs' neighbours in the channel do matter at fast, but balancing them against vss is not the fix. The cause is not found, and the three rows stay in signoff/pending at fast on samples 2 and 3.

## Failures met

| case | cause | fix |
|---|---|---|
| slow at 42.4, 82.4 and 118.9 µs, and fast at 9.3, 49.4 and 106.0 µs: 'timestep too small', once naming node vref | The reference pin was a node of a few fF behind the source's 50 ohm. Every failure fell where the reference switches close, 178 ns after the rising clock edge at slow and 14 ns after it at fast. A run with a plain pulse for d failed the same way, so the steering logic was not the cause. | The deck puts a 1 pF pad and wire load on vref, vinp and vinn. |
| 6 of the 12 runs of CI at slow and fast, still 'timestep too small' with the pads in place | A Newton step taken across the start of a delayed phase edge diverges, and the kit's MOS model turns the iterate into a NaN that every retry inherits (doc/modulator_notes.md). | The deck's maximum step is 0.5 ns, as in the whole-modulator runs. All four samples at slow and fast then run to the end. |
| fast, sample 4, at 72.2 µs in CI after the clock generator and CMFB changes: 'timestep too small' | A 0.5 ns step across the rise of free1, 16.5 ns after the rising clock edge, where delay2's ramp ends the gap (section Stop at fast on sample 4). | Step windows of about 0.3 ns at most from 6 to 34 ns after each clock edge, and later ideal phases in place of the clock generator. |
| slow, samples 1 and 4: trim_step of 222.0 and 216.8 µV | The leak was taken from the summing node late in phase 1, while at slow it leaks at the end of phase 2 with a residual signed by d and nonlinear in v1 (section Steps off at slow). | The bench holds the summing node at the end of phase 2 and measures every code on two pairs of opposite d order. |
