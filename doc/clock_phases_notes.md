# Clock phase notes

## Lost convergence on the delay resistors

The phase generator first timed its early-phase lead and its non-overlap with rppd resistors into cmim capacitors. Every whole-modulator run at tt stopped on 'timestep too small' at a few microseconds, always a few nanoseconds after phase 1 fell, and the failure moved with neither the tolerances nor the maximum step. The kit's resistor model warned on every run that the voltage from the body to the body terminal exceeded its vmax on exactly these four resistors, which see the full supply across them on each edge. With ideal resistors of the same values in a scratch copy, the same deck ran 30 µs without a fault.

We replaced each resistor with a long-channel inverter (0.15 µm NMOS and 0.3 µm PMOS) that charges the same capacitor, driven from the complementary node so that the logic keeps its sense. The channel lengths set the delays (0.5 µm for the leads, 1.3 µm after phase 1 and 2.1 µm after phase 2).

| corner | non-overlap (ns) | early lead (ns) | narrower phase (ns) | gap (ns) |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 9.7 | 3.0 | 143.5 | 15.2 |
| slow | 14.0 | 4.6 | 135.0 | 21.5 |
| fast | 8.7 | 2.3 | 145.7 | 14.2 |

These come from `signoff sim signoff/rosense.toml clock_phases` at each corner, on the schematic. The narrower phase at slow is still under the 140 ns of the settling budget, as it was with the resistors.

## Late internal edges

Each starved delay was slow in both directions. So when a phase started, the delay ramp of the other phase's permission crossed its inverter's threshold tens of nanoseconds later, in the middle of the phase, with no clock edge near it. Such an edge is invisible to the simulator's step control, and a long step across it stopped whole-modulator runs on 'timestep too small' (doc/modulator_notes.md).

We made each delay fast in the direction that withdraws a permission and starved only in the direction that sets the timing. The pull-up of each non-overlap delay is now a 1 µm, 0.13 µm PMOS, so free2 falls as soon as phase 1 starts and free1 as soon as phase 2 starts. The pull-down of each lead delay is a 0.5 µm NMOS, so the lead node resets as soon as its early phase rises. The starved directions, and so the non-overlap, the lead and the gap, are unchanged.

The clock_phases bench now prints latest_edge_ns, the latest crossing of mid-supply by any node of the generator after the clock edge before it, as the project's own row clock_latest_edge (at most 40 ns). Runs of `signoff sim signoff/rosense.toml clock_phases --corner tt,slow,fast` on the schematic:

