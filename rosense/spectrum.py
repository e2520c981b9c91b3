import math
from dataclasses import dataclass

import numpy as np

# A bin-centred tone under a Hann window occupies its own bin and one on each side.
LEAKAGE = 1


class SpectrumError(ValueError):
    pass


@dataclass
class Range:
    signal_power: float
    tone_power: float
    noise_power: float
    dr_db: float


def powers(outputs) -> np.ndarray:
    """One-sided power of each bin from 0 to N/2, in the outputs' unit squared.

    The mean is removed first, so that an offset and its window leakage leave
    the band. The scale makes the bins sum to the variance of the record.
    """
    outputs = np.asarray(outputs, dtype=float)
    if outputs.ndim != 1 or len(outputs) < 64 or len(outputs) % 2:
        raise SpectrumError(f"expected an even record of at least 64 outputs, got shape {outputs.shape}")
    if not np.all(np.isfinite(outputs)):
        raise SpectrumError("the record holds a non-finite output")
    count = len(outputs)
    window = np.hanning(count + 1)[:-1]
    spectrum = np.fft.rfft((outputs - outputs.mean()) * window)
    power = np.abs(spectrum) ** 2 / (count * np.sum(window ** 2))
    power[1:-1] *= 2
    return power


def dynamic_range(outputs, signal_bin: int, tone_bin: int, first_bin: int, last_bin: int) -> Range:
    """Signal power against the band's noise, with the signal and tone bins and their leakage left out.

    The noise is scaled up by the share of the band's bins that were left out.
    """
    power = powers(outputs)
    half = len(power) - 1
    if not 1 <= first_bin < last_bin <= half:
        raise SpectrumError(f"band of bins {first_bin} to {last_bin} lies outside 1 to {half}")
    for name, index in (("signal", signal_bin), ("tone", tone_bin)):
        if not first_bin + LEAKAGE <= index <= last_bin - LEAKAGE:
            raise SpectrumError(f"{name} bin {index} and its leakage do not lie inside the band")
    if abs(signal_bin - tone_bin) <= 2 * LEAKAGE:
        raise SpectrumError(f"signal bin {signal_bin} and tone bin {tone_bin} overlap")

    band = np.zeros(len(power), dtype=bool)
    band[first_bin:last_bin + 1] = True
    counted = band.copy()
    signal = slice(signal_bin - LEAKAGE, signal_bin + LEAKAGE + 1)
    tone = slice(tone_bin - LEAKAGE, tone_bin + LEAKAGE + 1)
    counted[signal] = False
    counted[tone] = False
    noise = power[counted].sum() * band.sum() / counted.sum()
    signal_power = power[signal].sum()
    if not noise > 0 or not signal_power > 0:
        raise SpectrumError(f"signal power {signal_power:.3e} or noise power {noise:.3e} is not positive")
    return Range(float(signal_power), float(power[tone].sum()), float(noise),
                 10 * math.log10(signal_power / noise))
