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

At fast (ff, 1.32 V, 100 C) the dc runs of CI at −45 and +45 mV stopped on 'timestep too small' at 54 and 48 µs with the 0.5 ns step. The three that finished read −32.34, −0.89 and +37.56 mV for −20, 0 and +20 mV on the schematic, so the loop's gain was 1.6 to 1.9 where it should be 1. The reference drew 0.73 to 0.78 µA there, against 1.08 to 1.46 µA at tt, so each clock's DAC charge was about half of its design value.

### Cause

Scratch runs at fast and −20 mV that save the phases and the comparator showed why. The comparator was clocked by p2_b, so it evaluated from the fall of p2 through the whole of phase 1, and it was still evaluating when p2e rose at the start of the next phase 2. On 4 of the first 18 clocks after the supply ramp, each after a decision of d = 0, the StrongARM flipped within a nanosecond of that p2e edge (at 174.7 ns into the clock, with v2 still 13 to 44 mV negative), and the SR latch followed. The 1-bit DAC then saw the old d in phase 1 and the new d in phase 2, so its reference capacitor delivered no net charge on those clocks.

### Fix

The comparator is now clocked by gap, which is high from the fall of p2 until just before phase 1 (circuits/rosense.sp). Its decision is made inside the gap, as the plan asks, and the SR latch holds d through phase 1 and phase 2. The comparator bench now clocks it for 14 ns, the gap at fast (doc/comparator_notes.md). These are the dc runs at fast after the change, from `signoff sim` of the dc bench on the schematic. The CI run that followed gave the same figures.

| vin | output_mv | error_mv | vref_ua |
|---|---|---|---|
| −45 mV | −44.602 | 0.398 | 1.376 |
| −20 mV | −19.840 | 0.160 | 1.211 |
| 0 mV | 0.000 | 0 | 1.028 |
| +20 mV | stops on 'timestep too small' at 70.7 µs | | |
| +45 mV | 44.616 | 0.384 | 1.347 |

The run at +20 mV stops 3.7 ns after a rising clock edge, near the fall of p2 and the rise of gap, so the 0.5 ns step is still not short enough for every edge at fast. That run stays in signoff/pending under the row function.

## Simulation cost

With the 0.5 ns maximum step a whole-modulator clock takes about 850 time points and 2,650 Newton iterations, at about 1.2 ms an iteration with 217 MOS, so 3.0 to 3.2 CPU s a clock. That is twice the 1.5 s that the locked rows need to fit CI, so the trim runs of about 2,200 clocks each can't finish in CI, and the cost stays open.

In the run at +45 mV, about 310 of the 833 points a clock fall in the 50 ns after each clock edge, where the phases switch, and about 520 fall in the quiet rest of the clock, where only the maximum step sets them. One run with 100 fF on nine nodes of the phase generator and a 1 ns step reached its window at 2.3 CPU s a clock.

### Attempt: a short step only near the clock edges

ngspice has no time-varying maximum step, so we made one in scratch copies of the dc deck. Two unconnected 1 pF capacitors are driven by sines of 102 MHz in quadrature, switched on by a smooth window from 2 ns before each clock edge to 30 ns after it. The truncation control then holds the step under 0.57 ns inside the windows (measured on the two capacitors alone), and the maximum step applies between them. Breakpoints from an XSPICE triangle source did the same at more than 6.7 CPU s a clock, so we dropped them.

All runs in the first table are 80 clocks of the dc deck at tt and +20 mV from the supply ramp. They ran in groups of three to six side by side, so the iteration counts compare better than the CPU times. The last column is the largest difference of v1 (differential) at a rising clock edge from a reference run at reltol 1e-5, taken over the clocks before the two bitstreams part, or over all 80 where they don't.

