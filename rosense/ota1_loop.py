import os
import re
import sys
from pathlib import Path

from rosense import margin, spice
from rosense.fingers import is_mos

BENCH = "ota1_loop.sp"
CELL = "integrator1"
OPENED = "integrator1_open"
PORTS = ["vdd", "vss", "vinp", "vinn", "vref", "test", "trim6", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0",
         "p1", "p1_b", "p1e", "p2", "p2_b", "p2e", "dac_a", "dac_b", "gap", "ib1", "vcmi", "vcmo", "outp", "outn"]

# NETS OF THE FLAT CORE
# Magic names a net inside an instance by the instance path joined with "_",
# and the flattened schematic is named the same way.
SUMMING = {"sump": "loop_gatep", "sumn": "loop_gaten"}
TAIL = "xamp_xcore_tail"
CONTROL = "xamp_feedback"
CONTROL_GATE = "loop_control"
CONTROL_GATES = 2
# inner nets that the bench probes or gives a DC path
PROBED = ["xamp_reference", "bottomp", "bottomn"]
EXTRA_PORTS = ["sump", "sumn", "loop_gatep", "loop_gaten", CONTROL, CONTROL_GATE, *PROBED]

PARAMETER = re.compile(r"^[A-Za-z_]\w*=")
FIGURES = ["gain_db", "vout_cm", "vout_diff_mv", "crossover_phase1_mhz", "crossover_phase2_mhz",
           "crossover_cm_phase1_mhz", "crossover_cm_phase2_mhz", "pm_phase1_deg", "pm_phase2_deg", "cm_pm_phase1_deg", "cm_pm_phase2_deg"]


class NetlistError(ValueError):
    pass


