#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

STEP_PERIOD = 112e-6
BOLTZMANN = 1.380649e-23

# linear grid steps per period of the difference weighting
GRID_DENSITY = 64

# fine mode: 256 + 6144 clocks of 62.5 ns a step, and an LSB of 7.8125 uV
FINE_STEP_PERIOD = 400e-6
FINE_LSB_UV = 7.8125


class BenchError(Exception):
    pass


def read_table(path, columns):
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != list(columns):
        raise BenchError(f"{path}: header is not {' '.join(columns)}")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[0] < 1 or table.shape[1] != len(columns):
        raise BenchError(f"{path}: expected rows of {len(columns)} numbers")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: value that is not finite")
    return table


def read_spectrum(path):
    table = read_table(path, ("frequency", "density"))
    frequency, density = table[:, 0], table[:, 1]
    if len(frequency) < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BenchError(f"{path}: frequencies must be positive and rising")
    if np.any(density <= 0):
        raise BenchError(f"{path}: noise density must be positive")
    return frequency, density**2


def integration_grid(low, high, period=STEP_PERIOD):
    logarithmic = np.geomspace(low, high, 4000)
    linear = np.arange(low, high, 1 / (GRID_DENSITY * period))
    return np.union1d(logarithmic, np.append(linear, high))


def resample(frequency, power, grid):
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(power)))


def resample_nonnegative(frequency, power, grid):
    # a density that reaches zero cannot be interpolated on a logarithmic scale
    return np.interp(np.log(grid), np.log(frequency), power)


def difference_weight(grid, period=STEP_PERIOD):
    return 4 * np.sin(math.pi * grid * period) ** 2


# chop weights
# Behind the swap, noise keeps its sign in both polarities, so the pair (S(n) + S(n-1))/2
# differences two conversions 2T apart: |1 - exp(-j 2 pi f 2T)|^2 / 4 = sin^2(2 pi f T).
# The bridge ahead of the swap enters step 2 alone with the signal's sign and is averaged:
# |1 + exp(-j 2 pi f 2T)|^2 / 4 = cos^2(2 pi f T).
def pair_difference_weight(grid, period=STEP_PERIOD):
    return np.sin(2 * math.pi * grid * period) ** 2


def pair_average_weight(grid, period=STEP_PERIOD):
    return np.cos(2 * math.pi * grid * period) ** 2


def difference_variance(high, low, chop=False, period=STEP_PERIOD):
    frequency = high[0]
    if not np.array_equal(frequency, low[0]):
        raise BenchError("the two states of zero were run on different frequencies")
    grid = integration_grid(frequency[0], frequency[-1], period)
    power = (resample(frequency, high[1], grid) + resample(frequency, low[1], grid)) / 2
    weight = difference_weight(grid, period) * (pair_difference_weight(grid, period) if chop else 1)
    return np.trapezoid(weight * power, grid)


def ramp_variance(current, window, capacitance, chop=False, period=STEP_PERIOD):
    # Each step integrates the mirror current on the ramp capacitor from the release to the
    # crossing, a window of length W, and the two windows lie one step apart, so slow current
    # noise cancels in the difference like any other.
    frequency, power = current
    grid = integration_grid(frequency[0], frequency[-1], period)
    transfer = (np.sin(math.pi * grid * window) / (math.pi * grid)) ** 2
    weight = transfer * difference_weight(grid, period) / capacitance**2
    if chop:
        weight = weight * pair_difference_weight(grid, period)
    return np.trapezoid(weight * resample(frequency, power, grid), grid)


def ktc_variance(temperature, capacitance, chop=False):
    # two independent samples a conversion, four with half weight each in a pair
    return 2 * BOLTZMANN * (temperature + 273.15) / capacitance / (2 if chop else 1)


def bridge_power(noisy, low):
    """The bridge arms' own density, the run with them noisy less the run without."""
    frequency = noisy[0]
    if not np.array_equal(frequency, low[0]):
        raise BenchError("the runs with and without the bridge's noise have different frequencies")
    power = noisy[1] - low[1]
    if np.any(power < -1e-6 * noisy[1]):
        raise BenchError("bridge_noisy.dat: the run with the bridge's noise reads below the run without it")
    return frequency, np.maximum(power, 0.0)


def bridge_variance(bridge, chop=False):
    frequency, power = bridge
    grid = integration_grid(frequency[0], frequency[-1])
    weight = pair_average_weight(grid) if chop else 1
    return np.trapezoid(weight * resample_nonnegative(frequency, power, grid), grid)


