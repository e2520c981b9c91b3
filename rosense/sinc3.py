import numpy as np

from rosense.spice import SimulationError

DECIMATION = 64
TAPS = 3 * DECIMATION - 2
WINDOW = 256


def weights() -> np.ndarray:
    boxcar = np.ones(DECIMATION)
    taps = np.convolve(np.convolve(boxcar, boxcar), boxcar)
    return taps / taps.sum()


def decode(bits, full_scale) -> float:
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) != WINDOW:
        raise ValueError(f"expected {WINDOW} bits, got shape {bits.shape}")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    levels = 2.0 * bits[-TAPS:] - 1.0
    return float(full_scale * np.dot(weights(), levels))


def crossings(time: np.ndarray, signal: np.ndarray, threshold: float, direction: str) -> np.ndarray:
    """Interpolated times at which signal crosses threshold: "rising", "falling" or "both"."""
    above = signal >= threshold
    changes = above[1:] != above[:-1]
    if direction == "rising":
        changes &= above[1:]
    elif direction == "falling":
        changes &= above[:-1]
    elif direction != "both":
        raise ValueError(f"no crossing direction {direction}")
    found = np.nonzero(changes)[0]
    fraction = (threshold - signal[found]) / (signal[found + 1] - signal[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def clock_samples(time, clk, signal, threshold) -> np.ndarray:
    """Value of signal at each falling crossing of clk through threshold."""
    time = np.asarray(time, dtype=float)
    clk = np.asarray(clk, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not (time.ndim == clk.ndim == signal.ndim == 1) or not (len(time) == len(clk) == len(signal)):
        raise SimulationError("time, clk and signal differ in shape")
    if len(time) < 2:
        raise SimulationError("too few points to find a clock edge")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(clk)) and np.all(np.isfinite(signal))):
        raise SimulationError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise SimulationError("time does not increase")

    return np.interp(crossings(time, clk, threshold, "falling"), time, signal)


def bits(time, clk, bs, vdd) -> np.ndarray:
    levels = clock_samples(time, clk, bs, vdd / 2)
    undecided = np.nonzero((levels > 0.1 * vdd) & (levels < 0.9 * vdd))[0]
    if len(undecided):
        first = undecided[0]
        raise SimulationError(f"bs undecided at clock {first}: {levels[first]:.3f} V")
    return (levels > vdd / 2).astype(int)
