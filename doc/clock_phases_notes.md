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