| setting | Newton iterations | accepted points | rejected points | CPU s | v1 against reltol 1e-5 |
|---|---|---|---|---|---|
| gear, reltol 1e-5, 0.5 ns (reference) | 425,452 | 115,187 | 27,471 | 559 | reference |
| gear, reltol 1e-4, 0.5 ns | 263,145 | 80,561 | 12,776 | 353 | 72 µV, same bits |
| gear, reltol 3e-4, 0.5 ns (as in rosense/modulator.py) | 220,258 | 71,306 | 8,278 | 275 | 139 µV before clock 53 |
| gear, windows, 2 ns between them | 178,104 | 43,815 | 14,384 | 256 | 154 µV before clock 53 |
| gear, windows, 5 ns between them | 171,513 | 38,474 | 15,000 | 273 | 465 µV, same bits, drifting |
| gear, windows, 10 ns between them | 167,426 | 36,720 | 14,908 | 231 | 810 µV before clock 53, drifting |
| gear, windows at 80 MHz, 10 ns | 161,906 | 34,286 | 14,007 | 195 | 760 µV before clock 53, drifting |
| trapezoidal, 0.5 ns | 190,571 | 64,595 | 4,687 | 233 | 102 µV before clock 60 |
| trapezoidal, windows, 2 ns between them | 140,825 | 31,352 | 9,225 | 180 | 339 µV before clock 53 |
| trapezoidal, windows, 10 ns between them | 120,443 | 23,358 | 8,999 | 161 | 79 mV at clock 26, bits part at clock 27 |

So steps longer than 2 ns between the edges cost accuracy. The windows with 2 ns between them save 19 % of the iterations with gear at about the accuracy of the present setting, and 36 % with the trapezoidal rule at about twice its error. About a fifth of the points they save come back as rejected points, since the truncation control finds the step too long on the window's sine about once in four tries.

We then ran full dc decks of about 330 clocks with the windows and 2 ns between them. The trapezoidal runs went through `signoff sim` with the windows above, and the gear runs were scratch decks whose windows reach 36 ns after each edge, to cover the later phase edges at slow.

| setting | corner and input | result |
|---|---|---|
| trapezoidal | tt, +20 mV | 19.919 mV, 0.081 mV from the input |
| trapezoidal | slow, +45 mV | stops at 46.8 µs, 55 ns after a falling clock edge |
| trapezoidal | fast, −45 mV | stops at 56.4 µs, 17 ns after a rising clock edge |
| gear | fast, −45 and +45 mV, slow, +45 mV, tt, −45 mV | reach the end of the window, at 2.5 to 2.8 CPU s a clock side by side with seven other runs |
| gear | slow, −45 mV | stops at 45.2 µs, 55 ns after a falling clock edge |
| gear, 100 fF on nine phase-generator nodes | fast, +45 mV | stops at 98.4 µs |
| gear, 100 fF on nine phase-generator nodes | fast, −45 mV, slow, +45 mV, tt, +20 mV | reach the end |

Both runs at slow stop 55 ns after the falling clock edge, about 35 ns into phase 2, where no phase edge happens. The integrators are still settling there, so an abrupt change inside an OTA, such as the end of slewing, is the likely trigger, and its time depends on the signal, so no fixed window can cover it. We did not make the windows part of the product, and the whole-modulator runs keep the 0.5 ns step.

This bounds what a step setting can give. At 0.5 ns the quiet part alone sets about 650 points a clock at about two iterations each, which at 1 ms an iteration is already 1.3 CPU s, so 1.5 s a clock needs a step longer than 0.5 ns away from the edges, and these runs show that the kit's MOS model does not converge reliably with one. The cost stays open (signoff/pending, simulation_cost).

### Attempt: one-directional delays and step windows

The runs at slow that stopped 55 ns after a falling clock edge stopped at an internal edge of the clock generator, free1 falling when its starved delay ramp crossed the inverter's threshold in the middle of phase 2. We made each delay fast in the direction that withdraws a phase (doc/clock_phases_notes.md), so every internal edge now falls within 31 ns of a clock edge at slow. The step windows of the attempt above then need to cover only the 40 ns after each clock edge. They are part of the product now, in rosense/modulator.py, as two unconnected capacitors with no connection to the circuit.

We compared settings on scratch decks built by rosense/modulator.py on the circuit before the gap reset and the switched-CMFB change, at tt and +20 mV unless the table says otherwise. They ran side by side with up to eleven other simulations on eight cores, so the CPU seconds read high and the Newton iterations compare better. All runs use reltol 3e-4, abstol 1e-10 and vntol 1e-5 unless the table says otherwise.

