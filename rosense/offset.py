import math
import sys
from pathlib import Path

import numpy as np

from rosense.spice import SimulationError, read_figures

WANTED = ["offset_27c_uv", "change_0c_uv", "change_100c_uv", "referral_factor"]


def read_samples(directory, count: int) -> list[dict[str, float]]:
    """Every sample's figures from an ota1_offset run of signoff sim, samples 1 to count."""
    directory = Path(directory)
    if count < 2:
        raise SimulationError(f"{count} samples give no spread")
    found = sorted(directory.glob("*_sample_*"))
    if len(found) != count:
        raise SimulationError(f"{directory}: {len(found)} sample runs, expected {count}")
    samples = []
    for number in range(1, count + 1):
        matches = [path for path in found if path.name.endswith(f"_sample_{number}")]
        if len(matches) != 1:
            raise SimulationError(f"{directory}: no single run of sample {number}")
        log = matches[0] / "run.log"
        try:
            text = log.read_text(errors="replace")
        except OSError as error:
            raise SimulationError(f"cannot read {log}: {error.strerror}") from None
        try:
            figures = read_figures(text)
        except SimulationError as error:
            raise SimulationError(f"{log}: {error}") from None
        missing = [name for name in WANTED if name not in figures]
        if missing:
            raise SimulationError(f"{log} lacks {', '.join(missing)}")
        if not 1 <= figures["referral_factor"] <= 3:
            raise SimulationError(f"{log}: referral factor {figures['referral_factor']} is not between 1 and 3")
        samples.append({name: figures[name] for name in WANTED})
    return samples


def largest(values: list[float]) -> tuple[int, float]:
    """Index and signed value of the largest magnitude."""
    if not values:
        raise ValueError("no values")
    for value in values:
        if not math.isfinite(value):
            raise ValueError(f"value {value}")
    index = max(range(len(values)), key=lambda k: abs(values[k]))
    return index, values[index]


def summary(samples: list[dict[str, float]]) -> dict[str, float]:
    """Spread of the offset at 27 C and the largest changes, at ota1's input and at the modulator input."""
    at_input = np.array([sample["offset_27c_uv"] for sample in samples])
    factor = np.array([sample["referral_factor"] for sample in samples])
    referred = at_input * factor
    sigma = float(np.std(referred, ddof=1))
    mean = float(np.mean(referred))
    result = {
        "samples": len(samples),
        "ota1_sigma_uv": float(np.std(at_input, ddof=1)),
        "offset_mean_uv": mean,
        "offset_sigma_uv": sigma,
        "offset_3sigma_mv": 3e-3 * sigma,
        "offset_bound_mv": 1e-3 * (abs(mean) + 3 * sigma),
    }
    for temperature in ("0c", "100c"):
        changes = [sample[f"change_{temperature}_uv"] * sample["referral_factor"] for sample in samples]
        index, value = largest(changes)
        result[f"change_{temperature}_uv"] = value
        result[f"change_{temperature}_sample"] = index + 1
    return result


def main(arguments: list[str]) -> int:
    if len(arguments) != 2:
        print("usage: python3 -m rosense.offset RUNS_DIRECTORY SAMPLES", file=sys.stderr)
        return 2
    try:
        count = int(arguments[1])
        result = summary(read_samples(arguments[0], count))
    except (ValueError, SimulationError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6e}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
