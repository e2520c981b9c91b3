import math
import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


FIGURE = re.compile(r"^\s*([A-Za-z_][\w.()\[\]]*)\s*=\s*(\S+)(.*)$")
ANNOTATION = re.compile(r"^(\s+[A-Za-z_]\w*\s*=\s*\S+)*\s*$")

# ngspice reports failures in the log as well as, or instead of, a non-zero exit.
# The word "error" alone counts, so figure names like error_mv are safe but a
# deck title or echo must not use the bare word.
FAILURES = [
    re.compile(r"\berrors?\b(?!\s*=)", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation interrupted", re.IGNORECASE),
    re.compile(r"doAnalyses", re.IGNORECASE),
    re.compile(r"run simulation\(s\) aborted", re.IGNORECASE),
]


def read_figures(text: str) -> dict[str, float]:
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, value, rest = match.groups()

        # measure lines may carry trailing "targ= .. trig= .." annotations
        if not ANNOTATION.match(rest):
            raise SimulationError(f"line {number}: garbled figure line: {line.strip()}")
        try:
            figures[name] = float(value)
        except ValueError:
            raise SimulationError(f"line {number}: figure {name} has no number: {value}") from None
        if not math.isfinite(figures[name]):
            raise SimulationError(f"line {number}: figure {name} is {value}")
    return figures


COST = {
    "seconds": re.compile(r"^ngspice CPU seconds = (\S+)", re.MULTILINE),
    "points": re.compile(r"^Accepted timepoints = (\S+)", re.MULTILINE),
    "iterations": re.compile(r"^Transient iterations = (\S+)", re.MULTILINE),
}


def read_cost(text: str) -> dict[str, float]:
    """ngspice's CPU seconds, and the transient's accepted points and iterations."""
    cost = {}
    for name, pattern in COST.items():
        found = pattern.findall(text)
        if len(found) != 1:
            raise SimulationError(f"{len(found)} lines give the transient's {name}, expected one")
        try:
            cost[name] = float(found[0])
        except ValueError:
            raise SimulationError(f"the transient's {name} is not a number: {found[0]}") from None
        if not math.isfinite(cost[name]) or cost[name] <= 0:
            raise SimulationError(f"the transient's {name} is {found[0]}")
    return cost


def read_table(path, names: list[str]) -> dict[str, np.ndarray]:
    """Read a wrdata file whose columns alternate time and value, one pair per name."""
    path = Path(path)
    if not names:
        raise SimulationError("no vector names given")
    if not path.is_file():
        raise SimulationError(f"{path}: missing")

    columns = 2 * len(names)
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise SimulationError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SimulationError(f"{path}:{number}: non-numeric field") from None
    if not rows:
        raise SimulationError(f"{path}: empty")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: non-finite value")
    time = data[:, 0]
    for k in range(1, len(names)):
        if not np.array_equal(data[:, 2 * k], time):
            raise SimulationError(f"{path}: time column of {names[k]} disagrees")
    # wrdata prints nine digits unless the deck sets numdgt=15, and with nine
    # the sub-picosecond steps late in a long run read as repeated times
    if len(time) > 1 and np.any(np.diff(time) <= 0):
        raise SimulationError(f"{path}: time does not increase")

    table = {"time": time}
    for k, name in enumerate(names):
        table[name] = data[:, 2 * k + 1]
    return table


def run(deck_path, workdir, log_path, timeout_s=3600) -> str:
    """Run ngspice on one deck and append the CPU seconds its process used to the log."""
    deck_path = Path(deck_path).resolve()
    log_path = Path(log_path).resolve()
    if not deck_path.is_file():
        raise SimulationError(f"{deck_path}: missing")

    try:
        with open(log_path, "w") as log:
            process = subprocess.Popen(["ngspice", "-b", str(deck_path)], cwd=workdir,
                                       stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    except OSError as error:
        raise SimulationError(f"{deck_path.name}: ngspice did not start: {error}") from None
    # wait4 gives this child's own CPU time, which side-by-side runs would mix
    deadline = time.monotonic() + timeout_s
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            break
        if time.monotonic() > deadline:
            process.kill()
            os.wait4(process.pid, 0)
            raise SimulationError(f"{deck_path.name}: no result after {timeout_s} s")
        time.sleep(0.2)
    process.returncode = os.waitstatus_to_exitcode(status)
    with open(log_path, "a") as log:
        log.write(f"\nngspice CPU seconds = {usage.ru_utime + usage.ru_stime:.3f}\n")

    text = log_path.read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"{deck_path.name}: ngspice exited with {process.returncode}, see {log_path}")
    for pattern in FAILURES:
        match = pattern.search(text)
        if match:
            raise SimulationError(f"{deck_path.name}: log reports '{match.group(0)}', see {log_path}")
    return text


def bench_deck(bench: str, header: str, netlist: str, extra: list[str] = ()) -> str:
    """A plain bench deck with the corner's header and cells, and lines added before .endc."""
    text = (ROOT / "benches" / bench).read_text()
    title, _, body = text.partition("\n")
    if ".endc" not in body:
        raise SimulationError(f"{bench} has no .endc")
    body = body.replace(".endc", "\n".join([*extra, ".endc"]), 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"
