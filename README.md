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

 bs ──► sinc3 (decimate by 64) ──► dout[19:0], valid (48 kS/s)
```

## Layout

The first integrator, with its sampling network, Cs, Cr1, Ci1, the trim DAC and ota1, is drawn by layout/integrator1.py from the kit's PCells, and `make layout` builds it, runs the kit's DRC and extracts it (doc/integrator1_layout.md). CI rebuilds it from the script. signoff/integrator1.toml judges its DRC, its match with the schematic and the trim DAC's step on the extracted core alone, with its bias pins on ideal sources, and signoff/rosense.toml runs the extracted core in every whole-modulator bench, in trim_dac and in ota1_loop, which opens ota1's loops inside the core (doc/integrator1_layout.md). The picture is generated from the GDS by layout/picture.py.

![integrator1 layout](doc/integrator1_layout.png)

## Results

The run of `.ci/run` on a fresh clone of commit 99fc481 took 94 minutes on 8 cores and ended SIGNOFF PASS for integrator1 and SIGNOFF OPEN for rosense, whose open items all stand in signoff/pending. Its three planted faults of rosense and the one of integrator1 were all caught. doc/datasheet.md gives every row's least, typical and greatest figure from that run, with its status and view, and is written by `make datasheet` from the figures recorded under runs/. In that run the whole modulator simulates the extracted integrator1 with the other blocks on their schematics, the dr row and the model side of model_agreement come from the model, and signoff/integrator1.toml judges integrator1 alone, extracted. An earlier CI run of commit 6eed592 on a slower machine took 94 minutes where ours took 67, and stopped a dc run at its former 30-minute limit, so the dc runs now have 90 minutes.

| row | figure in that run | status |
|---|---|---|
| function_typ, function | 0.025 to 0.698 mV over the fifteen dc runs | met |
| vref_pattern (own row) | 0.137 to 0.702 % | met |
| model_agreement | 0 to 90.3 µV over the fifteen dc runs, the largest at fast and −45 mV | met |
| trim_step, trim_monotonic, trim_range | step 187.3 to 197.6 µV where measured; fast samples 2 and 3 refused by the 20 µV order check | open (signoff/pending) |
| trim_step, integrator1 alone, extracted | 188.2 to 194.2 µV at tt, slow and fast | met |
| offset_trimmed, offset_drift | no figure, the trim runs stop at their one-minute limit | open (signoff/pending, simulation_cost) |
| ota1 margins inside the extracted integrator1 (own rows) | 70.0 degrees differential, 84.0 degrees common mode at the least, 63.8 dB at slow | met |
| dr (model) | 68.9 to 70.5 dB | met; dr_stretch (72 dB) missed |
| sinc3_bench, sinc3_checked | 0 failures, 251 outputs checked, on the model's bitstreams | met |
| flow_slack, flow_route | 0.123 ns, 0 violations | met |

## Simulation cost

Every whole-modulator run holds its maximum step short only over the 40 ns after each clock edge, where the clock generator's edges all fall, and uses 2 ns between (doc/modulator_notes.md). Each run opens its window after 64 clocks of start-up. The dc bench prints each run's CPU seconds and accepted time points per clock. The dc runs also hold the step near 0.1 ns over the comparator's decision after each rising clock edge, which adds about 95 points a clock (doc/modulator_notes.md). In the CI run of commit 99fc481 a clock cost 3.75 to 4.81 CPU s with 659 to 680 points, eight runs side by side, and each dc run then spends about 7 CPU minutes more on the model's block runs and the core's charge run. So a clock still costs more than twice the 1.5 s that the locked rows need to fit CI, and the cost stays open (signoff/pending, simulation_cost). The trim bench keeps a one-minute limit, since a trim run's longest chain of about 1,860 clocks would take about 90 minutes. The trim_dac bench runs integrator1 alone on ideal phases and costs about 8 CPU minutes a run on the schematic, and about 13 on the extracted core with its fingers merged (doc/trim_dac_notes.md, doc/integrator1_layout.md).

## Tools

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under PDK_ROOT, Python 3.11 with numpy, scipy, pytest and matplotlib, Icarus Verilog, Yosys, OpenROAD with its stock flow under FLOW_HOME (default /opt/orfs/flow), KLayout's Python module under PYTHON_EXE, and `signoff`, the sign-off command of this machine. `signoff` judges the benches against the locked limits in signoff/rosense.limits.toml. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item stands in signoff/pending.

## Use

The machine must already have ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk), the tools above and `signoff`. On a fresh clone, these commands set up the Python packages, run the tests first, draw and extract integrator1, whose extracted netlist the dc runs simulate, and then run the typical dc runs:

```
python3 -m pip install -r requirements.txt
make test && make layout && make typ
```

`make typ` runs the five dc inputs at tt side by side. Each run is 320 clocks after the supply ramp, 64 of start-up and 256 in the window, about 15 to 20 minutes at the 2.8 to 3.7 CPU s a clock measured so far, so with five free cores `make typ` takes about as long as one run. It writes the runs under build/typ and its printout to build/typ.log, and then says plainly whether function_typ is met. `signoff sim` also judges model_agreement on the same runs, so its own verdict covers both rows. A run that stops or prints no figure never reads as met, and `make typ` then exits non-zero.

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
| `make model-parameters` | `make layout`, then the dr bench at tt, and copies its model parameters to model/parameters_tt.txt for the sinc3 bench |
| `make sinc3` | the real-number model's DC and tone streams with model/parameters_tt.txt, then the decimator's self-checking bench and reset test on them in Icarus (doc/sinc3_notes.md) |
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
| rosense/ | product code: sinc3 weighting, trim procedure, settling check, worst-phase choice, noise fit, offset summary, finger merging, the whole-modulator runs, the model's streams for the sinc3 bench |
| tests/ | pytest tests, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the locked limits, the configurations of the modulator (rosense.toml) and of the drawn core (integrator1.toml), and the pending list |
| layout/ | the integrator1 layout script and its picture |
| model/ | the real-number model of the modulator and its typical parameters for the sinc3 bench |
| rtl/ | the sinc3 decimator and its testbench |
| flow/ | the decimator's OpenROAD flow script, configuration and constraints |
| crossings/ | the configuration of the crossing corners, run by `make crossings` outside CI |
| runs/ | the figures of a recorded whole `signoff run`, written by rosense/datasheet.py |
| doc/ | the datasheet, the design review table and design notes |