| setting | clocks after the ramp | result | Newton iterations | accepted points | CPU s |
|---|---|---|---|---|---|
| gear, 0.5 ns everywhere (the landed setting) | 24 | finishes | 69,905 | 24,200 | 90.7 |
| gear, windows of 102 MHz over 40 ns, 2 ns between | 24 | finishes | 58,295 | 15,475 | 78.7 |
| trapezoidal, the same windows | 24 | finishes | 42,314 | 10,540 | 58.1 |
| trapezoidal, the same windows | 48 | finishes | 81,051 | 19,807 | 104.7 |
| trapezoidal, 0.5 ns everywhere | 24 | finishes | 62,056 | 22,336 | 82.7 |
| trapezoidal, windows, reltol 1e-3 | 24 | stops at 4.3 µs | | | |
| trapezoidal, windows, abstol 1e-9, vntol 1e-4 | 48 | finishes | 76,872 | 19,843 | 110.6 |
| trapezoidal, windows, KLU | 48 | finishes | 80,877 | 19,772 | 110.9 |
| trapezoidal, windows, 3 ns between | 48 | finishes | 77,274 | 17,646 | 109.7 |
| trapezoidal, windows of 60 MHz over 34 ns, 3 ns between | 48 | stops 16.3 ns after a rising clock edge | | | |
| the same with KLU | 48 | stops 18.9 ns after a rising clock edge | | | |
| the same with trtol 10 | 48 | finishes | 68,172 | 12,917 | 121.5 |
| trapezoidal, windows, 2 ns between, fast, −45 mV | 72 | stops 16.3 ns after a rising clock edge, at clock 61 | | | |
| the same with 10 fF on the comparator's set_b and reset_b | 72 | stops 16.3 ns after a rising clock edge, at clock 65 | | | |
| trapezoidal, windows, 1 ns between, fast, −45 mV | 72 | finishes | 139,519 | 38,835 | 141.3 |
| gear, windows, 2 ns between, fast, −45 mV | 72 | finishes | 159,314 | 41,422 | 161.0 |
| gear, windows, 1 ns between, fast, −45 mV | 72 | finishes | 177,849 | 50,807 | 181.1 |

The trapezoidal rule with the windows needs about 1,600 Newton iterations a clock at tt, against about 2,900 for the landed setting, and the tolerance, solver and step changes above each save 5 % or less. Full dc runs of 320 clocks with the trapezoidal windows through `signoff sim` finished at tt (+20 mV) and slow (+45 mV) and stopped at fast (−45 mV). Every trapezoidal failure falls 16 to 19 ns after a rising clock edge, where free1 rises and ends the gap, and the 10 fF on the comparator's fast nodes did not move it, so the comparator's regeneration is not the cause.

We checked the trapezoidal runs against references of 288 clocks at gear, reltol 1e-5 and a 0.2 ns maximum step (about 2,000 CPU s each), taking the window at the 32-clock allowance. At tt the two give the same bits in the window and the same output, 19.915107 mV. At slow they give 44.7920 mV and 44.7987 mV, 6.7 µV apart, over the 5 µV we aim for.

So we chose gear with the windows and 2 ns between them, the setting that finished at every corner in these runs and in the earlier study, and the settling check passes a 32-clock allowance at tt and slow, so the allowance is now 32 clocks. At about 2,000 Newton iterations a clock it is still over the 1.5 CPU s a clock that CI needs, so the cost stays open (signoff/pending, simulation_cost). The next lever is the number of devices that every iteration evaluates, 217 MOS before the gap reset and the CMFB transmission gates.

With the chosen setting, on the circuit with the gap reset and the CMFB transmission gates, `signoff sim signoff/rosense.toml dc` on the schematic gave these runs, two side by side on a machine with three simulations running.

| corner and input | output_mv | error_mv | CPU s a clock | points a clock |
|---|---|---|---|---|
| tt, +45 mV | 44.809 | 0.191 | 2.30 | 555 |
| fast, +20 mV | 19.836 | 0.164 | 2.27 | 553 |