def logical_lines(text: str) -> list[str]:
    """Lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = re.sub(r"\s\$.*$", "", line).rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {stripped}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuits(text: str) -> dict[str, tuple[list[str], list[str]]]:
    """Ports and element lines of every subcircuit defined in the text, by lower-case name."""
    found = {}
    current = None
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {fields[1:2]}")
            if len(fields) < 2:
                raise NetlistError("a .subckt without a name")
            name = fields[1].lower()
            if any(PARAMETER.match(field) for field in fields[2:]):
                raise NetlistError(f"subcircuit {name} takes parameters, which are not read")
            current = name
            body = (fields[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            # signoff's netlist repeats a listed cell's subcircuits, which is harmless only if the copies agree
            if current in found and found[current] != body:
                raise NetlistError(f"subcircuit {current} is defined twice, differently")
            found[current] = body
            current = None
        elif current is not None:
            if keyword.startswith("."):
                raise NetlistError(f"{keyword} inside subcircuit {current} is not read")
            body[1].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return found


def instance_nodes(fields: list[str]) -> tuple[list[str], str, list[str]]:
    """Nodes, subcircuit name and parameters of an X line."""
    end = len(fields)
    while end > 1 and PARAMETER.match(fields[end - 1]):
        end -= 1
    if end < 3:
        raise NetlistError(f"instance without nodes: {' '.join(fields)}")
    return fields[1:end - 1], fields[end - 1], fields[end:]


def flatten(name: str, defined: dict, prefix: str = "", nets: dict | None = None) -> list[str]:
    """The element lines of one subcircuit, every instance of another defined one expanded.

    An inner net or device of instance xamp is renamed xamp_NAME, as Magic names
    it, and a port takes its net in the instance above.
    """
    ports, lines = defined[name]
    nets = nets if nets is not None else {port: port for port in ports}

    def net(node):
        if node == "0":
            return node
        return nets.get(node, prefix + node)

    flat = []
    for line in lines:
        fields = line.split()
        kind = fields[0][0].lower()
        if kind == "x":
            nodes, model, parameters = instance_nodes(fields)
            if model.lower() in defined:
                inner_ports = defined[model.lower()][0]
                if parameters:
                    raise NetlistError(f"parameters on an instance of {model} are not read: {line}")
                if len(nodes) != len(inner_ports):
                    raise NetlistError(f"{fields[0]} gives {len(nodes)} nodes to {model}, which has {len(inner_ports)}")
                mapping = {port: net(node) for port, node in zip(inner_ports, nodes)}
                flat += flatten(model.lower(), defined, f"{prefix}{fields[0].lower()}_", mapping)
            else:
                flat.append(" ".join([prefix + fields[0], *map(net, nodes), model, *parameters]))
        elif kind in "rcl":
            if len(fields) < 4:
                raise NetlistError(f"short two-terminal line: {line}")
            flat.append(" ".join([prefix + fields[0], net(fields[1]), net(fields[2]), *fields[3:]]))
        else:
            raise NetlistError(f"element {fields[0]} of subcircuit {name} is not read")
    return flat


def open_loops(text: str) -> str:
    """integrator1 flat, with ota1's input pair gates and its core's control gates on nets of their own.

    The new subcircuit appends the summing nodes, the pair's new gate nets, the
    CMFB control, the core's new control net and the probed nets to the ports.
    """
    defined = subcircuits(text)
    if CELL not in defined:
        raise NetlistError(f"no subcircuit {CELL}")
    ports = defined[CELL][0]
    if [port.lower() for port in ports] != PORTS:
        raise NetlistError(f"{CELL} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    lines = flatten(CELL, defined)
    names = {field for line in lines for field in line.split()[1:]}
    for new in [*SUMMING.values(), CONTROL_GATE]:
        if new in names:
            raise NetlistError(f"{new} is already a net of {CELL}")

    pair = {summing: [] for summing in SUMMING}
    control = []
    opened = []
    for line in lines:
        if not is_mos(line):
            opened.append(line)
            continue
        fields = line.split()
        gate, source = fields[2], fields[3]
        if gate in SUMMING and source == TAIL:
            pair[gate].append(len(opened))
            fields[2] = SUMMING[gate]
        elif gate == CONTROL:
            control.append(len(opened))
            fields[2] = CONTROL_GATE
        opened.append(" ".join(fields))

    for summing, found in pair.items():
        if len(found) != 1:
            raise NetlistError(f"{len(found)} MOS with gate {summing} and source {TAIL}, expected one")
    if len(control) != CONTROL_GATES:
        raise NetlistError(f"{len(control)} MOS with gate {CONTROL}, expected {CONTROL_GATES}")
    moved = {index for found in pair.values() for index in found} | set(control)
    left = {field for index, line in enumerate(opened) if index not in moved for field in line.split()[1:]}
    for old in [*SUMMING, CONTROL]:
        if old not in left:
            raise NetlistError(f"nothing but the moved gates is on {old}")
    for probed in PROBED:
        if probed not in left:
            raise NetlistError(f"no net {probed} in {CELL}")

    header = f".subckt {OPENED} {' '.join(PORTS)} {' '.join(EXTRA_PORTS)}"
    return "\n".join([header, *opened, f".ends {OPENED}"]) + "\n"


def run(workdir: Path, header: str, netlist: str) -> dict[str, float]:
    """Write the opened core, simulate the bench on it and return its figures."""
    opened = workdir / f"{OPENED}.sp"
    opened.write_text(open_loops(Path(netlist).read_text()))
    deck = workdir / BENCH
    deck.write_text(spice.bench_deck(BENCH, header, str(opened.resolve())))
    figures = spice.read_figures(spice.run(deck, workdir, workdir / "ota1_loop.log"))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise spice.SimulationError(f"the bench gives no {', '.join(missing)}")
    return figures


def main() -> int:
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as failure:
        print(f"ota1_loop: environment lacks {failure}", file=sys.stderr)
        return 1
    try:
        figures = run(workdir, header, netlist)
        worst = margin.margins(figures)
    except (NetlistError, spice.SimulationError, OSError, ValueError) as failure:
        print(f"ota1_loop: {failure}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6e}")
    for name, value in worst.items():
        print(f"{name} = {value:.6e}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
