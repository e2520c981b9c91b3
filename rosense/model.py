import math
import pathlib
import subprocess

import numpy as np

from rosense import sinc3
from rosense.spice import SimulationError

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "rosense_model.sv"
CLOCK_HZ = 3.072e6
BOLTZMANN = 1.380649e-23
# The architecture's shortest phase at slow. ota1 settles over this time in each phase.
SETTLE_S = 140e-9
# 1/f poles of the model's coloured sequence, below the band's first bin to well above its edge
FLICKER_HZ = (1.0, 300e3)
TABLE_STEP = 1e-3
TABLE_REACH = 0.5


def gain_table(output: np.ndarray, held: np.ndarray) -> tuple[float, float, np.ndarray]:
    """ota1's offset and, on an even grid of differential output, the input that holds each output.

    output and held come from an open-loop DC sweep. Only the part where the
    output rises strictly with the input is used, so a saturated end is dropped.
    Returns the offset, the grid's first output and the held input less the offset.
    """
    output = np.asarray(output, dtype=float)
    held = np.asarray(held, dtype=float)
    if output.shape != held.shape or output.ndim != 1 or len(output) < 10:
        raise SimulationError("the DC sweep has too few or mismatched points")
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(held))):
        raise SimulationError("the DC sweep holds a non-finite value")
    order = np.argsort(held)
    held, output = held[order], output[order]
    if output[-1] < output[0]:
        output = -output
    centre = int(np.argmin(np.abs(output)))
    low = centre
    while low > 0 and output[low - 1] < output[low]:
        low -= 1
    high = centre
    while high < len(output) - 1 and output[high + 1] > output[high]:
        high += 1
    reach = min(-output[low], output[high], TABLE_REACH)
    if reach < 0.25:
        raise SimulationError(f"ota1's output rises with its input over only +-{reach * 1e3:.0f} mV")
    offset = float(np.interp(0.0, output[low:high + 1], held[low:high + 1]))
    points = int(math.floor(reach / TABLE_STEP))
    grid = TABLE_STEP * np.arange(-points, points + 1)
    table = np.interp(grid, output[low:high + 1], held[low:high + 1]) - offset
    return offset, float(grid[0]), table


def parameters(capacitors: dict[str, float], crossover_hz: tuple[float, float], white: float,
               flicker: float, offset: float, temp_c: float, vref: float) -> dict[str, float]:
    """The model's parameters from the capacitors (F), ota1's loop
    crossovers in phase 1 and phase 2 (Hz, each beta GBW), its white density (V^2/Hz) and 1/f
    coefficient (V^2) at its input, its offset (V), the temperature and the reference."""
    for name in ("cs", "cr1", "ci1", "c2s", "c2r", "ci2", "other"):
        if not (name in capacitors and math.isfinite(capacitors[name]) and capacitors[name] >= 0):
            raise SimulationError(f"capacitor {name} missing or not a number")
        if name != "other" and not capacitors[name] > 0:
            raise SimulationError(f"capacitor {name} is {capacitors[name]}")
    if not all(value > 0 and math.isfinite(value) for value in (*crossover_hz, white, flicker)):
        raise SimulationError("a crossover, the white density or the 1/f coefficient is not positive")
    cs, cr1, ci1 = capacitors["cs"], capacitors["cr1"], capacitors["ci1"]
    top = cs + cr1 + capacitors["other"]
    kelvin = temp_c + 273.15
    return {
        "fs": CLOCK_HZ,
        "a1": cs / ci1,
        "full_scale": 2 * vref * cr1 / cs,
        "top_over_integrating": top / ci1,
        "referral": top / cs,
        "a2": capacitors["c2s"] / capacitors["ci2"],
        "b2": 2 * vref * capacitors["c2r"] / capacitors["ci2"],
        "settle1": math.exp(-2 * math.pi * crossover_hz[0] * SETTLE_S),
        "settle2": math.exp(-2 * math.pi * crossover_hz[1] * SETTLE_S),
        "leak": 0.0,
        "offset": offset,
        # both sides, both phases: 4 kT (Cs + Cr1) / Cs^2 at the input
        "ktc_sigma": math.sqrt(4 * BOLTZMANN * kelvin * (cs + cr1)) / cs,
        # finding 11: the white density is sampled over (pi/2) beta GBW
        "white_sigma": math.sqrt(white * math.pi / 2 * crossover_hz[1]),
        "flicker": flicker,
        "flicker_low": FLICKER_HZ[0],
        "flicker_high": FLICKER_HZ[1],
        "comparator_offset": 0.0,
    }


