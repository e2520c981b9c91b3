# OTA design notes

## Design

ota1 and ota2 are the same PMOS-input folded cascode with a switched-capacitor CMFB, at two scales. The bias current arrives at the ib pin from the bias block and is terminated in a diode-connected PMOS. Every PMOS mirror uses the same 4 um finger, and each NMOS sink is a whole number of fingers of its own diode, so the sink, tail and source currents keep their ratios at every corner.

The CMFB drives the gates of the PMOS current sources. Its switched capacitors are charged to vcmo - ib in phase 2 and shared with the sense capacitors in phase 1, so the control node settles at ib + vout_cm - vcmo. The sources carry their design current at the diode's gate voltage, so the outputs settle near vcmo, within 17 mV in the schematic runs below but not within 10 mV at every corner (see the design failure 'CMFB switches subthreshold at slow'). Every CMFB switch is a transmission gate, since the low output sits well below mid-supply, where a lone PMOS is subthreshold at slow.

The core and the CMFB are separate subcircuits inside each cell file. The AC benches instantiate them apart to open the common-mode loop between them.

| | ota1 | ota2 |
|---|---|---|
| bias current at ib | 10 uA | 5 uA |
| tail | 50 uA | 10 uA |
| PMOS sources | 10 uA | 2.5 uA |
| NMOS sinks | 35 uA | 7.5 uA |
| input pair W/L | 96/1 um | 16/1 um |
| sense, switched capacitors | 180 fF, 50 fF | 30 fF, 15 fF |
| CMFB transmission gates (NMOS, PMOS) | 1 um, 2 um | 0.5 um, 1 um |
| MOS | 30 | 30 |

## Results

The figures below come from `signoff sim signoff/rosense.toml BENCH --corner C` on the schematic.

| figure | ota1 tt | ota1 slow | ota1 fast | ota2 tt | ota2 slow | ota2 fast |
|---|---|---|---|---|---|---|
| gain_db | 57.2 | 57.1 | 55.8 | 50.2 | 50.4 | 49.3 |
| pm_phase1_deg | 84.6 | 73.1 | 78.6 | 70.6 | 72.8 | 70.0 |
| pm_phase2_deg | 93.0 | 96.0 | 91.6 | 89.9 | 92.6 | 88.8 |
| cm_pm_phase1_deg | 100.9 | 96.9 | 92.8 | 86.5 | 85.0 | 86.8 |
| cm_pm_phase2_deg | 91.2 | 92.2 | 90.8 | 91.2 | 92.2 | 90.8 |
| crossover_phase2_mhz | 6.46 | 6.25 | 6.11 | 10.1 | 9.87 | 9.63 |
| idd_ua | 91.2 | 87.8 | 95.5 | 24.3 | 23.4 | 25.5 |

A DC sweep of the phase-2 copy of ota1_ac at slow, run by hand and not part of the bench, gave at least 56.6 dB over ±120 mV per side of output swing.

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

Second, the charge of the transmission gates moves the common mode between the phases, by 1 to 4 mV in ota1 and 3 to 10 mV in ota2, whose 15 fF switched capacitors are under a third of ota1's. In scratch runs at slow, equal NMOS and PMOS widths in ota2 (0.5 and 0.5 um, or 1 and 1 um) brought the phases within 0.8 mV of each other but raised both, to 10.9 and 13.4 mV at 230 mV per side. Meeting 10 mV at every corner needs a phase-2 reference that follows the balancing control voltage, for example from a replica of the output branch, and larger capacitors in ota2's CMFB. Both change the cores and their AC figures, and neither is made here.

The change moved the AC figures by at most 4.7 degrees, all of them still met. The results table above is from the transmission gates.

| figure, slow | landed | transmission gates |
|---|---|---|
| ota1 pm_phase1_deg | 71.6 | 73.1 |
| ota1 cm_pm_phase1_deg | 101.6 | 96.9 |
| ota1 gain_db | 57.15 | 57.15 |
| ota2 pm_phase1_deg | 70.6 | 72.8 |
| ota2 cm_pm_phase1_deg | 87.3 | 85.0 |
