import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rosense import settle, trim
from rosense.sinc3 import clock_samples
from rosense.spice import SimulationError, read_table

TABLE = "trim_dac.txt"
PINS = [f"trim{bit}" for bit in range(7)]
VECTORS = ["strobe", "vdd", "v1", "summing", "summing_end", "cm", "d", "pair", *PINS, "test", "vin"]
CODES = range(-trim.LIMIT, trim.LIMIT + 1)
LINEAR_RANGE = 0.23
CM_TOLERANCE = 5e-3
INPUT_RESOLUTION = 1e-5
PAIR_TOLERANCE = 20e-6
ORDERS = {1: "high_first", 0: "low_first"}


@dataclass
class Clocks:
    """One sample of every vector per clock, late in phase 1.

    summing_end is the summing-node voltage held from the end of the phase 2 before.
    """
    v1: np.ndarray
    summing: np.ndarray
    summing_end: np.ndarray
    cm: np.ndarray
    d: np.ndarray
    pair: np.ndarray
    code: np.ndarray
    test: np.ndarray
    vin: np.ndarray


@dataclass
class Fit:
    offsets: dict
    by_order: dict
    levels: dict
    order_difference: float
    gain: float
    leak: float
    offset_zero: float
    first: int
    peak: float


def decode(levels) -> int:
    """Trim code from the logic levels of trim[6:0], indexed by bit."""
    levels = [int(level) for level in levels]
    if len(levels) != 7 or any(level not in (0, 1) for level in levels):
        raise SimulationError(f"trim pins {levels} are not seven logic levels")
    magnitude = sum(level << bit for bit, level in enumerate(levels[:6]))
    if levels[6] and magnitude == 0:
        raise SimulationError("trim pins hold the sign bit with a zero magnitude")
    return -magnitude if levels[6] else magnitude


def logic(values, supply, what):
    values = np.asarray(values, dtype=float)
    high = values > 0.9 * supply
    low = values < 0.1 * supply
    undecided = np.nonzero(~(high | low))[0]
    if len(undecided):
        first = undecided[0]
        raise SimulationError(f"{what} between the rails at clock {first}: {values[first]:.3f} V")
    return high.astype(int)


def sample(table: dict) -> Clocks:
    time, strobe = table["time"], table["strobe"]
    at = {name: clock_samples(time, strobe, table[name], 0.5) for name in VECTORS if name != "strobe"}
    if len(at["v1"]) < 3:
        raise SimulationError(f"{len(at['v1'])} sampling edges in the run")
    supply = at["vdd"]
    pins = np.array([logic(at[name], supply, name) for name in PINS])
    return Clocks(
        v1=at["v1"], summing=at["summing"], summing_end=at["summing_end"], cm=at["cm"],
        d=logic(at["d"], supply, "d"),
        pair=logic(at["pair"], np.ones_like(supply), "pair flag"),
        code=np.array([decode(pins[:, clock]) for clock in range(pins.shape[1])]),
        test=logic(at["test"], supply, "test"),
        vin=at["vin"],
    )


def pairs(clocks: Clocks) -> list[tuple[int, tuple]]:
    """Balanced clock pairs as (first clock, condition), where the condition is the code or the input
    and the d of the pair's first clock."""
    found = []
    for second in np.nonzero(clocks.pair)[0]:
        first = second - 1
        if first < 0 or clocks.pair[first]:
            raise SimulationError(f"clock {second} closes a pair that has no first clock")
        if second + 1 >= len(clocks.v1):
            raise SimulationError(f"the run ends inside the pair at clock {first}")
        if clocks.d[first] == clocks.d[second]:
            raise SimulationError(f"d is {clocks.d[first]} on both clocks of the pair at clock {first}")
        if clocks.code[first] != clocks.code[second] or clocks.test[first] != clocks.test[second]:
            raise SimulationError(f"the trim pins or test move inside the pair at clock {first}")
        if abs(clocks.vin[first] - clocks.vin[second]) > INPUT_RESOLUTION:
            raise SimulationError(f"the input moves inside the pair at clock {first}")

        if clocks.test[first]:
            condition = ("code", int(clocks.code[first]), int(clocks.d[first]))
        else:
            if clocks.code[first] != 0:
                raise SimulationError(f"calibration pair at clock {first} has trim code {clocks.code[first]}")
            condition = ("input", round(float(clocks.vin[first]) / INPUT_RESOLUTION), int(clocks.d[first]))
        found.append((int(first), condition))
    if not found:
        raise SimulationError("no measurement pair in the run")
    return found