| corner | latest edge before (ns) | node | latest edge after (ns) | node | non-overlap after (ns) | early lead after (ns) | narrower phase after (ns) | gap after (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 40.0 | delay2 | 21.1 | free2 | 9.7 | 3.0 | 143.7 | 15.0 |
| slow | 58.3 | gapp2 | 31.1 | free2 | 13.9 | 4.6 | 135.1 | 21.4 |
| fast | 33.6 | delay2 | 18.1 | free2 | 8.7 | 2.3 | 146.0 | 14.0 |

The latest edge after the change is free2 rising at the end of the non-overlap that follows phase 1, which is the timing the delay exists to set.

## Stop at a delayed edge with the short step

The dc run at slow and −20 mV (`signoff sim signoff/rosense.toml dc --corner slow --samples 0 --at vin=-0.02 -j 1`) stopped on 'timestep too small' at 67.6 µs, 19.4 ns after a falling clock edge, though the step windows hold the step near 0.5 ns there.

### Cause

A scratch copy of that run's deck that also saves every node of the clock generator stops at the same time point, 67.612 µs. Its log names clk, as every such stop does, since every node is NaN by then (Known traps, section 'Why whole-modulator runs stop on timestep too small'). At the last accepted point delay1 had ramped down to 0.46 V and free2 stood at 0.50 V, halfway through its rise, while start2_b was still at the supply. The last three steps had grown from 0.38 to 0.56 ns as free2 sped up, so the step control did not see the edge coming. The next step had to carry the rest of free2's edge, the fall of start2_b (0.4 ns from 10 % to 90 % on the bench) and every node that follows it across the full supply at once. That step failed, and every retry after it failed down to the minimum step.

Each of the four starved ramps ends in such a cascade. A node whose edge is much shorter than the step moves by the whole supply within one Newton step, and the kit's MOS model has nothing that limits such a move.

### Standalone runs with a long step

A dc run takes 17 minutes to reach this stop, so we compared fixes on the generator alone. The scratch deck is the clock_phases bench run for 150 clocks at slow with the options of the whole-modulator runs (gear, reltol 3e-4, abstol 1e-10, vntol 1e-5), d toggling every one and a half clocks, and a maximum step raised to between 2 and 10 ns. With the longer step the landed generator stops at the same edges as the whole modulator, free2 rising 18.8 ns after a falling clock edge and free1 rising 25.5 ns after a rising one.

| generator | maximum step | result |
|---|---|---|
| as landed | 2, 3.5, 4 and 10 ns | 150 clocks |
| as landed | 5 ns | stops at 26.59 µs, where free1 rises |
| as landed | 6 ns | stops at 6.24 µs, where free2 rises |
| as landed | 8 ns | stops at 21.86 µs, where free2 rises |
| Schmitt triggers in place of the free1 and free2 inverters, delays as landed | 5 ns | stops at 6.09 µs, where free1 rises |
| 50 fF on free1, free2, start1_b and start2_b | 5 and 10 ns | 150 clocks |
| the same and 50 fF on head1s, head2s, late1 and late2 | 4, 6 and 8 ns | 150 clocks |
| the generator below, before its gap's end was made gentler | 5, 6 and 8 ns | 150 clocks |

At fast the landed generator and an earlier version of the one below, with the same added capacitance, both ran 150 clocks at 5 and 8 ns, so these runs do not separate them there. A regenerative stage makes the delayed edge faster, which is the wrong way, and it stopped sooner than the landed generator. These runs are few, so they rank the choices but do not prove that a whole-modulator run can't stop.

### Fix

We put capacitance on the nodes that each delayed edge sweeps first, 50 fF on free1, free2 and start2_b, 76 fF on start1_b and 25 fF on late1 and late2. Each such edge now lasts several 0.5 ns steps, so no single step carries a node across the supply. From 10 % to 90 % on the bench at slow:

| node | edge | before (ns) | after (ns) |
|---|---|---|---|
| free2 | rise, start of phase 2 | 2.52 | 5.00 |
| start2_b | fall, start of phase 2 | 0.42 | 1.29 |
| free1 | rise, start of phase 1 | 3.92 | 5.17 |
| start1_b | fall, start of phase 1 | 0.52 | 1.32 |

## Phase widths and the gap

The narrower phase was 135.1 ns at slow against the 140 ns of the plan, because phase 1 gives up both the gap and the early lead. The gap, 21.4 ns at slow, was far longer than the comparator's decision time there (3.8 ns with the v2 load, doc/comparator_notes.md). The gap also opened and closed within a few tenths of a nanosecond of the DAC phases, since its NOR gate followed dac_a, dac_b and free1 directly.

We shortened both starved delays to a channel length of 0.7 µm, from 1.3 µm after phase 1 and 2.1 µm after phase 2, and the lead delays to 0.4 µm from 0.5 µm, which also pays for the delay that the new capacitance adds. The gap NOR now drives a starved inverter (0.3 µm by 0.7 µm NMOS into 50 fF) and a buffer, so the gap opens about a nanosecond after the DAC phases end. A 2 µm NMOS on free1 in the NOR and a 1 µm PMOS in the inverter close it within a nanosecond, and the extra 26 fF on start1_b holds phase 1 back a nanosecond after that. free1's PMOS now sits next to the NOR's output, so the stack nodes above it stay near a rail while it is off. With free1's PMOS at the top, as landed, they floated just below mid-supply through phase 1 and leaked across it, 27 to 51 ns after the clock edge at fast in the versions we ran. The bench now prints each phase's width, width1_ns for phase 1 and width2_ns for phase 2, each the narrower of the phase and its early phase. gap_clearance_ns is the shorter of the time from the DAC phases' end to the gap's start and from the gap's end to the next DAC phase, at mid-supply.

Runs of `signoff sim signoff/rosense.toml clock_phases --corner C --samples 0 -j 1` on the schematic. The figures before come from the landed circuit, whose bench printed only the narrower of the two phases, so the other width there is read from the printed edge times to 0.1 ns.

| corner | circuit | non-overlap (ns) | early lead (ns) | phase 1 (ns) | phase 2 (ns) | gap (ns) | gap clearance (ns) | latest edge (ns) | node | supply (µA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | before | 9.68 | 2.97 | 143.7 | 149.3 | 15.0 | 0.37 | 21.1 | free2 | 7.02 |
| tt | after | 8.36 | 3.30 | 149.9 | 150.0 | 6.57 | 1.42 | 16.5 | gapp1 | 8.13 |
| slow | before | 13.92 | 4.62 | 135.1 | 142.7 | 21.4 | 0.63 | 31.1 | free2 | 6.66 |
| slow | after | 13.46 | 5.34 | 141.9 | 142.1 | 10.4 | 2.34 | 27.7 | gapp1 | 8.03 |
| fast | before | 8.69 | 2.27 | 146.0 | 151.2 | 14.0 | 0.22 | 18.1 | free2 | 7.99 |
| fast | after | 6.64 | 2.40 | 152.9 | 153.0 | 5.39 | 1.06 | 12.2 | gapp1 | 8.96 |

Both phases are now at least 141.9 ns wide at slow. The non-overlap (at least 5 ns at fast) and the early lead (at least 1.5 ns at fast) still meet the plan. The gap is 10.4 ns at slow, against a decision time of 3.8 ns there, and 5.4 ns at fast against 0.93 ns. The comparator bench now clocks the latch for 5.4 ns at every corner, the gap at fast, and still decides every clock (doc/comparator_notes.md). The supply current rose by about 1 µA with the added capacitance.

### The gap's end at fast

The first version of the buffered gap closed it through a 2 µm PMOS and a 1 µm NMOS, so the gap, which also clocks the comparator, fell in 0.21 ns at fast on the bench against 0.84 ns as landed. That edge is set off by the slow rise of free1. With it, the dc run at fast and −45 mV stopped on 'timestep too small' at 41.40 µs, 9.6 ns after a rising clock edge, where free1 ends the gap and starts phase 1. We did not trace that stop to a node, but it falls at the kind of edge that the added capacitance is there to slow, so we halved both devices, which gives 0.37 ns at fast and 0.82 ns at slow, and moved the start of phase 1 later as described above.

### The DAC's return in the shorter gap

In the gap the first integrator's gap switches pull the Cr1 bottom plates from vref to vss while the top plates are held at vcmi (doc/modulator_notes.md, section 'Reference load that followed the bitstream'). At slow (operating points at ss, 1.08 V and 0 C) a 1 µm gap switch has 900 Ω and the 4 µm hold switch at vcmi 390 Ω, so the return has a time constant of 3.1 ns with Cr1. The 21 ns gap left a negligible residue, but the 10 ns gap leaves about 4 % of vref on a plate, and the reference charge again depends on whether d toggles. We widened the two gap switches of the first integrator to 4 µm (190 Ω), as wide as the hold switches beside them, which brings the time constant to 1.4 ns. The second integrator's C2r is six times smaller, and its 0.5 µm gap switches (2.0 kΩ) already give about 1.4 ns, so they are unchanged.

### Whole-modulator runs

From `signoff sim signoff/rosense.toml dc --corner C --samples 0 --at vin=X -j 1` on the schematic, two side by side:

| circuit | corner and input | result | error_mv | vref_ua | vref_pattern_pct |
|---|---|---|---|---|---|
| as landed | slow, −20 mV | stops on 'timestep too small' at 67.6 µs | | | |
| capacitance on the delayed edges, gap opened by a weak NOR with slow edges | slow, −20 mV | finishes | 0.090 | 1.600 | 14.471 |
| the same with the gap opened by the starved inverter and the strong buffer | slow, −20 mV | finishes | 0.104 | 1.637 | 2.513 |
| the same with 4 µm gap switches in the first integrator | slow, −20 mV | finishes | 0.089 | 1.649 | 0.111 |
| the same | slow, +45 mV | finishes | 0.195 | 1.651 | 0.304 |
| the same | fast, −45 mV | stops on 'timestep too small' at 41.40 µs | | | |
| the gentler gap end, as now in circuits/clock_phases.sp | slow, −20 mV | finishes | 0.097 | 1.647 | 0.126 |
| the same | fast, −45 mV | finishes | 0.389 | 1.362 | 0.070 |
| the same | slow, +45 mV | finishes | 0.216 | 1.648 | 0.265 |
| the same | fast, +20 mV | finishes | 0.159 | 1.362 | 0.042 |
