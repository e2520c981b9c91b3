import argparse
import csv
import json
import re
import shutil
import statistics
import sys
import tomllib
from pathlib import Path

from rosense.spice import SimulationError, read_figures

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ["rosense", "integrator1"]
LOGS = ["command.log", "run.log", "post.log"]
FULL_SCALE_INPUT_MV = 45.0
# benches whose figures come from the real-number model, with its parameters from block runs
MODEL_BENCHES = {"dr"}

PINS = [
    ("vdd", "supply", "1.08 to 1.32 V core supply"),
    ("vss", "supply", "ground, the sense resistor's low side"),
    ("clk", "input", "3.072 MHz clock, CMOS levels"),
    ("vinp, vinn", "analog input", "sense resistor drop, ±50 mV differential, common mode 0 to 0.1 V"),
    ("vref", "analog input", "0.1 V reference, giving a DAC full scale of ±80 mV"),
    ("trim6 to trim0", "input", "signed trim code, trim6 the sign and trim5 to trim0 the magnitude"),
    ("test", "input", "high during production trim: the input is isolated and shorted"),
    ("bs", "output", "modulator bitstream, valid on the falling edge of clk"),
    ("rst_n", "input (sinc3)", "asynchronous reset, active low"),
    ("dout[19:0]", "output (sinc3)", "two's-complement output at 48 kS/s, ±2^18 at the DAC full scale"),
    ("valid", "output (sinc3)", "high for one clock when dout has changed, once every 64 clocks"),
]


# RECORD
def collect_figures(spec: Path) -> list[tuple[str, str, str, float]]:
    """Every figure that a run printed, as (bench, where, name, value)."""
    rows = []
    for folder in sorted(path.parent for path in spec.glob("*/*/run.log.cmd")) + \
            sorted(path.parent for path in spec.glob("*/*/command.log")):
        bench, where = folder.parent.name, folder.name
        for log in LOGS:
            path = folder / log
            if path.exists():
                for name, value in read_figures(path.read_text(errors="replace")).items():
                    # each code's figures are kept for the trim plot's one run only
                    if not name.startswith("code_") or where in ("tt", "tt_sample_1"):
                        rows.append((bench, where, name, value))
    return sorted(set(rows))