def fit(clocks: Clocks) -> Fit:
    """Input-referred offset of every code from the charge of its balanced pairs.

    Over a pair the 1-bit DAC cancels, and what remains is the charge sampled on
    the two clocks plus the finite-gain leak, which is the switched top-plate
    capacitance times the summing-node error held at the end of each phase 2. One
    least-squares fit gives the leak ratio, each condition's charge and the
    charge that one d order adds to every pair, so that the two pairs of every
    code, taken at different levels of v1, determine the leak. Each pair's charge
    is then taken with the leak removed, each order is referred to its own code 0,
    and a code's offset is the mean of its two orders, in which the 1-bit DAC's
    and the order's own charge cancel. The calibration pairs refer the charge to
    the input.
    """
    found = pairs(clocks)
    first = found[0][0]
    held = clocks.v1 - clocks.summing

    conditions = sorted({condition[:2] for _, condition in found})
    column = {condition: index for index, condition in enumerate(conditions)}
    rows = np.zeros((len(found), len(conditions) + 2))
    charge = np.zeros(len(found))
    for row, (clock, condition) in enumerate(found):
        rows[row, column[condition[:2]]] = 2.0
        rows[row, -2] = float(condition[2] == 1)
        rows[row, -1] = clocks.summing_end[clock + 1] + clocks.summing_end[clock + 2]
        charge[row] = held[clock + 2] - held[clock]

    # The leak ratio needs one condition measured at two levels of v1.
    spread = 0.0
    for condition in conditions:
        leak_terms = rows[[row for row, (_, other) in enumerate(found) if other[:2] == condition], -1]
        spread = max(spread, float(np.ptp(leak_terms)))
    if spread < 1e-7:
        raise SimulationError("no condition was measured at two levels of v1, so the leak is unknown")

    solution, _, rank, _ = np.linalg.lstsq(rows, charge, rcond=None)
    if rank < rows.shape[1]:
        raise SimulationError("the pairs do not determine every charge")
    leak = float(solution[-1])

    # each pair's charge a clock with the leak removed, averaged where a condition has more than one
    corrected = {}
    for row, (clock, condition) in enumerate(found):
        corrected.setdefault(condition, []).append((charge[row] - leak * rows[row, -1]) / 2)
    per_clock = {condition: float(np.mean(values)) for condition, values in corrected.items()}

    missing = [(code, order) for code in CODES for order in ORDERS if ("code", code, order) not in per_clock]
    if missing:
        code, order = missing[0]
        raise SimulationError(f"{len(missing)} code pairs were not measured, the first is code {code} "
                              f"with d {ORDERS[order].replace('_', ' ')}")

    inputs = {}
    for (kind, value, order), result in per_clock.items():
        if kind == "input":
            inputs.setdefault(value, {})[order] = result
    unpaired = [value for value, orders in inputs.items() if set(orders) != set(ORDERS)]
    if unpaired:
        raise SimulationError(f"calibration input {unpaired[0] * INPUT_RESOLUTION * 1e3:.2f} mV "
                              f"was not measured in both d orders")
    if len(inputs) < 2:
        raise SimulationError(f"{len(inputs)} calibration inputs, two are needed")
    low, high = min(inputs), max(inputs)
    gain = (np.mean(list(inputs[high].values())) - np.mean(list(inputs[low].values()))) / (
        (high - low) * INPUT_RESOLUTION)
    if not (math.isfinite(gain) and gain > 0):
        raise SimulationError(f"calibration gain {gain} is not positive")

    by_order = {order: {code: (per_clock[("code", code, order)] - per_clock[("code", 0, order)]) / gain
                        for code in CODES}
                for order in ORDERS}
    offsets = {code: float(np.mean([by_order[order][code] for order in ORDERS])) for code in CODES}
    order_difference = (per_clock[("code", 0, 1)] - per_clock[("code", 0, 0)]) / gain

    # v1 at the start of each code's pairs, averaged where a code has more than one
    starts = {}
    for clock, (kind, value, order) in found:
        if kind == "code":
            starts.setdefault((value, order), []).append(clocks.v1[clock])
    levels = {key: float(np.mean(values)) for key, values in starts.items()}

    # untrimmed offset, with the leak taken at v1 = 0 from a line through the samples
    zero = np.mean([per_clock[("code", 0, order)] for order in ORDERS])
    slope, intercept = np.polyfit(clocks.v1[first:], clocks.summing_end[first:], 1)
    offset_zero = (zero + leak * intercept) / gain

    peak = float(np.max(np.abs(clocks.v1[first:])))
    return Fit(offsets, by_order, levels, float(order_difference), gain, leak, offset_zero, first, peak)


