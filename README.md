# rosense

rosense is an analog front end on IHP SG13G2 that digitizes the drop across a core rail's low-side sense resistor. It is a second-order, single-bit, switched-capacitor delta-sigma modulator clocked at 3.072 MHz from the 1.2 V core supply (1.08 to 1.32 V, 0 to 100 C), for a full scale of ±50 mV differential at an input common mode of 0 to 0.1 V. A signed 7-bit trim DAC cancels the offset at production test, and a sinc3 decimator by 64 gives 48 kS/s.

Both DACs take their charge from one 0.1 V reference. A reference capacitor is charged to vref in one phase and to vss in the other, and the order of the two phases on its reference sampling switches sets the sign of its charge. The comparator's decision picks the order for the 1-bit DAC every clock, and the trim sign bit picks it for the trim DAC. Every 1-bit DAC bottom plate returns to vss in the gap after phase 2, so the reference draws the same charge every clock whatever the bitstream.

## Block diagram

```
 vinp ─┐  test                    vref (0.1 V)
 vinn ─┤   │          ┌───────────────┬───────────────┐
       ▼   ▼          ▼               ▼               │
   ┌─────────────────────────┐   ┌───────────────┐    │
   │ integrator1             │   │ integrator2   │    │
   │ sampling network, Cs    │   │ C2s, C2r, Ci2 │    │
   │ 1-bit DAC Cr1           ├──►│ ota2 + cmfb   ├──► comparator ──► bs
   │ trim_dac (7 bit)  ◄─trim│   └───────────────┘    ▲   (StrongARM + SR latch)
   │ ota1 + SC cmfb, Ci1     │           ▲            │
   └─────────────────────────┘           │            │ d, d_b
          ▲            ▲                 │            │
          │ phases     │ dac phases A, B, gap ── clock_phases ◄── clk (3.072 MHz)
          │            │
        bias (beta multiplier, start-up, vcmi, vcmo, bias currents)

 bs ──► sinc3 (decimate by 64) ──► dout[19:0], valid (48 kS/s)      not built yet
```

## Layout

The first integrator, with its sampling network, Cs, Cr1, Ci1, the trim DAC and ota1, is drawn by layout/integrator1.py from the kit's PCells, and `make layout` builds it, runs the kit's DRC and extracts it (doc/integrator1_layout.md). CI rebuilds it from the script, and signoff/integrator1.toml judges its DRC, its match with the schematic and the trim DAC's step on its extracted netlist. The picture is generated from the GDS by layout/picture.py.

![integrator1 layout](doc/integrator1_layout.png)

## Results

Every figure below comes from the schematic, in the run of `.ci/run` in a fresh clone (`signoff run signoff/rosense.toml`). Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 100 C, passives bcs). Where a row has mismatch samples, the cell gives the range over its four. No figure comes from an extracted layout or from the model yet.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| ota1_pm (lower of both phase networks) | ≥ 60 deg | 85.0 | 71.6 | 78.6 | met |
| ota1_gain | ≥ 50 dB at slow | 57.2 | 57.1 | 55.8 | met |
| ota1_cm_pm | ≥ 45 deg | 91.2 | 92.2 | 90.8 | met |
| ota2_pm | ≥ 60 deg | 71.0 | 70.6 | 69.9 | met |
| ota2_cm_pm | ≥ 45 deg | 85.2 | 87.3 | 85.9 | met |
| bias_startup | ≤ 10 µs | 0.12 | 0.18 | 0 | met |
| function_typ, function (output minus input, −45 to +45 mV) | ≤ 2.5 mV | 0 to 0.19 | 0.004 to 0.20 | 0 to 0.40, +20 mV stops | met at tt and slow; not met at fast |
| power | ≤ 600 µW | 155.2 | | | met |
| offset_trimmed, offset_drift | ≤ 200 µV, ≤ 600 µV | | | | not met: the trim runs don't finish in their bench's time |
| trim_step (integrator1 alone) | ≤ 200 µV | 175.4 to 179.4 | 181.7 to 286.2 | 177.0 to 188.0 | not met at slow, sample 1 |
| trim_monotonic (integrator1 alone) | ≥ 0 | 166.0 to 169.1 | 63.1 to 160.2 | 159.5 to 167.6 | met |
| trim_range (integrator1 alone) | ≥ 10 mV | 10.80 to 10.81 | 10.75 | 10.86 to 10.87 | met |
| dr, model_agreement | ≥ 66 dB, ≤ 150 µV | | | | not built: the model |
| sinc3_bench, sinc3_checked, flow_slack, flow_route | | | | | not built: the decimator |