def record(build: Path, runs: Path, label: str) -> None:
    for config in CONFIGS:
        source = build / config
        report = json.loads((source / "report.json").read_text())
        target = runs / config
        if target.exists():
            shutil.rmtree(target)
        target.mkdir(parents=True)
        for name in ("values.csv", "table.md"):
            shutil.copy(source / "spec" / name, target / name)
        with open(target / "figures.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["bench", "where", "name", "value"])
            writer.writerows(collect_figures(source / "spec"))
        for curve in sorted((source / "spec" / "ota1_ac").glob("*/loop_gain.txt")):
            shutil.copy(curve, target / f"loop_gain_{curve.parent.name}.txt")
        (target / "run.txt").write_text(f"{label}\n{report['verdict']}\n"
                                        "Recorded by `make datasheet RUN=... LABEL=...` (rosense/datasheet.py) from that run's build/signoff.\n")


# READ
def read_values(path: Path) -> list[dict]:
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    for row in rows:
        if set(row) != {"row", "where", "value", "unit", "netlist"}:
            raise SimulationError(f"{path}: unexpected columns {sorted(row)}")
        row["value"] = float(row["value"])
    return rows


def read_statuses(path: Path) -> dict[str, str]:
    """The status of each row of signoff's table, by the row's about text or name."""
    statuses = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise SimulationError(f"{path}: garbled table line: {line}")
        statuses[cells[0]] = cells[7]
    return statuses


def read_figure_table(path: Path) -> list[tuple[str, str, str, float]]:
    with open(path, newline="") as handle:
        return [(row["bench"], row["where"], row["name"], float(row["value"])) for row in csv.DictReader(handle)]


def summary(values: list[float], typical: list[float]) -> tuple[float, float | None, float]:
    """Least, typical (the median at tt) and greatest of a row's figures."""
    if not values:
        raise SimulationError("a row with no figures has no summary")
    return min(values), statistics.median(typical) if typical else None, max(values)


def gain_errors(figures: list[tuple[str, str, str, float]]) -> dict[str, float]:
    """Gain error before trim in percent, from the dc outputs at -45 and +45 mV of each corner."""
    outputs = {}
    for bench, where, name, value in figures:
        match = re.fullmatch(r"(\w+)_vin_(-?[\d.]+)", where)
        if bench == "dc" and name == "output_mv" and match:
            outputs[(match.group(1), round(float(match.group(2)) * 1e3, 6))] = value
    errors = {}
    for corner in sorted({corner for corner, _ in outputs}):
        high, low = outputs.get((corner, FULL_SCALE_INPUT_MV)), outputs.get((corner, -FULL_SCALE_INPUT_MV))
        if high is not None and low is not None:
            errors[corner] = ((high - low) / (2 * FULL_SCALE_INPUT_MV) - 1) * 100
    return errors


# PLOTS
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def finish(plt, figure, path: Path) -> bool:
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return True


def plot_output(figures, path: Path) -> bool:
    plt = pyplot()

    points = {}
    for bench, where, name, value in figures:
        match = re.fullmatch(r"(\w+)_vin_(-?[\d.]+)", where)
        if bench == "dc" and name in ("output_mv", "error_mv") and match:
            key = (match.group(1), float(match.group(2)) * 1e3)
            points.setdefault(key, {})[name] = value
    corners = sorted({corner for corner, _ in points})
    if not corners:
        return False
    figure, (output, error) = plt.subplots(2, 1, figsize=(5, 4.5), dpi=100, sharex=True)
    for corner in corners:
        series = sorted((vin, found) for (name, vin), found in points.items() if name == corner and len(found) == 2)
        output.plot([vin for vin, _ in series], [found["output_mv"] for _, found in series], "o-", label=corner)
        error.plot([vin for vin, _ in series], [1e3 * found["error_mv"] for _, found in series], "o-")
    output.set_ylabel("decimated output (mV)")
    error.set_ylabel("|output - input| (µV)")
    error.set_xlabel("DC input (mV)")
    output.legend(fontsize=8)
    for axis in (output, error):
        axis.grid(True, alpha=0.3)
    return finish(plt, figure, path)


def plot_trim(figures, path: Path) -> bool:
    plt = pyplot()

    codes = {}
    for bench, where, name, value in figures:
        match = re.fullmatch(r"code_(negative_)?(\d+)_(high|low)_first_uv", name)
        if bench == "trim_dac" and where == "tt" and match:
            code = -int(match.group(2)) if match.group(1) else int(match.group(2))
            codes.setdefault(code, []).append(value)
    if not codes:
        return False
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    order = sorted(codes)
    axis.plot(order, [1e-3 * statistics.mean(codes[code]) for code in order], ".-")
    axis.set_xlabel("trim code")
    axis.set_ylabel("input-referred offset (mV)")
    axis.grid(True, alpha=0.3)
    return finish(plt, figure, path)


def plot_loop_gain(curves: dict[str, Path], path: Path) -> bool:
    plt = pyplot()
    import numpy as np

    if not curves:
        return False
    figure, (magnitude, lead) = plt.subplots(2, 1, figsize=(5, 4.5), dpi=100, sharex=True)
    for corner, curve in sorted(curves.items()):
        data = np.loadtxt(curve)
        if data.ndim != 2 or data.shape[1] != 8:
            raise SimulationError(f"{curve}: expected four frequency and value pairs")
        keep = data[:, 0] >= 1e3
        for column, style, phase in ((1, "-", 1), (5, "--", 2)):
            magnitude.semilogx(data[keep, 0], data[keep, column], style, label=f"{corner}, phase {phase}")
            lead.semilogx(data[keep, 0], data[keep, column + 2], style)
    magnitude.axhline(0, color="black", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.legend(fontsize=7)
    lead.set_ylabel("phase margin at f (deg)")
    lead.set_xlabel("frequency (Hz)")
    for axis in (magnitude, lead):
        axis.grid(True, alpha=0.3)
    return finish(plt, figure, path)


# DATASHEET
def fmt(value: float | None) -> str:
    return "" if value is None else f"{value:.4g}"


def limit_text(spec: dict) -> str:
    parts = []
    if "min" in spec:
        parts.append(f"≥ {spec['min']}")
    if "max" in spec:
        parts.append(f"≤ {spec['max']}")
    return " and ".join(parts) + (f" {spec['unit']}" if spec.get("unit") else "")


def drawn_cells(config: dict, bench: str) -> list[str]:
    """The cells of a bench that the configuration simulates from their extracted layout."""
    drawn = {cell["name"] for cell in config.get("cell", []) if "layout" in cell}
    for entry in config.get("bench", []):
        if entry["name"] == bench:
            cells = entry.get("cell", [])
            return [cell for cell in ([cells] if isinstance(cells, str) else cells) if cell in drawn]
    return []


def view(netlists: set[str], name: str, drawn: list[str] = (), bench: str = "") -> str:
    """signoff calls a run schematic when any of its cells is, so the drawn cells are named beside it."""
    netlists = set(netlists)
    if bench in MODEL_BENCHES and netlists:
        blocks = f"extracted {', '.join(drawn)} and schematic" if drawn else "schematic"
        netlists = {f"model, from block runs on the {blocks}"}
    elif drawn and "schematic" in netlists:
        netlists.discard("schematic")
        netlists.add(f"extracted {', '.join(drawn)}, schematic of the other blocks")
    text = ", ".join(sorted(netlists)) if netlists else ""
    if name.endswith("flicker"):
        text += ", estimate from .noise"
    return text


def results_rows(runs: Path) -> list[list[str]]:
    rows = []
    for config in CONFIGS:
        folder = runs / config
        limits = tomllib.loads((ROOT / "signoff" / f"{config}.limits.toml").read_text())
        own = tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())
        values = read_values(folder / "values.csv")
        statuses = read_statuses(folder / "table.md")
        label = (folder / "run.txt").read_text().splitlines()[0]
        for spec in limits.get("spec", []) + own.get("spec", []):
            mine = [row for row in values if row["row"] == spec["name"]]
            status = statuses.get(spec.get("about", spec["name"]), statuses.get(spec["name"]))
            if status is None:
                raise SimulationError(f"{folder / 'table.md'}: no row for {spec['name']}")
            bench = spec["figure"].split(".")[0]
            netlists = {row["netlist"] for row in mine}
            pairs = [(row["where"], row["value"]) for row in mine]
            if not pairs:
                # signoff lists no figure for a row with a run that failed, so the
                # datasheet shows what the runs that finished printed
                bench, name = spec["figure"].split(".", 1)
                corners = spec.get("corners", [corner["name"] for corner in limits["corner"]])
                pairs = [(where, value) for b, where, n, value in read_figure_table(folder / "figures.csv")
                         if b == bench and n == name and where.split("_")[0] in corners]
                netlists = {"runs that finished"} if pairs else set()
            if pairs:
                least, typical, greatest = summary([value for _, value in pairs],
                                                   [value for where, value in pairs if where.startswith("tt")])
            else:
                least = typical = greatest = None
            rows.append([f"{spec['name']} ({config})", limit_text(spec), fmt(least), fmt(typical), fmt(greatest),
                         status, view(netlists, spec["name"], drawn_cells(own, bench), bench), label])
    # a row judged in both configurations is shown with its two views side by side
    order = [row[0].split(" ")[0] for row in rows]
    return sorted(rows, key=lambda row: order.index(row[0].split(" ")[0]))


def render(runs: Path, out: Path) -> None:
    pictures = out.parent / "datasheet"
    pictures.mkdir(parents=True, exist_ok=True)
    figures = read_figure_table(runs / "rosense" / "figures.csv")
    core = read_figure_table(runs / "integrator1" / "figures.csv")
    lines = ["# rosense datasheet", "",
             "rosense digitizes the drop across a core rail's low-side sense resistor, ±50 mV at an input common mode of 0 to 0.1 V, "
             "from a 1.2 V supply at 0 to 100 C. It is a second-order, single-bit, switched-capacitor delta-sigma modulator on IHP SG13G2, "
             "clocked at 3.072 MHz, with a signed 7-bit trim DAC that cancels the offset at production test, and a sinc3 decimator "
             "that outputs 20-bit words at 48 kS/s.", "",
             "This file is written by `make datasheet` (rosense/datasheet.py) from the runs recorded under runs/. "
             "Do not edit it by hand.", "",
             "## Pins", "", "| pin | kind | function |", "|---|---|---|"]
    lines += [f"| {pin} | {kind} | {text} |" for pin, kind, text in PINS]
    lines += ["", "## Results", "",
              "Least, typical and greatest are taken over the corners and mismatch samples that each row is judged at, and typical is the median at tt. "
              "Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 100 C, passives bcs). "
              "The status is signoff's. A row not met stands in signoff/pending with its reason.", "",
              "| row | limit | least | typical | greatest | status | view | run |", "|---|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(row) + " |" for row in results_rows(runs)]
    errors = gain_errors(figures)
    lines += ["", "## Gain error before trim", "",
              "The gain error is the slope of the decimated output between −45 and +45 mV against 1, from the dc runs of the run above. It is reported, not bound.", "",
              "| corner | gain error (%) |", "|---|---|"]
    lines += [f"| {corner} | {error:+.3f} |" for corner, error in errors.items()] or ["| none | no corner has both outputs |"]
    lines += ["", "## Curves", ""]
    curves = [
        ("output.png", plot_output(figures, pictures / "output.png"), "Decimated output and its error against DC input, whole modulator"),
        ("trim.png", plot_trim(core, pictures / "trim.png"), "Trim transfer of integrator1 alone, extracted, tt"),
        ("loop_gain.png", plot_loop_gain({path.stem.split("_")[-1]: path for path in (runs / "rosense").glob("loop_gain_*.txt")},
                                         pictures / "loop_gain.png"), "ota1 loop gain in both phase networks"),
    ]
    for name, made, caption in curves:
        lines.append(f"![{caption}](datasheet/{name})" if made else f"{caption}: not in the recorded run.")
        lines.append("")
    for name, caption in (("model_spectrum.png", "5 kHz, −30 dBFS spectrum, model"), ("model_snr.png", "SNR against level, model")):
        lines.append(f"![{caption}]({name})" if (out.parent / name).exists() else f"{caption}: the model is not built.")
        lines.append("")
    lines += ["![integrator1 layout](integrator1_layout.png)", ""]
    out.write_text("\n".join(lines))


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="rosense.datasheet")
    commands = parser.add_subparsers(dest="command", required=True)
    keep = commands.add_parser("record")
    keep.add_argument("build", type=Path)
    keep.add_argument("runs", type=Path)
    keep.add_argument("label")
    write = commands.add_parser("render")
    write.add_argument("runs", type=Path)
    write.add_argument("out", type=Path)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "record":
            record(arguments.build, arguments.runs, arguments.label)
        else:
            render(arguments.runs, arguments.out)
    except (SimulationError, OSError, KeyError, ValueError) as problem:
        print(f"datasheet: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
