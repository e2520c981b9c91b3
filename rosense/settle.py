import math

import numpy as np


class Unsettled(RuntimeError):
    pass


def check(samples: dict[str, np.ndarray], window_start: int, tolerance: dict[str, float], lookback: int = 16):
    """Spread of each signal over the lookback clocks before window_start, refused above its tolerance."""
    if lookback < 2:
        raise ValueError(f"lookback {lookback} is under two clocks")
    if window_start < lookback:
        raise Unsettled(f"window opens at clock {window_start}, before {lookback} clocks of history")
    if not tolerance:
        raise Unsettled("no signal to check")
    unchecked = sorted(set(samples) - set(tolerance))
    if unchecked:
        raise Unsettled(f"no tolerance for {', '.join(unchecked)}")

    spread = {}
    for name, limit in tolerance.items():
        if not (math.isfinite(limit) and limit > 0):
            raise ValueError(f"{name}: tolerance {limit} is not a positive number")
        if name not in samples:
            raise Unsettled(f"{name}: missing")
        values = np.asarray(samples[name], dtype=float)
        if values.ndim != 1 or len(values) < window_start:
            raise Unsettled(f"{name}: {values.size} samples, window opens at clock {window_start}")
        if not np.all(np.isfinite(values)):
            raise Unsettled(f"{name}: holds a non-finite value")

        recent = values[window_start - lookback:window_start]
        spread[name] = float(recent.max() - recent.min())
        if spread[name] > limit:
            raise Unsettled(f"{name}: moves {spread[name]:.3g} over the {lookback} clocks before clock "
                            f"{window_start}, tolerance {limit:.3g}")
    return spread
