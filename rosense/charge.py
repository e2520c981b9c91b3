import pathlib
from dataclasses import dataclass

import numpy as np

from rosense import modulator, settle, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
PROBES = ["v(v1p)", "v(v1n)", "v(ib1)"]
TABLE = "charge.txt"
START = modulator.ALLOWANCE
# d changes and the input steps in the gap, where the comparator decides.
CHANGE = 10e-9
# late in phase 1, with v1 settled onto integrator2's sampling capacitors
STROBE = 130e-9
# Each segment holds an input and a d pattern whose mean balances it, so v1 stays
# within about 120 mV of where it started while the reference and the input both move charge.
SEGMENTS = [
    (0.0, [1, 0], 8),
    (0.04, [1, 0, 1, 1], 16),
    (-0.04, [0, 1, 0, 0], 16),
]
SWING = 0.3
RESIDUAL = 100e-6
# bias and ota1's common mode over the 16 clocks before the first measured clock
TOLERANCE = {"bias": modulator.TOLERANCE["bias"], "cm1": modulator.TOLERANCE["cm1"]}


class ChargeError(RuntimeError):
    pass


@dataclass
class Steps:
    """Per clock the differential input (V), the decision y (+1 or -1) and v1 late in phase 1."""
    vin: np.ndarray
    y: np.ndarray
    v1: np.ndarray


@dataclass
class Transfer:
    """v1's step a clock, v1[n+1] - v1[n] = gain vin - reference y + leak v1 + constant."""
    gain: float
    reference: float
    leak: float
    constant: float
    residual: float

    @property
    def full_scale(self) -> float:
        """The input that one decision balances, in volts."""
        return self.reference / self.gain

    @property
    def offset(self) -> float:
        """The input that balances the constant charge, in volts."""
        return -self.constant / self.gain