def read_ramp(path):
    # the deck's transients on the extracted core print the ramp's window in each mode and its capacitance
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    text = path.read_text(errors="replace")
    found = {}
    for name, low, high in (("window_us", 1.0, STEP_PERIOD * 1e6), ("ramp_capacitance_pf", 0.1, 100.0),
                            ("window_fine_us", 1.0, FINE_STEP_PERIOD * 1e6)):
        lines = re.findall(rf"(?m)^{name}\s*=\s*(.*?)\s*$", text)
        if len(lines) != 1:
            raise BenchError(f"{path}: expected one line {name} = value, found {len(lines)}")
        try:
            value = float(lines[0])
        except ValueError:
            raise BenchError(f"{path}: {name} is not a number: {lines[0]!r}") from None
        if not low < value < high:
            raise BenchError(f"{path}: {name} = {value} is outside {low} to {high}")
        found[name] = value
    return found["window_us"] * 1e-6, found["ramp_capacitance_pf"] * 1e-12, found["window_fine_us"] * 1e-6


def preamp_gain(path):
    table = read_table(path, ("frequency", "preamp_gain", "step2_gain"))
    gain = table[0, 1]
    if gain <= 0:
        raise BenchError(f"{path}: preamp gain must be positive")
    return gain


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set")
    return value


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    try:
        temperature = float(environment("SIGNOFF_TEMP"))
    except ValueError:
        raise BenchError("$SIGNOFF_TEMP is not a number") from None

    gain = preamp_gain(folder / "gains.dat")
    high = read_spectrum(folder / "noise_zero_high.dat")
    low = read_spectrum(folder / "noise_zero_low.dat")
    current = read_spectrum(folder / "ramp_current.dat")
    slow_current = read_spectrum(folder / "ramp_current_slow.dat")
    bridge = bridge_power(read_spectrum(folder / "bridge_noisy.dat"), low)
    window, capacitance, fine_window = read_ramp(folder / "run.log")

    parts = {
        "difference_uv": math.sqrt(difference_variance(high, low)) * 1e6,
        "ramp_current_uv": math.sqrt(ramp_variance(current, window, capacitance)) / gain * 1e6,
        "ktc_uv": math.sqrt(ktc_variance(temperature, capacitance)) / gain * 1e6,
    }
    parts["noise_uv"] = math.sqrt(sum(value**2 for value in parts.values()))
    chopped = {
        "chop_difference_uv": math.sqrt(difference_variance(high, low, chop=True)) * 1e6,
        "chop_ramp_current_uv": math.sqrt(ramp_variance(current, window, capacitance, chop=True)) / gain * 1e6,
        "chop_ktc_uv": math.sqrt(ktc_variance(temperature, capacitance, chop=True)) / gain * 1e6,
    }
    chopped["chop_uv"] = math.sqrt(sum(value**2 for value in chopped.values()))
    # fine mode, with the slow mirror's current over its own window and steps 400 us apart
    fine = {
        "fine_difference_uv": math.sqrt(difference_variance(high, low, period=FINE_STEP_PERIOD)) * 1e6,
        "fine_ramp_current_uv": math.sqrt(ramp_variance(slow_current, fine_window, capacitance,
                                                        period=FINE_STEP_PERIOD)) / gain * 1e6,
        "fine_ktc_uv": parts["ktc_uv"],
    }
    fine["fine_noise_uv"] = math.sqrt(sum(value**2 for value in fine.values()))
    fine_chopped = {
        "fine_chop_difference_uv": math.sqrt(difference_variance(high, low, chop=True,
                                                                 period=FINE_STEP_PERIOD)) * 1e6,
        "fine_chop_ramp_current_uv": math.sqrt(ramp_variance(slow_current, fine_window, capacitance, chop=True,
                                                             period=FINE_STEP_PERIOD)) / gain * 1e6,
        "fine_chop_ktc_uv": chopped["chop_ktc_uv"],
    }
    fine_chopped["fine_chop_uv"] = math.sqrt(sum(value**2 for value in fine_chopped.values()))
    sensor = {
        "bridge_uv": math.sqrt(bridge_variance(bridge)) * 1e6,
        "bridge_chop_uv": math.sqrt(bridge_variance(bridge, chop=True)) * 1e6,
    }

    print("input-referred noise after the two-step difference, an estimate from .noise")
    print(f"window_us = {window * 1e6:.4g}")
    print(f"capacitance_pf = {capacitance * 1e12:.4g}")
    for name, value in parts.items():
        print(f"{name} = {value:.4g}")
    print("chop mode, after the pair (S(n) + S(n-1))/2, an estimate from .noise")
    for name, value in chopped.items():
        print(f"{name} = {value:.4g}")
    print("fine mode, without and with chop, an estimate from .noise")
    print(f"window_fine_us = {fine_window * 1e6:.4g}")
    for name, value in list(fine.items()) + list(fine_chopped.items()):
        print(f"{name} = {value:.4g}")
    print(f"fine_noise_lsb = {fine['fine_noise_uv'] / FINE_LSB_UV:.4g}")
    print(f"fine_chop_lsb = {fine_chopped['fine_chop_uv'] / FINE_LSB_UV:.4g}")
    print("the bridge's own noise, ahead of the swap and not in the figures above")
    for name, value in sensor.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"noise_post: error: {error}", file=sys.stderr)
        sys.exit(1)
