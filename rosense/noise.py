import math
import os
import sys
from pathlib import Path

import numpy as np

from rosense.spice import SimulationError, read_figures, read_table

TABLE = "ota1_noise.txt"
VECTORS = ["input_density", "output_density"]
# The band's first bin for 4,096 outputs at 48 kS/s, and its edge.
BAND_HZ = (11.7, 24e3)
# Below about 100 Hz the continuous-time analysis loads the summing node with
# the gates' leakage conductance, and above 5 MHz the amplifier's own poles lift
# the input-referred spectrum, so the fit spans 200 Hz to 5 MHz and its 1/f part
# is integrated over the band.
FIT_HZ = (200, 5e6)
FIT_TOLERANCE = 0.03


def fit(frequency: np.ndarray, density: np.ndarray) -> tuple[float, float, float, float]:
    """Fit white + 1/f + 1/f^2 to an input-referred density in V/sqrt(Hz) over FIT_HZ.

    The 1/f^2 part is current noise into the summing node (gate and junction
    leakage, off switches), which the continuous-time analysis integrates on the
    summing node but the sampled integrator does not, so it is fitted and left
    out. Returns the white power density, the 1/f coefficient (V^2), the 1/f^2
    coefficient (V^2 Hz) and the largest relative error of the fitted density.
    """
    inside = (frequency >= FIT_HZ[0] * (1 - 1e-9)) & (frequency <= FIT_HZ[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 20:
        raise SimulationError(f"{np.count_nonzero(inside)} points between {FIT_HZ[0]} and {FIT_HZ[1]} Hz, need 20")
    if frequency[inside][0] > 2 * FIT_HZ[0] or frequency[inside][-1] < FIT_HZ[1] / 2:
        raise SimulationError("the spectrum does not span the fitted band")
    f = frequency[inside]
    power = density[inside] ** 2
    if np.any(power <= 0):
        raise SimulationError("the spectrum holds a zero or negative density")

    # relative least squares, so every decade weighs the same
    basis = np.vstack([np.ones_like(f), 1 / f, 1 / f ** 2]).T / power[:, None]
    (white, flicker, leakage), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    if not white > 0 or not flicker > 0:
        raise SimulationError(f"fit gives white {white:.3e} V^2/Hz and 1/f {flicker:.3e} V^2, both must be positive")
    model = white + flicker / f + leakage / f ** 2
    if np.any(model <= 0):
        raise SimulationError("the fitted spectrum turns negative")
    error = float(np.max(np.abs(np.sqrt(model / power) - 1)))
    if error > FIT_TOLERANCE:
        raise SimulationError(f"white + 1/f + 1/f^2 misses the spectrum by {100 * error:.1f} %")
    return float(white), float(flicker), float(leakage), error


def figures(frequency: np.ndarray, density: np.ndarray, factor: float) -> dict[str, float]:
    """Figures referred to the modulator input by factor (sampled capacitance over Cs)."""
    if not (math.isfinite(factor) and 1 <= factor <= 3):
        raise SimulationError(f"referral factor {factor} is not between 1 and 3")
    white, flicker, _, error = fit(frequency, density)
    flicker_input = math.sqrt(flicker * math.log(BAND_HZ[1] / BAND_HZ[0]))
    return {
        "white_nv": 1e9 * factor * math.sqrt(white),
        "corner_hz": flicker / white,
        "flicker_uv": 1e6 * factor * flicker_input,
        "flicker_input_uv": 1e6 * flicker_input,
        "white_input_nv": 1e9 * math.sqrt(white),
        "fit_error_pct": 100 * error,
    }


def main() -> int:
    directory = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        log = (directory / "run.log").read_text(errors="replace")
    except OSError as error:
        print(f"noise: cannot read {directory / 'run.log'}: {error.strerror}", file=sys.stderr)
        return 1
    try:
        printed = read_figures(log)
        if "referral_factor" not in printed:
            raise SimulationError("run.log gives no referral_factor")
        table = read_table(directory / TABLE, VECTORS)
        result = figures(table["time"], table["input_density"], printed["referral_factor"])
    except SimulationError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