def schedule() -> tuple[list[float], list[int]]:
    """Input and d of every clock: start-up at zero input with d alternating, then the segments."""
    vin = [0.0] * START
    d = [clock % 2 for clock in range(START)]
    for level, pattern, clocks in SEGMENTS:
        if clocks % len(pattern):
            raise ValueError(f"segment of {clocks} clocks is not whole {len(pattern)}-clock patterns")
        vin += [level] * clocks
        d += pattern * (clocks // len(pattern))
    return vin, d


def deck(header: str, netlist: str, vdd: float, vref: float) -> str:
    """integrator1 with the bias block and clock generator at the corner, d and the input from sources."""
    vin, d = schedule()
    clocks = len(d) + 1
    stop = modulator.RAMP + clocks * modulator.PERIOD
    lines = ["rosense integrator1 charge a clock", f".include {header}", f".include {netlist}"]

    # SUPPLY AND REFERENCE
    lines.append(f"vsupply vdd 0 pwl(0 0 {modulator.RAMP:.6e} {vdd})")
    lines.append("vground vss 0 0")
    lines.append(f"vref ref_src 0 {vref}")
    lines.append(f"rref ref_src vref {modulator.SOURCE_OHMS}")

    # CLOCK
    lines.append(f"vclk_level clk_level 0 pulse(0 1 {modulator.RAMP:.6e} {modulator.EDGE} {modulator.EDGE} "
                 f"{modulator.PERIOD / 2 - modulator.EDGE:.6e} {modulator.PERIOD:.6e})")
    lines.append("bclk clk_src 0 v = v(vdd) * v(clk_level)")
    lines.append(f"rclk clk_src clk {modulator.SOURCE_OHMS}")

    # INPUT AND DECISIONS
    changes = [(0.0, vin[0], d[0])]
    for clock in range(1, len(d)):
        if vin[clock] != vin[clock - 1] or d[clock] != d[clock - 1]:
            changes.append((modulator.RAMP + clock * modulator.PERIOD + CHANGE, vin[clock], d[clock]))
    for side, sign in (("p", 1), ("n", -1)):
        points = []
        for time, level, _ in changes:
            value = modulator.INPUT_COMMON_MODE + sign * level / 2
            if points:
                points.append(f"{time:.6e} {points[-1].split()[1]}")
            points.append(f"{time + modulator.EDGE:.6e} {value:.6e}")
        lines.append(f"vin{side} in{side}_src 0 pwl({' '.join(points)})")
        lines.append(f"rin{side} in{side}_src vin{side} {modulator.SOURCE_OHMS}")
    lines += modulator.pin_source("d", [(time, level) for time, _, level in changes])
    lines += modulator.pin_source("d_b", [(time, 1 - level) for time, _, level in changes])

    lines += modulator.step_window(decision=False)

    # DEVICES UNDER TEST
    # The bias block, clock generator and first integrator as circuits/rosense.sp joins them.
    lines.append("xbias vdd vss ib1 ib2 vcmi vcmo bias")
    lines.append("xclock vdd vss clk d d_b p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b dac_a dac_b gap clock_phases")
    lines.append("xint1 vdd vss vinp vinn vref test trim6 trim5 trim4 trim3 trim2 trim1 trim0")
    lines.append("+ p1 p1_b p1e p2 p2_b p2e dac_a dac_b gap ib1 vcmi vcmo v1p v1n integrator1")
    lines += [f"vtrim{bit} trim{bit} 0 0" for bit in range(7)]
    lines.append("vtest test 0 0")
    # diode-connected PMOS in place of the second OTA's bias input
    lines.append("xib2 ib2 ib2 vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u")

    # SECOND INTEGRATOR SAMPLING NETWORK
    # integrator2's input as drawn, with its summing nodes held at vcmi, since
    # integrator2 on its own would run to a rail under a d pattern that is not its loop's.
    lines += [
        "xload_pn load_bottomp p1 v1p vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u",
        "xload_pp load_bottomp p1_b v1p vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u",
        "xload_nn load_bottomn p1 v1n vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u",
        "xload_np load_bottomn p1_b v1n vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u",
        "xload_short_n load_bottomp p2 load_bottomn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u",
        "xload_short_p load_bottomp p2_b load_bottomn vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u",
        "xload_cs_p load_topp load_bottomp cap_cmim w=18.2u l=18.2u",
        "xload_cs_n load_topn load_bottomn cap_cmim w=18.2u l=18.2u",
        "xload_cm_p load_topp p1e vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        "xload_cm_n load_topn p1e vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        "xload_sum_p load_topp p2e vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        "xload_sum_n load_topn p2e vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
    ]

    # WIRE LOADS
    # those of circuits/rosense.sp
    for net, load in (("clk", "60f"), ("p1", "60f"), ("p2", "60f"), ("p1e", "40f"), ("p2e", "40f"),
                      ("p1_b", "40f"), ("p2_b", "40f"), ("dac_a", "40f"), ("dac_b", "40f"), ("gap", "40f"),
                      ("vref", "50f"), ("v1p", "30f"), ("v1n", "30f"), ("vcmi", "50f"), ("vcmo", "50f")):
        lines.append(f"xwire_{net} {net} vss cparasitic c={load}")

    lines.append(".option " + modulator.SIMULATOR_OPTIONS)
    lines += [".control", "set num_threads=1"]
    lines.append("save " + " ".join(PROBES))
    lines.append(f"tran 0.5n {stop:.6e} 0 {modulator.MAXIMUM_STEP}")
    lines.append("set numdgt=15")
    lines.append(f"wrdata {TABLE} " + " ".join(PROBES))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def steps(table: dict) -> Steps:
    """v1 late in phase 1 of every scheduled clock, after refusing an unsettled start."""
    vin, d = schedule()
    clocks = len(d) + 1
    time = np.asarray(table["time"], dtype=float)
    strobes = modulator.RAMP + np.arange(clocks) * modulator.PERIOD + STROBE
    if len(time) < 2 or time[0] > strobes[0] or time[-1] < strobes[-1]:
        raise ChargeError(f"the run does not span the {clocks} strobes")
    v1p = np.interp(strobes, time, table["v(v1p)"])
    v1n = np.interp(strobes, time, table["v(v1n)"])
    samples = {"bias": np.interp(strobes, time, table["v(ib1)"]), "cm1": (v1p + v1n) / 2}
    try:
        settle.check(samples, START, TOLERANCE)
    except settle.Unsettled as failure:
        raise ChargeError(f"integrator1 unsettled: {failure}") from None
    return Steps(vin=np.array(vin, dtype=float), y=2.0 * np.array(d, dtype=float) - 1.0, v1=v1p - v1n)


def fit(measured: Steps, first: int = START) -> Transfer:
    """Least-squares transfer of the clocks from first on.

    leak takes up ota1's finite-gain charge in proportion to v1, so that gain and
    reference are the charges at v1 = 0.
    """
    vin = np.asarray(measured.vin, dtype=float)
    y = np.asarray(measured.y, dtype=float)
    v1 = np.asarray(measured.v1, dtype=float)
    if vin.ndim != 1 or y.shape != vin.shape or v1.shape != (len(vin) + 1,):
        raise ChargeError(f"{len(vin)} inputs and {len(y)} decisions need {len(vin) + 1} v1 samples, got {v1.shape}")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(v1))):
        raise ChargeError("a non-finite input or v1")
    if not np.all(np.abs(y) == 1):
        raise ChargeError("a decision that is not +1 or -1")
    if not 0 <= first < len(vin) - 4:
        raise ChargeError(f"first measured clock {first} leaves too few of {len(vin)}")
    span = slice(first, len(vin))
    if np.max(np.abs(v1[first:])) > SWING:
        raise ChargeError(f"v1 reaches {np.max(np.abs(v1[first:])) * 1e3:.1f} mV, beyond +-{SWING * 1e3:.0f} mV")
    rows = np.column_stack([vin[span], -y[span], v1[span], np.ones(len(vin) - first)])
    change = np.diff(v1)[span]
    solution, _, rank, _ = np.linalg.lstsq(rows, change, rcond=None)
    if rank < rows.shape[1]:
        raise ChargeError("the input, the decisions and v1 do not determine the transfer")
    residual = float(np.sqrt(np.mean((change - rows @ solution) ** 2)))
    gain, reference, leak, constant = (float(value) for value in solution)
    if not (gain > 0 and reference > 0):
        raise ChargeError(f"input gain {gain:.4g} and reference step {reference:.4g} V must both be positive")
    if residual > RESIDUAL:
        raise ChargeError(f"the transfer leaves {residual * 1e6:.1f} uV a clock unexplained")
    return Transfer(gain=gain, reference=reference, leak=leak, constant=constant, residual=residual)


def measure(workdir: pathlib.Path, header: str, netlist: str, vdd: float, vref: float) -> Transfer:
    folder = pathlib.Path(workdir) / "charge"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "charge.sp"
    path.write_text(deck(header, netlist, vdd, vref))
    spice.run(path, folder, folder / "charge.log")
    table = spice.read_table(folder / TABLE, PROBES)
    return fit(steps(table))

