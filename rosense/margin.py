import math
import os
import sys
from pathlib import Path

from rosense.spice import SimulationError, read_figures


def worst(margins: dict[str, float]) -> tuple[str, float]:
    if not margins:
        raise ValueError("no margins")
    for name, value in margins.items():
        if not math.isfinite(value):
            raise ValueError(f"margin {name} is {value}")
    name = min(margins, key=margins.get)
    return name, margins[name]


def margins(figures: dict[str, float]) -> dict[str, float | str]:
    """The lower differential and common-mode margin of the two phases, and the phase of the former."""
    wanted = ["pm_phase1_deg", "pm_phase2_deg", "cm_pm_phase1_deg", "cm_pm_phase2_deg"]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise ValueError(f"lacks {', '.join(missing)}")
    phase, pm = worst({"1": figures["pm_phase1_deg"], "2": figures["pm_phase2_deg"]})
    _, cm_pm = worst({"1": figures["cm_pm_phase1_deg"], "2": figures["cm_pm_phase2_deg"]})
    return {"pm_deg": pm, "cm_pm_deg": cm_pm, "pm_worst_phase": phase}


def main() -> int:
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        figures = read_figures(log.read_text())
    except OSError as error:
        print(f"margin: cannot read {log}: {error.strerror}", file=sys.stderr)
        return 1
    except SimulationError as error:
        print(f"margin: {log}: {error}", file=sys.stderr)
        return 1

    try:
        result = margins(figures)
    except ValueError as error:
        print(f"margin: {log}: {error}", file=sys.stderr)
        return 1

    print(f"pm_deg = {result['pm_deg']:.6e}")
    print(f"cm_pm_deg = {result['cm_pm_deg']:.6e}")
    print(f"pm_worst_phase = {result['pm_worst_phase']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
