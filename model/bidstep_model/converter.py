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
    polarity: int = 0

    @property
    def sign(self):
        return -1 if self.polarity else 1

    @property
    def signed_code(self):
        """S(n), the code with the polarity of its bridge step taken out."""
        return self.sign * self.code


@dataclass(frozen=True)
class Pair:
    code: int
    overrange: bool
    previous: Conversion
    current: Conversion

    @property
    def lsb(self):
        return self.code / 2


CODE_MAX = 2047
CODE_MIN = -2048

# figures that the fine mode adds to the parameters
FINE_FIGURES = ("fine_count_clocks", "fine_ramp_start", "fine_ramp_slope", "fine_ramp_curvature", "fine_delay_shift")


def saturate(code):
    return min(max(code, CODE_MIN), CODE_MAX)


def chop_pair(previous, current):
    """S(n) + S(n-1) in half LSB, saturated to 12 bits as the logic gives it."""
    total = previous.signed_code + current.signed_code
    code = saturate(total)
    overrange = previous.overrange or current.overrange or code != total
    return Pair(code, overrange, previous, current)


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
    def __init__(self, parameters, noise=False, seed=1, settled=False, fine=False):
        self.parameters = parameters
        self.noise = noise
        self.seed = seed
        self.settled = settled
        self.fine = fine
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
        self.delay_shift = 0.0
        self.preamp = parameters.tables["preamp_transfer"]
        self.level = parameters.tables["comparator_level"]
        self.delay = parameters.tables["comparator_delay"]

        # fine mode: a quarter of the ramp current and four times the count window
        # The lag of the first conversion after a restart is not characterised in fine mode, so the
        # fine converter is the settled one.
        if fine:
            missing = [name for name in FINE_FIGURES if name not in figures]
            if missing:
                reason = parameters.unavailable.get("fine")
                raise ModelError(f"{parameters.path or 'the parameters'}: fine mode needs figures.{missing[0]}"
                                 + (f"; its characterisation failed: {reason}" if reason else ""))
            self.count_clocks = int(figures["fine_count_clocks"])
            self.ramp = (figures["fine_ramp_start"], figures["fine_ramp_slope"], figures["fine_ramp_curvature"])
            self.delay_shift = figures["fine_delay_shift"]
            self.first_step_lag = 0.0

    # preamp, noise referred to its input
    # The swap reverses the bridge ahead of the preamp, so the preamp's noise keeps its sign.
    def preamp_output(self, bridge, zero, swap=False):
        noise = self._random.gauss(0.0, self.noise_rms) if self.noise else 0.0
        if zero:
            return self.offset + self.preamp.slope_at(0.0) * noise
        return self.preamp((-bridge if swap else bridge) + noise)

    # one step from the preamp output
    # Step 1 of the first conversion after enable follows a single discarded step, and its ramp
    # still lags while the mirror's gate filter settles. Continuous conversion is settled.
    def step(self, preamp_output, lag=0.0):
        level = self.level(preamp_output)
        decision = ramp_time(level, *self.ramp) + lag
        flip = decision + self.delay(preamp_output) + self.delay_shift
        count, overrange = quantise(flip + self.comp_buffer_delay, self.release_delay, self.clock_period,
                                    self.synchroniser_clocks, self.count_clocks)
        return Step(preamp_output, level, decision, flip, count, overrange)

    def convert(self, bridge, polarity=0, lag=None):
        _check_input(bridge)
        if polarity not in (0, 1):
            raise ModelError(f"polarity {polarity!r} is neither 0 nor 1")
        first = self.step(self.preamp_output(bridge, zero=True), self.first_step_lag if lag is None else lag)
        second = self.step(self.preamp_output(bridge, zero=False, swap=polarity == 1))
        # a fine difference can reach +-6144, and the logic saturates the 12-bit code
        difference = second.count - first.count
        code = saturate(difference)
        overrange = first.overrange or second.overrange or code != difference
        return Conversion(code, overrange, first, second, polarity)

    def code(self, bridge):
        return self.convert(bridge).code

    def count_difference(self, bridge):
        return self._fraction(self.convert(bridge))

    # chop mode
    # After a restart the first conversion has polarity 0 and lags like the first one after
    # enable; the pair of it and the next is the first output.
    def convert_pair(self, bridge):
        previous = self.convert(bridge, polarity=0)
        current = self.convert(bridge, polarity=1, lag=0.0)
        return chop_pair(previous, current)

    def chop_code(self, bridge):
        """Pair code in half LSB, from the first pair after a restart."""
        return self.convert_pair(bridge).code

    def chop_difference(self, bridge):
        """(S(n) + S(n-1))/2 without quantisation, in counts."""
        pair = self.convert_pair(bridge)
        return sum(conversion.sign * self._fraction(conversion) for conversion in (pair.previous, pair.current)) / 2

    def _fraction(self, conversion):
        return (conversion.second.flip_time - conversion.first.flip_time) / self.clock_period

    def count_zero(self):
        """Clocks from release to the buffered comp edge with equal preamp outputs."""
        step = Converter(self.parameters, settled=True, fine=self.fine).step(0.0)
        return (step.flip_time + self.comp_buffer_delay) / self.clock_period


def _check_input(bridge):
    if isinstance(bridge, bool) or not isinstance(bridge, (int, float)) or not math.isfinite(bridge):
        raise ModelError(f"bridge input {bridge!r} is not a finite number of volts")
