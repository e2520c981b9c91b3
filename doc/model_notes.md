# Real-number model notes

## Design

The model (model/rosense_model.sv) is a real-number SystemVerilog description of the modulator that takes one step a clock and writes its bitstream to a file. It runs in Icarus Verilog (`iverilog -g2012`). Every figure that it uses comes from a parameter file that the dr bench writes from its own block simulations at the corner under test, and the stimulus comes in through plusargs. Each noise source has its own fixed seed.

Each clock n follows the phases of the circuit. vin is the differential input, y the previous decision (±1), v1 and v2 the differential integrator outputs.

| phase | equation |
|---|---|
| 1 | Cs samples vin plus the kT/C noise n_kTC. integrator2 samples v1s = v1 (1 − ε1) |
| 2 | ota1's input carries e = offset + n_white + n_1/f. The transferred step is d = a1 (vin + n_kTC − FS y − (Ctop/Cs) e)(1 − ε2) |
| 2 | v1' + h(v1')(1 + Ctop/Ci1) = v1 + h(v1) + d + L v1, solved by four fixed-point steps |
| 2 | v2' = v2 + a2 v1s − b2 y |
| gap | y = sign(v2' + comparator offset) |

Here a1 = Cs/Ci1, FS = 2 vref Cr1/Cs, a2 = C2s/Ci2 and b2 = 2 vref C2r/Ci2. Ctop is the capacitance whose top plate switches between vcmi and the summing node (Cs, Cr1, the trim units, wiring and switch junctions). h(v) is the input difference that ota1 needs to hold the differential output v, with its offset removed, so its finite gain as a function of output enters through h (design review, finding 8). The second equation follows from charge conservation on the summing node with the summing-node voltage at h. L is a further loss of v1 a clock, zero in the dr bench and measured on the core in the dc bench (section Agreement with the transistors). ota2 is ideal in this first cut.

The noise sources are these.

- kT/C, a sample a clock at the input with variance 4kT(Cs + Cr1)/Cs² at the corner's temperature.
- ota1's white noise, a sample a clock at its input with variance S_w (π/2) β GBW, where S_w is the white part of the .noise fit and β GBW is the phase-2 loop crossover (design review, finding 11).
- ota1's 1/f noise, a seeded coloured sequence with the fitted coefficient K (S = K/f at ota1's input). It is the sum of 18 first-order sections whose poles are spaced evenly in log frequency from 1 Hz to 300 kHz. With a pole ratio r, each section carries a variance of K ln r, which sums to K/f between the poles. It is never folded into the white part (design review, finding 12).

## Parameters and their sources

The dr bench (rosense/dr.py) runs these simulations at the corner through the corner's header and cells, two at a time, and writes the parameter file. A line of the file that starts with # is a comment. The file of a run at tt is kept as model/parameters_tt.txt for the sinc3 bench, which runs the model for its streams (sinc3 decimator notes, section Streams).

| parameter | source |
|---|---|
| Cs, Cr1, Ci1 | cap_cmim of integrator1 in the simulated netlist (extracted when the layout exists), by the nets they join, each group measured at 1 MHz in ngspice at the corner |
| C2s, C2r, Ci2 | the same from circuits/integrator2.sp |
| Ctop − Cs − Cr1 | the ota1_noise bench's referral factor times its lumped Cs, less its lumped Cs and Cr1 |
| h(v), offset | the open-loop DC sweep of benches/ota1_swing.sp, on a 1 mV grid of output over the part where the output rises with the input, at most ±0.5 V |
| ε1, ε2 | exp(−2π f_c t) with ota1's loop crossovers f_c in phase 1 and phase 2 from the ota1_loop bench's deck (rosense/ota1_loop.py), which opens the loops inside integrator1 as simulated, extracted where it has a layout, and t = 140 ns, the architecture's shortest phase at slow |
| S_w, K | the white and 1/f parts of the fit of benches/ota1_noise.sp (rosense/noise.py) at ota1's input |
| temperature, vref | the corner |
| FS, offset and L, in the dc bench | integrator1's step a clock from rosense/charge.py (section Agreement with the transistors); the dr bench takes FS = 2 vref Cr1/Cs, the sweep's offset and L = 0 |

## Dynamic range

