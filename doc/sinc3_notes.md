# sinc3 decimator notes

The decimator (rtl/sinc3.sv) is a third-order CIC filter that decimates the modulator bitstream by 64, from 3.072 MHz to 48 kS/s. Three integrators run at the bit rate and three combs, each with a delay of one output, run once every 64 clocks. Each output is the sum of the sinc3 weights times the last 190 bits, with bs = 1 taken as +1 and bs = 0 as −1. The weights sum to 2^18, so ±2^18 is the DAC full scale of ±80 mV, and the words are 20-bit two's complement. The integrators wrap modulo 2^20, which the combs undo because every output lies within ±2^18.

## Ports

| port | direction | width | function |
|---|---|---|---|
| clk | input | 1 | bit clock, 3.072 MHz |
| rst_n | input | 1 | asynchronous reset, active low |
| bs | input | 1 | modulator bit, 1 = positive |
| dout | output | 20 | two's-complement output, ±2^18 at the DAC full scale |
| valid | output | 1 | high for one clock when dout has changed, once every 64 clocks |

## Timing

bs changes a few ns after clk rises, so the decimator registers it on the falling edge. The integrators and combs run on the rising edge. The combs take the integrator sum that already includes the block's last bit, so each dout covers exactly the 190 bits up to and including the one taken at the falling edge before the rising edge that sets valid. dout holds its value between outputs.

rst_n clears every register at once. It is released through two registers on the rising edge, so the decimator takes its first bit at the falling edge after the second rising edge that follows rst_n going high. The first two outputs after reset hold only 64 and 128 bits of their windows, as if the bits before reset were zero (−45,760 and −220,480 for a stream of zeros). From the third output on, every window is full.

## Testbench

The testbench (rtl/sinc3_tb.sv) runs in Icarus Verilog. It drives the following bitstreams one after another without a reset between them, so some windows span two streams:

- all zeros, all ones, alternating bits;
- the model's streams at seven DC inputs (−0.8, −0.5, −0.1, 0, 0.05, 0.37 and 0.7 of full scale), at −0.3 after a reset and at 0.8 at the end;
- the model's stream of a 5 kHz tone at −6 dBFS (0.5 of full scale), before and after a reset.

The testbench keeps every bit that the decimator takes. At each output it computes the expected word by a direct convolution of those bits with the sinc3 weights over the last 190 bits, where the weights are built in the testbench by convolving three 64-tap boxcars term by term. This formulation shares nothing with the RTL's integrators and combs. The testbench reads dout and valid at every falling edge and counts a failure for any unknown value, for valid high or low on the wrong clock, and for any dout that differs from the expected word. It prints `checked` (outputs compared) and `failures`.

## Streams

The delta-sigma streams are the bitstreams of the project's real-number model of the modulator (Real-number model notes, section Design). `make sinc3` first runs `python3 -m rosense.streams write model/parameters_tt.txt SINC3_DIR/streams`, which compiles the model in Icarus and runs it once for each stream, from rest and with all of its noise sources. Each stream has its own fixed seed, 20261224 plus its place in the list, and goes to a file of its own as one line of 0 and 1. The levels are fractions of the DAC full scale, which is 80 mV in the parameter file, so the stream at 0.37 is the model's bitstream for a 29.6 mV input and the tone has an amplitude of 40 mV. Each stream runs 256 clocks longer than the outputs that the bench plays from it, to cover the clocks that the bench takes before and during a reset. The bench reads a file when it starts to play the stream, and stops with an error if the file is missing, holds anything other than one line of 0 and 1, or runs out.

The modulator runs on while only the decimator is reset, so the bench moves the stream on at every clock, also while rst_n is low, where it drives bs as unknown. The tone is one stream that goes on through the short reset pulse.

Before it hands a stream over, rosense/streams.py fits a DC term and a 5 kHz sine to the bits taken as ±1, from the 256th clock on, and fails if either reads more than 0.02 of full scale away from the stream that was asked for. This guards the hookup, such as a level in the wrong unit or a broken parameter file. The model's accuracy is judged by the dr bench, not here. With the kept parameters the streams read as follows.

| stream | DC read (of full scale) | 5 kHz sine read (of full scale) |
|---|---|---|
| `dc-0.80` | −0.7989 | −0.0006 |
| `dc-0.50` | −0.5002 | −0.0014 |
| `dc-0.10` | −0.0996 | +0.0002 |
| `dc+0.00` | +0.0025 | +0.0030 |
| `dc+0.05` | +0.0485 | −0.0017 |
| `dc+0.37` | +0.3716 | +0.0028 |
| `dc+0.70` | +0.6969 | −0.0020 |
| `dc-0.30` | −0.2987 | +0.0008 |
| `tone` | +0.0002 | +0.4986 |
| `dc+0.80` | +0.7993 | +0.0006 |

### Model parameters

The sinc3 bench has no corner and needs no SPICE, so it runs the model with the parameter file of a dr run at tt, kept as model/parameters_tt.txt. Its first line says that it is generated and by which command. `make model-parameters` remakes it. It runs `make layout`, then the dr bench at tt on the extracted integrator1 (`signoff sim signoff/rosense.toml dr --corner tt --samples 0 --out build/model_parameters`), and then `python3 -m rosense.streams parameters build/model_parameters/spec/dr/tt model/parameters_tt.txt`, which checks that the run's file reads and has a gain table and writes it under the line. The model and rosense/model.py take a line that starts with # as a comment. The file should be remade whenever ota1, integrator1, integrator2 or the model's parameters change.

