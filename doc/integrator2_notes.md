# Second integrator notes

## Design

integrator2 is a smaller copy of the first integrator. Its 0.50 pF sampling capacitors (C2s) take v1, the first OTA's output, on their bottom plates in phase 1, and a switch shorts the two bottom plates in phase 2 to push the charge into the 1.0 pF integrating capacitors around ota2. The top plates are switched by lone NMOS at vcmi, where an NMOS is strong. The bottom plates sit at v1, near mid-supply, so every bottom-plate switch is a transmission gate of an NMOS and a PMOS twice its width.

## Design failures

### Sampling gates near threshold at slow

**Cause.** At ss, 1.08 V and 0 C both devices of a gate have only about 0.54 V of gate drive at mid-supply, which is near their threshold. The first gates (1 um NMOS, 2 um PMOS) reached 51 kohm at 0.55 V, against 4.7 kohm at tt. With C2s that is a time constant of 26 ns in a 142 ns phase, about 5.5 time constants, and the resistance changes more than tenfold over v1's swing, so the charge left on C2s at the end of phase 1 depended on the signal. The shorting switch in phase 2 passes the common mode of v1, exactly the worst point. The same gates load ota1 in the phase-1 network of the ota1_ac bench, where they hid C2s from its output and raised the crossover to 63 MHz at slow.

**Fix.** We widened the four sampling devices and the two shorting devices fourfold, to a 4 um NMOS beside an 8 um PMOS. Moving the common mode that the gates pass would have meant changing ota1's output common mode, which the integrators and the CMFB are built around. The gates keep their minimum length, and the MOS count of the modulator does not change.

**Resistance before and after.** A scratch deck, not kept in the project, puts 1 mV across one gate with its NMOS gate at vdd and its PMOS gate at vss, sweeps the gate's level from 0.35 to 0.75 V in 10 mV steps and prints 1 mV over the current. It was run with `signoff sim` on a scratch configuration that includes signoff/rosense.toml, at each corner with `--samples 0 -j 1`. The figures are from the schematic with the kit's models, in kohm.

| level | 1/2 um, slow | 4/8 um, slow | 1/2 um, tt | 4/8 um, tt | 1/2 um, fast | 4/8 um, fast |
|---|---|---|---|---|---|---|
| 0.35 V | 4.40 | 0.81 | 1.71 | 0.35 | 1.15 | 0.26 |
| 0.45 V | 14.1 | 2.28 | 2.80 | 0.56 | 1.38 | 0.30 |
| 0.55 V | 51.5 | 9.33 | 4.66 | 0.92 | 1.60 | 0.35 |
| 0.65 V | 10.5 | 2.64 | 4.70 | 1.07 | 1.72 | 0.39 |
| 0.75 V | 4.17 | 1.06 | 3.01 | 0.76 | 1.70 | 0.41 |
| largest | 54.2 | 9.33 | 5.10 | 1.09 | 1.73 | 0.41 |

At slow the largest resistance falls to 9.3 kohm, a time constant of 4.7 ns with C2s, or 30 time constants in the phase. In the same deck 3/6 um gates gave 13.5 kohm. The ratio over the swing stays near twelve at slow, since it is set by the threshold and not by the width, but the settling residue is now negligible at every level.

**Effect on ota1.** The ota1_ac bench's phase-1 network holds a copy of these gates, widened the same way. The figures come from `signoff sim signoff/rosense.toml ota1_ac --corner C --samples 0 -j 1` on the schematic, the narrow gates from the same bench at the commit before the change.

| figure | slow, 1/2 um | slow, 4/8 um | tt, 1/2 um | tt, 4/8 um | fast, 1/2 um | fast, 4/8 um |
|---|---|---|---|---|---|---|
| pm_phase1_deg | 73.0 | 85.7 | 84.6 | 78.5 | 78.6 | 76.4 |
| crossover_phase1_mhz | 62.8 | 52.2 | 43.3 | 38.9 | 35.9 | 35.1 |
| cm_pm_phase1_deg | 100.4 | 109.6 | 101.5 | 92.3 | 93.3 | 90.5 |
| pm_phase2_deg | 96.0 | 96.0 | 93.0 | 93.0 | 91.6 | 91.6 |
| gain_db | 57.09 | 57.09 | 57.23 | 57.23 | 55.95 | 55.94 |

The lowest phase margin, 76.4 degrees at fast, is still well above the specification's 60 degrees.

**Clock load.** The wider gates add 12 um of PMOS gate to p1_b, 6 um to p2_b, and 6 um and 3 um of NMOS gate to p1 and p2. The clock_phases bench loads its outputs with fixed capacitors (200 fF on p1 and p2, 100 fF on p1_b and p2_b), and those were not changed here. A scratch transient at slow that switches a device's gate across the supply with its source and drain at mid-supply measures an effective gate capacitance of about 1.3 fF per um of NMOS and 1.0 fF per um of PMOS. Counting the gates tied straight to these nets in integrator1, integrator2 and the two CMFBs, but not the trim DAC's switches, which its phase selectors drive through p1 and p2, p1_b now carries 25 um of PMOS gate (about 26 fF, 66 fF with its 40 fF of estimated wire) and p1 carries 20.5 um of NMOS gate (about 26 fF, 86 fF with its wire), both still under the bench's capacitors. The whole-modulator runs simulate the real load.

**Whole modulator.** Three dc points were run with the wide gates, with `signoff sim signoff/rosense.toml dc --corner C --samples 0 -j 1 --at vin=V` on the schematic. Each reached its window and meets the function row (at most 2.5 mV) and vref_pattern (at most 1 %). The commands exit with 1 only because model_agreement has no model yet.

| corner, input | output_mv | error_mv | vref_pattern_pct | CPU s a clock |
|---|---|---|---|---|
| slow, +45 mV | 44.802 | 0.198 | 0.257 | 2.98 |
| slow, −45 mV | −44.789 | 0.211 | 0.255 | 3.13 |
| fast, +45 mV | 44.645 | 0.355 | 0.065 | 3.03 |

The narrow gates were not run at these points on the same circuit, and the other dc points were not run. `signoff sim signoff/rosense.toml power --corner tt --samples 0 -j 1` read 208.38 uW, against 208.24 uW from the same bench on a scratch copy with the narrow gates.
