import math
import os
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from rosense import model, noise, ota1_loop, spectrum, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUTS = 4096
OUTPUT_HZ = model.CLOCK_HZ / 64
FULL_SCALE_V = 0.05
SIGNAL_BIN = 85          # 996.1 Hz
TONE_BIN = 263           # 3082 Hz, clear of the signal's harmonics
TONE_DBFS = -60
# outputs dropped while the loop and the 1/f sequence start
LEAD_OUTPUTS = 16
SEED = 1
# A -60 dBFS tone that reads more than this far off means a broken record.
TONE_TOLERANCE_DB = 1.0

# CAPACITORS
# The plus side of each, by its nets. integrator1's are read from the simulated netlist, schematic or extracted, by the
# nets they join. integrator2 is included by the whole-modulator decks, so its own file.
INTEGRATOR1 = {"cs": ("topp", "bottomp"), "cr1": ("topp", "dacp"), "ci1": ("sumn", "outp")}
INTEGRATOR2 = {"c2s": ("topp", "bottomp"), "c2r": ("topp", "dacp"), "ci2": ("sumn", "outp")}
# the lumped Cs and Cr1 of ota1_noise's network, whose referral factor gives the rest
# of the switched top-plate capacitance (trim units, wiring and switch junctions)
BENCH_CS = (63.2e-6, 63.2e-6)
BENCH_CR1 = (40e-6, 40e-6)
SIZE = re.compile(r"^([wl])=([0-9.eE+-]+)u$")


def subcircuit_capacitors(text: str, subcircuit: str, groups: dict) -> dict[str, list[tuple[float, float]]]:
    """cap_cmim sizes (w, l in m) of each group, by the pair of nets that it joins inside subcircuit."""
    found = {name: [] for name in groups}
    inside = False
    for line in ota1_loop.logical_lines(text):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == subcircuit
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and len(fields) >= 4 and fields[3] == "cap_cmim":
            nets = {fields[1], fields[2]}
            for name, pair in groups.items():
                if nets == set(pair):
                    size = {}
                    for field in fields[4:]:
                        match = SIZE.match(field)
                        if not match:
                            raise spice.SimulationError(f"cap_cmim line with an unread size: {line.strip()}")
                        size[match.group(1)] = float(match.group(2)) * 1e-6
                    if set(size) != {"w", "l"}:
                        raise spice.SimulationError(f"cap_cmim line without w and l: {line.strip()}")
                    found[name].append((size["w"], size["l"]))
    for name, sizes in found.items():
        if not sizes:
            raise spice.SimulationError(f"no cap_cmim of {name} between {groups[name]} in {subcircuit}")
    return found


def capacitor_deck(header: str, groups: dict[str, list[tuple[float, float]]]) -> str:
    """Each group's cap_cmim in parallel at the corner, its capacitance from a 1 MHz AC current."""
    lines = ["rosense model capacitors", f".include {header}"]
    for name, sizes in groups.items():
        lines.append(f"v{name} node_{name} 0 dc 0 ac 1")
        lines += [f"x{name}_{k} node_{name} 0 cap_cmim w={w * 1e6:.4f}u l={l * 1e6:.4f}u"
                  for k, (w, l) in enumerate(sizes)]
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for name in groups:
        lines.append(f"let c_{name} = mag(i(v{name})) / (2 * pi * 1e6)")
    lines.append("print " + " ".join(f"c_{name}" for name in groups))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(workdir: pathlib.Path, name: str, text: str) -> str:
    folder = workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    return spice.run(path, folder, folder / f"{name}.log")


def block_parameters(workdir: pathlib.Path, header: str, netlist: str, temp: float, vref: float, side_by_side: int = 2):
    """Run the block simulations at this corner, side_by_side at a time, and return the model's parameters and gain table."""
    sizes1 = subcircuit_capacitors(pathlib.Path(netlist).read_text(), "integrator1", INTEGRATOR1)
    sizes2 = subcircuit_capacitors((ROOT / "circuits" / "integrator2.sp").read_text(), "integrator2", INTEGRATOR2)
    groups = {}
    for sizes in (sizes1, sizes2):
        groups.update(sizes)
    groups["bench_cs"] = [BENCH_CS]
    groups["bench_cr1"] = [BENCH_CR1]

    decks = {
        "capacitors": capacitor_deck(header, groups),
        "ota1_swing": spice.bench_deck("ota1_swing.sp", header, netlist, ["set numdgt=15", "wrdata ota1_swing.txt output"]),
        "ota1_noise": spice.bench_deck("ota1_noise.sp", header, netlist),
    }
    loop_folder = workdir / "ota1_loop"
    loop_folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(side_by_side) as pool:
        # ota1's crossovers come from its loops opened inside integrator1 as simulated,
        # extracted where the cell has a layout, since the wiring lowers them
        loop = pool.submit(ota1_loop.run, loop_folder, header, netlist)
        logs = dict(zip(decks, pool.map(lambda item: simulate(workdir, *item), decks.items())))
        ac = loop.result()

    printed = spice.read_figures(logs["capacitors"])
    capacitance = {}
    for name in groups:
        if f"c_{name}" not in printed:
            raise spice.SimulationError(f"the capacitor deck gives no c_{name}")
        capacitance[name] = printed[f"c_{name}"]

    noise_printed = spice.read_figures(logs["ota1_noise"])
    for name, figures in (("crossover_phase1_mhz", ac), ("crossover_phase2_mhz", ac), ("referral_factor", noise_printed)):
        if name not in figures:
            raise spice.SimulationError(f"the block runs give no {name}")
    spectrum_table = spice.read_table(workdir / "ota1_noise" / noise.TABLE, noise.VECTORS)
    white, flicker, _, _ = noise.fit(spectrum_table["time"], spectrum_table["input_density"])
    sweep = spice.read_table(workdir / "ota1_swing" / "ota1_swing.txt", ["output"])
    # the sweep's scale carries a thousand times ota1's input difference
    offset, table_start, table = model.gain_table(sweep["output"], sweep["time"] / 1000)

    other = noise_printed["referral_factor"] * capacitance["bench_cs"] - capacitance["bench_cs"] - capacitance["bench_cr1"]
    capacitors = {name: capacitance[name] for name in ("cs", "cr1", "ci1", "c2s", "c2r", "ci2")}
    capacitors["other"] = other
    crossover = (1e6 * ac["crossover_phase1_mhz"], 1e6 * ac["crossover_phase2_mhz"])
    values = model.parameters(capacitors, crossover, white, flicker,
                              offset, temp, vref)
    return values, table_start, table, capacitors, ac, white, flicker