def hold_slope(table_start: float, table: np.ndarray) -> float:
    """Slope of the gain table at zero output, the inverse of ota1's small-signal gain there."""
    table = np.asarray(table, dtype=float)
    centre = int(round(-table_start / TABLE_STEP))
    if table.ndim != 1 or not 1 <= centre < len(table) - 1:
        raise SimulationError(f"the gain table of {table.size} points starting at {table_start} V does not span zero")
    slope = float((table[centre + 1] - table[centre - 1]) / (2 * TABLE_STEP))
    if not (math.isfinite(slope) and slope > 0):
        raise SimulationError(f"the gain table's slope at zero is {slope}")
    return slope


def write_parameters(path, values: dict[str, float], table_start: float, table: np.ndarray) -> None:
    lines = [f"{name} {value:.12e}" for name, value in values.items()]
    lines += [f"table_start {table_start:.12e}", f"table_step {TABLE_STEP:.12e}"]
    lines += [f"table {value:.12e}" for value in table]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path) -> dict[str, float]:
    """The named values of a parameter file, without its gain table. A line that starts with # is a comment."""
    values = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise SimulationError(f"{path}:{number}: garbled line")
        try:
            value = float(fields[1])
        except ValueError:
            raise SimulationError(f"{path}:{number}: {fields[1]} is not a number") from None
        if fields[0] != "table":
            values[fields[0]] = value
    return values


def compile_model(workdir) -> pathlib.Path:
    binary = pathlib.Path(workdir) / "rosense_model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), str(SOURCE)],
                            capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise SimulationError(f"iverilog: {result.stderr.strip() or result.returncode}")
    return binary


def run(binary, parameter_file, bits_file, clocks: int, seed: int, **stimulus: float) -> np.ndarray:
    """Run the model for a number of clocks and return its bits, 1 for a positive decision."""
    arguments = ["vvp", "-n", str(binary), f"+parameters={parameter_file}", f"+bits={bits_file}",
                 f"+clocks={clocks}", f"+seed={seed}"]
    arguments += [f"+{name}={value:.12e}" for name, value in stimulus.items()]
    result = subprocess.run(arguments, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout.upper():
        raise SimulationError(f"model: {result.stdout.strip()} {result.stderr.strip()}")
    text = pathlib.Path(bits_file).read_text().strip()
    if len(text) != clocks or set(text) - {"0", "1"}:
        raise SimulationError(f"{bits_file}: expected {clocks} bits of 0 and 1, got {len(text)} characters")
    return np.frombuffer(text.encode(), dtype=np.uint8) - ord("0")


def decimate(bits, full_scale: float) -> np.ndarray:
    """sinc3-weighted outputs, one for every 64 bits, each over the 190 bits that end at it."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise SimulationError("bits must be a row of 0 and 1")
    if len(bits) < sinc3.TAPS:
        raise SimulationError(f"{len(bits)} bits are fewer than the {sinc3.TAPS} taps")
    levels = 2.0 * bits - 1.0
    sums = np.convolve(levels, sinc3.weights()[::-1], mode="valid")
    # sums[i] covers bits i to i + TAPS - 1; outputs end on every 64th bit from the last
    ends = np.arange(len(bits) - 1, sinc3.TAPS - 2, -sinc3.DECIMATION)[::-1]
    return full_scale * sums[ends - (sinc3.TAPS - 1)]
