# Trim DAC notes

## Measurement

The trim_dac bench runs the first integrator alone, with its trim pins stepped through every complete code from 0, +1, -1, +2, -2 up to +63, -63. Each code is held for one balanced clock pair, so the 1-bit DAC's charge cancels over the pair and the change of v1 across it is the code's charge. A calibration with test low and a differential input of +5 mV and then -5 mV refers that charge to the input.

Two effects that a plain pair difference would miss are handled in the bench and in rosense/trim_dac.py.

- The untrimmed offset integrates open loop. A 2 mV offset walks v1 by 4 mV a pair, or more than 0.5 V over the sweep, so the integrator would leave its ±230 mV range on most mismatch samples. A steering clock before every two codes takes d from the sign of v1, as the comparator would, and holds v1 within about ±110 mV. Steering clocks are not measured.
- ota1's finite gain leaks v1 back by the switched top-plate capacitance times the summing-node error at the end of each phase 2. At tt the error is v1/425, so the leak is about 140 µV a clock at v1 = 40 mV, close to one code step. The bench saves the summing-node voltage, and the post script fits the leak ratio in one least-squares fit with every condition's charge. The calibration inputs are each measured at two levels of v1, which determines the ratio. The fit returns 1.45 at tt against the nominal (Cs + Cr1 + trim + top-plate parasitics) / Ci1 of 1.46.

The schedule is 64 start-up clocks, 12 calibration clocks and 64 units of five clocks (a steering clock and a pair at +m, then a pair at -m), 397 clocks in all.

## Simulation settings

The deck keeps the project's gear integration at reltol=1e-4. Over 100 clocks at tt, the two-clock change of v1 minus the summing-node voltage differs from a reltol=1e-5 run by at most 0.18 µV, against 4.2 µV at reltol=1e-3. At reltol=3e-4 the run stopped at 5.4 µs with 'timestep too small'.

ngspice lowers trtol to 1 for the whole circuit once XSPICE devices are present, which doubled the time points. The deck sets xtrtol=7, so the steering logic costs nothing measurable.

## Failures met

| case | cause | fix |
|---|---|---|
| slow at 42.4, 82.4 and 118.9 µs, and fast at 9.3, 49.4 and 106.0 µs: 'timestep too small', once naming node vref | The reference pin was a node of a few fF behind the source's 50 ohm. Every failure fell where the reference switches close, 178 ns after the rising clock edge at slow and 14 ns after it at fast. A run with a plain pulse for d failed the same way, so the steering logic was not the cause. | The deck puts a 1 pF pad and wire load on vref, vinp and vinn. |
| 6 of the 12 runs of CI at slow and fast, still 'timestep too small' with the pads in place | A Newton step taken across the start of a delayed phase edge diverges, and the kit's MOS model turns the iterate into a NaN that every retry inherits (doc/modulator_notes.md). | The deck's maximum step is 0.5 ns, as in the whole-modulator runs. All four samples at slow and fast then run to the end. |

No failure of the trim DAC itself was met as a simulator stop. At slow, mismatch sample 1 gives a largest step of 286.2 µV against the 200 µV limit, with a smallest step of 63.1 µV, and stands open in signoff/pending.
