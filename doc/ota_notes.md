# OTA design notes

## Design

ota1 and ota2 are the same PMOS-input folded cascode with a switched-capacitor CMFB, at two scales. The bias current arrives at the ib pin from the bias block and is terminated in a diode-connected PMOS. Every PMOS mirror uses the same 4 um finger, and each NMOS sink is a whole number of fingers of its own diode, so the sink, tail and source currents keep their ratios at every corner.

The CMFB drives the gates of the PMOS current sources. Its switched capacitors are charged to vcmo − reference in phase 2 and shared with the sense capacitors in phase 1, so the control node settles at reference + vout_cm − vcmo. The reference is the source gate of a replica of one output half inside the core. The replica repeats that half's sources, cascodes, sinks, half the tail and one input device finger for finger, except that ota1's replica has no PMOS cascode. Its input device is diode-connected so that the replica tail sees about the real tail's drain voltage. The replica's source gate therefore settles where an output half balances, and the outputs settle within 2.6 mV of vcmo with an ideal CMFB and within 5.7 mV with the switched one at every corner (see the design failure 'CMFB common-mode offset'). Every CMFB switch is a transmission gate, since the low output sits well below mid-supply, where a lone PMOS is subthreshold at slow.

The core and the CMFB are separate subcircuits inside each cell file. The AC benches instantiate them apart to open the common-mode loop between them.

| | ota1 | ota2 |
|---|---|---|
| bias current at ib | 10 uA | 5 uA |
| tail | 80 uA | 10 uA |
| PMOS sources | 10 uA | 2.5 uA |
| NMOS sinks | 50 uA | 7.5 uA |
| input pair W/L | 1152/1 um (96 fingers) | 16/1 um |
| NMOS sink, PMOS source W/L | 120/8 um, 32/4 um | 42/4 um, 4/1 um |
| replica of one output half | 50 uA | 7.5 uA |
| sense, switched capacitors | 180 fF, 600 fF | 90 fF, 45 fF |
| CMFB transmission gates (NMOS, PMOS) | 4 um, 8 um | 0.5 um, 1 um |
| MOS | 35 | 36 |

## Results

The figures below come from `signoff sim signoff/rosense.toml BENCH --corner C --samples 0 -j 1` on the schematic, with ota1 as sized for its flicker noise, with its larger CMFB capacitors and with its wider CMFB switches (see the design failures 'Flicker noise of ota1', 'Slow common-mode start-up of the resized ota1' and 'Settling of the resized ota1 at slow') and ota2 as landed.

| figure | ota1 tt | ota1 slow | ota1 fast | ota2 tt | ota2 slow | ota2 fast |
|---|---|---|---|---|---|---|
| gain_db | 63.91 | 63.79 | 59.85 | 50.2 | 50.3 | 49.4 |
| pm_phase1_deg | 72.7 | 77.3 | 73.4 | 77.5 | 79.7 | 76.1 |
| pm_phase2_deg | 80.5 | 83.4 | 80.0 | 89.8 | 92.1 | 88.8 |
| cm_pm_phase1_deg | 85.7 | 84.0 | 85.3 | 84.8 | 86.3 | 84.7 |
| cm_pm_phase2_deg | 96.1 | 98.4 | 94.8 | 90.8 | 91.8 | 90.4 |
| crossover_phase1_mhz | 14.4 | 15.9 | 11.9 | | | |
| crossover_phase2_mhz | 9.02 | 9.28 | 7.65 | 9.15 | 8.90 | 8.72 |
| idd_ua | 171.8 | 166.5 | 179.0 | 31.7 | 30.5 | 33.3 |
| ota1_swing gain_swing_db | 63.66 | 63.37 | 59.23 | | | |

The ota1_swing bench sweeps ota1's input difference open loop, with its CMFB control held at the level where the switched capacitors move no charge, and prints the smallest small-signal gain over ±120 mV per side (±240 mV differential) of output as gain_swing_db. The sweep must reach 240 mV in both signs, or the bench prints no figure. The ota1_gain_swing row asks for 56 dB at slow. On the landed ota1 the bench read 56.49 dB at slow, against the 56.6 dB of an earlier hand-run sweep, and the resized ota1 reads 63.37 dB. The cmfb bench at slow read 2.35 mV with the resized ota1 (ota1's own cases −1.94 and −1.44 mV, ota2's −2.35 and −1.61 mV; `signoff sim signoff/rosense.toml cmfb --corner slow --samples 0 -j 1`), against the 10 mV of the cmfb_error row. With the wider CMFB switches it reads 2.49 mV, ota1's own cases −2.49 and −0.97 mV. The swing bench was run again at slow only, so its tt and fast figures are from before that change, which leaves the amplifying path as it was.

