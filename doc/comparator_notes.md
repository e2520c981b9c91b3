# Comparator notes

The comparator is a StrongARM latch with a NAND SR latch, 17 MOS in all. It is clocked by gap, so it evaluates from the end of phase 2 until just before phase 1 and precharges through phase 1 and phase 2. The SR latch holds d through the following phase 1 and phase 2.

## Decision time

The testbench (benches/comparator.sp) drives clk like gap through 50 Ω with 1 ns edges, high for 5.4 ns, the gap that the clock_phases bench gives at fast, its shortest, at every corner. The bench clocked it for 14 ns until the gap was shortened (doc/clock_phases_notes.md, section 'Phase widths and the gap'), and with 5.4 ns `signoff sim signoff/rosense.toml comparator --corner tt,slow,fast --samples 0` on the schematic gives the same resolve_ns, 1.42, 3.80 and 0.93 ns, the same kickback and no failed decision, so the decision ends 1.6 ns before the clock falls at slow even with the gap of fast. It alternates the input between +1 mV and −1 mV differential at vdd/2, so every decision follows one of the other sign. Each output carries the gates of its DAC-phase transmission gates, 40 fF of wire and, on d_b, the bs buffer. Figures below are from the schematic, run as scratch copies of the bench with the kit's corner libraries.

| corner | resolve_ns | failures | kickback_mv (each input, 1 pF) | time from p2_b rising to p1 rising |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 1.36 | 0 | 1.8 | 15.3 ns |
| ss, 1.08 V, 0 C | 3.49 | 0 | 1.2 | 18.9 ns |
| ff, 1.32 V, 100 C | 0.88 | 0 | 2.5 | 12.6 ns |
| ss, 1.08 V, 100 C | 2.65 | 0 | 1.5 | not run |
| ff, 1.32 V, 0 C | 0.85 | 0 | 2.3 | not run |

The last column comes from a scratch copy of the clock_phases bench (p1 or p1e crossing vdd/2, whichever is first). The kickback is almost all common mode. With ±150 mV per side the differential part is 0.27 mV on 1 pF at tt.

## Failures met

- **Hysteresis from the SR latch load.** With 2 µm NAND input gates on set_b and reset_b, the first bench run at tt gave the wrong decision on every clock at ±0.5 mV and the right one at ±1 mV. The NAND input gate capacitance depends on the state held in d and d_b (a PMOS with its drain at vdd or at vss, a stack node tied to an output or floating), so the two StrongARM outputs see unequal loads while they fall together, before regeneration. Moving the StrongARM-driven NMOS to the grounded end of each stack only reversed the sign of the error. We made the four gates on set_b and reset_b minimum size (0.15 µm) and kept the 2 µm feedback devices that drive the load. The latch then resolves ±0.1 mV at all five corners above.
- **Precharge of the input drains.** We tried precharging the input pair's drains to vdd (two more PMOS). With the small NAND gates it made no difference at ±0.1 mV, so it was left out.
- **Simulator resolution.** At reltol=1e-4, the project's setting, decisions at ±0.1 to ±0.5 mV came out wrong on one or two of seven clocks, with no pattern, and came out right at reltol=1e-6. The testbench therefore sets reltol=1e-6. In the whole modulator at reltol=1e-4 this error acts like a few tenths of a millivolt of comparator noise, which the loop shapes like quantization noise.
- **Lost convergence in the whole modulator.** The first whole-modulator runs at tt stopped on 'timestep too small' a few clocks after start-up, always within a few nanoseconds of a phase edge. With the comparator replaced by ideal d and d_b sources the same deck ran on, and with the input pair's drains precharged to vdd it ran on too. Without precharge those drains are left to creep up through the latch NMOS in subthreshold, and that slow, high-impedance node is where the Newton iteration failed. We added two 0.5 µm precharge PMOS on the drains, which also clears any memory of the last decision there.
- **Decision flipped at the start of phase 2.** Clocked by p2_b, as first built, the StrongARM kept evaluating through the whole of phase 1. In the whole modulator at fast it flipped on some clocks within a nanosecond of p2e rising, and the SR latch followed, so the 1-bit DAC saw one decision in phase 1 and the other in phase 2 and delivered no net charge. The loop gain at fast was 1.6 to 1.9 (doc/modulator_notes.md). We clock the comparator with gap, which ends before phase 1, so the decision is made and held before either phase. With the 14 ns clock the bench gives resolve_ns of 1.40 at tt, 0.92 at fast and 3.63 at slow with no failures, and kickback_mv of 2.2, 2.7 and 1.7 (`signoff sim` of the comparator bench at each corner, charge taken until the clock falls). The table above is from the earlier 50 % clock, and its decision times are within 0.15 ns of these.

## Kickback at v2

The bench used to take the charge that each input draws during a decision and print it as a step on 1 pF, while a v2 node is about a seventh of that. In the gap the summing-node switches of integrator2 are open, so v2 sees Ci2 (1.0 pF) in series with its summing node, which holds ota2's input gate (95 fF at slow, from the operating point) and 10 fF of wire, about 0.10 pF in all. The CMFB sense capacitor through its control node, the drains and switch junctions at the output and the route to the comparator add about 50 fF. We now load each bench input with 0.15 pF and drive it through 12 kΩ, ota2's closed-loop output resistance in the gap, 1/(β·gm) with β = 1.0/(1.0 + 0.11) = 0.9 and gm = 90 µS at slow. The bench prints the largest move of either input (kickback_v2_mv) and of their difference (kickback_v2_diff_mv), from 2 ns before the clock rises until it falls, over one decision of each sign.

| corner | resolve_ns, 50 Ω inputs | resolve_ns, v2 load | failures | charge per input (fC) | kickback_v2_mv | kickback_v2_diff_mv |
|---|---|---|---|---|---|---|
| tt | 1.40 | 1.42 | 0 | 2.17 | 11.9 | 2.39 |
| slow | 3.63 | 3.80 | 0 | 1.69 | 6.7 | 2.16 |
| fast | 0.92 | 0.93 | 0 | 2.68 | 15.8 | 2.48 |

The figures come from `signoff sim signoff/rosense.toml comparator --corner tt,slow,fast --samples 0 -j 1`, the decision time with 50 Ω inputs and the charge per input on the bench as landed (whose kickback_mv is the charge in fC), the rest on the loaded bench. Neither bench had a failed decision. The common-mode kick is 7 to 16 mV, below the charge over 0.15 pF (11 to 18 mV) because ota2 recovers part of it within the decision. The differential kick of 2.2 to 2.5 mV is larger than the 1 mV input, but it comes from the latch's own regeneration, and no decision failed at any corner. The whole modulator runs the real ota2 and integrator2, so its runs include this kick.