The kept file comes from such a run on the extracted integrator1, with ota1's crossovers from its loops opened inside the extracted core (ota1_loop) and its noise and DC sweep from its schematic. That run gave the following.

| figure | value |
|---|---|
| Cs, Cr1, Ci1 | 6.002, 2.401, 6.002 pF |
| C2s, C2r, Ci2 | 0.4998, 0.4011, 1.0026 pF |
| full scale (2 vref Cr1/Cs) | 80.0 mV |
| crossover, phase 1 and phase 2 | 11.255, 7.717 MHz |
| ota1 white noise at its input | 9.764 nV/√Hz |
| dr_db | 70.057 dB |

## Reset test

The same testbench holds the reset tests. rst_n is asserted at the start, released while clk is high, asserted again in the middle of a block and released while clk is low, and pulsed once for a quarter of a clock. While rst_n is low the testbench drives bs as unknown, to show that nothing undefined reaches the outputs through reset. One nanosecond after each assertion it checks that dout and valid are zero, and from the first assertion on every unknown dout or valid at a falling edge counts as a failure. The expected words restart from an empty bit history at each reset.

## Results

| figure | value | limit |
|---|---|---|
| checked | 251 | at least 100 |
| failures | 0 | 0 |

These come from `make sinc3`, and from `signoff sim signoff/rosense.toml sinc3_tb --corner tt --samples 0 -j 1 --out build/sim_sinc3` on the RTL, with the model's streams and the kept parameters. The whole target takes about 6 s, 5 s of it in the model. The RTL also reads and synthesises in Yosys with read_slang (743 generic cells, 150 registers).

With the planted fault (tests/faults/sinc3_comb_delay.patch, the first comb's delay register loaded one clock early) applied to a copy, `make -s sinc3` gives 232 failures of 251 outputs. In `signoff run signoff/rosense.toml --only faults -j 2` the patched copy misses the row sinc3_bench with the same 232. We stopped that run while it ran its unpatched reference, which takes the whole-modulator dc runs, so the faults check as a whole has not been run here. With the earlier ideal loop in the bench the fault gave 233 failures.

We checked that the reset test catches two further slips, with the model's streams, in scratch copies, which are not kept as faults: dout left out of the reset (71 failures, unknown dout until the first output) and a reset released after one register in place of two (503 failures, valid on the wrong clock at every output).

## Flow

flow/run.sh takes the RTL through the kit's stock OpenROAD flow (ORFS) on ihp-sg13g2 up to its finish step, on two threads, and then times the routed design with flow/report.tcl. The flow's own lvs step fails as installed and is not run. The constraints (flow/sinc3.sdc) give a 325.5 ns clock with 1 ns of setup uncertainty, an input delay on bs of 2 to 20 ns from the rising edge, an output delay of 65 ns, a false path from rst_n, which is released through its synchroniser, and a derate of 0.95 early and 1.05 late. The flow repairs both corners at once (CORNERS = slow fast) with a hold margin of 0.1 ns. As the kit's settings require, the clock tree's clusters are at most 8 sinks, the routing tracks are remade on the cells' grid with a layer adjustment of 0.3, and the fill leaves out the decap cells.

report.tcl reads the final database with the slow (1.08 V, 125 C) and fast (1.32 V, −40 C) Liberty, the flow's SPEF and the same derate, and prints the worst setup and hold slack at each corner, with recovery and removal checks on. route_violations is the number of markers in the detailed router's report plus the antenna violations of the final design.

| figure | value |
|---|---|
| setup slack, slow | 141.97 ns |
| hold slack, slow | 0.292 ns |
| setup slack, fast | 141.85 ns |
| hold slack, fast | 0.123 ns |
| worst_slack_ns | 0.123 ns |
| route_violations | 0 (0 router markers, 0 antenna violations) |
| standard cells, without fill | 1,618 |
| cell area | 22,861 µm² |
| die | 53,197 µm² (230.6 µm square), 60 % core utilisation |

The figures come from `make flow`, which runs flow/run.sh, and from `signoff sim signoff/rosense.toml flow --corner tt --samples 0 -j 1 --out build/sim_flow`. The run took 4.5 minutes. The worst setup path is bs into its falling-edge register, which has half a clock less the 20 ns input delay. The hold slack is what the flow's repair leaves above its 0.1 ns margin.

## Failures met

- **Hold repair ran out of buffers.** The first flow run had 1 ns of clock uncertainty on setup and hold. The flow found 295 hold violations at the fast corner, the worst −0.87 ns, and its clock tree step stopped at the resizer's buffer limit (RSZ-0060). Hold needs no allowance for clock jitter on a single edge, so the uncertainty now applies to setup only, and the flow meets hold with its own 0.1 ns margin.
- **Die size.** At 45 % core utilisation the die was 68,077 µm², with 1,619 cells and the same slack to within 0.01 ns. At 60 % it is 53,197 µm², still with no routing violation.
