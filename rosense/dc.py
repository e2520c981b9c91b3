import math
import os
import sys

from rosense import modulator, reference, spice
from rosense.settle import Unsettled


def error(output: float, vin: float) -> float:
    """Magnitude of output minus input, so an output stuck at either rail fails a max limit."""
    difference = output - vin
    if not math.isfinite(difference):
        raise ValueError(f"output {output} or input {vin} is not a number")
    return abs(difference)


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
    return 0


if __name__ == "__main__":
    sys.exit(main())
