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
| function_typ (rosense) | ≤ 2.5 mV | 0.03723 | 0.08179 | 0.08545 | not measured | runs that finished | .ci/run on a fresh clone of commit 498fdd4 |
| function (rosense) | ≤ 2.5 mV | 0.00061 | 0.08179 | 0.4559 | not measured | runs that finished | .ci/run on a fresh clone of commit 498fdd4 |
| power (rosense) | ≤ 600 uW | 264.4 | 264.4 | 264.4 | met on the schematic | schematic | .ci/run on a fresh clone of commit 498fdd4 |
| offset_trimmed (rosense) | ≤ 200 uV |  |  |  | not measured |  | .ci/run on a fresh clone of commit 498fdd4 |
| offset_drift (rosense) | ≤ 600 uV |  |  |  | not measured |  | .ci/run on a fresh clone of commit 498fdd4 |
| offset_drift_stretch (rosense) | ≤ 300 uV |  |  |  | not measured (stretch) |  | .ci/run on a fresh clone of commit 498fdd4 |
| trim_step (rosense) | ≤ 200 uV | 173.3 | 175.7 | 180.3 | not measured | runs that finished | .ci/run on a fresh clone of commit 498fdd4 |
| trim_step (integrator1) | ≤ 200 uV | 190.4 | 190.4 | 198.5 | not measured | runs that finished | .ci/run on a fresh clone of commit 498fdd4 |
| trim_monotonic (rosense) | ≥ 0 uV | 165.5 | 167.7 | 169.7 | not measured | runs that finished | .ci/run on a fresh clone of commit 498fdd4 |
| trim_range (rosense) | ≥ 10 mV | 10.79 | 10.8 | 10.86 | not measured | runs that finished | .ci/run on a fresh clone of commit 498fdd4 |
| ota1_pm (rosense) | ≥ 60 deg | 73.71 | 74.06 | 74.62 | met on the schematic | schematic | .ci/run on a fresh clone of commit 498fdd4 |
| ota1_gain (rosense) | ≥ 50 dB | 63.79 |  | 63.79 | met on the schematic | schematic | .ci/run on a fresh clone of commit 498fdd4 |
| ota1_cm_pm (rosense) | ≥ 45 deg | 75.09 | 82.09 | 83.89 | met on the schematic | schematic | .ci/run on a fresh clone of commit 498fdd4 |
| ota2_pm (rosense) | ≥ 60 deg | 76.15 | 77.47 | 79.73 | met on the schematic | schematic | .ci/run on a fresh clone of commit 498fdd4 |
| ota2_cm_pm (rosense) | ≥ 45 deg | 84.67 | 84.81 | 86.3 | met on the schematic | schematic | .ci/run on a fresh clone of commit 498fdd4 |
| bias_startup (rosense) | ≤ 10 us | 0 | 0.12 | 0.18 | met on the schematic | schematic | .ci/run on a fresh clone of commit 498fdd4 |
| dr (rosense) | ≥ 66 dB |  |  |  | not measured |  | .ci/run on a fresh clone of commit 498fdd4 |
| dr_stretch (rosense) | ≥ 72 dB |  |  |  | not measured (stretch) |  | .ci/run on a fresh clone of commit 498fdd4 |
| model_agreement (rosense) | ≤ 150 uV |  |  |  | not measured |  | .ci/run on a fresh clone of commit 498fdd4 |
| sinc3_bench (rosense) | ≤ 0 |  |  |  | not measured |  | .ci/run on a fresh clone of commit 498fdd4 |
| sinc3_checked (rosense) | ≥ 100 |  |  |  | not measured |  | .ci/run on a fresh clone of commit 498fdd4 |
| flow_slack (rosense) | ≥ 0 ns |  |  |  | not measured |  | .ci/run on a fresh clone of commit 498fdd4 |
| flow_route (rosense) | ≤ 0 |  |  |  | not measured |  | .ci/run on a fresh clone of commit 498fdd4 |
| vref_pattern (rosense) | ≤ 1 % | 0.003 | 0.036 | 0.093 | not measured | runs that finished | .ci/run on a fresh clone of commit 498fdd4 |
| clock_latest_edge (rosense) | ≤ 40 ns | 12.21 | 16.5 | 27.73 | met on the schematic | schematic | .ci/run on a fresh clone of commit 498fdd4 |
| cmfb_error (rosense) | ≤ 10 mV | 2.345 |  | 2.345 | met on the schematic | schematic | .ci/run on a fresh clone of commit 498fdd4 |
| bias_startup_ramps (rosense) | ≤ 10 us | 0 | 2.115 | 6.76 | met on the schematic | schematic | .ci/run on a fresh clone of commit 498fdd4 |
| ota1_flicker (rosense) | ≤ 8 uV | 5.876 | 6.249 | 7.437 | met on the schematic | schematic, estimate from .noise | .ci/run on a fresh clone of commit 498fdd4 |
| ota1_gain_swing (rosense) | ≥ 56 dB | 63.37 |  | 63.37 | met on the schematic | schematic | .ci/run on a fresh clone of commit 498fdd4 |

## Gain error before trim

The gain error is the slope of the decimated output between −45 and +45 mV against 1, from the dc runs of the run above. It is reported, not bound.

| corner | gain error (%) |
|---|---|
| fast | -0.986 |
| slow | -0.176 |
| tt | -0.186 |

## Curves

![Decimated output and its error against DC input, whole modulator](datasheet/output.png)

![Trim transfer of integrator1 alone, extracted, tt](datasheet/trim.png)

ota1 loop gain in both phase networks: not in the recorded run.

![5 kHz, −30 dBFS spectrum, model](model_spectrum.png)

![SNR against level, model](model_snr.png)

![integrator1 layout](integrator1_layout.png)
