import math
from dataclasses import dataclass, field

LIMIT = 63


def _check_code(code):
    if isinstance(code, bool) or int(code) != code or not -LIMIT <= code <= LIMIT:
        raise ValueError(f"trim code {code} outside -{LIMIT}..{LIMIT}")
    return int(code)


def pins(code) -> list[int]:
    """Levels of trim[6:0], indexed by bit: bit 6 is the sign (1 = negative), bits 5..0 the magnitude."""
    code = _check_code(code)
    magnitude = abs(code)
    levels = [(magnitude >> bit) & 1 for bit in range(6)]
    levels.append(1 if code < 0 else 0)
    return levels


def _round_half_away(value):
    return int(math.copysign(math.floor(abs(value) + 0.5), value))


def code_from(offset_zero, offset_32):
    step = (offset_32 - offset_zero) / 32
    if not (math.isfinite(step) and step > 0):
        raise ValueError(f"trim step {step} from offsets {offset_zero} and {offset_32} is not positive")
    code = _round_half_away(-offset_zero / step)
    return max(-LIMIT, min(LIMIT, code)), step


def neighbour(code, residual, step):
    code = _check_code(code)
    if not (math.isfinite(step) and step > 0):
        raise ValueError(f"trim step {step} is not positive")
    if not math.isfinite(residual):
        raise ValueError(f"residual {residual} is not a number")
    if abs(residual) <= 0.6 * step:
        return None
    candidate = code - 1 if residual > 0 else code + 1
    if not -LIMIT <= candidate <= LIMIT:
        return None
    return candidate


@dataclass
class TrimResult:
    offset_zero: float
    offset_32: float
    step: float
    code: int
    residual: float
    tried: list = field(default_factory=list)


def _measured(value, what):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{what} measured as {value}")
    return value


def procedure(measure_pair, measure) -> TrimResult:
    offset_zero, offset_32 = measure_pair()
    offset_zero = _measured(offset_zero, "offset at code 0")
    offset_32 = _measured(offset_32, "offset at code +32")
    code, step = code_from(offset_zero, offset_32)

    residual = _measured(measure(code), f"offset at code {code}")
    tried = [(code, residual)]

    # the step from codes 0 and +32 carries two measurement errors, so one
    # neighbour is measured when the residual is large and the better code kept
    other = neighbour(code, residual, step)
    if other is not None:
        other_residual = _measured(measure(other), f"offset at code {other}")
        tried.append((other, other_residual))
        if abs(other_residual) < abs(residual):
            code, residual = other, other_residual

    return TrimResult(offset_zero, offset_32, step, code, residual, tried)