The run at fast and +20 mV, which stopped with the 0.5 ns step, now finishes. A clock costs about 2.3 CPU s against 3.0 to 3.2 s before.

We then ran all fifteen dc points with `signoff sim signoff/rosense.toml dc --corner tt,slow,fast --samples 0 -j 7` on the same circuit, seven side by side. Fourteen finish at 2.31 to 2.42 CPU s a clock. The run at slow and −20 mV stops on 'timestep too small' at 67.6 µs, 19.4 ns after a falling clock edge, inside a window, where free2 ends the non-overlap after phase 1 and starts phase 2. So an edge that a slow delay ramp sets off can still stop a run when the step is half a nanosecond, and the function row stays open at slow.

| corner | −45 mV | −20 mV | 0 mV | +20 mV | +45 mV | vref_ua |
|---|---|---|---|---|---|---|
| tt, error_mv | 0.169 | 0.074 | 0 | 0.083 | 0.191 | 1.494 at every input |
| slow, error_mv | 0.201 | stops | 0 | 0.095 | 0.203 | 1.645 to 1.647 |
| fast, error_mv | 0.392 | 0.173 | 0 | 0.164 | 0.388 | 1.364 to 1.366 |

### Accuracy of the chosen setting

We compared the chosen setting with references at gear, reltol 1e-5 and a 0.2 ns maximum step everywhere, with no windows, one input per corner, on the circuit with the gap reset and the CMFB transmission gates and before the replica CMFB reference. Each pair of runs used the dc deck that rosense/modulator.py builds, 288 clocks from the supply ramp with the window from clock 32, run as scratch decks on one thread each. v1 is the first integrator's differential output 3 ns before each rising clock edge, compared over the clocks before the two bitstreams first differ.

| corner and input | reference output (mV) | chosen setting (mV) | difference | bitstreams first differ | largest v1 difference before that | points a clock, reference and chosen | Newton iterations a clock, reference and chosen |
|---|---|---|---|---|---|---|---|
| tt, +20 mV | 19.915107 | 19.916943 | 1.8 µV | clock 47 | 12.6 µV | 2,275 and 558 | 6,433 and 2,192 |
| slow, +45 mV | 44.796906 | 44.796906 | 0.0 µV | clock 201 | 27.6 µV | 2,258 and 547 | 6,367 and 2,151 |
| fast, −45 mV | −44.613340 | −44.607833 | 5.5 µV | clock 50 | 189.6 µV | 2,255 and 550 | 6,358 and 2,134 |

At tt and slow the chosen setting moves the output by less than the 5 µV we aim for. At fast it moves it by 5.5 µV, since v1 drifts away from the reference by about 4 µV a clock from the start, a steady charge error in the long steps that the loop then corrects. So the chosen setting is within 0.5 µV of the aim at fast, and a setting that finishes every run and holds every corner to 5 µV is still to be found. A reference costs about three times the iterations of the chosen setting.

## The stop at slow and −20 mV

The dc run at slow and −20 mV that stopped at 67.6 µs (section 'Attempt: one-directional delays and step windows') stopped where the slow ramp of free2 sets off the start of phase 2. The edges that follow it were shorter than the half-nanosecond step, so one step had to carry them across the whole supply. We slowed those edges with capacitance in the clock generator, shortened its delays so that both phases are 142 ns wide at slow, and widened the first integrator's gap switches for the shorter gap (doc/clock_phases_notes.md, sections 'Stop at a delayed edge with the short step' and 'Phase widths and the gap').

On the circuit now in circuits/, from `signoff sim signoff/rosense.toml dc --corner C --samples 0 --at vin=X -j 1` on the schematic, two side by side:

| corner and input | output_mv | error_mv | vref_ua | vref_pattern_pct | CPU s a clock | points a clock |
|---|---|---|---|---|---|---|
| slow, −20 mV | −19.903 | 0.097 | 1.647 | 0.126 | 2.62 | 574 |
| fast, −45 mV | −44.611 | 0.389 | 1.362 | 0.070 | 2.56 | 579 |
| slow, +45 mV | 44.784 | 0.216 | 1.648 | 0.265 | 2.62 | 571 |
| fast, +20 mV | 19.841 | 0.159 | 1.362 | 0.042 | 2.63 | 581 |

