import os
import pathlib

import numpy

from rosense import settle, sinc3, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = 1 / 3.072e6
RAMP = 2e-6
# ota1's common mode settles over a tail of about 20 clocks after its start-up dip
# (doc/ota_notes.md), which the settling check refused at 32 clocks.
ALLOWANCE = 64
INPUT_COMMON_MODE = 0.05
SOURCE_OHMS = 50
EDGE = 1e-9
# integrator1 is a listed cell with a layout, so it comes from $SIGNOFF_NETLIST.
LEVELS = ["integrator2.sp", "rosense.sp"]
PROBES = ["v(clk)", "v(bs)", "v(xdut.ib1)", "v(xdut.v1p)", "v(xdut.v1n)", "v(xdut.v2p)", "v(xdut.v2n)", "i(vref)"]

# One setting for every whole-modulator run. The kit's MOS model has no voltage
# limiting, and ngspice restarts a failed time step from the failed Newton iterate,
# so a long step across a fast edge ends the run. Every clock generator edge falls
# within 40 ns of a clock edge, so the step is held short only in a window over
# each edge and is long in the quiet rest of the phase (doc/modulator_notes.md).
SIMULATOR_OPTIONS = "method=gear reltol=3e-4 abstol=1e-10 vntol=1e-5"
MAXIMUM_STEP = "2n"
WINDOW_LEAD = 2e-9
WINDOW_SPAN = 40e-9
WINDOW_HZ = 102e6
# The comparator decides in the gap after each rising clock edge, and a step of
# more than about 0.1 ns across its tail's turn-on can send the StrongARM's nodes
# volts past the rails in the first Newton iterate (doc/modulator_notes.md).
DECISION_START = 3e-9
DECISION_SPAN = 12e-9
DECISION_HZ = 600e6

# settling tolerances per clock over the last 16 clocks before a window
TOLERANCE = {"bias": 2e-3, "cm1": 10e-3, "cm2": 10e-3}


def full_scale(vref: float) -> float:
    """DAC full scale 2 vref Cr1 / Cs, with Cr1 four and Cs ten of the same cmim unit."""
    return 2 * vref * 4 / 10


def pin_source(name: str, levels: list[tuple[float, int]]) -> list[str]:
    """A static CMOS pin that follows the supply, through the source resistance."""
    points = []
    for time, level in levels:
        if points:
            points.append(f"{time:.6e} {points[-1].split()[1]}")
        points.append(f"{time + EDGE:.6e} {level}")
    return [f"v{name}_level {name}_level 0 pwl({' '.join(points)})",
            f"b{name} {name}_src 0 v = v(vdd) * v({name}_level)",
            f"r{name} {name}_src {name} {SOURCE_OHMS}"]


def step_window(decision: bool = True) -> list[str]:
    """Two unconnected capacitors driven in quadrature inside each window.

    ngspice has no time-varying maximum step, but its truncation control keeps the
    step near half a nanosecond while these sines run. Their envelope ramps over
    1 ns so that the window's own ends are no edge. A deck without the comparator
    leaves out the decision window.
    """
    since = f"(time - {RAMP - WINDOW_LEAD:.6e})"
    phase = f"({since} - floor({since} / {PERIOD / 2:.6e}) * {PERIOD / 2:.6e})"
    envelope = f"max(0, min(1, min({phase} / 1e-9, ({WINDOW_SPAN:.6e} - {phase}) / 1e-9)))"
    lines = []
    for name, wave in (("sine", "sin"), ("cosine", "cos")):
        lines.append(f"bwindow_{name} window_{name} 0 v = {envelope} * {wave}({2 * 3.141592653589793 * WINDOW_HZ:.9e} * time)")
        lines.append(f"cwindow_{name} window_{name} 0 1p")
    if not decision:
        return lines
    # DECISION WINDOW
    since = f"(time - {RAMP + DECISION_START:.6e})"
    phase = f"({since} - floor({since} / {PERIOD:.6e}) * {PERIOD:.6e})"
    envelope = f"max(0, min(1, min({phase} / 1e-9, ({DECISION_SPAN:.6e} - {phase}) / 1e-9)))"
    for name, wave in (("sine", "sin"), ("cosine", "cos")):
        lines.append(f"bdecision_{name} decision_{name} 0 v = {envelope} * {wave}({2 * 3.141592653589793 * DECISION_HZ:.9e} * time)")
        lines.append(f"cdecision_{name} decision_{name} 0 1p")
    return lines


