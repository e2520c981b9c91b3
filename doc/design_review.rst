Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who read only the specification, the plan and the locked limits. They worked concrete cases by hand and with an ideal discrete-time loop, and simulated no circuit. Each finding below was checked against the plan and the plan was fixed. No limit was eased.

The table keeps the failing case, its severity, the fix, and the test or run that covers it in this project. A finding whose part is not built yet says so, and its part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - high
     - A run that opens its sinc3 window while the bias or the integrators are still leaving the rails. Ten stuck clocks at the head of the window move the output by about 67 µV, fifteen by about 208 µV.
     - Every whole-modulator run opens with 64 clocks of start-up. rosense.settle refuses a window when the bias or either integrator's common mode still moves over the 16 clocks before it. Code 0 and code +32 share one run, with the trim pins stepped at a known clock.
     - tests/test_settle.py (a ramp into the window and a slow start are refused), the dc and trim benches
   * - 2
     - high
     - Drift of ota1's load-referred offset. With a constant-gm bias the pair's gm rises with temperature while the loads' does not, so a large offset from the sinks and sources changes by 5 to 10 % between 27 and 100 C.
     - Large, long sinks and sources, a load-referred σ under 1 mV at the input and an untrimmed 3σ under 4 mV. The fallback grows the current sources, never the input pair alone.
     - benches/ota1_offset.sp over 30 samples at 0, 27 and 100 C (`make ota1-offset`, schematic, tt, without the switches): an untrimmed 3σ of 0.64 mV at the modulator input and a largest change of −117 µV from 27 to 100 C with ota1 as sized for its 1/f noise, and the offset_drift row, which has no figure yet
   * - 3
     - medium
     - Stability shown in phase 2 only. In phase 1 ota1 sees only Ci1 at its input and C2s at its output, so its feedback factor rises from about 0.39 to about 0.9 and the loop crosses near eight times higher.
     - ota1_ac and ota2_ac compute the differential and common-mode loop gain in both phase networks and print the lower margin of each.
     - ota1_pm, ota1_cm_pm, ota2_pm, ota2_cm_pm, and tests/test_margin.py with unequal margins in both orders
   * - 4
     - medium
     - The CPU time of the whole-modulator rows was under-estimated, since it grows with the device count and the start-up allowances.
     - At most 250 MOS, four toggling trim-DAC switches a side, the trim and drift rows on one bench, few saved nodes and one set of simulator settings for every whole-modulator run. The CPU seconds per clock and the CI time are measured and recorded.
     - the README's simulation cost section
   * - 5
     - medium
     - Rounding of the trim code with a step measured from two noisy outputs. At 5.94 mV of offset, errors of ±30 µV round the code the wrong way and the residual reads 212 µV.
     - After verifying, the procedure tries the neighbouring code once when the residual exceeds 0.6 of the step, and keeps the better code.
     - tests/test_trim.py (known offset and step, rounding both ways, clipping at ±63, the neighbour in both orders), offset_trimmed
   * - 6
     - medium
     - Trim-DAC INL from layout. A bottom-plate route that couples a fixed amount per bit to the summing node gives code 31 five times the parasitic of the MSB line, which can verify a sample at 217 µV.
     - In layout/integrator1.py every trim unit carries the same Metal5 stub across a gap in which Metal4 lines alternate between vss and the six banks, and only the via on the stub moves with the bank. The trim_dac bench prints inl_uv against the line through codes 0 and +32.
     - signoff/integrator1.toml, trim_step on the extracted core at tt, slow and fast, whose run also prints inl_uv (doc/integrator1_layout.md)
   * - 7
     - medium
     - A planted layout fault that removes one MSB unit sits on the trim_monotonic limit and passes about half the time.
     - Plant one MSB unit wired to bit 4's node instead, so the step from 31 to 32 is one unit negative on every sample.
     - tests/faults/trim_unit_wiring.patch, which wires the corner unit of each half, one of the 32-unit bank's, to the 16-unit bank's line. It is a [[fault]] of signoff/integrator1.toml, rebuilt by `make gds`, that fails lvs, where signoff names the two banks' areas. It has no entry in signoff/rosense.toml that fails spec:trim_monotonic, since `signoff extract` refuses a layout that does not match its schematic, so signoff never simulates such a layout.
   * - 8
     - medium
     - The model can't follow the transistors at ±45 mV at slow if ota1's gain falls with its output swing, since v1 then holds 90 mV and leaks more than a small-signal gain predicts.
     - ota1 holds 56 dB over ±120 mV per side at slow, and the model will take its gain as a function of output from a DC sweep.
     - the ota1_gain_swing row (ota1_swing bench, smallest gain over ±120 mV per side, 63.4 dB at slow on the schematic); the model takes ota1's gain as a function of its output from that sweep, as the input h(v) that ota1 needs to hold each output (doc/model_notes.md); model_agreement, which compares it with the transistors, is not built (signoff/pending)
   * - 9
     - low
     - A reference load that depends on the bitstream. A DAC bottom plate that ends phase 2 at vref draws nothing in the next cycle, so the reference current changes with the input.
     - Every 1-bit DAC bottom plate returns to vss in the gap after phase 2, so each side draws one Cr1·vref per clock.
     - dc.vref_ua at every dc input. With the return alone it was not equal (1.090 µA at 0 mV and 1.46 µA at ±45 mV at tt), since the top plates floated in the gap. Finding 16's top-plate hold made it equal at every input, and vref_load stays in signoff/pending only for its level.
   * - 10
     - low
     - offset_trimmed loses its schematic figure once integrator1's layout key applies in the models configuration.
     - Keep a recorded `signoff sim --schematic` run of trim once the layout key is in signoff/rosense.toml.
     - not done: signoff/rosense.toml now carries integrator1's layout key and runs its extracted netlist, but no trim run finishes yet, so there is no schematic figure to record (signoff/pending, integrator1_layout and offset_trimmed)
   * - 11
     - medium
     - ota1's thermal noise is sampled on the capacitors over its closed-loop bandwidth, so a model that adds it at its density over the signal band alone reports it far too low.
     - The model adds a sample a clock at ota1's input with variance S_w·(π/2)·β·GBW, with S_w from the .noise fit and β·GBW from the phase-2 loop crossover of ota1_ac.
     - the dr bench at every corner (doc/model_notes.md), tests/test_model.py
   * - 12
     - high
     - ota1's flicker noise lies in the band, since ota1 is neither chopped nor double-sampled, and a model with white noise alone would report a DR several dB high.
     - The ota1_noise bench fits a white, a 1/f and a 1/f² part to .noise in the phase-2 network and prints the 1/f integral from 11.7 Hz to 24 kHz at the modulator input. ota1 was resized to meet 8 µV: an input pair of 1152/1 µm a side, 120/8 µm sinks and 32/4 µm sources, since the landed sources gave 42 % of the 1/f power. The rppd resistors were checked to make their thermal noise in .noise.
     - the ota1_flicker row at every corner (6.25, 5.88 and 7.44 µV at tt, slow and fast on the schematic, against 21.1 to 24.4 µV before), tests/test_noise.py; in the model the fitted 1/f part is a seeded sum of 18 first-order sections from 1 Hz to 300 kHz, never folded, and gives about 6.1 µV of the 11.29 µV in-band noise at tt (dr row, 69.88, 70.21 and 68.75 dB at tt, slow and fast, model with the extracted integrator1)
   * - 13
     - medium
     - error_mv as a signed difference with only an upper limit. With bs stuck at 0 every error is negative and both function rows pass with a dead modulator.
     - error_mv is a magnitude. model_diff_uv will be one too.
     - tests/test_dc.py (errors of both signs, a stuck output at each rail)
   * - 14
     - medium
     - Measuring the trim DAC bit by bit misses the step at the sign change, where a fixed coupling from the toggled node adds +δ for positive codes and −δ for negative ones.
     - The trim_dac bench measures every complete code from −63 to +63 in the order 0, +1, −1, +2, −2 and so on, so the steps from −1 to 0 and from 0 to +1 enter step_uv and min_step_uv, and prints inl_uv against the line through codes 0 and +32. It runs integrator1 alone on ideal phases, 729 clocks in about 7 CPU minutes.
     - trim_step and trim_monotonic in signoff/rosense.toml and trim_step in signoff/integrator1.toml, both on the extracted core, tests/test_trim_dac.py
   * - 15
     - high
     - The clock generator's starved delays set off internal edges in the middle of a phase (free1 58 ns after the falling clock edge at slow), which the step control can't see, so runs with a step longer than 0.5 ns stopped on 'timestep too small', and the 0.5 ns step cost 3.0 to 3.2 CPU s a clock.
     - Each delay is fast in the direction that withdraws a phase, and the edges that a slow delay ramp sets off are slowed by capacitance on the nodes they sweep, so every internal edge falls within 28 ns of a clock edge at slow and no step has to carry a whole edge. The step is held short only over the 40 ns after each clock edge by two unconnected capacitors driven in quadrature, with gear and 2 ns between, and the start-up allowance was 32 clocks, back to 64 since ota1's resize for its 1/f noise left a slow common-mode tail (doc/ota_notes.md). Against reltol 1e-5 references the output moves by 1.8, 0.0 and 5.5 µV at tt, slow and fast. A clock costs about 2.6 CPU s and 575 points, still over the 1.5 s that CI needs, so no trim run can finish in CI, and simulation_cost, offset_trimmed and offset_drift stay in signoff/pending.
     - clock_phases.latest_edge_ns (row clock_latest_edge), dc at every corner, cpu_s_per_clock and points_per_clock of each dc run, the reference runs in doc/modulator_notes.md
   * - 16
     - high
     - In the gap both top plates floated, so the 1-bit DAC's return to vss removed only about a sixth of Cr's charge and the reference charge followed the bitstream (47 % between toggling and repeating clocks at tt).
     - The common-mode switch of each integrator also closes on gap, through a second NMOS as wide as the phase-1 switch. The reference pattern is now under 0.3 % at every corner, and vref_ua is the same at every input, but 13 % under 2·fs·vref·(Cr1 + C2r), since vcmi dips in the gap (vref_load in signoff/pending).
     - dc.vref_pattern_pct (row vref_pattern, at ±20 and ±45 mV, since at 0 mV every clock toggles), dc.vref_ua, tests/test_reference.py
   * - 17
     - high
     - ota1's and ota2's CMFB switches were lone PMOS, whose resistance reaches megohms below mid-supply at slow, so the low output's sample never settled.
     - Every CMFB switch is a transmission gate, the phase-2 reference of each CMFB comes from a replica of one output half rather than the bias diode, and ota2's CMFB capacitors are three times larger. The worst output common-mode error at slow fell from 122 mV to 11.1 mV with the gates and to 3.65 mV with the replica, 3.46 mV at tt and 5.62 mV at fast. ota1_ac and ota2_ac stay met. The replicas take ota1 to 126 µA and ota2 to 32 µA at tt, over the plan's 100 µA and 25 µA for them, inside its 190 µA in all (doc/ota_notes.md).
     - cmfb.cm_error_mv (row cmfb_error), ota1_ac, ota2_ac, tests/test_cmfb.py
   * - 18
     - medium
     - trim_step read 286 µV at slow on mismatch sample 1 while the others read 177 to 188 µV.
     - A rerun of sample 1 at slow at reltol 1e-5 gave the same steps, so the simulator was not the cause. The leak correction read the summing node late in phase 1, about 0.7 mV from its level at the end of phase 2 at slow, with a sign that follows d. The bench now measures every code on two pairs of opposite d order, holds the summing node from 0.5 ns before each rising clock edge for the leak correction, and refuses a run whose two pairs for a code differ by more than 20 µV. trim_step then reads 172.0, 179.4 and 173.2 µV at slow on samples 1, 2 and 4 and 175.2 µV at fast on sample 4, whose run now finishes (doc/trim_dac_notes.md).
     - trim_step at slow on the four-sample set, tests/test_trim_dac.py
   * - 19
     - low
     - A new user could not run the README: `make typ && make test` exited 2 after the dc runs because model_agreement is judged on the dc bench, and `make trim SEED=4` stopped at once.
     - The README puts the tests first and says what the machine must have and what .ci/run installs. `make typ` ends with rosense/typical.py, which reads the printed figures against function_typ's limit and says that model_agreement waits for the model. `make trim SEED=4` runs samples 1 to 4, which `signoff sim` accepts, and prints sample 4. `make signoff` stops at the first configuration that fails.
     - tests/test_typical.py; a fresh clone following the README was not repeated
   * - 20
     - low
     - The comparator bench loaded each input with 1 pF, about seven times v2's own capacitance, so it showed a seventh of the kickback.
     - The bench loads each input with v2's estimated 0.15 pF behind ota2's 12 kΩ output resistance in the gap and prints the kickback at v2: 7 to 16 mV common mode and about 2.4 mV differential, with no failed decision at any corner.
     - comparator bench at tt, slow and fast
