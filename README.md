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

The first integrator, with its sampling network, Cs, Cr1, Ci1, the trim DAC and ota1, is drawn by layout/integrator1.py from the kit's PCells, and `make layout` builds it, runs the kit's DRC and extracts it (doc/integrator1_layout.md). CI rebuilds it from the script. signoff/integrator1.toml judges its DRC, its match with the schematic and the trim DAC's step on the extracted core alone, with its bias pins on ideal sources, and signoff/rosense.toml runs the extracted core in every whole-modulator bench and in trim_dac (doc/integrator1_layout.md). The picture is generated from the GDS by layout/picture.py.

![integrator1 layout](doc/integrator1_layout.png)

## Results

Every figure below comes from the run of `.ci/run` on a fresh clone of commit 498fdd4 (`signoff run signoff/rosense.toml` and `signoff run signoff/integrator1.toml`), from the schematic unless the view says extracted. Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 100 C, passives bcs). Where a row has mismatch samples, the cell gives the range over its four. No figure comes from the model yet. That run took 84 minutes on 8 cores (spec checks 749 s for integrator1 and 4,130 s for rosense) and ended SIGNOFF OPEN for integrator1 and SIGNOFF FAIL for rosense. The items that failed with no pending row at that commit were function_typ, function and vref_pattern, where three dc runs stopped, and trim_step, trim_monotonic and trim_range, whose runs at slow and on fast sample 1 were refused. They stand in signoff/pending now with the figures below, and no `.ci/run` has been made since, so a green run on a clean clone is not shown.

| row | limit | tt | slow | fast | view | status |
|---|---|---|---|---|---|---|
| function_typ, function (output minus input, −45 to +45 mV) | ≤ 2.5 mV | 0.037 to 0.085, 0 and −20 mV stopped | 0.004 to 0.082 | 0.001 to 0.456, −20 mV stopped | schematic | met where measured; three runs stopped (signoff/pending) |
| vref_pattern (own row) | ≤ 1 % | 0.032 to 0.040 | 0.009 to 0.093 | 0.028 to 0.084 | schematic | met where measured |
| power | ≤ 600 µW | 264.4 | | | schematic | met |
| offset_trimmed, offset_drift | ≤ 200 µV, ≤ 600 µV | | | | | no figure: the trim runs can't finish at this cost (signoff/pending) |
| trim_step (integrator1 alone) | ≤ 200 µV | 173.3 to 179.8 | refused | 179.9 to 180.3 (samples 2, 3) | schematic | met at tt; refused at slow and on fast sample 1 (signoff/pending) |
| trim_monotonic (integrator1 alone) | ≥ 0 | 165.5 to 169.7 | refused | 166.7 to 166.9 (samples 2, 3) | schematic | as trim_step |
| trim_range (integrator1 alone) | ≥ 10 mV | 10.79 to 10.81 | refused | 10.84 to 10.86 (samples 2, 3) | schematic | as trim_step |
| trim_step, integrator1 configuration | ≤ 200 µV | 190.4 | refused | 198.5 | extracted integrator1, schematic bias | met at tt and fast; refused at slow (signoff/pending) |
| ota1_pm (lower of both phase networks) | ≥ 60 deg | 74.1 | 74.6 | 73.7 | schematic | met |
| ota1_gain | ≥ 50 dB at slow | 63.9 | 63.8 | 59.9 | schematic | met |
| ota1_cm_pm | ≥ 45 deg | 82.1 | 75.1 | 83.9 | schematic | met |
| ota2_pm | ≥ 60 deg | 77.5 | 79.7 | 76.1 | schematic | met |
| ota2_cm_pm | ≥ 45 deg | 84.8 | 86.3 | 84.7 | schematic | met |
| bias_startup | ≤ 10 µs | 0.12 | 0.18 | 0 | schematic | met |
| bias_startup_ramps (own row, 10 ns and 200 µs ramps) | ≤ 10 µs | 0.35, 3.88 | 0.37, 6.76 | 0.41, 0 | schematic | met |
| clock_latest_edge (own row) | ≤ 40 ns | 16.5 | 27.7 | 12.2 | schematic | met |
| ota1_flicker (own row) | ≤ 8 µV | 6.25 | 5.88 | 7.44 | schematic | met |
| ota1_gain_swing (own row) | ≥ 56 dB at slow | | 63.4 | | schematic | met |
| dr, model_agreement | ≥ 66 dB, ≤ 150 µV | | | | | not built: the model |
| sinc3_bench, sinc3_checked, flow_slack, flow_route | | | | | | not built: the decimator |