The other eleven dc points were not rerun. A clock now takes about 575 time points against 553 to 555 before, since the slower edges take more steps.

## Reference load that followed the bitstream

The reference current of the dc runs at tt was 1.090 µA at 0 mV and 1.46 µA at ±45 mV, where the plan asks for the same load at every input (design review, third review, finding 16).

### Cause

In the gap after phase 2 both top-plate switches of each integrator were open. When the gap switch pulled a 1-bit DAC bottom plate from vref to vss, the floating top plate followed it down by about 86 mV, and only the charge held by the top plate's other capacitance, about a sixth of Cr·vref, left the capacitor. On a clock whose d repeats, each side's reference phase starts from a plate that the previous clock left at vss. On a clock whose d toggles, one side starts from the plate that the previous phase 2 left at vref, so that side draws almost nothing. The dc bench now prints vref_pattern_pct, the difference between the mean reference charge on clocks where d toggles and on clocks where it repeats, in percent of their mean. A clock runs from one rising edge of clk to the next, and it is classed by bs at its own falling edge and at the one before, since the comparator decides in the gap at its start and the DAC phases use that decision in its phase 1 and phase 2. At 0 mV the bitstream is the idle tone and every clock toggles, so the figure is not defined there and the row vref_pattern leaves that input out.

### Fix

The top plates are now held at vcmi through the gap as well as in phase 1. A second NMOS beside each common-mode switch is gated by gap, 4 µm wide in the first integrator and 1 µm in the second, as wide as the phase-1 switch beside it, since it carries the same charge. The summing-node switches are open in the gap, so the charge that each clock feeds back is unchanged.

The new switch must never conduct together with a summing-node switch, or it would short the summing node to vcmi. We checked this in scratch copies of the dc deck at +45 mV, 96 clocks at each corner, with gap, p1e and p2e saved. Over the 70 gaps of each run:

| corner | p2e below 10 % of vdd to gap above 10 % | gap and p1e both above 10 % |
|---|---|---|
| tt | 3.45 ns | 1.00 to 1.05 ns |
| slow | 5.57 ns | 1.46 to 1.50 ns |
| fast | 2.53 ns | 0.82 to 0.87 ns |

The gap overlaps the start of p1e by about a nanosecond, which is harmless, since both switches then hold the top plate at vcmi.

### Results

From `signoff sim signoff/rosense.toml dc --corner tt --samples 0 --at vin=...` on the schematic.

| circuit | vin | vref_ua | vref_pattern_pct | charge on toggling clocks | charge on repeating clocks | error_mv |
|---|---|---|---|---|---|---|
| before | +45 mV | 1.4632 | 46.772 | 0.35455 pC | 0.57100 pC | 0.193 |
| after | +45 mV | 1.5011 | 0.029 | 0.48857 pC | 0.48871 pC | 0.188 |
| after | +20 mV | stops on 'timestep too small' at 53.76 µs | | | | |
| after | 0 mV | 1.5009 | not defined | | | 0 |
| after | −20 mV | 1.5012 | 0.034 | 0.48861 pC | 0.48878 pC | 0.086 |
| after | −45 mV | 1.5012 | 0.009 | 0.48863 pC | 0.48868 pC | 0.172 |

The run at +20 mV stopped on 'timestep too small' at 53.76 µs, 5.0 ns after a rising clock edge, where gap rises and the new switches close. Every tt run of the landed circuit reached its window in CI, so the added switching at the gap edge has likely moved one of the stops described in Known traps, section 'Why whole-modulator runs stop on timestep too small', to tt. With the step windows and gear (section 'Attempt: one-directional delays and step windows'), the run at tt and +20 mV finishes and reads 0.083 mV from the input.

The scratch runs above, with the window from clock 32, read vref_pattern_pct of 0.019 % at tt, 0.027 % at slow and 0.116 % at fast, with 1.501, 1.645 and 1.375 µA.

