import os
import sys
from pathlib import Path

import numpy as np

from rosense.sinc3 import crossings
from rosense.spice import SimulationError, read_table

TABLE = "edges.txt"
# in the order of the clock_phases bench's wrdata line
VECTORS = [
    "v(clk)", "v(vdd)", "v(xphases.clk_b)", "v(xphases.start1_b)", "v(xphases.head1s)", "v(p1e)", "v(p1e_b)",
    "v(xphases.lead1)", "v(xphases.late1)", "v(xphases.late1_s)", "v(p1_b)", "v(p1)", "v(xphases.delay1)",
    "v(xphases.free2)", "v(xphases.start2_b)", "v(xphases.head2s)", "v(p2e)", "v(p2e_b)", "v(xphases.lead2)",
    "v(xphases.late2)", "v(xphases.late2_s)", "v(p2_b)", "v(p2)", "v(xphases.delay2)", "v(xphases.free1)",
    "v(dac_a)", "v(dac_b)", "v(xphases.gapp1)", "v(xphases.gapp2)", "v(xphases.ready)", "v(xphases.gap_b)",
    "v(gap)"
]

# The first clock edges fall in the start-up of the supply and the bias.
SKIP_EDGES = 6


def latest_edges(table: dict) -> dict[str, float]:
    """Each node's latest crossing of mid-supply after the clock edge before it, in s."""
    time = table["time"]
    level = table["v(vdd)"][-1] / 2
    edges = crossings(time, table["v(clk)"], level, "both")
    if len(edges) <= SKIP_EDGES + 2:
        raise SimulationError(f"{len(edges)} clock edges, too few to measure")
    first = edges[SKIP_EDGES]
    latest = {}
    for name, values in table.items():
        if name in ("time", "v(clk)", "v(vdd)"):
            continue
        times = crossings(time, values, level, "both")
        times = times[(times >= first) & (times < edges[-1])]
        if len(times):
            before = edges[np.searchsorted(edges, times, side="right") - 1]
            latest[name] = float(np.max(times - before))
    if not latest:
        raise SimulationError("no internal node crosses mid-supply")
    return latest


def main() -> int:
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / TABLE
    try:
        latest = latest_edges(read_table(path, VECTORS))
    except (SimulationError, ValueError) as failure:
        print(f"edges: {failure}", file=sys.stderr)
        return 1
    node = max(latest, key=latest.get)
    print(f"latest_edge_ns = {1e9 * latest[node]:.3f}")
    print(f"latest node {node}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