def agree(result: Fit, tolerance: float = PAIR_TOLERANCE):
    """Refuse a fit in which a code's two d orders read more than the tolerance apart."""
    spread = {code: result.by_order[1][code] - result.by_order[0][code] for code in CODES}
    worst = max(CODES, key=lambda code: abs(spread[code]))
    if not abs(spread[worst]) <= tolerance:
        apart = [code for code in CODES if not abs(spread[code]) <= tolerance]
        raise SimulationError(
            f"the two pairs of code {worst} read {1e6 * result.by_order[1][worst]:.1f} uV with d high first "
            f"at v1 = {1e3 * result.levels[(worst, 1)]:.1f} mV and {1e6 * result.by_order[0][worst]:.1f} uV "
            f"with d low first at v1 = {1e3 * result.levels[(worst, 0)]:.1f} mV, more than "
            f"{1e6 * tolerance:.0f} uV apart ({len(apart)} codes disagree)")
    return spread


def code_name(code: int) -> str:
    if code < 0:
        return f"code_negative_{-code}"
    return f"code_{code}"


def figures(offsets: dict) -> dict:
    """Step, range and INL figures from the input-referred offset of every code, in volts."""
    missing = [code for code in CODES if code not in offsets]
    if missing:
        raise ValueError(f"no offset for code {missing[0]}")
    values = np.array([offsets[code] for code in CODES], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("an offset is not a number")

    steps = np.diff(values)
    zero = offsets[0]
    slope = (offsets[32] - zero) / 32
    line = zero + slope * np.array(CODES)
    return {
        "step_uv": 1e6 * float(steps.max()),
        "min_step_uv": 1e6 * float(steps.min()),
        "range_mv": 1e3 * min(abs(offsets[63] - zero), abs(offsets[-63] - zero)),
        "inl_uv": 1e6 * float(np.max(np.abs(values - line))),
        "step_neg_uv": 1e6 * (zero - offsets[-1]),
        "step_pos_uv": 1e6 * (offsets[1] - zero),
    }


def check(clocks: Clocks, first: int):
    """Refuse a run whose integrator left its linear range or whose common mode still moved."""
    swing = np.abs(clocks.v1[first:])
    if np.any(swing > LINEAR_RANGE):
        clock = first + int(np.argmax(swing > LINEAR_RANGE))
        raise SimulationError(f"v1 reaches {1e3 * clocks.v1[clock]:.1f} mV at clock {clock}, "
                              f"outside +-{1e3 * LINEAR_RANGE:.0f} mV")
    try:
        settle.check({"cm": clocks.cm}, first, {"cm": CM_TOLERANCE})
    except settle.Unsettled as failure:
        raise SimulationError(f"integrator common mode unsettled: {failure}") from None


def main() -> int:
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / TABLE
    try:
        clocks = sample(read_table(path, VECTORS))
        result = fit(clocks)
        check(clocks, result.first)
    except (SimulationError, ValueError) as failure:
        print(f"trim_dac: {failure}", file=sys.stderr)
        return 1
    try:
        spread = agree(result)
        values = figures(result.offsets)
    except (SimulationError, ValueError) as failure:
        # the refused fit's pairs go to the log, where they show which codes and levels disagree
        print(f"trim_dac: {failure}", file=sys.stderr)
        for line in pair_lines(result):
            print(line, file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6e}")
    print(f"offset_uv = {1e6 * result.offset_zero:.6e}")
    print(f"gain = {result.gain:.6e}")
    print(f"leak_ratio = {result.leak:.6e}")
    print(f"v1_peak_mv = {1e3 * result.peak:.6e}")
    print(f"order_difference_uv = {1e6 * result.order_difference:.6e}")
    print(f"pair_spread_uv = {1e6 * max(abs(value) for value in spread.values()):.6e}")
    for line in pair_lines(result):
        print(line)
    return 0


def pair_lines(result: Fit) -> list[str]:
    """Each code's offset in each d order, with v1 at the start of that pair."""
    lines = []
    for code in CODES:
        for order, label in ORDERS.items():
            lines.append(f"{code_name(code)}_{label}_uv = {1e6 * result.by_order[order][code]:.6e}")
            lines.append(f"{code_name(code)}_{label}_v1_mv = {1e3 * result.levels[(code, order)]:.6e}")
    return lines


if __name__ == "__main__":
    sys.exit(main())
