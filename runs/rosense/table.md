| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| sinc3-weighted output minus the DC input, whole modulator on transistors, typical | at most 2.5 | 0.69824 | mV | tt vin=0.045 | 0.025024 | 0.69824 | met on the schematic |
| sinc3-weighted output minus the DC input, whole modulator on transistors, every corner | at most 2.5 | 0.69824 | mV | tt vin=0.045 | 0.025024 | 0.69824 | met on the schematic |
| supply power of the modulator, averaged over 64 clocks after start-up | at most 600 | 268.09 | uW | tt | 268.09 | 268.09 | met on the schematic |
| magnitude of the input-referred offset after the production trim, test pin raised | at most 200 |  | uV |  |  |  | not measured |
| largest change of the trimmed offset over 1.08 to 1.32 V and 0 to 100 C, each process trimmed at its own 27 C and 1.2 V | at most 600 |  | uV |  |  |  | not measured |
| offset_drift_stretch | at most 300 |  | uV |  |  |  | not measured (stretch) |
| largest input-referred step between adjacent trim codes | at most 200 |  | uV |  |  |  | not measured |
| smallest input-referred step between adjacent trim codes | at least 0 |  | uV |  |  |  | not measured |
| smaller of the input-referred offsets at codes +63 and -63 | at least 10 |  | mV |  |  |  | not measured |
| first OTA differential phase margin with its sampling and integrating capacitors, the lower of the phase-1 and phase-2 networks | at least 60 | 72.712 | deg | tt | 72.712 | 77.29 | met on the schematic |
| first OTA DC gain | at least 50 | 63.793 | dB | slow | 63.793 | 63.793 | met on the schematic |
| first OTA common-mode loop phase margin, the lower of the two phase networks | at least 45 | 84.014 | deg | slow | 84.014 | 85.684 | met on the schematic |
| second OTA differential phase margin with its capacitors, the lower of the two phase networks | at least 60 | 76.146 | deg | fast | 76.146 | 79.725 | met on the schematic |
| second OTA common-mode loop phase margin, the lower of the two phase networks | at least 45 | 84.672 | deg | fast | 84.672 | 86.304 | met on the schematic |
| time from the supply reaching 90 % to the bias current within 5 % of its final value | at most 10 | 0.18 | us | slow | 0 | 0.18 | met on the schematic |
| dynamic range at the decimated output, 0 to 24 kHz, from the model | at least 66 | 68.871 | dB | fast | 68.871 | 70.472 | met on the schematic |
| dr_stretch | at least 72 | 68.871 | dB | fast | 68.871 | 70.472 | missed on the schematic (stretch) |
| model's decimated output against the transistors' at the same DC input | at most 150 | 90.332 | uV | fast vin=-0.045 | 0 | 90.332 | met on the schematic |
| outputs that differ from the bench's reference or are unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| decimated outputs that the bench compared | at least 100 | 251 |  | tt | 251 | 251 | met |
| worst setup and hold slack at slow and fast with a 5 % derate | at least 0 | 0.123 | ns | tt | 0.123 | 0.123 | met |
| violations left by the router | at most 0 | 0 |  | tt | 0 | 0 | met |
| difference of the mean reference charge on clocks where the bit toggles and on clocks where it repeats, in percent of their mean, as a magnitude | at most 1 | 0.702 | % | tt vin=0.045 | 0.137 | 0.702 | met on the schematic |
| first OTA differential phase margin inside the extracted integrator1, the lower of phase 1 and phase 2 | at least 60 | 70.019 | deg | tt | 70.019 | 74.378 | met on the schematic |
| first OTA common-mode loop phase margin inside the extracted integrator1, the lower of phase 1 and phase 2 | at least 45 | 84.04 | deg | slow | 84.04 | 87.516 | met on the schematic |
| first OTA DC gain inside the extracted integrator1, phase 2 | at least 50 | 63.793 | dB | slow | 63.793 | 63.793 | met on the schematic |
| latest mid-supply crossing of any clock generator node after its clock edge; a later one stops whole-modulator runs whose step is long between the edges | at most 40 | 27.726 | ns | slow | 12.207 | 27.726 | met on the schematic |
| largest output common-mode error of ota1 and ota2 against vcmo late in either phase, switched CMFB clocked, outputs held at 120 and 230 mV per side | at most 10 | 2.4855 | mV | slow | 2.4855 | 2.4855 | met on the schematic |
| time from the supply reaching 90 % to the bias current within 5 % of its final value, for a 10 ns and a 200 us supply ramp | at most 10 | 6.76 | us | slow tramp=200u | 0 | 6.76 | met on the schematic |
| ota1's 1/f noise from 11.7 Hz to 24 kHz referred to the modulator input, from a white, 1/f and 1/f^2 fit of .noise in the phase-2 network | at most 8 | 7.4371 | uV | fast | 5.8762 | 7.4371 | met on the schematic |
| smallest small-signal gain of ota1 over 120 mV per side of differential output, from an open-loop DC sweep with the CMFB at its DC level | at least 56 | 63.367 | dB | slow | 63.367 | 63.367 | met on the schematic |
