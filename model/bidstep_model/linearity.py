from dataclasses import dataclass

from .converter import Converter
from .errors import ModelError

FULL_SCALE = 4e-3
RESOLUTION = 1e-12


@dataclass(frozen=True)
class Linearity:
    levels: dict
    deviations: dict
    lsb: float
    inl_lsb: float
    worst_code: int

    @property
    def worst_level(self):
        return self.levels[self.worst_code]

    @property
    def counts_per_volt(self):
        return 1 / self.lsb


def _noiseless(converter):
    if not converter.noise:
        return converter
    return Converter(converter.parameters, settled=converter.settled, fine=converter.fine)


def transition_levels(converter, low=-FULL_SCALE, high=FULL_SCALE, resolution=RESOLUTION):
    """Lowest input of every code whose transition lies in (low, high], by bisection."""
    converter = _noiseless(converter)
    first, last = converter.code(low), converter.code(high)
    if last <= first:
        raise ModelError(f"the code does not rise from {low:g} V to {high:g} V ({first} to {last})")

    levels = {}
    below = low
    for code in range(first + 1, last + 1):
        above = high
        while above - below > resolution:
            middle = (below + above) / 2
            if converter.code(middle) >= code:
                above = middle
            else:
                below = middle
        levels[code] = above
    return levels


def endpoint_inl(levels):
    """Deviation of every transition from the line through the first and last, in LSB of that line."""
    codes = sorted(levels)
    if len(codes) < 3:
        raise ModelError(f"{len(codes)} transitions are too few for an endpoint line")
    first, last = codes[0], codes[-1]
    lsb = (levels[last] - levels[first]) / (last - first)
    if lsb <= 0:
        raise ModelError("the first and last transitions do not rise")
    deviations = {code: (levels[code] - levels[first]) / lsb - (code - first) for code in codes}
    worst = max(codes, key=lambda code: abs(deviations[code]))
    return Linearity(levels, deviations, lsb, abs(deviations[worst]), worst)


def linearity(converter, low=-FULL_SCALE, high=FULL_SCALE):
    return endpoint_inl(transition_levels(converter, low, high))
