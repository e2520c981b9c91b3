# Whole-modulator notes

## Runs that stop on 'timestep too small'

The whole modulator on transistors does not yet complete a dc run at tt. Every run stops on 'timestep too small' after between 4 and 51 µs, that is between 6 and 150 clocks after start-up, so no window is measured and the rows that need the whole modulator stay in signoff/pending. ngspice names the clk pin or the vinp pin as the node in trouble, but these are only the first nodes in its list that fail the convergence test.

We ran the dc deck at vin = +20 mV, tt, as scratch copies, and changed one thing at a time.

| change | result |
|---|---|
| gear, reltol 1e-4, maximum step 2 ns (as first set) | stops at 4.1 µs |
| the same with itl4 = 40 or 100, or reltol 3e-4 with abstol 1e-10 and vntol 1e-5 | stops at the same 4.1 µs, so the failure is set by the circuit's state, not by the step history |
| comparator replaced by ideal d and d_b sources | runs past 8 µs, stops at 11 µs |
| comparator input pair's drains precharged (now in circuits/comparator.sp) | runs past 8 µs on the first deck |
| the phase generator's four rppd delay resistors replaced by ideal resistors | runs 30 µs, where the kit's resistor model had warned of exceeding its vmax on exactly those four |
| those resistors replaced by long-channel inverters (now in circuits/clock_phases.sp) | no model warning is left, the run stops at 23 to 51 µs depending on the settings |
| gmin 1e-10, itl4 100, rshunt 1e10 or 1e12, KLU, trapezoidal integration | stops between 4.6 and 25 µs |
| the phase generator's cmim delay capacitors replaced by ideal capacitors | stops at 7.2 µs |

In the last runs the failure came just as a slowly charged delay node of the phase generator crossed the threshold of the inverter it drives, once after phase 1 fell and once after clk rose. The cause is not found yet. The next steps are a phase generator whose delays come from inverter chains with no slow node, and a bisection of the remaining blocks with the phase generator held fixed.

## Simulation cost

Before the failures above, 40 clocks of the power deck at tt (gear, reltol 1e-4, maximum step 2 ns) took 98 CPU seconds, or 2.45 s a clock, with about 540 time points a clock. At reltol 3e-4 with abstol 1e-10, vntol 1e-5 and a 10 ns maximum step, 60 clocks took 106 s, or 1.76 s a clock, with about 300 points. Most points fall in the first 5 ns after each clk edge and after each phase edge, where the phase generator's sequential stages switch one after another. The phase generator alone takes about 450 points a clock. Each point costs about 5 ms at 217 MOS. These figures include the start-up clocks. The CI estimate of the plan needs about 1 s a clock, so the cost also remains open.
