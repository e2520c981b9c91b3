import os
import sys
from concurrent.futures import ThreadPoolExecutor

from rosense import modulator, spice, trim
from rosense.settle import Unsettled

TRIM_TEMP = 27.0
TRIM_VDD = 1.2
DRIFT_TEMPS = [0.0, 100.0]
DRIFT_VDDS = [1.08, 1.32]
WINDOW = 256

# The supply steps to its second value this many clocks before the second window,
# so the bias and the integrators have settled when it opens.
SUPPLY_SETTLE = 64


def _offsets(name, code_steps, starts, vdd_steps, temp, vref):
    """Offsets of one run with test raised, one per (start clock, supply) window."""
    clocks = starts[-1][0] + WINDOW
    first = modulator.RAMP + starts[0][0] * modulator.PERIOD
    text = modulator.deck(0.0, vdd_steps, code_steps, test=1, clocks=clocks, temp=temp, measure_from=first)
    _, table, _ = modulator.simulate(name, text)
    return modulator.windows(table, starts, vref)


def measure_pair(vref):
    start = modulator.ALLOWANCE
    second = start + WINDOW
    return _offsets("trim_pair", [(0, 0), (second, 32)], [(start, TRIM_VDD), (second, TRIM_VDD)],
                    [(0.0, TRIM_VDD)], TRIM_TEMP, vref)


def measure_code(code, vref):
    start = modulator.ALLOWANCE
    return _offsets(f"trim_code{code:+d}", [(0, code)], [(start, TRIM_VDD)], [(0.0, TRIM_VDD)], TRIM_TEMP, vref)[0]


def measure_drift(code, temp, vref):
    """Trimmed offset at one temperature, at the low and then the high supply."""
    start = modulator.ALLOWANCE
    second = start + WINDOW + SUPPLY_SETTLE
    step_time = modulator.RAMP + (start + WINDOW) * modulator.PERIOD
    vdd_steps = [(0.0, DRIFT_VDDS[0]), (step_time, DRIFT_VDDS[1])]
    return _offsets(f"drift_{temp:.0f}c", [(0, code)], [(start, DRIFT_VDDS[0]), (second, DRIFT_VDDS[1])],
                    vdd_steps, temp, vref)


def main() -> int:
    vref = float(os.environ.get("SIGNOFF_VREF", "0.1"))
    try:
        result = trim.procedure(lambda: measure_pair(vref), lambda code: measure_code(code, vref))
        with ThreadPoolExecutor(len(DRIFT_TEMPS)) as pool:
            drifts = list(pool.map(lambda temp: measure_drift(result.code, temp, vref), DRIFT_TEMPS))
    except (spice.SimulationError, Unsettled, ValueError) as failure:
        print(f"trim: {failure}", file=sys.stderr)
        return 1

    print(f"offset_uv = {result.offset_zero * 1e6:.3f}")
    print(f"step_uv = {result.step * 1e6:.3f}")
    print(f"code = {result.code}")
    for code, residual in result.tried:
        print(f"tried_{'m' if code < 0 else 'p'}{abs(code)}_uv = {residual * 1e6:.3f}")
    print(f"residual_uv = {abs(result.residual) * 1e6:.3f}")

    changes = []
    for temp, offsets in zip(DRIFT_TEMPS, drifts):
        for vdd, offset in zip(DRIFT_VDDS, offsets):
            label = f"{temp:.0f}c_{vdd * 100:.0f}"
            print(f"offset_{label}_uv = {offset * 1e6:.3f}")
            changes.append(abs(offset - result.residual))
    print(f"change_uv = {max(changes) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
