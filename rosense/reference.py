from dataclasses import dataclass

import numpy as np

from rosense.sinc3 import crossings
from rosense.spice import SimulationError

# fewest clocks of each kind that give a mean
MINIMUM = 8
COLUMNS = ["time", "v(clk)", "v(bs)", "i(vref)"]


class Undefined(ValueError):
    """A window with too few clocks of one kind, such as the idle tone at 0 mV where every clock toggles."""


@dataclass
class Pattern:
    percent: float
    toggle: float
    repeat: float
    clocks: int


def pattern(table: dict, first: float, vdd: float) -> Pattern:
    """Reference charge on clocks where d toggles against clocks where it repeats, in percent of their mean.

    A clock runs from one rising edge of clk to the next. The comparator decides in
    its gap and the 1-bit DACs take that d in phase 1 and phase 2, from the bottom
    plates that the previous d left, so bs at the clock's falling edge and at the
    one before set its charge.
    """
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise SimulationError(f"reference pattern: no {', '.join(missing)} in the waveform")
    time, clk, bs, current = (np.asarray(table[name], dtype=float) for name in COLUMNS)
    if not (time.ndim == clk.ndim == bs.ndim == current.ndim == 1
            and len(time) == len(clk) == len(bs) == len(current)):
        raise SimulationError("reference pattern: columns differ in shape")
    if not all(np.all(np.isfinite(column)) for column in (time, clk, bs, current)):
        raise SimulationError("reference pattern: waveform holds a non-finite value")
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise SimulationError("reference pattern: time does not increase")

    rising = crossings(time, clk, vdd / 2, "rising")
    rising = rising[rising >= first]
    falling = crossings(time, clk, vdd / 2, "falling")
    if len(rising) < 2:
        raise SimulationError(f"reference pattern: {len(rising)} rising clock edges after {first:.4g} s")

    periods = np.diff(rising)
    if np.any(np.abs(periods - np.median(periods)) > 0.01 * np.median(periods)):
        raise SimulationError("reference pattern: clock periods differ by more than 1 %")

    # each clock needs its own falling edge and the previous clock's
    count = len(rising) - 1
    before = np.searchsorted(falling, rising, side="left")
    if before[0] == 0 or np.any(np.diff(before) != 1):
        raise SimulationError("reference pattern: clk does not fall once in every clock")
    levels = np.interp(falling[before[0] - 1:before[0] + count], time, bs)
    undecided = np.nonzero((levels > 0.1 * vdd) & (levels < 0.9 * vdd))[0]
    if len(undecided):
        raise SimulationError(f"reference pattern: bs undecided at {levels[undecided[0]]:.3f} V")
    bits = levels > vdd / 2
    toggled = bits[1:] != bits[:-1]

    # charge that the reference delivers, from the current into its source
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    charges = -np.diff(np.interp(rising, time, integral))

    toggles, repeats = int(toggled.sum()), int((~toggled).sum())
    if min(toggles, repeats) < MINIMUM:
        raise Undefined(f"reference pattern: {toggles} clocks toggle and {repeats} repeat, "
                              f"at least {MINIMUM} of each needed")
    toggle = float(charges[toggled].mean())
    repeat = float(charges[~toggled].mean())
    if not toggle + repeat > 0:
        raise SimulationError(f"reference pattern: mean charges {toggle:.4g} and {repeat:.4g} C")
    percent = 100 * abs(toggle - repeat) / ((toggle + repeat) / 2)
    return Pattern(percent, toggle, repeat, count)
