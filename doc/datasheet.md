# rosense datasheet

rosense digitizes the drop across a core rail's low-side sense resistor, ±50 mV at an input common mode of 0 to 0.1 V, from a 1.2 V supply at 0 to 100 C. It is a second-order, single-bit, switched-capacitor delta-sigma modulator on IHP SG13G2, clocked at 3.072 MHz, with a signed 7-bit trim DAC that cancels the offset at production test, and a sinc3 decimator that outputs 20-bit words at 48 kS/s.

This file is written by `make datasheet` (rosense/datasheet.py) from the runs recorded under runs/. Do not edit it by hand.

## Pins

| pin | kind | function |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V core supply |
| vss | supply | ground, the sense resistor's low side |
| clk | input | 3.072 MHz clock, CMOS levels |
| vinp, vinn | analog input | sense resistor drop, ±50 mV differential, common mode 0 to 0.1 V |
| vref | analog input | 0.1 V reference, giving a DAC full scale of ±80 mV |
| trim6 to trim0 | input | signed trim code, trim6 the sign and trim5 to trim0 the magnitude |
| test | input | high during production trim: the input is isolated and shorted |
| bs | output | modulator bitstream, valid on the falling edge of clk |
| rst_n | input (sinc3) | asynchronous reset, active low |
| dout[19:0] | output (sinc3) | two's-complement output at 48 kS/s, ±2^18 at the DAC full scale |
| valid | output (sinc3) | high for one clock when dout has changed, once every 64 clocks |

## Results

Least, typical and greatest are taken over the corners and mismatch samples that each row is judged at, and typical is the median at tt. Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 100 C, passives bcs). The status is signoff's. A row not met stands in signoff/pending with its reason.