The figures in the table above come from the CI run before the clock generator, step and gap-reset changes. After them, `signoff sim signoff/rosense.toml dc --corner tt,slow,fast --samples 0` on the schematic gave errors of 0 to 0.19 mV at tt, 0 to 0.20 mV at slow and 0 to 0.39 mV at fast, and the run at slow and −20 mV stopped on 'timestep too small' 19.4 ns after a falling clock edge (doc/modulator_notes.md). dc.vref_ua is now the same at every input, 1.494 µA at tt, 1.645 to 1.647 µA at slow and 1.364 to 1.366 µA at fast, and vref_pattern_pct is at most 0.27 %. The run of `.ci/run` on a fresh clone after these changes took 89 minutes on 8 cores (spec check 5,184 s) and ended SIGNOFF FAIL, since three rows without a pending entry gave no figure: the trim_dac run at fast on mismatch sample 4 stopped on 'timestep too small', which leaves trim_monotonic and trim_range unmeasured there, and the dc run at slow and −20 mV, which leaves vref_pattern unmeasured there. Those three now stand in signoff/pending. The next run of `.ci/run` on a fresh clone, with them listed, ended SIGNOFF OPEN with exit 0 after 81 minutes (4,883 s) on 8 cores. In that run power read 155.0 µW, clock_latest_edge 18.1 to 31.1 ns, cmfb_error 11.0 mV at slow, and trim_step 173.6 to 184.6 µV at tt and fast and 194.2 to 222.0 µV at slow. signoff/pending lists every row and part that is not met or not built, with its reason.

## Simulation cost

Every whole-modulator run holds its maximum step short only over the 40 ns after each clock edge, where the clock generator's edges now all fall, and uses 2 ns between (doc/modulator_notes.md). The dc bench prints each run's CPU seconds and accepted time points per clock. In the fifteen dc runs above, seven side by side, a clock cost 2.31 to 2.42 CPU s on one thread, with about 555 time points, against 3.0 to 3.2 s and 850 points with the earlier 0.5 ns step everywhere. In CI, with every core busy, the same runs cost 2.78 to 3.10 CPU s a clock with the same points, so the CPU seconds of one run depend on how loaded the machine is, and the points a clock are the steadier measure. The locked rows need about 32,000 whole-modulator clocks and CI has 110 minutes on 8 cores, so a clock must cost under 1.5 s, and the cost stays open (signoff/pending, simulation_cost). At 2.3 s a trim run's longest chain of about 1,730 clocks takes about an hour, and twelve of them would take CI past its time, so the trim bench keeps a 10-minute limit.

## Tools

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under PDK_ROOT, Python 3.11 with numpy, scipy, pytest and matplotlib, and `signoff`, the sign-off command of this machine. `signoff` judges the benches against the locked limits in signoff/rosense.limits.toml. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item stands in signoff/pending.

## Use

The machine must already have ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk) and `signoff`. On a fresh clone, these two commands set up the Python packages, run the tests first and then the typical dc runs:

```
python3 -m pip install -r requirements.txt
make test && make typ
```

`make typ` runs the five dc inputs at tt side by side. Each run is 320 clocks after the supply ramp, 64 of start-up and 256 in the window, about 15 to 20 minutes at the 2.8 to 3.7 CPU s a clock measured so far, so with five free cores `make typ` takes about as long as one run. It writes the runs under build/typ and its printout to build/typ.log, and then says plainly whether function_typ is met. `signoff sim` also judges model_agreement on the dc runs, which waits for the model, so its own verdict there is not the one to read. A run that stops or prints no figure never reads as met, and `make typ` then exits non-zero.

| target | does |
|---|---|
| `make test` | the product code's tests (pytest) |
| `make typ` | the whole modulator at tt at −45, −20, 0, +20 and +45 mV, printing each sinc3-weighted output and the verdict on function_typ |
| `make corners` | the same at slow and fast with the four-sample mismatch set |
| `make trim SEED=4` | the production trim procedure on mismatch samples 1 to 4 side by side (signoff sim takes no single sample), printing sample 4's figures |
| `make blocks` | the block benches at tt, slow and fast |
| `make ota1-offset` | ota1's offset and its change from 27 to 0 and 100 C over 30 mismatch samples |
| `make layout` | draws integrator1 with layout/integrator1.py, runs the kit's DRC on one thread, extracts it with `signoff extract`, merges each device's fingers (rosense/fingers.py) for the extracted runs, checks the match, and redraws doc/integrator1_layout.png |
| `make crossings` | the blocks' short benches once at the four crossing corners of crossings/rosense_crossings.toml, outside CI (doc/crossings.md) |
| `make signoff` | `signoff run` on every configuration, stopping at the first that fails |

CI runs `.ci/run`, which installs make and patch from apt where they are missing and the Python packages of requirements.txt with pip, runs `make test` and `make layout`, prints signoff/pending and then runs `signoff run` on each configuration in signoff/.

## Repository

| folder | holds |
|---|---|
| circuits/ | one subcircuit a file: bias, clock_phases, ota1, ota2, trim_dac, comparator, integrator1, integrator2, rosense |
| benches/ | plain ngspice decks |
| rosense/ | product code: sinc3 weighting, trim procedure, settling check, worst-phase choice, noise fit, offset summary, finger merging, the whole-modulator runs |
| tests/ | pytest tests, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the locked limits, the configurations of the modulator (rosense.toml) and of the drawn core (integrator1.toml), and the pending list |
| layout/ | the integrator1 layout script and its picture |
| crossings/ | the configuration of the crossing corners, run by `make crossings` outside CI |
| doc/ | design review table and design notes |
