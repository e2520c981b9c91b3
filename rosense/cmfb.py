import math
import os
import sys
from pathlib import Path

import numpy as np

from rosense import settle
from rosense.sinc3 import clock_samples
from rosense.spice import SimulationError, read_table

TABLE = "cmfb.txt"
# amplifier and per-side swing of each case, in the deck's order
CASES = {
    "ota1_p120": 0.12, "ota1_n120": -0.12, "ota1_p230": 0.23, "ota1_n230": -0.23,
    "ota2_p120": 0.12, "ota2_n120": -0.12, "ota2_p230": 0.23, "ota2_n230": -0.23,
}
VECTORS = ["late1", "late2"] + [f"{kind}_{number}" for number in range(1, len(CASES) + 1) for kind in ("cm", "side")]
STROBES = {"phase1": "late1", "phase2": "late2"}
WINDOW = 16
CM_TOLERANCE = 1e-3
SWING_TOLERANCE = 0.1


def phases(table: dict) -> dict:
    """Common mode and per-side swing of every case, sampled late in each phase of every clock."""
    samples = {}
    for number, case in enumerate(CASES, 1):
        samples[case] = {}
        for phase, strobe in STROBES.items():
            for kind in ("cm", "side"):
                values = clock_samples(table["time"], table[strobe], table[f"{kind}_{number}"], 0.5)
                samples[case][f"{kind}_{phase}"] = values
    return samples


def case_error(samples: dict, nominal: float) -> tuple[float, float]:
    """Output common-mode error of one case over the window and its per-side swing, in volts.

    The error is the phase mean of larger magnitude, with its sign. The run is refused
    if the common mode still moves before the window or the swing is not the nominal one.
    """
    counts = {len(values) for values in samples.values()}
    if len(counts) != 1:
        raise SimulationError(f"phases hold unequal sample counts {sorted(counts)}")
    count = counts.pop()
    start = count - WINDOW
    if start < 0:
        raise SimulationError(f"{count} clocks in the run, the window needs {WINDOW}")
    try:
        settle.check({phase: samples[f"cm_{phase}"] for phase in STROBES}, start,
                     {phase: CM_TOLERANCE for phase in STROBES})
    except settle.Unsettled as failure:
        raise SimulationError(f"common mode unsettled: {failure}") from None

    means = {phase: float(np.mean(samples[f"cm_{phase}"][start:])) for phase in STROBES}
    error = max(means.values(), key=abs)
    swing = float(np.mean(samples["side_phase2"][start:]))
    if not abs(swing - nominal) <= SWING_TOLERANCE * abs(nominal):
        raise SimulationError(f"held at {1e3 * swing:.1f} mV per side, not {1e3 * nominal:.0f} mV")
    return error, swing


def worst(errors: dict) -> tuple[str, float]:
    """The case whose common-mode error has the largest magnitude."""
    if not errors:
        raise ValueError("no cases")
    for name, value in errors.items():
        if not math.isfinite(value):
            raise ValueError(f"case {name} is {value}")
    name = max(errors, key=lambda case: abs(errors[case]))
    return name, errors[name]


def main() -> int:
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / TABLE
    errors, swings = {}, {}
    try:
        samples = phases(read_table(path, VECTORS))
        for case, nominal in CASES.items():
            try:
                errors[case], swings[case] = case_error(samples[case], nominal)
            except SimulationError as failure:
                raise SimulationError(f"{case}: {failure}") from None
        _, error = worst(errors)
    except (SimulationError, ValueError) as failure:
        print(f"cmfb: {failure}", file=sys.stderr)
        return 1

    for case in CASES:
        print(f"cm_error_{case}_mv = {1e3 * errors[case]:.6e}")
        print(f"swing_{case}_mv = {1e3 * swings[case]:.6e}")
    print(f"cm_error_mv = {1e3 * abs(error):.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