The bench runs the model for 16 + 4,096 outputs plus the sinc3 taps, with a 50 mV sine in bin 85 (996.1 Hz) and a −60 dBFS tone in bin 263 (3,082 Hz). The bits are weighted with the sinc3 taps of rosense/sinc3.py and decimated by 64. rosense/spectrum.py removes the mean, applies a Hann window and takes the one-sided power of each bin. dr_db is the signal's power (its bin and one on each side) against the noise from bin 1 (11.7 Hz) to bin 2,048 (24 kHz), leaving out the signal and tone bins with one bin of leakage each, and scaled up for the bins left out. Harmonics stay in the noise. A tone that reads more than 1 dB off −60 dBFS fails the run. A run takes about 75 CPU seconds, most of it in Icarus.

`signoff sim signoff/rosense.toml dr --corner C --samples 0 -j 1 --out build/dr_C`, with integrator1 extracted, ota1's crossovers from ota1_ac on its schematic and the core before ota1's wider CMFB switches, gave the following. With the crossovers from the extracted core (ota1_loop) the same command gave 11.255 and 7.717 MHz and dr_db 70.057 dB at tt, and the other corners were not rerun outside CI.

| figure | tt | slow | fast |
|---|---|---|---|
| Cs (pF) | 6.002 | 6.598 | 5.406 |
| Ctop/Cs | 1.470 | 1.470 | 1.470 |
| crossover, phase 1 and phase 2 (MHz) | 14.58, 9.04 | 17.64, 9.29 | 11.98, 7.66 |
| ota1 white noise at its input (nV/√Hz) | 9.76 | 8.79 | 12.66 |
| 1/f corner (Hz) | 24,835 | 27,104 | 20,925 |
| kT/C a sample (µV) | 62.2 | 56.6 | 73.1 |
| ota1 white a sample (µV) | 36.8 | 33.6 | 43.9 |
| −60 dBFS tone (dBFS) | −60.09 | −60.10 | −60.08 |
| in-band noise (µV) | 11.29 | 10.87 | 12.84 |
| dr_db | 69.88 | 70.21 | 68.75 |

The dr row (at least 66 dB) is met at every corner, and the dr_stretch row (72 dB) is missed at every corner. The offset from the sweep reads 0 µV, since the schematic has no mismatch.

A scratch run at tt with the same parameters and one source at a time gave the in-band noise below. Each figure is quantization plus the named source.

| sources | noise (µV) | dr_db |
|---|---|---|
| quantization alone | 5.95 | 75.44 |
| and kT/C | 8.06 | 72.81 |
| and ota1 white | 7.63 | 73.28 |
| and ota1 1/f | 8.49 | 72.36 |
| all | 11.29 | 69.88 |

kT/C and ota1's white noise read below the architecture's budget lines (7.8 and 8 µV), since those lines take the whole white power below fs/2 divided by the oversampling ratio, while the sinc3 filter droops by up to 11.8 dB toward 24 kHz. The 1/f share, about 6.1 µV, agrees with the 6.25 µV of the ota1_flicker figure.

## Figures

`make model` runs the dr bench at tt into build/model and then `python3 -m rosense.model_plots build/model/spec/dr/tt build/model/plots doc`, which runs the model with that run's parameters. Both figures come from the model.

- doc/model_spectrum.png: a 5 kHz (bin 427) sine at −30 dBFS, 4,096 sinc3 outputs with a Hann window.
- doc/model_snr.png: the SNR from 11.7 Hz to 24 kHz against the level of the same sine, from −80 to 0 dBFS.

The spectrum's peak bin reads −31.8 dBFS, since a Hann window leaves two thirds of a bin-centred tone's power in its centre bin. The rise of the floor below about 1 kHz is ota1's 1/f noise. The SNR from the same run follows the level to within 0.3 dB from −70 to −10 dBFS, and so the noise floor does not depend on the level there.

| level (dBFS) | −80 | −70 | −60 | −50 | −40 | −30 | −20 | −10 | −6 | −3 | 0 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| SNR (dB) | −9.22 | 0.53 | 9.94 | 20.00 | 29.78 | 40.02 | 50.10 | 60.04 | 63.93 | 66.95 | 69.29 |