## Noise

The ota1_noise bench runs .noise on ota1 in the phase-2 network of ota1_ac, with a series voltage source at one input as the noise input, so the input-referred spectrum is ota1's own differential input noise together with the network's switches. The spectrum from 1 Hz to 100 MHz goes to ota1_noise.txt, and `python3 -m rosense.noise` fits a white part, a 1/f part and a 1/f² part to it from 200 Hz to 5 MHz, with every point weighted alike in relative error. A fit that misses any point by more than 3 %, or a white or 1/f part that is not positive, prints no figure.

The 1/f² part is current noise into the summing node, mostly the shot noise of the input pair's and the summing switches' gate leakage. The continuous-time analysis integrates it on a summing node that never resets, so it rises toward low frequency, while in the sampled integrator it enters as a charge each clock and is negligible, about 0.2 nV/√Hz at the input. Below about 100 Hz the gate leakage's conductance also loads the summing node in .noise, which flattens the spectrum at fast, so the fit starts at 200 Hz. The 1/f part is integrated over the band from 11.7 Hz to 24 kHz.

An offset or slow noise voltage at ota1's input moves the charge of every capacitor whose top plate switches between vcmi and the summing node, so it reaches the modulator input multiplied by that capacitance over Cs. The bench drives copies of those capacitors (Cs, Cr1, the trim units, the top-plate wire and the two switch junctions) and of Cs alone from AC sources and prints the ratio of their currents, referral_factor, which is 1.4707 at tt, 1.4706 at slow and 1.4709 at fast. The gate capacitance stays on the summing node and does not enter the factor. The bench prints white_nv, corner_hz and flicker_uv referred to the modulator input, and flicker_input_uv and white_input_nv at ota1's input. The ota1_flicker row holds flicker_uv to 8 uV at every corner. The white density is scaled by the same factor for comparison only, since the thermal part is sampled over (π/2)·β·GBW and folds, as the design review's finding 11 describes.

| figure, `signoff sim signoff/rosense.toml ota1_noise --corner C --samples 0 -j 1` | landed tt | landed slow | landed fast | resized tt | resized slow | resized fast |
|---|---|---|---|---|---|---|
| white_nv (modulator input) | 20.48 | 18.98 | 24.92 | 14.36 | 12.93 | 18.62 |
| corner_hz | 138,900 | 147,000 | 125,900 | 24,840 | 27,100 | 20,930 |
| flicker_uv (modulator input) | 21.07 | 20.10 | 24.42 | 6.25 | 5.88 | 7.44 |
| flicker_input_uv (ota1 input) | 14.33 | 13.67 | 16.60 | 4.25 | 4.00 | 5.06 |
| fit_error_pct | 0.21 | 0.33 | 0.32 | 0.84 | 1.04 | 0.97 |

The share of each device pair in the 1/f power at ota1's input, from the per-device contributions of a scratch copy of the bench's deck at 10 kHz, is given below.

| devices | landed, tt | resized, tt | resized, fast |
|---|---|---|---|
| input pair | 46.6 % | 66.6 % | 58.8 % |
| PMOS sources | 42.0 % | 11.2 % | 15.0 % |
| NMOS sinks | 11.0 % | 12.2 % | 11.2 % |
| NMOS cascodes | 0.4 % | 10.0 % | 14.8 % |

Before quoting these figures we checked that the kit's rppd resistors make noise in .noise. The rppd_noise bench feeds one rppd of the bias block's beta multiplier (w = 0.5 um, l = 92 um) from a 1 uA current source and compares its noise density at 1 MHz with that of a plain resistor set to the same value. `signoff sim signoff/rosense.toml rppd_noise --corner C --samples 0 -j 1` gave the following.

| corner | resistance (kohm) | rppd at 1 MHz (nV/√Hz) | plain resistor, 4kTR (nV/√Hz) | ratio of powers | rppd at 10 Hz (nV/√Hz) |
|---|---|---|---|---|---|
| tt | 46.86 | 27.87 | 27.87 | 1.000 | 41.8 |
| slow | 51.31 | 27.82 | 27.82 | 1.000 | 44.1 |
| fast | 42.79 | 29.70 | 29.70 | 1.000 | 41.1 |

The rppd therefore makes its full thermal noise in .noise, and with 1 uA through it a 1/f part as well. ota1's own bench feeds the bias current from an ideal source, so the bias block's noise is not in the figures above.

## Offset

The ota1_offset bench closes ota1 in unity feedback around vcmi with the bias block, holds the CMFB control at its DC level, sweeps the temperature from 0 to 100 C on each of 30 mismatch samples at tt, and prints the input offset at 0, 27 and 100 C together with the same referral factor as the noise bench. `make ota1-offset` runs it and then `python3 -m rosense.offset build/ota1_offset/spec/ota1_offset 30`, which refers each sample's offset and changes to the modulator input and prints the spread and the largest change. It refuses a run directory with any sample missing or any figure garbled.

