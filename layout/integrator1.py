import os
import re
import sys

KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path += [os.path.join(KLAYOUT, "python"),
             os.path.join(KLAYOUT, "python/pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev PCell library

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build/layout/integrator1.gds")

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("integrator1")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "NWell": (31, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def micron(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    match = re.fullmatch(r"([0-9.eE+-]+)([unp]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


# READ THE SCHEMATIC
# The devices and their nets come from the circuit files, so the drawing and the
# schematic can't disagree on a size or a connection.
def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        lines = []
        for line in open(os.path.join(ROOT, path)):
            line = line.split("$")[0].rstrip()
            if line.startswith("+"):
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = subcircuits[words[1]] = {"ports": words[2:], "lines": []}
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                current["lines"].append(words)
    return subcircuits


def flatten(subcircuits, name, prefix, nets, devices):
    ports = subcircuits[name]["ports"]
    for words in subcircuits[name]["lines"]:
        nodes = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=") for word in words[1:] if "=" in word)
        model, pins = nodes[-1], nodes[:-1]
        mapped = [nets[pin] if pin in ports else prefix + pin for pin in pins]
        instance = prefix + words[0].lower()
        if model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], mapped))
            flatten(subcircuits, model, instance + ".", inner, devices)
        elif model in ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"):
            devices[instance] = {"model": model, "nets": mapped, "params": params}
        else:
            raise SystemExit(f"{instance}: no drawing for model {model}")


subcircuits = read_subcircuits(["circuits/integrator1.sp", "circuits/ota1.sp", "circuits/trim_dac.sp"])
PORTS = subcircuits["integrator1"]["ports"]
devices = {}
flatten(subcircuits, "integrator1", "", {port: port for port in PORTS}, devices)

# CHANNEL
# Every connection meets its net's own horizontal Metal3 track in one channel
# between the transistor row and the capacitor arrays. Transistor terminals rise on
# Metal2, capacitor nets descend on Metal5, so no two wires of different nets share
# a layer where they cross.
TRACK_PITCH = 0.7
connections = {}


def connect(net, x):
    connections.setdefault(net, []).append(x)


# TRANSISTOR ROW
# Each finger is its own PCell with ng=1, so the common-centroid orders below can
# interleave fingers of different devices. Every source, drain and gate reaches
# the channel on its own Metal2 riser.
cursor = [0.0]


def place_finger(name):
    device = devices[name]
    drain, gate, source, bulk = device["nets"]
    width = micron(device["params"]["w"]) / int(device["params"].get("ng", "1"))
    length = micron(device["params"]["l"])
    pcell_name = "nmos" if device["model"] == "sg13_lv_nmos" else "pmos"
    x = cursor[0]
    pcell(pcell_name, {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "ng": 1}, x, 0)
    shift = length - 0.13
    # contact pads at the top of source and drain
    for offset, net in ((0.15, source), (0.66 + shift, drain)):
        box("Metal1", x + offset - 0.145, width - 0.26, x + offset + 0.145, width + 0.09)
        square("Via1", x + offset, width - 0.085, 0.19)
        riser(x + offset, width - 0.23, net)
    # gate contact left of the finger, over field
    gate_x, gate_y = x - 0.40, width + 0.58
    box("GatPoly", x + 0.34, width, x + 0.34 + length, width + 0.76)
    box("GatPoly", gate_x - 0.18, width + 0.40, x + 0.34 + length, width + 0.76)
    square("Cont", gate_x, gate_y, 0.16)
    square("Metal1", gate_x, gate_y, 0.31)
    square("Via1", gate_x, gate_y, 0.19)
    riser(gate_x, gate_y - 0.145, gate)
    cursor[0] = x + 1.6 + shift
    return width


def riser(x, y, net):
    if net in local_track:
        box("Metal2", x - 0.1, y, x + 0.1, local_track[net] + 0.15)
        square("Via2", x, local_track[net], 0.19)
        local_connections.setdefault(net, []).append(x)
        return
    box("Metal2", x - 0.1, y, x + 0.1, track_y(net) + 0.15)
    square("Via2", x, track_y(net), 0.19)
    connect(net, x)


# LOCAL TRACKS
# In ota1's large groups a net that many fingers share runs on a Metal3 track of
# its own just above the row, and only one riser takes it up to the channel. A
# riser per finger up to the channel would load the summing nodes with about
# 1.5 pF, most of it to the tail beside them.
LOCAL_BOTTOM = 13.4
LOCAL_SHARE = 4
local_track = {}
local_connections = {}


def local_nets(names, well):
    """Nets with LOCAL_SHARE or more terminals in the group. The gates and the
    sources alternate in the middle, so that each gate of a pair lies beside the
    common source, and the drains lie on either side of them."""
    roles = {"drain": [], "gate": [], "source": []}
    terminals = {}
    for name in names:
        drain, gate, source, bulk = devices[name]["nets"]
        for role, net in (("drain", drain), ("gate", gate), ("source", source)):
            terminals[net] = terminals.get(net, 0) + 1
            if not any(net in nets for nets in roles.values()):
                roles[role].append(net)
    shared = {net for net, count in terminals.items() if count >= LOCAL_SHARE}
    drains = [net for net in roles["drain"] if net in shared]
    sources = [net for net in roles["source"] if net in shared]
    gates = [net for net in roles["gate"] if net in shared]
    middle = []
    for index in range(max(len(gates), len(sources))):
        middle += gates[index:index + 1] + sources[index:index + 1]
    half = len(drains) // 2
    return drains[:half] + middle + drains[half:]


def draw_local_tracks():
    """Each local track leaves past the group's last tap on its own riser."""
    for index, (net, y) in enumerate(list(local_track.items())):
        exit_x = cursor[0] + 0.3 + index * 0.6
        xs = local_connections.get(net, []) + [exit_x]
        box("Metal3", min(xs) - 0.3, y - 0.15, max(xs) + 0.3, y + 0.15)
        square("Via2", exit_x, y, 0.19)
        local_track.pop(net)
        riser(exit_x, y - 0.15, net)
        local_track[net] = y
    cursor[0] += 0.6 * len(local_track)
    local_track.clear()
    local_connections.clear()


def place_tap(kind, net):
    x = cursor[0]
    if kind == "ptap":
        pcell("ptap1", {}, x, 0)
        centre = 0.39
    else:
        pcell("ntap1", {"w": "1u", "l": "1u"}, x, 0)
        centre = 0.5
    square("Via1", x + centre, centre, 0.19)
    box("Metal1", x + centre - 0.2, centre - 0.2, x + centre + 0.2, centre + 0.2)
    riser(x + centre, centre - 0.145, net)
    cursor[0] = x + 2.0


# The kit's latch-up rules (LU.a, LU.b) allow 20 um from any diffusion to a tie.
# A new tap comes before any finger that would end more than this far from the
# last one. Taps go only between pairs of fingers, so that a tap never splits
# the A B or B A pair of an interleaved order and its common centroid holds.
TAP_SPAN = 20.0


def finger_pitch(name):
    return 1.6 + micron(devices[name]["params"]["l"]) - 0.13


def place_group(names, well=None, local=False):
    """Places fingers in the given order; a PMOS group sits in one NWell tied to `well`."""
    if local:
        for index, net in enumerate(local_nets(names, well)):
            local_track[net] = LOCAL_BOTTOM + index * TRACK_PITCH
    start = cursor[0]
    cursor[0] += 1.2
    tallest = 0.0
    place_tap("ntap" if well else "ptap", well or "vss")
    last_tap = cursor[0]
    for index, name in enumerate(names):
        reach = sum(finger_pitch(next_name) for next_name in names[index:index + 2 - index % 2])
        if cursor[0] + reach - last_tap > TAP_SPAN:
            place_tap("ntap" if well else "ptap", well or "vss")
            last_tap = cursor[0]
        tallest = max(tallest, place_finger(name))
    place_tap("ntap" if well else "ptap", well or "vss")
    if well:
        box("NWell", start + 0.2, -0.6, cursor[0] - 0.4, tallest + 0.31)
    draw_local_tracks()
    cursor[0] += 2.0


def fingers(name):
    return [name] * int(devices[name]["params"].get("ng", "1"))


def interleave(first, second):
    """ABBA order of the two devices' fingers, which must be as many a side."""
    count = int(devices[first]["params"].get("ng", "1"))
    if count != int(devices[second]["params"].get("ng", "1")):
        raise SystemExit(f"{first} and {second} differ in their finger count")
    order = []
    for index in range(count):
        order += [first, second] if index % 2 == 0 else [second, first]
    return order


def group(prefix, model, exclude=()):
    return [name for name in devices if name.startswith(prefix) and devices[name]["model"] == model
            and name not in exclude]


# ORDER OF THE ROW
core = "xamp.xcore."
cmfb = "xamp.xcmfb."
trim = "xtrim."
input_pair = [core + "xinput_p", core + "xinput_n"]
sinks = [core + "xsink_p", core + "xsink_n"]
sources = [core + "xsource_p", core + "xsource_n"]
ota_vdd_pmos = [name for name in group(core, "sg13_lv_pmos", input_pair + sources + [core + "xreplica_input"])]
groups = [
    (sum((fingers(name) for name in group(trim, "sg13_lv_nmos")), []), None),
    (sum((fingers(name) for name in group(trim, "sg13_lv_pmos")), []), "vdd"),
    ([name for name in devices if name.startswith("x") and "." not in name and devices[name]["model"] == "sg13_lv_nmos"], None),
    ([name for name in devices if "." not in name and devices[name]["model"] == "sg13_lv_pmos"], "vdd"),
    (interleave(*sinks) + sum((fingers(name) for name in group(core, "sg13_lv_nmos", sinks)), []), None, True),
    (interleave(*sources) + sum((fingers(name) for name in ota_vdd_pmos), []), "vdd", True),
    (interleave(*input_pair), core + "tail", True),
    (fingers(core + "xreplica_input"), core + "replica_tail", True),
    (sum((fingers(name) for name in group(cmfb, "sg13_lv_nmos")), []), None),
    (sum((fingers(name) for name in group(cmfb, "sg13_lv_pmos")), []), "vdd"),
]

# Tracks are given in order of first use, one per net.
nets_in_order = []
for names, well, *_ in groups:
    for name in names:
        drain, gate, source, bulk = devices[name]["nets"]
        for net in (source, drain, gate):
            if net not in nets_in_order:
                nets_in_order.append(net)
    for net in (well or "vss",):
        if net not in nets_in_order:
            nets_in_order.append(net)
for name, device in devices.items():
    if device["model"] == "cap_cmim":
        for net in device["nets"]:
            if net not in nets_in_order:
                nets_in_order.append(net)
for net in PORTS:
    if net not in nets_in_order:
        nets_in_order.append(net)
# The bank tracks lie lowest, each between two static nets, and the top plates and
# summing nodes highest, so that no bank runs beside a net that the trim charge
# reaches (design review, finding 6).
bank_tracks = ["vss"]
for bit in range(5, -1, -1):
    bank_tracks += [f"xtrim.bank{bit}p", f"trim{bit}", f"xtrim.bank{bit}n", f"xtrim.bit{bit}_b"]
# Static nets separate the four, which would otherwise couple side to side.
summing = ["trim6", "topp", "test", "sumn", "vcmo", "sump", "vcmi", "topn", "ib1"]
nets_in_order = bank_tracks + [net for net in nets_in_order if net not in bank_tracks + summing] + summing
# Each output lies between two static nets that run the length of ota1, so both
# carry the same wiring capacitance. The CMFB control stays away from them, as
# wiring from one output alone would add to that output's sense capacitor.
outputs = [core + "replica_fold", "outp", "vdd", "outn", "xamp.reference"]
place = min(nets_in_order.index(net) for net in outputs)
nets_in_order = [net for net in nets_in_order if net not in outputs]
nets_in_order[place:place] = outputs
most_local = max(len(local_nets(names, well)) for names, well, *local in groups if local)
CHANNEL_BOTTOM = LOCAL_BOTTOM + TRACK_PITCH * (most_local + 1)
TRACK = {net: CHANNEL_BOTTOM + TRACK_PITCH * index for index, net in enumerate(nets_in_order)}
CHANNEL_TOP = CHANNEL_BOTTOM + TRACK_PITCH * len(nets_in_order)


def track_y(net):
    return TRACK[net]


for names, well, *local in groups:
    place_group(names, well, *local)
ROW_END = cursor[0]


# CAPACITOR NETS DOWN TO THE CHANNEL
def descend(net, x, y_from):
    """Metal5 from a bus end down to the net's track, with a via stack onto Metal3."""
    y = track_y(net)
    box("Metal5", x - 0.4, y - 0.4, x + 0.4, y_from)
    square("Via4", x, y, 0.19)
    square("Metal4", x, y, 0.5)
    square("Via3", x, y, 0.19)
    connect(net, x)


def top_via(x, y):
    """TopMetal1 to Metal5."""
    square("TopVia1", x, y, 0.42)
    square("TopMetal1", x, y, 1.8)
    square("Metal5", x, y, 1.0)


def via4(x, y, height=0.6):
    square("Via4", x, y, 0.19)
    box("Metal4", x - 0.3, y - height / 2, x + 0.3, y + height / 2)
    square("Metal5", x, y, 0.6)


# CONNECTIONS OF THE CHANNEL
def draw_tracks():
    for net, xs in connections.items():
        y = track_y(net)
        box("Metal3", min(xs) - 0.3, y - 0.15, max(xs) + 0.3, y + 0.15)


# UNIT ARRAYS
# A unit's bottom plate (Metal5) drops the same stub across the gap below its row
# and lands by Via4 on its net's Metal4 line, which leaves the array on the left.
# Its top plate (TopMetal1) drops to a strap lower in that gap, which leaves on the
# right. Vertical Metal5 buses beside the array run down to the channel. A dummy
# has its top plate tied by TopVia1 to its own bottom plate, and the dummy ring's
# bottom plates are merged and tied to vss.
# Each group's unit size comes from the schematic. The largest unit sets the slot
# and the dummies, and a smaller unit sits on its slot's baseline in the middle of
# its width, so its stub and its strap stay where the slot has them.
def unit_size(bottom_net):
    """The side of the square cmim units whose bottom plate is bottom_net."""
    sizes = {(micron(device["params"]["w"]), micron(device["params"]["l"]))
             for device in devices.values()
             if device["model"] == "cap_cmim" and device["nets"][1] == bottom_net}
    if len(sizes) != 1:
        raise SystemExit(f"units on {bottom_net}: {len(sizes)} sizes, one expected")
    (w, l), = sizes
    if w != l:
        raise SystemExit(f"units on {bottom_net}: {w} by {l} um, not square")
    return w


def unit_array(left, bottom, column_space, gap, grid, tops, slots, line_width, line_pitch,
               stub_width, bus_pitch):
    """grid[r][c] is a unit's bottom net, None for a dummy; tops[r] and slots[r] serve real rows."""
    units = {net: unit_size(net) for row in grid for net in row if net is not None}
    size = max(units.values())
    column_pitch = size + column_space
    row_pitch = size + 1.2 + gap
    rows, columns = len(grid), len(grid[0])
    array_left = left - 0.6
    array_right = left + (columns - 1) * column_pitch + size + 0.6
    left_nets = []
    for slot_nets in slots:
        for net in slot_nets:
            if net not in left_nets:
                left_nets.append(net)
    right_nets = []
    for net in tops:
        if net is not None and net not in right_nets:
            right_nets.append(net)
    left_bus = {net: array_left - 2.0 - k * bus_pitch for k, net in enumerate(left_nets)}
    right_bus = {net: array_right + 2.5 + k * bus_pitch for k, net in enumerate(right_nets)}
    bus_extent = {}

    def line_y(y, slot):
        return y - 0.6 - 1.0 - line_width / 2 - slot * line_pitch

    stub_length = 1.0 + max(len(slot_nets) for slot_nets in slots) * line_pitch
    strap_top_offset = 1.8
    for r in range(rows):
        y = bottom + r * row_pitch
        real = [c for c in range(columns) if grid[r][c] is not None]
        for c in range(columns):
            x = left + c * column_pitch
            net = grid[r][c]
            unit = size if net is None else units[net]
            pcell("cmim", {"w": f"{unit}u", "l": f"{unit}u"}, x + (size - unit) / 2, y)
            centre = x + size / 2
            if net is None:
                # dummy: top plate to its own bottom plate beside it, outside the MIM
                side = -1 if c == 0 else 1
                via_x = x - 1.2 if side < 0 else x + size + 1.2
                box("Metal5", x + (0 if side < 0 else size), y + size / 2 - 1.0, via_x + side * 0.6, y + size / 2 + 1.0)
                box("TopMetal1", centre, y + size / 2 - 0.9, via_x + side * 0.63, y + size / 2 + 0.9)
                square("TopVia1", via_x, y + size / 2, 0.42)
                continue
            box("Metal5", centre - stub_width / 2, y - 0.6 - stub_length, centre + stub_width / 2, y - 0.6)
            via4(centre, line_y(y, slots[r].index(net)))
            box("TopMetal1", centre - 0.9, y + unit / 2, centre + 0.9, y - strap_top_offset)
        if real:
            first = left + real[0] * column_pitch + size / 2
            last = left + real[-1] * column_pitch + size / 2
            for slot, net in enumerate(slots[r]):
                ly = line_y(y, slot)
                box("Metal4", left_bus[net] - 0.5, ly - line_width / 2, last + 0.5, ly + line_width / 2)
                via4(left_bus[net], ly)
                bus_extent.setdefault(net, []).append(ly)
            net = tops[r]
            strap = y - strap_top_offset - 0.9
            box("TopMetal1", first - 0.9, strap - 0.9, right_bus[net] + 0.9, strap + 0.9)
            top_via(right_bus[net], strap)
            bus_extent.setdefault("top " + net, []).append(strap)

    # merge the dummy ring's bottom plates
    for r in range(rows):
        y = bottom + r * row_pitch
        for c in range(columns):
            x = left + c * column_pitch
            if grid[r][c] is not None:
                continue
            if c + 1 < columns and grid[r][c + 1] is None:
                box("Metal5", x + size, y - 0.6, x + column_pitch, y + size + 0.6)
            if r + 1 < rows and grid[r + 1][c] is None:
                box("Metal5", x - 0.6, y + size, x + size + 0.6, y + row_pitch)

    # buses down to the channel
    for net in left_nets:
        descend(net, left_bus[net], max(bus_extent[net]) + 0.3)
    for net in right_nets:
        descend(net, right_bus[net], max(bus_extent["top " + net]) + 0.5)
    if any(cell is None for cell in grid[0]):
        descend("vss", left + size / 2, bottom - 0.6)
    return right_bus[right_nets[-1]] + 2.0


def single_capacitor(name, x, y):
    """A lone cmim with its bottom and top plates each on a Metal5 descent."""
    device = devices[name]
    size = micron(device["params"]["w"])
    top_net, bottom_net = device["nets"]
    pcell("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)
    descend(bottom_net, x + 0.4, y - 0.6 + 0.01)
    via_x, via_y = x + size - 0.9, y - 2.6
    box("TopMetal1", via_x - 0.9, via_y, via_x + 0.9, y + size / 2)
    top_via(via_x, via_y)
    descend(top_net, via_x, via_y)
    return x + size + 4.0


# ARRAY CONTENTS
ARRAY_BOTTOM = CHANNEL_TOP + 8.0

# Trim DAC: one array of 9 rows by 14 columns, the plus side's 63 units on the
# left and the minus side's mirrored on the right. Each bank is spread point-
# symmetrically about its half's centre, so every bank shares the half's centroid.
def trim_half(side):
    cells = [(r, c) for r in range(9) for c in range(7)]
    bank = {(4, 3): 0, (4, 2): 1, (4, 4): 1, (3, 3): 2, (5, 3): 2, (4, 1): 2, (4, 5): 2}
    for cell in ((3, 2), (3, 4), (5, 2), (5, 4), (2, 3), (6, 3), (4, 0), (4, 6)):
        bank[cell] = 3
    pairs = [cell for cell in cells if cell not in bank and cell < (8 - cell[0], 6 - cell[1])]
    for index, (r, c) in enumerate(pairs):
        value = 4 if index % 3 == 1 else 5
        bank[(r, c)] = bank[(8 - r, 6 - c)] = value
    counts = [list(bank.values()).count(k) for k in range(6)]
    assert counts == [1, 2, 4, 8, 16, 32], counts
    return [[f"xtrim.bank{bank[(r, c)]}{side}" for c in range(7)] for r in range(9)]


plus, minus = trim_half("p"), trim_half("n")
trim_grid = [plus[r] + minus[r][::-1] for r in range(9)]
TRIM_LEFT = 24.0


def trim_array(left, bottom):
    # The gap below each row holds thirteen Metal4 lines, vss and the six banks in
    # turn. Every unit has the same stub across all of them and only its Via4 moves
    # with the bank, so each unit brings the same coupling. The plus banks leave on
    # the left, the minus banks on the right.
    size, pitch = 1.8, 4.0
    row_pitch = size + 1.2 + 9.6
    line_width, line_pitch = 0.3, 0.6
    stub_length = 1.0 + 13 * line_pitch
    middle = left + 7 * pitch - 1.1
    # Each half's top straps meet a TopMetal1 spine beside the array, which leaves
    # over the top and comes down beyond the bank buses behind a vss bus. No bank
    # route then runs beside or under a top-plate wire (design review, finding 6).
    edge_left, edge_right = left - 0.6, left + 13 * pitch + size + 0.6
    array_top = bottom + 8 * row_pitch + size + 0.6
    spine = {"p": edge_left - 2.5, "n": edge_right + 2.5}
    vss_bus = {"p": edge_left - 4.5, "n": edge_right + 4.5}
    plus_bus = {k: edge_left - 6.5 - k * 2.0 for k in range(6)}
    minus_bus = {k: edge_right + 6.5 + k * 2.0 for k in range(6)}
    shield_bus = {"p": edge_left - 18.5, "n": edge_right + 18.5}
    top_bus = {"p": edge_left - 20.5, "n": edge_right + 20.5}
    extent = {}
    for r in range(9):
        y = bottom + r * row_pitch
        for c in range(14):
            x = left + c * pitch
            pcell("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)
            net = trim_grid[r][c]
            bit = int(net[len("xtrim.bank")])
            centre = x + size / 2
            box("Metal5", centre - 0.3, y - 0.6 - stub_length, centre + 0.3, y - 0.6)
            via4(centre, y - 0.6 - 1.0 - line_width / 2 - (2 * bit + 1) * line_pitch, line_width)
        for slot in range(13):
            ly = y - 0.6 - 1.0 - line_width / 2 - slot * line_pitch
            if slot % 2 == 0:
                box("Metal4", vss_bus["p"] - 0.5, ly - line_width / 2, vss_bus["n"] + 0.5, ly + line_width / 2)
                via4(vss_bus["p"], ly, line_width)
                via4(vss_bus["n"], ly, line_width)
                extent.setdefault("vss", []).append(ly)
            else:
                # a bank line runs only as far as its last unit in the row
                bit = slot // 2
                plus_units = [left + c * pitch + size / 2 for c in range(7)
                              if trim_grid[r][c] == f"xtrim.bank{bit}p"]
                minus_units = [left + c * pitch + size / 2 for c in range(7, 14)
                               if trim_grid[r][c] == f"xtrim.bank{bit}n"]
                if plus_units:
                    box("Metal4", plus_bus[bit] - 0.5, ly - line_width / 2, max(plus_units) + 0.3, ly + line_width / 2)
                    via4(plus_bus[bit], ly, line_width)
                    extent.setdefault(("p", bit), []).append(ly)
                if minus_units:
                    box("Metal4", min(minus_units) - 0.3, ly - line_width / 2, minus_bus[bit] + 0.5, ly + line_width / 2)
                    via4(minus_bus[bit], ly, line_width)
                    extent.setdefault(("n", bit), []).append(ly)
        # top plates: one TopMetal1 strap a row on each half
        strap = y + size / 2
        box("TopMetal1", spine["p"] - 0.9, strap - 0.82, middle - 1.0, strap + 0.82)
        box("TopMetal1", middle + 1.0, strap - 0.82, spine["n"] + 0.9, strap + 0.82)
        extent.setdefault("top", []).append(strap)
    over = array_top + 3.0
    for side in "pn":
        box("TopMetal1", spine[side] - 0.9, min(extent["top"]) - 0.82, spine[side] + 0.9, over + 0.9)
        box("TopMetal1", spine[side], over - 0.9, top_bus[side], over + 0.9)
        top_via(top_bus[side], over)
        descend("vss", vss_bus[side], max(extent["vss"]) + 0.3)
        # vss Metal5 under the spine, between it and the bank lines that pass below
        inner = spine[side] + (1.2 if side == "p" else -1.2)
        box("Metal5", vss_bus[side], min(extent["vss"]) - 0.3, inner, max(extent["vss"]) + 0.3)
        descend("vss", shield_bus[side], array_top)
    for bit in range(6):
        descend(f"xtrim.bank{bit}p", plus_bus[bit], max(extent[("p", bit)]) + 0.3)
        descend(f"xtrim.bank{bit}n", minus_bus[bit], max(extent[("n", bit)]) + 0.3)
    descend("topp", top_bus["p"], over)
    descend("topn", top_bus["n"], over)
    return top_bus["n"] + 3.0


x_next = trim_array(TRIM_LEFT, ARRAY_BOTTOM + 6.0)

# Sampling, reference and integrating capacitors: rows p n n p inside a dummy
# ring, so each pair of sides shares one centroid. In a row, S is Cs and R is Cr1
# in the order S S R S R S S, centred on the row's middle.
COLUMN_SPACE = 3.5
GAP = 6.0
main_grid = [[None] * 9]
main_tops, main_slots = [None], [[]]
for side in "pnnp":
    sample, dac = f"bottom{side}", f"dac{side}"
    main_grid.append([None] + [sample, sample, dac, sample, dac, sample, sample] + [None])
    main_tops.append(f"top{side}")
    main_slots.append([sample, dac])
main_grid.append([None] * 9)
main_tops.append(None)
main_slots.append([])
x_next += 12.0
x_next = unit_array(x_next, ARRAY_BOTTOM, COLUMN_SPACE, GAP, main_grid, main_tops, main_slots,
                    1.0, 2.0, 2.0, 2.5)

# Ci1: ten units a side, the same rows p n n p.
ci_grid = [[None] * 7]
ci_tops, ci_slots = [None], [[]]
for side, top_net, bottom_net in (("p", "sumn", "outp"), ("n", "sump", "outn"),
                                  ("n", "sump", "outn"), ("p", "sumn", "outp")):
    ci_grid.append([None] + [bottom_net] * 5 + [None])
    ci_tops.append(top_net)
    ci_slots.append([bottom_net])
ci_grid.append([None] * 7)
ci_tops.append(None)
ci_slots.append([])
x_next += 8.0
x_next = unit_array(x_next, ARRAY_BOTTOM, COLUMN_SPACE, GAP, ci_grid, ci_tops, ci_slots,
                    1.0, 2.0, 2.0, 2.5)

# CMFB capacitors beside the amplifier
x_next += 4.0
for name in (cmfb + "xsense_p", cmfb + "xsense_n", cmfb + "xswitched_p", cmfb + "xswitched_n"):
    x_next = single_capacitor(name, x_next, ARRAY_BOTTOM + 2.0)

draw_tracks()

# PORT LABELS
for net in PORTS:
    xs = connections.get(net, [])
    if not xs:
        print(f"port {net} has no connection", file=sys.stderr)
        continue
    x, y = min(xs), track_y(net)
    box("Metal3.pin", x - 0.3, y - 0.15, x + 0.3, y + 0.15)
    top.shapes(LAYER["Metal3.text"]).insert(db.DText(net, db.DTrans(x, y)))
    top.shapes(LAYER["Metal3.pin"]).insert(db.DText(net, db.DTrans(x, y)))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}: {len(devices)} devices, {len(nets_in_order)} tracks, row {ROW_END:.1f} um")