| row | limit | least | typical | greatest | status | view | run |
|---|---|---|---|---|---|---|---|
| function_typ (rosense) | ≤ 2.5 mV | 0.02502 | 0.3156 | 0.6982 | met on the schematic | extracted integrator1, schematic of the other blocks | .ci/run on a fresh clone of commit 99fc481 |
| function (rosense) | ≤ 2.5 mV | 0.02502 | 0.3156 | 0.6982 | met on the schematic | extracted integrator1, schematic of the other blocks | .ci/run on a fresh clone of commit 99fc481 |
| power (rosense) | ≤ 600 uW | 268.1 | 268.1 | 268.1 | met on the schematic | schematic | .ci/run on a fresh clone of commit 99fc481 |
| offset_trimmed (rosense) | ≤ 200 uV |  |  |  | not measured |  | .ci/run on a fresh clone of commit 99fc481 |
| offset_drift (rosense) | ≤ 600 uV |  |  |  | not measured |  | .ci/run on a fresh clone of commit 99fc481 |
| offset_drift_stretch (rosense) | ≤ 300 uV |  |  |  | not measured (stretch) |  | .ci/run on a fresh clone of commit 99fc481 |
| trim_step (rosense) | ≤ 200 uV | 187.3 | 189.6 | 197.6 | not measured | runs that finished | .ci/run on a fresh clone of commit 99fc481 |
| trim_step (integrator1) | ≤ 200 uV | 188.2 | 190.6 | 194.2 | met | layout | .ci/run on a fresh clone of commit 99fc481 |
| trim_monotonic (rosense) | ≥ 0 uV | 147.5 | 154.2 | 169.1 | not measured | runs that finished | .ci/run on a fresh clone of commit 99fc481 |
| trim_range (rosense) | ≥ 10 mV | 11.25 | 11.35 | 11.45 | not measured | runs that finished | .ci/run on a fresh clone of commit 99fc481 |
| ota1_pm (rosense) | ≥ 60 deg | 72.71 | 72.71 | 77.29 | met on the schematic | schematic | .ci/run on a fresh clone of commit 99fc481 |
| ota1_gain (rosense) | ≥ 50 dB | 63.79 |  | 63.79 | met on the schematic | schematic | .ci/run on a fresh clone of commit 99fc481 |
| ota1_cm_pm (rosense) | ≥ 45 deg | 84.01 | 85.68 | 85.68 | met on the schematic | schematic | .ci/run on a fresh clone of commit 99fc481 |
| ota2_pm (rosense) | ≥ 60 deg | 76.15 | 77.47 | 79.73 | met on the schematic | schematic | .ci/run on a fresh clone of commit 99fc481 |
| ota2_cm_pm (rosense) | ≥ 45 deg | 84.67 | 84.81 | 86.3 | met on the schematic | schematic | .ci/run on a fresh clone of commit 99fc481 |
| bias_startup (rosense) | ≤ 10 us | 0 | 0.12 | 0.18 | met on the schematic | schematic | .ci/run on a fresh clone of commit 99fc481 |
| dr (rosense) | ≥ 66 dB | 68.87 | 70.06 | 70.47 | met on the schematic | model, from block runs on the extracted integrator1 and schematic | .ci/run on a fresh clone of commit 99fc481 |
| dr_stretch (rosense) | ≥ 72 dB | 68.87 | 70.06 | 70.47 | missed on the schematic (stretch) | model, from block runs on the extracted integrator1 and schematic | .ci/run on a fresh clone of commit 99fc481 |
| model_agreement (rosense) | ≤ 150 uV | 0 | 3.052 | 90.33 | met on the schematic | extracted integrator1, schematic of the other blocks | .ci/run on a fresh clone of commit 99fc481 |
| sinc3_bench (rosense) | ≤ 0 | 0 | 0 | 0 | met | configured | .ci/run on a fresh clone of commit 99fc481 |
| sinc3_checked (rosense) | ≥ 100 | 251 | 251 | 251 | met | configured | .ci/run on a fresh clone of commit 99fc481 |
| flow_slack (rosense) | ≥ 0 ns | 0.123 | 0.123 | 0.123 | met | configured | .ci/run on a fresh clone of commit 99fc481 |
| flow_route (rosense) | ≤ 0 | 0 | 0 | 0 | met | configured | .ci/run on a fresh clone of commit 99fc481 |
| vref_pattern (rosense) | ≤ 1 % | 0.137 | 0.3785 | 0.702 | met on the schematic | extracted integrator1, schematic of the other blocks | .ci/run on a fresh clone of commit 99fc481 |
| ota1_pm_extracted (rosense) | ≥ 60 deg | 70.02 | 70.02 | 74.38 | met on the schematic | extracted integrator1, schematic of the other blocks | .ci/run on a fresh clone of commit 99fc481 |
| ota1_cm_pm_extracted (rosense) | ≥ 45 deg | 84.04 | 87.52 | 87.52 | met on the schematic | extracted integrator1, schematic of the other blocks | .ci/run on a fresh clone of commit 99fc481 |
| ota1_gain_extracted (rosense) | ≥ 50 dB | 63.79 |  | 63.79 | met on the schematic | extracted integrator1, schematic of the other blocks | .ci/run on a fresh clone of commit 99fc481 |
| clock_latest_edge (rosense) | ≤ 40 ns | 12.21 | 16.5 | 27.73 | met on the schematic | schematic | .ci/run on a fresh clone of commit 99fc481 |
| cmfb_error (rosense) | ≤ 10 mV | 2.485 |  | 2.485 | met on the schematic | schematic | .ci/run on a fresh clone of commit 99fc481 |
| bias_startup_ramps (rosense) | ≤ 10 us | 0 | 2.115 | 6.76 | met on the schematic | schematic | .ci/run on a fresh clone of commit 99fc481 |
| ota1_flicker (rosense) | ≤ 8 uV | 5.876 | 6.249 | 7.437 | met on the schematic | schematic, estimate from .noise | .ci/run on a fresh clone of commit 99fc481 |
| ota1_gain_swing (rosense) | ≥ 56 dB | 63.37 |  | 63.37 | met on the schematic | schematic | .ci/run on a fresh clone of commit 99fc481 |

## Gain error before trim

The gain error is the slope of the decimated output between −45 and +45 mV against 1, from the dc runs of the run above. It is reported, not bound.

| corner | gain error (%) |
|---|---|
| fast | +1.045 |
| slow | +1.186 |
| tt | +1.493 |

## Curves

![Decimated output and its error against DC input, whole modulator](datasheet/output.png)

![Trim transfer of integrator1 alone, extracted, tt](datasheet/trim.png)

![ota1 loop gain in both phase networks](datasheet/loop_gain.png)

![5 kHz, −30 dBFS spectrum, model](model_spectrum.png)

![SNR against level, model](model_snr.png)

![integrator1 layout](integrator1_layout.png)