| figure, `make ota1-offset` at tt | landed ota1 | resized ota1 | limit |
|---|---|---|---|
| σ at ota1's input, 27 C (uV) | 555 | 146 | |
| mean at the modulator input (uV) | −128 | −13 | |
| 3σ at the modulator input, untrimmed (mV) | 2.45 | 0.64 | 4 |
| largest change from 27 to 100 C at the modulator input (uV) | −189 (sample 3) | −117 (sample 1) | 300 |
| largest change from 27 to 0 C at the modulator input (uV) | 77 (sample 3) | 40 (sample 3) | |

Both designs meet both limits. The bench has no switches, so the charge injection of the sampling and summing switches is not in these figures, and it ran at tt only. The resized ota1's input pair has more gm and its sinks and sources are longer, so the offset fell to about a quarter, and no change was made for the offset itself.

## Design failures

- **Low gain in the first cut.** The first ota1 gave 47 to 50 dB. The sg13_lv NMOS has an Early voltage near 2 V at the 0.3 V that the sinks and cascodes get at a 0.54 V output common mode, so the fold nodes limited the output resistance. We lengthened the sinks to 4 um and the input pair to 1 um, which raised the gain to 57 dB at slow.
- **Mirror ratios off by a quarter.** The first sinks carried 47.5 uA instead of 37.5 uA, because the sink diode had a narrower finger than the sinks and the currents are near weak inversion. Every mirror now repeats its diode's finger.
- **Phase-1 margin at slow.** A 16/2 um NMOS cascode, tried for gain, loaded the fold nodes and left 56 degrees at slow in the phase-1 network, whose crossover is near 70 MHz because integrator2's sampling gates hide C2s behind their resistance at 1.08 V. A 4/1 um cascode and 180 fF sense capacitors, which also load the outputs, gave 71.6 degrees.
- **Bench operating point.** Four copies together failed the operating point at slow, and a 1 Gohm DC path on the input gates moved them by 0.12 V through gate current. The benches now use 1e12 H DC paths, which no gate current can offset and whose resonance with the summing-node capacitance lies far below 1 Hz, placed on the return side of each voltage probe, and set itl1=1000. The CMFB settle level reaches the control node through 1 Mohm and 1 F before its inductor, so the bench's own DC loop carries no AC signal.
- **CMFB switches subthreshold at slow.** Every CMFB switch was a lone PMOS with its gate at vss. In a scratch DC sweep at slow with 1 mV across it, a 1 um one measures 163 kohm at 0.55 V, 0.79 Mohm at 0.50 V, 4.5 Mohm at 0.45 V and 26 Mohm at 0.40 V, so the switch at the low output never settled in phase 1. The CMFB then sensed mostly the high output and pulled the common mode down, by 122 mV in ota1 at 230 mV per side. The AC benches close the common-mode loop without the switches and could not see it. We made every CMFB switch a transmission gate, a 1 um NMOS beside a 2 um PMOS in ota1 (54 kohm at most at slow) and half that in ota2 (131 kohm), which adds six MOS to each amplifier. The cmfb bench clocks both amplifiers from the clock generator with their outputs held at 120 and 230 mV per side in both signs, and prints the output common-mode error against vcmo late in each phase, the larger of the two with its sign for each case, and the largest magnitude as cm_error_mv.

The table gives the error of each case in mV (phase 1 / phase 2, over the last 16 of 96 clocks) from `signoff sim signoff/rosense.toml cmfb --corner C --samples 0 -j 1`. Both signs of each swing read the same to 0.01 mV. The landed circuit was run from the commit before the change with the same bench. A run costs about six CPU minutes.

| case | landed, slow | transmission gates, slow | transmission gates, tt | landed, fast | transmission gates, fast |
|---|---|---|---|---|---|
| ota1, 120 mV per side | −38.7 / −38.4 | 6.7 / 5.5 | 0.1 / −1.8 | −11.8 / −15.6 | −12.4 / −16.1 |
| ota1, 230 mV per side | −122.4 / −122.1 | 7.5 / 6.5 | 0.8 / −1.0 | −10.5 / −13.9 | −11.6 / −15.1 |
| ota2, 120 mV per side | −26.3 / −26.5 | 10.1 / 7.0 | 5.6 / 0.4 | −3.8 / −14.4 | −4.1 / −14.2 |
| ota2, 230 mV per side | −114.9 / −115.0 | 11.1 / 8.3 | 6.8 / 2.0 | −2.2 / −12.1 | −3.0 / −12.7 |
| cm_error_mv | 122.4 | 11.1 | 6.8 | 15.6 | 16.1 |

