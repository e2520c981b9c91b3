import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "rosense.limits.toml"
ROW = "function_typ"
WAITING = "model_agreement"
CORNER = "tt"
RUN = re.compile(r"^(\w+) (\w+) vin=(\S+): (.*)$")


class Unreadable(RuntimeError):
    pass


def limit(path=LIMITS) -> tuple[str, str, float, list[float]]:
    """Bench, figure, maximum and inputs of the typical function row."""
    try:
        rows = tomllib.loads(Path(path).read_text())["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as failure:
        raise Unreadable(f"{path}: {failure}") from None
    for row in rows:
        if row.get("name") == ROW:
            bench, figure = row["figure"].split(".")
            return bench, figure, float(row["max"]), [float(vin) for vin in row["at"]["vin"]]
    raise Unreadable(f"{path}: no row {ROW}")


def figures(text: str, bench: str, figure: str) -> dict[float, float]:
    """The figure that signoff sim printed for each input of the bench at the typical corner."""
    found = {}
    for line in text.splitlines():
        match = RUN.match(line.strip())
        if not match or match.group(1) != bench or match.group(2) != CORNER:
            continue
        try:
            vin = float(match.group(3))
        except ValueError:
            raise Unreadable(f"input {match.group(3)} is not a number: {line.strip()}") from None
        values = dict(item.split("=", 1) for item in match.group(4).split(", ") if "=" in item)
        if figure not in values:
            continue
        try:
            value = float(values[figure])
        except ValueError:
            raise Unreadable(f"{figure} at vin {vin} is not a number: {values[figure]}") from None
        if not math.isfinite(value):
            raise Unreadable(f"{figure} at vin {vin} is {value}")
        found[vin] = value
    return found


def judge(found: dict[float, float], maximum: float, inputs: list[float]) -> tuple[bool, list[str]]:
    lines = []
    worst = None
    met = True
    for vin in inputs:
        value = next((value for key, value in found.items() if abs(key - vin) < 1e-9), None)
        if value is None:
            lines.append(f"  vin {1e3 * vin:+.0f} mV: no figure, the run failed or did not finish")
            met = False
            continue
        over = value > maximum
        met = met and not over
        lines.append(f"  vin {1e3 * vin:+.0f} mV: error {value:.4f} mV{'  over the limit' if over else ''}")
        if worst is None or value > worst[1]:
            worst = (vin, value)
    if met:
        lines.append(f"{ROW} met: largest error {worst[1]:.4f} mV at {1e3 * worst[0]:+.0f} mV, "
                     f"limit {maximum:g} mV.")
    else:
        lines.append(f"{ROW} NOT MET: every input needs an error of at most {maximum:g} mV.")
    lines.append(f"{WAITING} is not judged here: signoff sim judges it on the same runs, "
                 "from the real-number model's output at each input.")
    return met, lines


def main() -> int:
    if len(sys.argv) != 2:
        print("usage: python3 -m rosense.typical SIM_LOG", file=sys.stderr)
        return 2
    try:
        bench, figure, maximum, inputs = limit()
        found = figures(Path(sys.argv[1]).read_text(errors="replace"), bench, figure)
    except (OSError, Unreadable) as failure:
        print(f"{ROW} NOT MET: {failure}", file=sys.stderr)
        return 1
    met, lines = judge(found, maximum, inputs)
    print("\n".join(lines))
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