The reference load is now the same at every input, but it is 13 % below 2·fs·vref·(Cr1 + C2r), 1.725 µA with the drawn 2.406 pF and 0.401 pF. The charge that the returning capacitors dump into vcmi in the gap pulls vcmi down by about 27 mV at tt, and it recovers by 32 mV during phase 1. The top plate of the capacitor that goes to vref in phase 1 rises with it, so the reference gives (Cr1 + C2r)·(vref − 32 mV) on that side, and the bias divider gives the rest. The same happens on every clock, so it neither follows the bitstream nor changes the charge fed back, which is set by the plate voltages at the ends of phase 1 and phase 2. With vcmi driven from an ideal 0.2·vdd through 10 Ω in a scratch copy, the run at tt and +45 mV reads 1.771 µA with 0.023 %, which is 2·fs·vref·(Cr1 + C2r) plus the bottom plates' wiring and junctions.

## Stops with the resized ota1

In the run of `.ci/run` on a fresh clone of commit 498fdd4, the first with ota1 resized for its 1/f noise (doc/ota_notes.md) and integrator2's wider sampling gates (doc/integrator2_notes.md), three of the fifteen dc runs stopped on 'timestep too small' with the log naming node clk.

| corner, input | stop | clock | after the rising clock edge |
|---|---|---|---|
| tt, 0 mV | 27.72 µs | 79 | about 7 ns |
| tt, −20 mV | 78.50 µs | 235 | about 6 ns |
| fast, −20 mV | 56.37 µs | 167 | about 6 ns |

All three stopped inside the step window, where phase 2 has just ended, the 1-bit DAC's bottom plates return to vss and the gap opens for the comparator. The other twelve runs reached the end of their window and met function and vref_pattern, and the same circuit had met function at +45 mV at tt, slow and fast in runs of `signoff sim signoff/rosense.toml dc --at vin=0.045` before CI. Function_typ, function and vref_pattern stand in signoff/pending for the inputs where they have no figure.

### Cause

`signoff sim signoff/rosense.toml dc --corner tt --samples 0 --at vin=0 -j 1` on the schematic stops as in CI, at 27.7228 µs after 47,666 time points and 308.5 CPU s. We ran a scratch copy of its deck that saves every node, and with it a small preloaded library that wraps the evaluation function of the kit's PSP model and prints, for every Newton iteration after 27.720 µs, the terminal voltages of the transistors that are past the rails and of those whose terminals moved most since the iteration before. The scratch run stops at the same time point.

At the last accepted point, 6.65 ns after the rising clock edge of clock 79, gap stands at 0.81 V and the comparator is regenerating on a large input, v2 at −96 mV. Its tail node has fallen from 0.38 V to 0.03 V within one step, the input pair's drains left and right are at 0.75 V and 0.39 V, and set_b and reset_b have left the supply, at 1.03 V and 0.87 V. The next step is 0.13 ns long. Its first Newton iterate puts reset_b at 0.27 V, and its second puts set_b at 4,043 V, reset_b at −2,295 V, d_b at 644 V and d at 50 V. From there the DAC phases, the gap switches and every switch that they drive leave the rails, the next iterates reach NaN, and every retry fails down to the minimum step, as Known traps, section 'Why whole-modulator runs stop on timestep too small', describes. ngspice then names clk, the first node in its list that no source sets.

The same deck with its stop time set to 27.7229 µs, which changes only the last few steps, passes the same decision. Even there the first iterate of the step across the tail's turn-on puts the tail at −0.53 V and left at +2.53 V before the iteration comes back. So every decision of the StrongARM sends its small internal nodes past the rails in the first iterate of the step that crosses it, and whether the iteration comes back depends on the exact step. The resized ota1 and the wider gates of integrator2 do not take part in the failure. They change v2 and the step sequence, and with them which decisions fall on an unlucky step.

### The comparator alone

We built a scratch deck of the comparator alone to count such stops. It carries the gates of the DAC-phase transmission gates and the bs buffer on d and d_b, as in circuits/rosense.sp, and its inputs come through 12 kΩ onto 150 fF, as on the comparator bench. Its clock is shaped like gap by a behavioural source with tanh edges, so that, like gap, it sets no breakpoint. It decides every 40 ns on a differential input drawn at random between 1 and 158 mV, alternating in sign, with the whole-modulator options (gear, reltol 3e-4, abstol 1e-10, vntol 1e-5). All runs are at tt unless the table says otherwise, and seed is the seed of the input sequence.