At fast the landed switches already read the same errors, since there the PMOS alone is strong enough. The switches no longer limit the common mode, but the cmfb_error row (at most 10 mV at slow) is still missed by ota2, and fast is worse for both amplifiers. Two causes remain. First, the CMFB sets the control at ib + vout_cm − vcmo, so the outputs settle at vcmo plus the difference between the control voltage that balances the core and the diode's voltage at ib. The AC benches' operating points, where an ideal CMFB sets the control, show this offset alone.

| vout_cm − vcmo with an ideal CMFB (mV) | tt | slow | fast |
|---|---|---|---|
| ota1 | −0.4 | 5.5 | −12.0 |
| ota2 | 4.4 | 8.3 | −4.1 |

Second, the charge of the transmission gates moves the common mode between the phases, by 1 to 4 mV in ota1 and 3 to 10 mV in ota2, whose 15 fF switched capacitors are under a third of ota1's. In scratch runs at slow, equal NMOS and PMOS widths in ota2 (0.5 and 0.5 um, or 1 and 1 um) brought the phases within 0.8 mV of each other but raised both, to 10.9 and 13.4 mV at 230 mV per side. Meeting 10 mV at every corner needs a phase-2 reference that follows the balancing control voltage, for example from a replica of the output branch, and larger capacitors in ota2's CMFB. Both change the cores and their AC figures, and neither was made with the transmission gates (see the design failure 'CMFB common-mode offset').

The change moved the AC figures by at most 4.7 degrees, all of them still met.

| figure, slow | landed | transmission gates |
|---|---|---|
| ota1 pm_phase1_deg | 71.6 | 73.1 |
| ota1 cm_pm_phase1_deg | 101.6 | 96.9 |
| ota1 gain_db | 57.15 | 57.15 |
| ota2 pm_phase1_deg | 70.6 | 72.8 |
| ota2 cm_pm_phase1_deg | 87.3 | 85.0 |

- **CMFB common-mode offset.** With the transmission gates, cm_error_mv still read 11.1 mV at slow and 16.1 mV at fast, from the two causes above. We made three changes, each run with `signoff sim signoff/rosense.toml cmfb --corner C --samples 0 -j 1` on the schematic, and the AC benches with `signoff sim signoff/rosense.toml ota1_ac --corner C --samples 0 -j 1` and its ota2_ac twin at tt, slow and fast after each change to the amplifier concerned.

The first change takes the phase-2 reference from a replica of one output half inside each core, in place of the diode at ib. The replica repeats that half's sources, cascodes, sinks, half the tail and one input device. Its cascodes, sinks and tail share the core's bias gates, and the gate of its sources, the reference, settles where an output half balances. Its input device is diode-connected, which sets the replica tail's drain near the real tail's, since the fold nodes sit within 70 mV of vcmi. In a scratch operating-point deck with an ideal CMFB, replicas with half-width fingers or five-times-longer ones missed the balance by 11 to 260 mV, since a finger's current in this kit depends strongly on its width and length, so the replica repeats every finger and costs 35 uA in ota1 and 7.5 uA in ota2. In the same deck an input device with its gate at vss, instead of diode-connected, left up to 4.8 mV. The second change triples ota2's CMFB capacitors, to 90 fF sense and 45 fF switched, so that the charge of its switches moves the common mode a third as far. The third change leaves the PMOS cascode out of ota1's replica and diode-connects its sources, since the two replicas' twelve MOS had taken the modulator to 251 MOS, over the architecture's 250. The operating-point deck put that cost at 3.1 mV at most, and the cmfb bench read 1.4 to 3.4 mV more in ota1.

The operating points of the AC benches, where an ideal CMFB sets the control at reference + vout_cm − vcmo, show the offset that remains.

| vout_cm − vcmo with an ideal CMFB (mV) | tt | slow | fast |
|---|---|---|---|
| ota1, diode at ib | −0.4 | 5.5 | −12.0 |
| ota1, replica (first change) | 0.8 | 0.5 | 1.7 |
| ota1, replica without PMOS cascode (third change) | −1.3 | −2.6 | 1.0 |
| ota2, diode at ib | 4.4 | 8.3 | −4.1 |
| ota2, replica (first and second changes) | −0.1 | −1.4 | 1.2 |

The cmfb bench gave these errors in mV (phase 1 / phase 2). The second change was not run at tt.

