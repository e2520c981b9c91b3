# Crossing corners

## Corners

CI runs the blocks at three corners, each of which moves process, supply, temperature and passives together (tt at 1.2 V and 27 C, slow as ss at 1.08 V and 0 C with wcs passives, fast as ff at 1.32 V and 100 C with bcs passives). The specification's ranges also allow corners where these move apart, and each block's shortest bench is run once at four of them outside CI.

| corner | MOS | supply | temperature | res, cap, hbt |
|---|---|---|---|---|
| ss_cold_typical_passives | ss | 1.08 V | 0 C | typical |
| ff_hot_low_supply | ff | 1.08 V | 100 C | bcs |
| ss_fast_passives | ss | 1.08 V | 0 C | bcs |
| ff_slow_passives | ff | 1.32 V | 100 C | wcs |

The first is CI's slow corner with typical passives. The second is the fast transistors at the low end of the supply, where the gate drive of the fast devices is least. The last two set the passives against the transistors, at the supply and temperature of the transistors' own corner.

## How they are run

`signoff run` is run on every configuration in signoff/, and a row with no corners key runs at every corner of its configuration, so the crossing corners must not be added there. They are in crossings/rosense_crossings.toml, a configuration that includes signoff/rosense.toml and adds the four corners, so it has every cell, bench and row of CI's configuration and changes none. Only `make crossings` uses it. It runs startup, clock_phases, comparator, ota1_ac, ota2_ac, cmfb and ota1_offset once at each crossing corner, with no mismatch, and keeps the log in build/crossings.log. The whole-modulator benches (dc, trim, trim_dac and power) are not part of it, since each of their runs takes many minutes.

A full run of the target takes about 35 CPU minutes, most of it in the four cmfb runs, or 18 minutes with `JOBS=2`.

## Results

Every figure below is from the schematic. The runs were made with

    signoff sim crossings/rosense_crossings.toml startup clock_phases comparator ota2_ac ota1_offset cmfb \
      --corner ss_cold_typical_passives,ff_hot_low_supply,ss_fast_passives,ff_slow_passives --samples 0 -j 1
    signoff sim crossings/rosense_crossings.toml ota1_ac \
      --corner ss_cold_typical_passives,ff_hot_low_supply,ss_fast_passives,ff_slow_passives --samples 0 -j 1

on the circuit with integrator2's widened sampling gates (Second integrator notes, section 'Sampling gates near threshold at slow'), and `make crossings JOBS=2` repeated them all (section 'Run of the make target'). Every row of the configuration that these benches feed was met at every crossing corner. No block stopped working and no run failed.

| row | limit | ss_cold_typical_passives | ff_hot_low_supply | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|
| bias_startup (us) | at most 10 | 0.18 | 0.04 | 0.18 | 0 |
| clock_latest_edge (ns) | at most 40 | 25.48 | 15.87 | 23.22 | 14.61 |
| ota1_pm (deg) | at least 60 | 84.92 | 77.29 | 84.02 | 77.73 |
| ota1_gain (dB) | at least 50 | 57.09 | 52.60 | 57.09 | 55.94 |
| ota1_cm_pm (deg) | at least 45 | 92.23 | 91.60 | 92.18 | 90.56 |
| ota2_pm (deg) | at least 60 | 79.06 | 76.43 | 78.31 | 77.53 |
| ota2_cm_pm (deg) | at least 45 | 86.12 | 85.04 | 85.93 | 85.16 |
| cmfb_error (mV) | at most 10 | 3.64 | 2.60 | 3.83 | 4.86 |

ota1_gain and cmfb_error are bound at slow only in CI, and are shown here since the crossings print every row that their benches feed. The lower of the two phase margins is the phase-1 one in every case.

The other figures of each bench follow.

| startup | ss_cold_typical_passives | ff_hot_low_supply | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| ib1 (uA) | 8.11 | 14.48 | 9.30 | 12.31 |
| ib2 (uA) | 4.06 | 7.25 | 4.66 | 6.16 |
| supply current (uA) | 17.4 | 29.5 | 19.9 | 25.3 |