| comparator | clock | maximum step | seed | result | points a clock |
|---|---|---|---|---|---|
| as landed | pulse source, which sets breakpoints at its edges | 0.5, 1 and 2 ns | 1 | 400 clocks | 74 to 132 |
| as landed | like gap | 0.5 ns | 1 | stops at clock 305 | 121 |
| 40 fF on d and d_b | like gap | 0.5 ns | 1 | stops at clock 471 | |
| 20 fF on set_b and reset_b | like gap | 0.5 ns | 1 | stops at clock 119 | |
| 10 fF on left and right | like gap | 0.5 ns | 1 | stops at clock 6 | |
| 20 fF of wire capacitance on tail | like gap | 0.5 ns | 1 | 1,500 clocks | 124 |
| 20 fF cmim on tail | like gap | 0.5 ns | 2 | stops at clock 151 | |
| 20 fF cmim on tail, fast | like gap | 0.5 ns | 1 | stops at clock 42 | |
| as landed | like gap | 0.1 ns | 1 | 1,500 clocks | 425 |
| as landed | like gap | 0.05 ns | 1 | 1,500 clocks | 828 |

So the stop comes from the step that carries the tail's turn-on and the regeneration, and it needs no other block. Capacitance on the StrongARM's nodes or on d and d_b only moves it, and 20 fF on the tail finished one sequence and stopped on the next. A step of 0.1 ns across the decision avoided it in 1,500 decisions.

### Step window over the decision

rosense/modulator.py now adds a second pair of unconnected capacitors, driven by sines of 600 MHz in quadrature from 3 ns to 15 ns after each rising clock edge, where gap opens and the comparator decides at every corner. We chose the frequency by scaling from the 102 MHz window, which holds the step under 0.57 ns, and we have not measured the step that it holds on the capacitors alone.


With it, `signoff sim signoff/rosense.toml dc --corner tt --samples 0 --at vin=-0.02 -j 1` on the schematic finishes and reads −19.964 mV, an error of 0.036 mV, with vref_pattern_pct of 0.073 %, at 673.4 points and 4.85 CPU s a clock, side by side with five other simulations. The runs of CI took 576 to 579 points a clock at tt, so the window adds about 95 points a clock, and the cost stays open. The run at tt and 0 mV, from the same command with `--at vin=0`, passed its former stop at 27.72 µs and reads −0.001 mV, at 673.6 points and 5.02 CPU s a clock. The run at fast and −20 mV and the other points were not rerun.

## The extracted integrator1 at fast

Since signoff/rosense.toml carries integrator1's layout key, every dc run simulates the extracted core with its fingers merged. `signoff sim signoff/rosense.toml dc --corner C --samples 0 --at vin=X -j 1` gave these runs before the decision window above.

| corner and input | result | error_mv | vref_pattern_pct | CPU s a clock |
|---|---|---|---|---|
| tt, +45 mV | met | 0.687 | 0.648 | 3.79 |
| slow, −45 mV | met | 0.497 | 0.134 | 5.03, beside six other runs |
| fast, +45 mV | refused by the settling check | | | |

At fast the first integrator's common mode, sampled at each clock, moves 10 mV over the 16 clocks before the window against the 10 mV tolerance. Read clock by clock it does not drift. It varies by about ±5 mV about 0.66 V from clock 40 to the end of the run, so the extracted core carries a common-mode variation that the schematic did not show at this point. ota1's CMFB switches widened from 1/2 µm to 4/8 µm (doc/ota_notes.md) gave the same refusal.

Over the 256 clocks of the window of the second run, a least-squares fit gives the sampled common mode as 0.656 V + 0.047·v1 − 0.037·v1², with v1 the differential output, which leaves 1.4 mV rms of 3.1 mV. So the common mode follows v1 and does not settle to vcmo by the clock edge, and v1 itself spans −81 to +288 mV there, past the ±230 mV that ota1 is sized for. We have not yet found why the extracted core swings further than the schematic, and function and vref_pattern stand in signoff/pending at fast.
