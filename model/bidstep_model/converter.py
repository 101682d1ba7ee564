import math
import random
from dataclasses import dataclass

from .errors import ModelError


@dataclass(frozen=True)
class Step:
    preamp_output: float
    decision_level: float
    decision_time: float
    flip_time: float
    count: int
    overrange: bool


@dataclass(frozen=True)
class Conversion:
    code: int
    overrange: bool
    first: Step
    second: Step


def ramp_time(level, start, slope, curvature):
    """Time since release at which start + slope t + curvature t^2 reaches level."""
    rise = level - start
    discriminant = slope * slope + 4 * curvature * rise
    if discriminant < 0:
        return math.inf
    # this form keeps the root that meets the linear ramp as the curvature goes to zero
    denominator = slope + math.sqrt(discriminant)
    if denominator <= 0:
        return math.inf
    return 2 * rise / denominator


def quantise(flip_time, release_delay, clock_period, synchroniser_clocks, count_clocks):
    """Count and overrange of one step, as the logic latches them."""
    if math.isinf(flip_time):
        return count_clocks, True
    sample_edge = math.ceil((release_delay + flip_time) / clock_period)
    count = sample_edge + synchroniser_clocks - 1
    if count <= 0:
        return 0, True
    if count >= count_clocks:
        return count_clocks, True
    return count, False


class Converter:
    def __init__(self, parameters, noise=False, seed=1, settled=False):
        self.parameters = parameters
        self.noise = noise
        self.seed = seed
        self.settled = settled
        self._random = random.Random(seed)
        figures = parameters.figures
        self.clock_period = figures["clock_period"]
        self.count_clocks = figures["count_clocks"]
        self.synchroniser_clocks = figures["synchroniser_clocks"]
        self.release_delay = figures["release_delay"]
        self.comp_buffer_delay = figures["comp_buffer_delay"]
        self.offset = figures["preamp_offset"]
        self.noise_rms = figures["preamp_noise"]
        self.ramp = (figures["ramp_start"], figures["ramp_slope"], figures["ramp_curvature"])
        self.first_step_lag = 0.0 if settled else figures["first_step_lag"]
        self.preamp = parameters.tables["preamp_transfer"]
        self.level = parameters.tables["comparator_level"]
        self.delay = parameters.tables["comparator_delay"]

    # preamp, noise referred to its input
    def preamp_output(self, bridge, zero):
        noise = self._random.gauss(0.0, self.noise_rms) if self.noise else 0.0
        if zero:
            return self.offset + self.preamp.slope_at(0.0) * noise
        return self.preamp(bridge + noise)

    # one step from the preamp output
    # Step 1 of the first conversion after enable follows a single discarded step, and its ramp
    # still lags while the mirror's gate filter settles. Continuous conversion is settled.
    def step(self, preamp_output, lag=0.0):
        level = self.level(preamp_output)
        decision = ramp_time(level, *self.ramp) + lag
        flip = decision + self.delay(preamp_output)
        count, overrange = quantise(flip + self.comp_buffer_delay, self.release_delay, self.clock_period,
                                    self.synchroniser_clocks, self.count_clocks)
        return Step(preamp_output, level, decision, flip, count, overrange)

    def convert(self, bridge):
        _check_input(bridge)
        first = self.step(self.preamp_output(bridge, zero=True), self.first_step_lag)
        second = self.step(self.preamp_output(bridge, zero=False))
        return Conversion(second.count - first.count, first.overrange or second.overrange, first, second)

    def code(self, bridge):
        return self.convert(bridge).code

    def count_difference(self, bridge):
        conversion = self.convert(bridge)
        return (conversion.second.flip_time - conversion.first.flip_time) / self.clock_period

    def count_zero(self):
        """Clocks from release to the buffered comp edge with equal preamp outputs."""
        step = Converter(self.parameters, settled=True).step(0.0)
        return (step.flip_time + self.comp_buffer_delay) / self.clock_period


def _check_input(bridge):
    if isinstance(bridge, bool) or not isinstance(bridge, (int, float)) or not math.isfinite(bridge):
        raise ModelError(f"bridge input {bridge!r} is not a finite number of volts")