dc.vref_ua is the same at every input, 1.441 µA at tt, 1.585 µA at slow and 1.309 µA at fast, and still about 13 % under 2 fs vref (Cr1 + C2r) (signoff/pending, vref_load). The drawn integrator1 passes the kit's DRC and signoff's match with the schematic, and carries 7.5 pF of wiring (doc/integrator1_layout.md). The blocks' short benches met every row at the four crossing corners (doc/crossings.md).

## Simulation cost

Every whole-modulator run holds its maximum step short only over the 40 ns after each clock edge, where the clock generator's edges all fall, and uses 2 ns between (doc/modulator_notes.md). Each run opens its window after 64 clocks of start-up. The dc bench prints each run's CPU seconds and accepted time points per clock. In the CI run above, with eight runs side by side, a clock cost 3.78 to 4.12 CPU s on one thread with 562 to 579 time points, against 2.8 to 3.1 s and about 555 points in the CI run before ota1 was resized. So a clock still costs more than twice the 1.5 s that the locked rows need to fit CI, and the cost stays open (signoff/pending, simulation_cost). The trim bench keeps a one-minute limit, since a trim run's longest chain of about 1,860 clocks would take about 90 minutes. The trim_dac bench runs integrator1 alone on ideal phases and costs about 8 CPU minutes a run on the schematic, and about 13 on the extracted core with its fingers merged (doc/trim_dac_notes.md, doc/integrator1_layout.md).

## Tools

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under PDK_ROOT, Python 3.11 with numpy, scipy, pytest and matplotlib, Icarus Verilog, Yosys, OpenROAD with its stock flow under FLOW_HOME (default /opt/orfs/flow), KLayout's Python module under PYTHON_EXE, and `signoff`, the sign-off command of this machine. `signoff` judges the benches against the locked limits in signoff/rosense.limits.toml. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item stands in signoff/pending.

## Use

The machine must already have ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk), the tools above and `signoff`. On a fresh clone, these commands set up the Python packages, run the tests first, draw and extract integrator1, whose extracted netlist the dc runs simulate, and then run the typical dc runs:

```
python3 -m pip install -r requirements.txt
make test && make layout && make typ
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
| `make gds` | only writes build/layout/integrator1.gds from the layout script |
| `make model` | the dr bench at tt (block runs, then the real-number model in Icarus), and the model's 5 kHz spectrum and SNR against level as doc/model_spectrum.png and doc/model_snr.png (doc/model_notes.md); needs `make layout` first |
| `make sinc3` | the decimator's self-checking bench and reset test in Icarus (doc/sinc3_notes.md) |
| `make flow` | sinc3 through the stock OpenROAD flow at slow and fast with a 5 % derate, printing worst_slack_ns and route_violations |
| `make datasheet` | writes doc/datasheet.md and its curves from the runs recorded under runs/; with RUN=build/signoff LABEL="..." it first records that run's figures there |
| `make crossings` | the blocks' short benches once at the four crossing corners of crossings/rosense_crossings.toml, outside CI (doc/crossings.md) |
| `make signoff` | `signoff run` on every configuration, stopping at the first that fails |

CI runs `.ci/run`, which installs make and patch from apt where they are missing and the Python packages of requirements.txt with pip, checks that the other tools are present, runs `make test` and `make layout`, prints signoff/pending and then runs `signoff run` on each configuration in signoff/.

## Repository

| folder | holds |
|---|---|
| circuits/ | one subcircuit a file: bias, clock_phases, ota1, ota2, trim_dac, comparator, integrator1, integrator2, rosense |
| benches/ | plain ngspice decks |
| rosense/ | product code: sinc3 weighting, trim procedure, settling check, worst-phase choice, noise fit, offset summary, finger merging, the whole-modulator runs |
| tests/ | pytest tests, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the locked limits, the configurations of the modulator (rosense.toml) and of the drawn core (integrator1.toml), and the pending list |
| layout/ | the integrator1 layout script and its picture |
| model/ | the real-number model of the modulator |
| rtl/ | the sinc3 decimator and its testbench |
| flow/ | the decimator's OpenROAD flow script, configuration and constraints |
| crossings/ | the configuration of the crossing corners, run by `make crossings` outside CI |
| runs/ | the figures of a recorded whole `signoff run`, written by rosense/datasheet.py |
| doc/ | the datasheet, the design review table and design notes |
