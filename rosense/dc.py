import os
import sys

from rosense import modulator, spice
from rosense.settle import Unsettled


def main() -> int:
    vin = float(os.environ["SIGNOFF_VIN"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", "0.1"))
    start = modulator.ALLOWANCE
    clocks = start + 256
    text = modulator.deck(vin, [(0.0, vdd)], [(0, 0)], test=0, clocks=clocks, temp=None,
                          measure_from=modulator.RAMP + start * modulator.PERIOD)
    try:
        figures, table = modulator.simulate("dc", text)
        output = modulator.windows(table, [(start, vdd)], vref)[0]
    except (spice.SimulationError, Unsettled) as error:
        print(f"dc: {error}", file=sys.stderr)
        return 1
    print(f"output_mv = {output * 1e3:.6f}")
    # a magnitude, so a stuck bitstream can never pass by a large negative error
    print(f"error_mv = {abs(output - vin) * 1e3:.6f}")
    print(f"vref_ua = {abs(figures['vref_avg']) * 1e6:.6f}")
    print(f"supply_ua = {abs(figures['supply_avg']) * 1e6:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
