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
