# OTA design notes

## Design

ota1 and ota2 are the same PMOS-input folded cascode with a switched-capacitor CMFB, at two scales. The bias current arrives at the ib pin from the bias block and is terminated in a diode-connected PMOS. Every PMOS mirror uses the same 4 um finger, and each NMOS sink is a whole number of fingers of its own diode, so the sink, tail and source currents keep their ratios at every corner.

The CMFB drives the gates of the PMOS current sources. Its switched capacitors are charged to vcmo - ib in phase 2 and shared with the sense capacitors in phase 1, so the control node settles at ib + vout_cm - vcmo. The sources carry their design current at the diode's gate voltage, so the outputs settle near vcmo, within 15 mV in the schematic runs below. Every CMFB switch is a PMOS, since every node it passes sits near vdd/2 or above.

The core and the CMFB are separate subcircuits inside each cell file. The AC benches instantiate them apart to open the common-mode loop between them.

| | ota1 | ota2 |
|---|---|---|
| bias current at ib | 10 uA | 5 uA |
| tail | 50 uA | 10 uA |
| PMOS sources | 10 uA | 2.5 uA |
| NMOS sinks | 35 uA | 7.5 uA |
| input pair W/L | 96/1 um | 16/1 um |
| sense, switched capacitors | 180 fF, 50 fF | 30 fF, 15 fF |
| MOS | 24 | 24 |

## Results

The figures below come from `signoff sim signoff/rosense.toml BENCH --corner C` on the schematic.

| figure | ota1 tt | ota1 slow | ota1 fast | ota2 tt | ota2 slow | ota2 fast |
|---|---|---|---|---|---|---|
| gain_db | 57.2 | 57.1 | 55.8 | 50.2 | 50.4 | 49.3 |
| pm_phase1_deg | 85.0 | 71.6 | 78.6 | 71.0 | 70.6 | 69.9 |
| pm_phase2_deg | 93.0 | 96.0 | 91.6 | 89.9 | 92.6 | 88.8 |
| cm_pm_phase1_deg | 100.9 | 101.6 | 92.8 | 85.2 | 87.3 | 85.9 |
| cm_pm_phase2_deg | 91.2 | 92.2 | 90.8 | 91.2 | 92.2 | 90.8 |
| crossover_phase2_mhz | 6.46 | 6.25 | 6.12 | 10.1 | 9.88 | 9.65 |
| idd_ua | 91.2 | 87.8 | 95.5 | 24.3 | 23.4 | 25.5 |

A DC sweep of the phase-2 copy of ota1_ac at slow, run by hand and not part of the bench, gave at least 56.6 dB over ±120 mV per side of output swing.

## Design failures

- **Low gain in the first cut.** The first ota1 gave 47 to 50 dB. The sg13_lv NMOS has an Early voltage near 2 V at the 0.3 V that the sinks and cascodes get at a 0.54 V output common mode, so the fold nodes limited the output resistance. We lengthened the sinks to 4 um and the input pair to 1 um, which raised the gain to 57 dB at slow.
- **Mirror ratios off by a quarter.** The first sinks carried 47.5 uA instead of 37.5 uA, because the sink diode had a narrower finger than the sinks and the currents are near weak inversion. Every mirror now repeats its diode's finger.
- **Phase-1 margin at slow.** A 16/2 um NMOS cascode, tried for gain, loaded the fold nodes and left 56 degrees at slow in the phase-1 network, whose crossover is near 70 MHz because integrator2's sampling gates hide C2s behind their resistance at 1.08 V. A 4/1 um cascode and 180 fF sense capacitors, which also load the outputs, gave 71.6 degrees.
- **Bench operating point.** Four copies together failed the operating point at slow, and a 1 Gohm DC path on the input gates moved them by 0.12 V through gate current. The benches now use 1e12 H DC paths, which no gate current can offset and whose resonance with the summing-node capacitance lies far below 1 Hz, placed on the return side of each voltage probe, and set itl1=1000. The CMFB settle level reaches the control node through 1 Mohm and 1 F before its inductor, so the bench's own DC loop carries no AC signal.
