import math
import os
import pathlib
import sys

from rosense import charge, dr, model, modulator, reference, sinc3, spice
from rosense.settle import Unsettled

WINDOW_CLOCKS = sinc3.WINDOW
# The transistors' transient is noiseless, so the model runs without its noise
# sources. With them, one window would differ by the model's noise alone, which
# no transistor run shares and no seed makes a model error.
SILENT = ("ktc_sigma", "white_sigma", "flicker")


def error(output: float, vin: float) -> float:
    """Magnitude of output minus input, so an output stuck at either rail fails a max limit."""
    difference = output - vin
    if not math.isfinite(difference):
        raise ValueError(f"output {output} or input {vin} is not a number")
    return abs(difference)


def model_difference(model_output: float, transistor_output: float) -> float:
    """Magnitude of the model's decimated output minus the transistors', so an error of either sign fails a max limit."""
    difference = model_output - transistor_output
    if not math.isfinite(difference):
        raise ValueError(f"model output {model_output} or transistor output {transistor_output} is not a number")
    return abs(difference)


def extra_leak(transfer: charge.Transfer, values: dict, slope: float) -> float:
    """The model's leak a clock beyond its finite gain, so that its leak over its drive is the core's.

    With a gain table of slope s at zero the model's step a clock is
    (drive - T s v1 + leak v1) / (1 + (1 + T) s), T the top-plate capacitance over
    Ci1, and its drive is a1 (1 - settle2) times the input less the feedback.
    """
    drive = values["a1"] * (1 - values["settle2"])
    return values["top_over_integrating"] * slope + transfer.leak * drive / transfer.gain


def model_parameters(workdir: pathlib.Path, header: str, netlist: str, temp: float, vdd: float, vref: float):
    """The model's parameters at this corner, its full scale, offset and leak from integrator1's own charge a clock, noise off."""
    # one at a time, since signoff may run several dc points side by side
    values, table_start, table, *_ = dr.block_parameters(workdir, header, netlist, temp, vref, side_by_side=1)
    transfer = charge.measure(workdir, header, netlist, vdd, vref)
    # The core's constant charge a clock holds ota1's offset and the switches' charge
    # injection, so it takes the place of the offset of ota1's DC sweep.
    values = dict(values, full_scale=transfer.full_scale, offset=transfer.offset / values["referral"])
    values["leak"] = extra_leak(transfer, values, model.hold_slope(table_start, table))
    for name in SILENT:
        values[name] = 0.0
    return values, table_start, table, transfer


def model_output(workdir: pathlib.Path, vin: float, start: int, vdd: float, vref: float) -> tuple[float, charge.Transfer]:
    """The model's decimated output over the same window as the transistors', decoded with the same full scale."""
    workdir.mkdir(parents=True, exist_ok=True)
    values, table_start, table, transfer = model_parameters(
        workdir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
        float(os.environ["SIGNOFF_TEMP"]), vdd, vref)
    parameter_file = workdir / "model_parameters.txt"
    model.write_parameters(parameter_file, values, table_start, table)
    binary = model.compile_model(workdir)
    bits = model.run(binary, parameter_file, workdir / "bits.txt", start + WINDOW_CLOCKS, dr.SEED, dc=vin)
    return sinc3.decode(bits[start:], modulator.full_scale(vref)), transfer


def main() -> int:
    vin = float(os.environ["SIGNOFF_VIN"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", "0.1"))
    start = modulator.ALLOWANCE
    clocks = start + 256
    measure_from = modulator.RAMP + start * modulator.PERIOD
    text = modulator.deck(vin, [(0.0, vdd)], [(0, 0)], test=0, clocks=clocks, temp=None, measure_from=measure_from)
    try:
        figures, table, cost = modulator.simulate("dc", text)
        output = modulator.windows(table, [(start, vdd)], vref)[0]
        pattern = reference.pattern(table, measure_from - modulator.PERIOD / 4, vdd)
    except reference.Undefined as failure:
        # the row vref_pattern leaves out the inputs where this is expected
        print(f"dc: {failure}", file=sys.stderr)
        pattern = None
    except (spice.SimulationError, Unsettled) as failure:
        print(f"dc: {failure}", file=sys.stderr)
        return 1
    print(f"output_mv = {output * 1e3:.6f}")
    print(f"error_mv = {error(output, vin) * 1e3:.6f}")
    print(f"vref_ua = {abs(figures['vref_avg']) * 1e6:.6f}")
    if pattern is not None:
        print(f"vref_pattern_pct = {pattern.percent:.3f}")
        print(f"vref_toggle_pc = {pattern.toggle * 1e12:.5f}")
        print(f"vref_repeat_pc = {pattern.repeat * 1e12:.5f}")
    print(f"supply_ua = {abs(figures['supply_avg']) * 1e6:.6f}")
    print(f"cpu_s_per_clock = {cost['seconds'] / clocks:.3f}")
    print(f"points_per_clock = {cost['points'] / clocks:.1f}")
    print(f"iterations_per_clock = {cost['iterations'] / clocks:.1f}")

    # MODEL AT THE SAME INPUT
    # A model failure leaves model_diff_uv unprinted, which fails model_agreement,
    # and exits 0, so that the transistor figures above are still judged.
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "model"
    try:
        model_volts, transfer = model_output(workdir, vin, start, vdd, vref)
        difference = model_difference(model_volts, output)
    except (spice.SimulationError, charge.ChargeError, OSError, KeyError, ValueError) as failure:
        print(f"dc: model: {failure}", file=sys.stderr)
        return 0
    print(f"model_full_scale_mv = {transfer.full_scale * 1e3:.5f}")
    print(f"model_output_mv = {model_volts * 1e3:.6f}")
    print(f"model_diff_uv = {difference * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