At 0 dBFS the 5 kHz sine reads 69.29 dB, against 69.88 dB for the 1 kHz sine with its tone in the dr bench. We have not traced the difference, which may be distortion or the seed.

## Agreement with the transistors

The dc bench (rosense/dc.py) runs the whole modulator on transistors at one DC input, with integrator1 extracted and the other blocks on their schematics, for 64 clocks of start-up and a 256-clock window. It then runs the model at the same input and corner over the same clocks. Both bitstreams are weighted with the sinc3 taps over the window's last 190 clocks and decoded with the same nominal scale, 2 vref · 4/10 = 80 mV, so the two outputs differ only where the bitstreams do. model_diff_uv is the magnitude of the model's output minus the transistors', and the row model_agreement holds it to 150 µV.

The model runs without its noise sources here. The transistors' transient is noiseless, so with noise one window would differ by the model's noise alone, which no seed turns into a model error.

The model takes its parameters from the dr bench's block runs at the corner (section Parameters and their sources), run one at a time, and three more from a run of integrator1 alone. With the capacitor ratio's full scale and the sweep's offset its output lay up to 784 µV from the extracted core's at ±45 mV.

### Full scale, offset and leak from the core's charge

rosense/charge.py runs integrator1 from the netlist that the bench is given, with the bias block and clock generator at the corner, the input and d from sources through 50 Ω, and integrator2's sampling network as the load with its summing nodes held at vcmi. After the 64-clock start-up, which the settling check must pass, it holds three segments.

| segment | input | d pattern | clocks |
|---|---|---|---|
| 1 | 0 mV | 1 0 | 8 |
| 2 | +40 mV | 1 0 1 1 | 16 |
| 3 | −40 mV | 0 1 0 0 | 16 |

Each pattern balances its input, so v1 stays within about 120 mV of where it started. A least-squares fit of v1 late in phase 1 gives the step of every clock as v1[n+1] − v1[n] = g vin − r y + k v1 + c, where y is ±1. The term k takes up the loss of v1 a clock, so g and r are the input's and the reference's steps at v1 = 0. The model takes these.

- Its full scale is r/g, the input that one decision balances.
- Its offset is −c/g divided by Ctop/Cs, at ota1's input. It replaces the DC sweep's offset, since c holds ota1's offset as well as the charge that the switches inject.
- Its leak L makes the model's loss over its drive equal k/g. The model's own h(v) already loses Ctop/Ci1 times the gain table's slope at zero, so L is the rest.

The run takes about 5.3 CPU minutes at tt. The columns below come from the bench's runs at tt and slow and, for the schematic and fast, from the same function run outside the bench (rosense.charge.measure with the header of a signoff run at that corner and the cells of the bench's netlist).

| figure | tt, schematic | tt | slow | fast |
|---|---|---|---|---|
| input step g | 0.99514 | 0.99498 | 0.99579 | 0.98564 |
| reference step r (mV) | 79.605 | 78.287 | 78.568 | 77.272 |
| full scale r/g (mV) | 79.994 | 78.682 | 78.900 | 78.397 |
| offset −c/g (µV) | 0.0 | −23.8 | −30.3 | +62.5 |
| loss k | −0.00093 | −0.00086 | −0.00098 | −0.00411 |
| h's share, Ctop/Ci1 over ota1's gain | 0.00094 | 0.00094 | 0.00095 | 0.00150 |
| residual a clock (µV) | 0.3 | 4.0 | 11.3 | 17.5 |

On the schematic the full scale is the capacitor ratio's 80 mV. On the extracted core the wiring takes 1.66 % off the reference's step and leaves the input's within 0.02 %, which is the 1.0 to 1.5 % by which the transistors read high. We have not traced which coupling of the DAC plates does it. At tt and slow the loss k is what ota1's DC gain gives, so L is under 0.0001. At fast k is 2.7 times that, and L is −0.00267. We have not found the cause, which the DC sweep does not see.

### Results

`signoff sim signoff/rosense.toml dc --corner C --samples 0 --at vin=V -j 1 --out build/agreement_C` gave these figures. The transistor side is the extracted integrator1, the model side the real-number model.