def deck(vin: float, vdd_steps: list[tuple[float, float]], code_steps: list[tuple[int, int]], test: int,
         clocks: int, temp: float | None, measure_from: float) -> str:
    from rosense import trim

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vref = float(os.environ.get("SIGNOFF_VREF", "0.1"))
    stop = RAMP + clocks * PERIOD
    lines = ["rosense whole modulator", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'circuits' / name}" for name in LEVELS]

    # SUPPLY RAMP
    points = [(0.0, 0.0), (RAMP, vdd_steps[0][1])]
    for start, level in vdd_steps[1:]:
        points += [(start, points[-1][1]), (start + 1e-6, level)]
    lines.append("vsupply vdd 0 pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")")
    lines.append("vground vss 0 0")

    # CLOCK AND INPUTS
    lines.append(f"vclk_level clk_level 0 pulse(0 1 {RAMP:.6e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})")
    lines.append("bclk clk_src 0 v = v(vdd) * v(clk_level)")
    lines.append(f"rclk clk_src clk {SOURCE_OHMS}")
    lines.append(f"vinp inp_src 0 {INPUT_COMMON_MODE + vin / 2:.6e}")
    lines.append(f"rinp inp_src vinp {SOURCE_OHMS}")
    lines.append(f"vinn inn_src 0 {INPUT_COMMON_MODE - vin / 2:.6e}")
    lines.append(f"rinn inn_src vinn {SOURCE_OHMS}")
    lines.append(f"vref ref_src 0 {vref}")
    lines.append(f"rref ref_src vref {SOURCE_OHMS}")
    lines += pin_source("test", [(0.0, test)])
    for bit in range(7):
        levels = [(RAMP + clock * PERIOD if clock else 0.0, trim.pins(code)[bit]) for clock, code in code_steps]
        lines += pin_source(f"trim{bit}", levels)

    lines += step_window()

    lines.append("xdut vdd vss clk vinp vinn vref trim6 trim5 trim4 trim3 trim2 trim1 trim0 test bs rosense")
    lines.append("cpin bs vss 20f")
    lines.append(".option " + SIMULATOR_OPTIONS)
    lines += [".control", "set num_threads=1"]
    if temp is not None:
        lines.append(f"option temp={temp}")
    lines.append("save " + " ".join(PROBES) + " i(vsupply)")
    lines.append(f"tran 0.5n {stop:.6e} 0 {MAXIMUM_STEP}")
    lines.append("rusage trantime traniter accept")
    lines.append(f"meas tran vref_avg avg i(vref) from={measure_from:.6e} to={stop:.6e}")
    lines.append(f"meas tran supply_avg avg i(vsupply) from={measure_from:.6e} to={stop:.6e}")
    lines.append("set numdgt=15")
    lines.append("wrdata waves.txt " + " ".join(PROBES))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(name: str, text: str) -> tuple[dict, dict, dict]:
    """Run one deck in a folder of its own, so that runs may go side by side."""
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / name
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.sp"
    path.write_text(text)
    log = spice.run(path, workdir, workdir / f"{name}.log")
    figures = spice.read_figures(log)
    table = spice.read_table(workdir / "waves.txt", PROBES)
    return figures, table, spice.read_cost(log)


def windows(table: dict, starts: list[tuple[int, float]], vref: float) -> list[float]:
    """One sinc3-weighted output per (start clock, supply) window, refusing an unsettled head."""
    time, clk = table["time"], table["v(clk)"]
    outputs = []
    for start, vdd in starts:
        samples = {
            "bias": sinc3.clock_samples(time, clk, table["v(xdut.ib1)"], vdd / 2),
            "cm1": sinc3.clock_samples(time, clk, (table["v(xdut.v1p)"] + table["v(xdut.v1n)"]) / 2, vdd / 2),
            "cm2": sinc3.clock_samples(time, clk, (table["v(xdut.v2p)"] + table["v(xdut.v2n)"]) / 2, vdd / 2),
        }
        settle.check(samples, start, TOLERANCE)
        first = RAMP + start * PERIOD - PERIOD / 4
        span = (time >= first) & (time <= first + sinc3.WINDOW * PERIOD)
        window = sinc3.bits(time[span], clk[span], table["v(bs)"][span], vdd)
        if len(window) != sinc3.WINDOW:
            raise spice.SimulationError(f"window at clock {start} runs past the simulation")
        outputs.append(sinc3.decode(numpy.asarray(window), full_scale(vref)))
    return outputs