def measure(binary, parameter_file, workdir, values, amplitude, signal_bin, tone_amplitude, tone_bin, seed=SEED):
    """The model's sinc3-weighted record of OUTPUTS outputs for a bin-centred sine and tone."""
    clocks = (LEAD_OUTPUTS + OUTPUTS) * 64 + 190
    bits = model.run(binary, parameter_file, pathlib.Path(workdir) / "bits.txt", clocks, seed,
                     amplitude=amplitude, frequency=signal_bin * OUTPUT_HZ / OUTPUTS,
                     tone_amplitude=tone_amplitude, tone_frequency=tone_bin * OUTPUT_HZ / OUTPUTS)
    return model.decimate(bits, values["full_scale"])[-OUTPUTS:]


def main() -> int:
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temp = float(os.environ["SIGNOFF_TEMP"])
        vref = float(os.environ.get("SIGNOFF_VREF", "0.1"))
    except (KeyError, ValueError) as failure:
        print(f"dr: environment: {failure}", file=sys.stderr)
        return 1
    try:
        values, table_start, table, capacitors, ac, white, flicker = block_parameters(workdir, header, netlist, temp, vref)
        parameter_file = workdir / "model_parameters.txt"
        model.write_parameters(parameter_file, values, table_start, table)
        binary = model.compile_model(workdir)
        tone = FULL_SCALE_V * 10 ** (TONE_DBFS / 20)
        outputs = measure(binary, parameter_file, workdir, values, FULL_SCALE_V, SIGNAL_BIN, tone, TONE_BIN)
        result = spectrum.dynamic_range(outputs, SIGNAL_BIN, TONE_BIN, 1, OUTPUTS // 2)
    except (spice.SimulationError, spectrum.SpectrumError, ota1_loop.NetlistError, OSError) as failure:
        print(f"dr: {failure}", file=sys.stderr)
        return 1

    full_scale_power = FULL_SCALE_V ** 2 / 2
    tone_dbfs = 10 * math.log10(result.tone_power / full_scale_power)
    signal_dbfs = 10 * math.log10(result.signal_power / full_scale_power)
    print(f"cs_pf = {capacitors['cs'] * 1e12:.4f}")
    print(f"cr1_pf = {capacitors['cr1'] * 1e12:.4f}")
    print(f"ci1_pf = {capacitors['ci1'] * 1e12:.4f}")
    print(f"c2s_pf = {capacitors['c2s'] * 1e12:.4f}")
    print(f"c2r_pf = {capacitors['c2r'] * 1e12:.4f}")
    print(f"ci2_pf = {capacitors['ci2'] * 1e12:.4f}")
    print(f"referral = {values['referral']:.4f}")
    print(f"crossover_phase1_mhz = {ac['crossover_phase1_mhz']:.3f}")
    print(f"crossover_phase2_mhz = {ac['crossover_phase2_mhz']:.3f}")
    print(f"gain_db = {ac['gain_db']:.2f}")
    print(f"offset_uv = {values['offset'] * 1e6:.3f}")
    print(f"white_input_nv = {math.sqrt(white) * 1e9:.3f}")
    print(f"flicker_corner_hz = {flicker / white:.1f}")
    print(f"ktc_sample_uv = {values['ktc_sigma'] * 1e6:.3f}")
    print(f"white_sample_uv = {values['white_sigma'] * 1e6:.3f}")
    print(f"signal_dbfs = {signal_dbfs:.3f}")
    print(f"tone_dbfs = {tone_dbfs:.3f}")
    print(f"noise_uv = {math.sqrt(result.noise_power) * 1e6:.3f}")
    if abs(tone_dbfs - TONE_DBFS) > TONE_TOLERANCE_DB:
        print(f"dr: the {TONE_DBFS} dBFS tone reads {tone_dbfs:.2f} dBFS", file=sys.stderr)
        return 1
    print(f"dr_db = {result.dr_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