| corner | vin | output_mv, transistors | model_output_mv | model_diff_uv |
|---|---|---|---|---|
| tt | +45 mV | 45.698242 | 45.693 | 5.49 |
| slow | −45 mV | −45.501099 | −45.505 | 4.27 |
| fast | −45 mV | −45.496826 | −45.601 | 103.76 |

The runs at tt and slow were made before the model took L, which there moves its output by at most 2 µV at these inputs. The fast run has L, and without it the same input gave −334.5 µV in the scratch runs below. All three transistor outputs equal those of the CI run of commit 6eed592.

We also ran the model alone against the transistor outputs of that CI run, with the parameters of these runs at tt and slow and, at fast, of the block runs and charge run outside the bench described above. These are scratch figures, not from the bench, and give the model's output minus the transistors' in µV.

| model | −45 mV | −20 mV | 0 mV | +20 mV | +45 mV |
|---|---|---|---|---|---|
| tt | −0.6 | −2.4 | −1.8 | +7.9 | −6.7 |
| slow | +2.4 | −4.3 | 0.0 | +7.3 | +1.8 |
| fast | −103.8 | −33.6 | +7.9 | +12.8 | +26.2 |
| fast, L = 0 | −334.5 | −142.2 | +4.3 | +125.7 | +276.5 |
| tt, capacitor full scale and sweep offset | +731.2 | +313.1 | −25.0 | −358.3 | −784.3 |

At fast the model stays within the 150 µV of model_agreement only with L, and the −45 mV input has the least margin. Its difference from the +45 mV input is not traced.

In the CI run of commit 99fc481, with ota1's crossovers taken from its loops inside the extracted core (ota1_loop), the fifteen dc runs read model_diff_uv of 0.0 to 7.9 µV at tt, 0.0 to 3.7 µV at slow and 7.9 to 90.3 µV at fast, the largest at fast and −45 mV, so model_agreement is met at every input and corner.

The charge run adds about a fifth to a dc run's CPU time, 5.3 CPU minutes against the 27 that the transistors took at tt beside other runs here. The dr bench still takes its full scale from the capacitor ratio, its offset from the sweep and no leak.

## Planted fault

The fault tests/faults/sampling_capacitor_units.patch writes integrator1's Cs with units of 6.31 µm in place of 19.95 µm, a tenth of their area, while Cr1 and Ci1 keep theirs. The layout script takes each group's unit size from the schematic (integrator1 layout, section Capacitors), so the fault's build, `make layout`, draws and extracts the same slip and the extracted netlist still matches its schematic. It is a [[fault]] of signoff/rosense.toml that must fail the dr row.

We applied the patch with `patch -p1` to a scratch copy of the project, ran `make layout` there, which found no DRC violation, checked that `signoff run signoff/integrator1.toml --only drc,lvs` passed there, and then ran `signoff sim signoff/rosense.toml dr --corner C --samples 0 -j 1 --out build/fault_dr` at each corner. The unpatched column is the same command at tt on the present layout.

| figure | unpatched, tt | slip, tt | slip, slow | slip, fast |
|---|---|---|---|---|
| Cs (pF) | 6.002 | 0.607 | 0.667 | 0.548 |
| Ctop/Cs | 1.470 | 5.642 | 5.646 | 5.638 |
| kT/C a sample (µV) | 62.2 | 367.7 | 334.8 | 431.5 |
| −60 dBFS tone (dBFS) | −60.09 | −59.78 | −59.83 | −59.73 |
| in-band noise (µV) | 11.19 | 58.61 | 56.90 | 66.03 |
| dr_db | 69.96 | 55.58 | 55.84 | 54.55 |

The slip misses the dr row by more than 10 dB at every corner, and the tone still reads within 0.3 dB of −60 dBFS, so the bench prints a figure rather than refusing the record. `signoff run signoff/rosense.toml --only faults` was started and stopped after 20 minutes. It planted the two older faults, which failed bias_startup (27.25 µs at slow) and sinc3_bench (233 failures), and then ran every row of the spec group on the unpatched project, one run at a time, which takes hours since the dc runs alone take 17 to 20 minutes each. It had not reached this fault when it was stopped.

## Not done

- The cause of the fast corner's larger loss of v1 a clock is not found.
- ota2's finite gain and settling, the comparator's noise and hysteresis, the trim DAC and the input sampling switches' nonlinearity are not in the model.