| case, slow | transmission gates | first change | second change | third change |
|---|---|---|---|---|
| ota1, 120 mV per side | 6.7 / 5.5 | 0.81 / −0.26 | 0.82 / −0.25 | −2.58 / −3.65 |
| ota1, 230 mV per side | 7.5 / 6.5 | 1.73 / 0.84 | 1.74 / 0.85 | −1.62 / −2.50 |
| ota2, 120 mV per side | 10.1 / 7.0 | −1.55 / −4.59 | −1.34 / −2.43 | −1.35 / −2.43 |
| ota2, 230 mV per side | 11.1 / 8.3 | −0.62 / −3.36 | −0.77 / −1.71 | −0.77 / −1.72 |
| cm_error_mv | 11.1 | 4.59 | 2.43 | 3.65 |

| case, tt | transmission gates | first change | third change |
|---|---|---|---|
| ota1, 120 mV per side | 0.1 / −1.8 | 0.51 / −1.20 | −1.75 / −3.46 |
| ota1, 230 mV per side | 0.8 / −1.0 | 1.19 / −0.35 | −1.06 / −2.60 |
| ota2, 120 mV per side | 5.6 / 0.4 | −0.80 / −5.96 | −0.29 / −2.13 |
| ota2, 230 mV per side | 6.8 / 2.0 | 0.35 / −4.42 | 0.36 / −1.32 |
| cm_error_mv | 6.8 | 5.96 | 3.46 |

| case, fast | transmission gates | first change | second change | third change |
|---|---|---|---|---|
| ota1, 120 mV per side | −12.4 / −16.1 | −0.84 / −4.18 | −0.84 / −4.18 | −2.28 / −5.62 |
| ota1, 230 mV per side | −11.6 / −15.1 | −0.00 / −3.14 | −0.00 / −3.14 | −1.46 / −4.60 |
| ota2, 120 mV per side | −4.1 / −14.2 | −3.93 / −13.93 | −1.00 / −4.68 | −1.00 / −4.68 |
| ota2, 230 mV per side | −3.0 / −12.7 | −2.79 / −12.39 | −0.27 / −3.73 | −0.27 / −3.73 |
| cm_error_mv | 16.1 | 13.93 | 4.68 | 5.62 |

The first change removed the offset, and what it left in ota2 at fast was the charge of the switches, about 10 mV between the phases, which the second change cut to under 4 mV. cm_error_mv now reads 3.65 mV at slow, 3.46 mV at tt and 5.62 mV at fast, so the cmfb_error row is met and cm_error_mv is lower at every corner than with the transmission gates alone. Both signs of each swing still read the same to 0.01 mV.

The amplifying path is unchanged. ota1's AC figures moved by at most 3.5 degrees, in cm_pm_phase1_deg at slow, where the operating point moved with the new reference. The larger capacitors load ota2's outputs and lowered its phase-1 crossover, which raised its phase-1 margin by 6 to 7 degrees and lowered its phase-2 crossover by about 10 %, to 8.7 MHz at fast. Every AC row is still met. The replicas raise ota1's supply current from 91.2 to 126.1 uA and ota2's from 24.3 to 31.7 uA at tt, above the architecture's block budgets of 100 and 25 uA, and the modulator's power from 155.0 uW in the last CI run to 206.8 uW (`signoff sim signoff/rosense.toml power --corner tt --samples 0 -j 1`), against the 600 uW limit. A whole-modulator dc point at tt and 45 mV, `signoff sim signoff/rosense.toml dc --corner tt --samples 0 --at vin=0.045 -j 1`, gave an output of 44.81 mV, an error of 0.190 mV, with 555 time points and 2.63 CPU s a clock while other runs shared the machine. The dc points at slow and fast and the trim benches were not run with this change.

| figure, slow | transmission gates | replica and ota2 capacitors |
|---|---|---|
| ota1 pm_phase1_deg | 73.1 | 73.0 |
| ota1 cm_pm_phase1_deg | 96.9 | 100.4 |
| ota1 gain_db | 57.15 | 57.09 |
| ota2 pm_phase1_deg | 72.8 | 79.7 |
| ota2 cm_pm_phase1_deg | 85.0 | 86.3 |
| ota2 crossover_phase2_mhz | 9.87 | 8.90 |

