# Whole-modulator notes

## Runs that stopped on 'timestep too small'

Until the maximum step was cut to 0.5 ns, every whole-modulator transient stopped on 'timestep too small' between 4 and 80 µs, that is between 6 and 240 clocks after start-up, so no window was measured. ngspice named the clk pin or the vinp pin as the node in trouble. These are only the first nodes in its list that are not set by a source, and with `set ngdebug` the log shows why it picks them: every node of the circuit is NaN.

### Cause

We trapped the first invalid floating-point operation of a failing run (a small preloaded library that enables the invalid-operation trap and prints the terminal voltages of the device being evaluated). The NaN comes from inside the kit's PSP model at a Newton iterate where node voltages have reached 10⁶ to 10⁷ V. The iterate got there in the first attempt at a new time point. A step of 1 to 4 ns had just been taken across the start of a delayed phase edge, for example the rise of p2 after the non-overlap delay, or the fall of p1 after the early lead, and the linearised MOS currents drove a small node far past the rails, say p2e_b to −3.6 V or p1 to −3 V. From there the iteration wandered through forward-biased junctions for its 100 iterations.

Two properties of the simulator turn that one bad attempt into the end of the run.

1. The kit's PSP model is an OSDI module with no voltage limiting, so nothing holds a Newton step to a sensible range, as the built-in MOS models do.
2. On a failed attempt ngspice cuts the step by 8 and tries again, but an OSDI device starts that retry from the last failed iterate, not from the last accepted point. Once an iterate holds a NaN, every retry down to a 10⁻²⁰ s step sees the same NaN.

So the runs stop wherever the step control lets a long step run into a fast edge. The step control can't see such an edge coming, since it follows a slow delay ramp that has nothing to truncate. This is why the failure time moved with every change we made, including the earlier fixes below, which were real faults but not this one.

### What was run

We ran the dc deck at tt as scratch copies and changed one thing at a time. Runs of 320 clocks reach the end of the dc window.

| change | result |
|---|---|
| gear, reltol 1e-4, maximum step 2 ns (first setting) | stops at 4.1 µs |
| itl4 of 3 to 100, or other reltol, abstol, gmin, rshunt, KLU or trapezoidal settings | stops between 4 and 33 µs. ngspice iterates at least 100 times per attempt whatever itl4 says |
| the comparator input pair's drains precharged (now in circuits/comparator.sp) | a real fault, fixed; the run still stops |
| the phase generator's rppd delays replaced by long-channel inverters (now in circuits/clock_phases.sp) | the kit's resistor model warned of its vmax on them; fixed, the run still stops |
| maximum step 2 ns, then 1 ns | stops at 9.0 and 11.3 µs |
| 40 fF added to nine fast nodes of the phase generator, 10 ns maximum step | 3 of 4 runs reach 320 clocks |
| 100 fF on those nodes, 10 ns maximum step | 2 of 3 runs reach 320 clocks, and two runs of 150 clocks finish |
| 100 fF on those nodes and a 1 ns maximum step | 1 of 1 runs reaches 320 clocks, 2.3 CPU s a clock |
| maximum step 0.7 ns | 1 of 1 runs reaches 320 clocks, 2.7 CPU s a clock |
| maximum step 0.5 ns, reltol 1e-3 | 1 of 2 runs reaches 320 clocks |
| maximum step 0.5 ns, reltol 3e-4 (now in rosense/modulator.py) | 3 of 3 runs at +20, +45 and −45 mV reach 320 clocks, 3.0 to 3.2 CPU s a clock |
| the same through `signoff sim` | at tt +45, 0 and −20 mV and at slow −45, −20 and 0 mV the runs reach their window; at fast −45 mV the run stops at 54 µs |

The runs that reached the window decode to 19.921 mV at +20 mV, 44.812 mV at +45 mV and −44.823 mV at −45 mV from the schematic at tt, which is within 0.2 mV of the input.

We kept the phase generator as it is and set the 0.5 ns maximum step for every whole-modulator deck, the power deck and the trim_dac deck. The added capacitance also helped, but it changes the phase timing, and it did not stop the failures with the long step on its own. The fast corner has the fastest edges and still fails with the short step, so the fix is not complete. The next step is to slow the phase generator's internal edges where they are faster than the phase outputs need, which both measures above point to, and to check the phase timing again on its own bench.

## The fast corner

At fast (ff, 1.32 V, 100 C) the dc runs of CI at −45 and +45 mV stop on 'timestep too small' at 54 and 48 µs with the 0.5 ns step. The three that finish read −32.34, −0.89 and +37.56 mV for −20, 0 and +20 mV on the schematic, so the loop's gain is 1.6 to 1.9 where it should be 1. The reference draws 0.73 to 0.78 µA there, against 1.08 to 1.46 µA at tt, so each clock's DAC charge is about half of its design value and the full scale shrinks with it. Scratch runs at fast and −20 mV that save the phases and the comparator show why. The comparator is clocked by p2_b, so it evaluates from the fall of p2 through the whole of phase 1, and it is still evaluating when p2e rises at the start of the next phase 2. At fast, on 4 of the first 18 clocks after the supply ramp, each after a decision of d = 0, the StrongARM flips within a nanosecond of that p2e edge (at 174.7 ns into the clock, with v2 still 13 to 44 mV negative), and the SR latch follows. The 1-bit DAC then sees the old d in phase 1 and the new d in phase 2, so its reference capacitor delivers no net charge on those clocks. The comparator must stop evaluating before p2e rises. Clocking it with gap, which is high from the fall of p2 until just before phase 1, would keep its decision inside the gap, as the plan asks, and leave d to the SR latch for phase 1 and phase 2. In a scratch copy of rosense.sp with the comparator clocked by gap, d changes only about 4 ns into each clock, the run at fast and −20 mV decodes to −19.840 mV with the reference drawing 1.21 µA, and the run at tt and +20 mV still decodes to 19.924 mV. The change is not yet in circuits/rosense.sp, since it has not been through CI and the comparator's own bench.

## Simulation cost

With the 0.5 ns maximum step a whole-modulator clock takes about 850 time points and 2,650 Newton iterations, at about 1.2 ms an iteration with 217 MOS, so 3.0 to 3.2 CPU s a clock. That is twice the 1.5 s that the locked rows need to fit CI, so the trim runs of about 2,200 clocks each can't finish in CI, and the cost stays open.

In the run at +45 mV, about 310 of the 833 points a clock fall in the 50 ns after each clock edge, where the phases switch, and about 520 fall in the quiet rest of the clock, where only the maximum step sets them. So the step needs to be short only near the phase edges. ngspice has no time-varying maximum step. Breakpoints give one, but each costs about four points, and a scratch network that makes the truncation control shorten the step near the edges still let 3.7 ns steps through. The lever we will try next is in the circuit. If the phase generator's internal edges are slowed where they are faster than the phase outputs need, the truncation control follows each delayed edge from its start, and a 1 or 2 ns maximum step may be enough. One run with 100 fF on nine of its nodes and a 1 ns step reached its window at 2.3 CPU s a clock.