| clock_phases | ss_cold_typical_passives | ff_hot_low_supply | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| nonoverlap_ns | 12.29 | 8.36 | 11.13 | 8.02 |
| early_lead_ns | 4.90 | 3.19 | 4.47 | 2.86 |
| width_ns | 143.6 | 150.0 | 145.4 | 150.9 |
| gap_ns | 9.67 | 6.66 | 9.06 | 6.50 |
| gap_clearance_ns | 2.16 | 1.40 | 1.91 | 1.25 |
| idd_ua | 7.24 | 7.06 | 6.51 | 10.67 |

| comparator | ss_cold_typical_passives | ff_hot_low_supply | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| failures | 0 | 0 | 0 | 0 |
| resolve_ns | 3.72 | 1.28 | 3.64 | 1.01 |
| kickback_v2_mv | 7.17 | 12.30 | 7.65 | 13.46 |
| kickback_v2_diff_mv | 2.35 | 2.16 | 2.57 | 2.03 |

| ota1_ac and ota2_ac | ss_cold_typical_passives | ff_hot_low_supply | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| ota1 pm_phase2_deg | 95.68 | 93.02 | 95.28 | 92.18 |
| ota1 crossover_phase1_mhz | 53.1 | 34.4 | 54.1 | 32.0 |
| ota1 idd_ua | 121.5 | 130.5 | 121.5 | 132.2 |
| ota2 gain_db | 50.32 | 47.41 | 50.32 | 49.40 |
| ota2 pm_phase2_deg | 91.74 | 89.71 | 91.28 | 89.54 |
| ota2 crossover_phase1_mhz | 44.1 | 32.8 | 46.1 | 30.3 |
| ota2 idd_ua | 30.5 | 32.9 | 30.5 | 33.3 |

| cmfb, error against vcmo (mV) | ss_cold_typical_passives | ff_hot_low_supply | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| ota1, 120 mV per side | −3.64 | −2.30 | −3.83 | −4.86 |
| ota1, 230 mV per side | −2.42 | 2.45 | −2.56 | −4.03 |
| ota2, 120 mV per side | −2.51 | −2.60 | −2.66 | −4.00 |
| ota2, 230 mV per side | −1.74 | −1.18 | −1.87 | −3.19 |

| ota1_offset | ss_cold_typical_passives | ff_hot_low_supply | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| offset_change_uv | 0.000005 | 0.000001 | 0.000001 | 0.00000006 |
| output_cm_mv | 3.08 | 3.51 | 2.75 | 1.72 |
| idd_27c_ua | 122.8 | 157.2 | 141.1 | 138.2 |

ota1_offset was run without mismatch, so its offsets are those of a matched amplifier and show only that the bench runs. Its mismatch figures come from `make ota1-offset` at tt, which was not run at the crossings.

## Findings

- The fast transistors at 1.08 V and 100 C give the lowest gains. ota1 has 52.6 dB there, against 57.1 dB at slow, which is still over the specification's 50 dB although that row binds slow only. ota2 has 47.4 dB, the lowest of any corner run so far (49.4 dB at CI's fast corner). No row binds ota2's gain, and its error reaches the input through the first integrator's gain, but the figure is worth a row of its own if the model takes ota2's gain from these runs.
- The bias currents spread from 8.1 uA (ss, typical passives) to 14.5 uA (ff at 1.08 V) on ib1, against 10 uA at tt. The passives move them by about 15 % at ss (8.1 uA with typical, 9.3 uA with bcs), since the rppd resistor sets the beta multiplier's current.
- The comparator's common-mode kickback is largest at ff, 13.5 mV at 1.32 V and wcs passives, with no failed decision.

## Start-up ramps at the crossings

Since the row bias_startup_ramps runs the startup bench with 10 ns and 200 us supply ramps, the crossings run them as well.

| settle_us | ss_cold_typical_passives | ff_hot_low_supply | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| 10 ns ramp | 0.37 | 0.49 | 0.37 | 0.43 |
| 5 us ramp | 0.18 | 0.04 | 0.18 | 0 |
| 200 us ramp | 6.62 | 0.68 | 6.48 | 0 |

## Run of the make target

`make crossings JOBS=2` ran every bench above at the four corners, 36 runs, in 17.5 minutes of wall time and 35 CPU minutes, and exited with 0. Every figure it printed equals the one from the separate runs above, and every row was met.

## What was not run

The whole-modulator benches (dc, trim, trim_dac, power) were not run at the crossing corners, and no bench was run with mismatch there.