- **Flicker noise of ota1.** The landed ota1 integrated 20.1 to 24.4 uV of 1/f noise at the modulator input from 11.7 Hz to 24 kHz, against the 8 uV line of the DR budget (design review, finding 12). Its input pair had 96 um² of gate a side, and its 8/1 um PMOS sources added almost as much 1/f power as the pair (42 % against 47 %), with the sinks adding 11 %. A larger input pair alone could therefore not meet the budget, since a noiseless pair would still leave about 15 uV from the sinks and sources. We gave the pair 96 fingers of 12/1 um (1152 um² a side), kept short so that it stays in weak inversion, raised the tail to 80 uA to buy back the bandwidth that its gate capacitance takes from the phase-2 feedback factor, and made the sinks ten 12/8 um fingers (50 uA) and the sources eight 4/4 um fingers. The replica repeats every new finger. The flicker figure now reads 6.25, 5.88 and 7.44 uV at tt, slow and fast, the phase-2 crossover rose from 6.46 to 9.05 MHz at tt (7.67 MHz at fast, against the 5.3 MHz that settling needs), and the gain over swing at slow rose from 56.5 to 63.4 dB. The costs are 46 uA more supply current at tt (171.8 uA, over the architecture's 100 uA block budget, which the replica had already passed), phase-1 margins of 72 to 75 degrees in place of 73 to 85, a common-mode crossover near 1.1 MHz in phase 2, since the sources' gates now load the CMFB control node, a slow common-mode start-up that the next design failure describes, and about 3,500 um² of input gate with the replica. The steps, each run with `signoff sim signoff/rosense.toml ota1_noise --corner C --samples 0 -j 1` and its ota1_ac twin on the schematic, were these.

| step | flicker_uv tt | flicker_uv fast | crossover_phase2_mhz tt | gain_db tt |
|---|---|---|---|---|
| landed | 21.07 | 24.42 | 6.46 | 57.2 |
| pair 288/2 um, tail 80 uA, sinks 120/8 um, sources 32/4 um | 8.46 | 9.52 | 7.45 | 60.1 |
| the same with pair 144/4 um | 11.16 | | 4.37 | 56.4 |
| the same with pair 576/1 um | 7.30 | | 10.46 | 62.7 |
| the same with pair 864/1 um | 6.56 | 7.64 | 9.78 | 63.4 |
| the same with pair 1152/1 um | 6.25 | 7.44 | 9.05 | 63.9 |
| and sources 48/6 um | 6.05 | 7.12 | 9.05 | 64.0 |
| sources 24/3 um, with 600 fF CMFB capacitors | 6.52 | 7.86 | 9.05 | 63.9 |
| sources 32/4 um, with 600 fF CMFB capacitors (landed now) | 6.25 | 7.44 | 9.05 | 63.9 |

At equal gate area the short, wide pair had less 1/f noise and more gm than the long one. The sources went back from 48/6 to 32/4 um to halve their gate capacitance on the CMFB control node (see the next design failure), and 24/3 um left too little margin at fast. With the resized ota1, the NMOS cascodes carry 10 to 15 % of the 1/f power, since the wide pair's output resistance lets their noise reach the fold nodes. The whole-modulator benches were not run to completion with the resized ota1 (see the next design failure).

- **Slow common-mode start-up of the resized ota1.** The first whole-modulator runs with the resized ota1, `signoff sim signoff/rosense.toml dc --corner C --samples 0 --at vin=0.045 -j 1` at tt and slow, were refused by the start-up check, since integrator1's common mode still moved 0.40 V (tt) and 0.37 V (slow) over the 16 clocks before clock 32. In the tt run it reached vcmo only near clock 48. The sources' long gates put several pF on the CMFB control node, and the 50 fF switched capacitors moved it only a few percent a clock. The cmfb bench's deck, cut to ota1's two positive cases and 48 clocks and run by hand at slow, gave these common-mode errors (mV, late in phase 1, case 120 mV per side).

| clock after the clock starts | 0 | 6 | 12 | 24 | 36 |
|---|---|---|---|---|---|
| landed ota1 | 176 | 40 | 7 | −2 | −3 |
| resized (sources 48/6 um), 50 fF switched capacitors | −139 | −358 | −331 | −164 | −15 |
| resized, 300 fF | −131 | −64 | −2 | −2 | −2 |
| resized, 600 fF (landed now) | −126 | −4 | −3 | −2 | −2 |

With 300 fF the dc run at tt was still refused, its common mode moving 12 mV over clocks 16 to 32 against the check's 10 mV, because the bias current rises over the first six clocks and the common mode dips to 0.18 V near clock 8 before it recovers. We made the switched capacitors 600 fF and took the sources back from 48/6 to 32/4 um, which halves their gate capacitance on the control node. Their transmission gates, unchanged, give a 32 ns time constant at slow, about a fifth of phase 1. In phase 1 the larger capacitors join the sense capacitors at the outputs, which lowered the phase-1 crossover by up to 1.8 MHz and the phase-1 common-mode margin to 83.8 degrees at least, and raised the phase-1 differential margin by up to 3.4 degrees. Phase 2 is unchanged, since there the switched capacitors sit between vcmo and the reference.

The dc run at tt and 45 mV with the present ota1 was still refused at first: `signoff sim signoff/rosense.toml dc --corner tt --samples 0 --at vin=0.045 -j 1` reported that cm1 moves 12.9 mV over the 16 clocks before clock 32. Sampled at each clock edge, integrator1's common mode now recovers from the start-up dip by clock 10 but then falls slowly, from 0.619 V at clock 16 to 0.605 V at clock 32 and 0.600 V at clock 46, a tail with a time constant near 20 clocks whose cause we have not found. The larger switched capacitors and the smaller sources did not shorten it, so the control node's capacitance is not its cause. The cmfb bench at slow, whose summing nodes have resistive DC paths, shows no such tail, its ota1 common mode staying within 1 mV of its final value from clock 8 on. The tail therefore likely comes from integrator1's floating summing nodes, for example through the larger pair's gate leakage, whose common mode the CMFB does not hold, but we have not checked this. The cause is still to be found, or else the start-up allowance must be set longer, since the architecture sets it to what the settling check passes at every corner, with 32 clocks at least. At that point no dc run at slow or fast, and no trim_dac, trim or power run, was made with the present ota1.

We set the start-up allowance of every whole-modulator run to 64 clocks, the figure of the design review's first finding, which the tail passes. `signoff sim signoff/rosense.toml dc --corner C --samples 0 --at vin=0.045 -j 1` on the schematic then met function at tt, slow and fast, with errors of 0.082, 0.082 and 0.456 mV, and `signoff sim signoff/rosense.toml trim_dac --corner tt --samples 0 -j 1` passed its own 5 mV settling check of the common mode at clock 64. The tail's cause is still not found.


- **Settling of the resized ota1 at slow.** In the run of `.ci/run` on a fresh clone of commit 498fdd4, the trim_dac bench (integrator1 alone on the schematic) refused its fit at slow on all four mismatch samples and at fast on sample 1, since the two d orders of some codes read 21 to 37 µV apart against its 20 µV bound. On sample 1 at slow, code −62 read −10563.2 µV with d high first at v1 = 15.9 mV and −10587.8 µV with d low first at v1 = 105.3 mV. The same bench met every figure at tt on all four samples, with steps of 173.3 to 179.8 µV and the orders within a few µV. A difference that follows d and the level of v1 is what the trim DAC notes (section Steps off at slow) traced to ota1 still settling the 1-bit DAC's step when phase 2 ends, so we first looked at where the residual comes from.

We ran a scratch copy of the bench's deck for mismatch sample 1 at slow (the deck that `signoff sim signoff/rosense.toml trim_dac --corner slow --samples 2` writes, cut to 110 clocks with a 2 ns maximum step) and saved the summing nodes, v1, the fold nodes, the tail and the CMFB control. Clocks 64 to 108 hold the start-up's steering clocks and the calibration, with v1 from −161 to +114 mV.

In phase 2 the differential summing node jumps to about 28 mV 5 ns after the summing switches close and then decays as one exponential with a time constant of 17.3 ns from 20 ns to the end of the phase, without a change of sign. That is β·GBW, since the ota1_ac bench puts the phase-2 crossover at 9.3 MHz at slow (17.1 ns). There is no slewing, since 28 mV is inside the weak-inversion pair's linear range and the decay has no linear part, and no ringing or slow doublet. About 6 µV of the step is left when phase 2 ends, and the bench's track and hold reads it with the rest of the summing-node error. Phase-2 settling is therefore not the cause.

The residual is in phase 1. When p1 closes the CMFB's output switches, each 600 fF switched capacitor, charged to vcmo in phase 2, is connected to an output that sits v1/2 away, and takes its charge from the output through a 1 um transmission gate. 20 ns after the clock edge v1 is off by about 12 % of its level (−7.7 mV at v1 = 65 mV, +18.8 mV at −140 mV), and the error decays with a time constant of 20 to 26 ns, set by the gate's resistance on 600 fF. The charge comes from ota1's output stage and not from Ci1, so the integrator's charge is not changed, but the bench strobes v1 130 ns after the clock edge, before the end of phase 1, where the error was still −51 µV at v1 = +58 mV, +56 µV at −56 mV and +13 µV at −161 mV. That error follows the level of v1 and is far from linear in it, because the gate's resistance depends on the output level. A pair's two orders end at different levels, which is the difference that the post script refused. The wider pair is not needed to explain it, since the 600 fF capacitors came in with the resized ota1 to speed its common-mode start-up.

| v1 at the strobe minus v1 30 ns later, sample 1 at slow, clocks 64 to 108 | 1 um gates | 4 um gates |
|---|---|---|
| v1 = −161 mV | 12.8 µV | 0.3 µV |
| v1 = −56 mV | 56.5 µV | 0.5 µV |
| v1 = +10 mV | −9.8 µV | −0.2 µV |
| v1 = +58 mV | −51.4 µV | −0.4 µV |
| largest of the 44 clocks | 63.6 µV | 2.4 µV |

The fix is in the CMFB. We made its twelve switches four times wider, a 4 um NMOS beside an 8 um PMOS, which cuts the time constant of the switched capacitors to about a quarter. In the same scratch deck v1 then settles within 80 ns of the clock edge and moves by at most 2.4 µV between the strobe and 30 ns later. A second scratch deck that also doubled the tail to 160 uA, with 90 uA sinks, settled the same way, so the tail was left at 80 uA.

The figures below come from `signoff sim signoff/rosense.toml BENCH --corner C --samples S -j J` on the schematic. Samples 3 and 4 at slow were run as the same deck with the seed changed to 3 and 4 (ngspice on the deck written for sample 1, then `python3 -m rosense.trim_dac` on its output), not through `signoff sim`.

| trim_dac | pair_spread_uv | step_uv | min_step_uv | range_mv | inl_uv | leak_ratio |
|---|---|---|---|---|---|---|
| slow, samples 1 to 4, CI run of 498fdd4, 1 um gates | 21 to 37, fit refused | | | | | |
| slow, sample 1 | 2.97 | 174.00 | 166.72 | 10.743 | 13.69 | 1.4496 |
| slow, sample 2 | 2.21 | 175.65 | 166.75 | 10.746 | 8.89 | 1.4494 |
| slow, sample 3, same deck with seed 3 | 3.21 | 178.26 | 167.86 | 10.763 | 16.38 | 1.4510 |
| slow, sample 4, same deck with seed 4 | 2.26 | 172.66 | 164.21 | 10.747 | 5.96 | 1.4501 |
| fast, sample 1 | fit refused: code −57 read −9798.7 µV with d high first at v1 = 95.9 mV and −9820.0 µV with d low first at v1 = 23.9 mV, 21.3 µV apart, and one other code over 20 µV | | | | | |
| fast, sample 2 | 9.73 | 178.49 | 166.58 | 10.847 | 17.95 | 1.4488 |

So the fit is now accepted at slow on every sample run, with the orders within 3.2 µV, but still refused at fast on sample 1, by 1.3 µV over the bound on two codes, and sample 2 at fast reads 9.7 µV against 2.2 to 3.2 µV at slow. The same scratch deck built for fast sample 1 shows that the phase-1 residual is gone there too (v1 moves by at most 0.3 µV between the strobe and 30 ns later) and that phase 2 settles with a time constant of 15.6 ns, leaving under 1 µV. At fast the summing node held at the end of phase 2 differs by 0.35 mV between clocks with d low (v1 = 47 mV) and d high (v1 = −32 mV), about five times the difference at slow, more than ota1's 59.9 dB of gain at fast explains. Its cause was not found, and a further change was not tried, so the fast corner stays open on sample 1.

The change moved none of ota1's other figures past its limit.

| figure | 1 um gates | 4 um gates | limit |
|---|---|---|---|
| pm_phase1_deg, tt / slow / fast | 74.1 / 74.6 / 73.7 | 72.7 / 77.3 / 73.4 | 65 (design), 60 (row) |
| pm_phase2_deg, tt / slow / fast | 80.5 / 83.4 / 80.0 | 80.5 / 83.4 / 80.0 | 65 |
| cm_pm_phase1_deg, tt / slow / fast | 82.1 / 75.1 / 83.9 | 85.7 / 84.0 / 85.3 | 45 |
| gain_db, slow | 63.79 | 63.79 | 50 |
| ota1_swing gain_swing_db, slow | 63.37 | 63.37 | 56 |
| ota1_noise flicker_uv, tt / slow / fast | 6.25 / 5.88 / 7.44 | 6.25 / 5.88 / 7.44 | 8 |
| cmfb cm_error_mv, slow | 2.35 | 2.49 | 10 |
| power power_uw, tt | 264 | 264.7 | 600 |

The 1 um column of the ota1_ac figures is from `signoff sim signoff/rosense.toml ota1_ac --corner tt,slow,fast --samples 0` on the commit before the change, and the flicker, swing and power figures from the sections above. In the cmfb bench at slow ota1's cases now read −2.49 and −0.97 mV, against −1.94 and −1.44 mV. The sinks, sources and input pair are unchanged, so the offset was not run again, and the wider gates add no supply current. The larger gates move more charge when they open, which the cmfb bench covers at slow only, and the whole-modulator benches, the tt and fast cmfb runs and the extracted core were not run with this change. The phase-1 residual that refused the fit at slow therefore came from the CMFB and not from the flicker sizing, and these figures do not call for a chopped ota1. Whether the residual at fast does is not known until its cause is found.
