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

The deck keeps the project's gear integration at reltol=1e-4. Over 100 clocks at tt, the two-clock change of v1 minus the summing-node voltage differs from a reltol=1e-5 run by at most 0.18 µV, against 4.2 µV at reltol=1e-3. At reltol=3e-4 the run stopped at 5.4 µs with 'timestep too small'.

ngspice lowers trtol to 1 for the whole circuit once XSPICE devices are present, which doubled the time points. The deck sets xtrtol=7, so the steering logic costs nothing measurable.

## Failures met

| case | cause | fix |
|---|---|---|
| slow at 42.4, 82.4 and 118.9 µs, and fast at 9.3, 49.4 and 106.0 µs: 'timestep too small', once naming node vref | The reference pin was a node of a few fF behind the source's 50 ohm. Every failure fell where the reference switches close, 178 ns after the rising clock edge at slow and 14 ns after it at fast. A run with a plain pulse for d failed the same way, so the steering logic was not the cause. | The deck puts a 1 pF pad and wire load on vref, vinp and vinn. |
| 6 of the 12 runs of CI at slow and fast, still 'timestep too small' with the pads in place | A Newton step taken across the start of a delayed phase edge diverges, and the kit's MOS model turns the iterate into a NaN that every retry inherits (doc/modulator_notes.md). | The deck's maximum step is 0.5 ns, as in the whole-modulator runs. All four samples at slow and fast then run to the end. |
