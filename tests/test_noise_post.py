import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

STEP_PERIOD = 112e-6
# the window and capacitance that tests/cases/noise_white/run.log states
WINDOW = 48e-6
RAMP_CAPACITANCE = 8e-12
FINE_WINDOW = 192e-6
FINE_STEP_PERIOD = 400e-6
BOLTZMANN = 1.380649e-23


def run_post(folder, temperature="27"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=temperature)
    return subprocess.run([sys.executable, str(ROOT / "benches/noise_post.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def figures(output):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}


def white_case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "noise_white", folder)
    return folder


def test_white_spectra():
    done = run_post(CASES / "noise_white")
    assert done.returncode == 0, done.stderr
    assert "estimate from .noise" in done.stdout
    found = figures(done.stdout)

    # zero high at 40 nV/rtHz and zero low at 20 nV/rtHz, both from 1 Hz to a quarter of 1/T
    low, high = 1.0, 1 / (4 * STEP_PERIOD)
    weighted = 2 * (high - low) - (math.sin(2 * math.pi * high * STEP_PERIOD)
                                   - math.sin(2 * math.pi * low * STEP_PERIOD)) / (math.pi * STEP_PERIOD)
    difference = math.sqrt((40e-9**2 + 20e-9**2) / 2 * weighted) * 1e6
    assert found["difference_uv"] == pytest.approx(difference, rel=0.01)

    # white mirror current of 0.1 pA/rtHz over two windows that do not overlap, preamp gain 10
    ramp = math.sqrt(1e-13**2 * WINDOW) / RAMP_CAPACITANCE / 10 * 1e6
    assert found["ramp_current_uv"] == pytest.approx(ramp, rel=0.01)

    ktc = math.sqrt(2 * BOLTZMANN * 300.15 / RAMP_CAPACITANCE) / 10 * 1e6
    assert found["ktc_uv"] == pytest.approx(ktc, rel=0.01)

    assert found["noise_uv"] == pytest.approx(math.sqrt(difference**2 + ramp**2 + ktc**2), rel=0.01)
    assert found["window_us"] == pytest.approx(48)
    assert found["capacitance_pf"] == pytest.approx(8)


def integral_of_cosines(terms, low, high, period=STEP_PERIOD):
    """Integral over f of the sum of a cos(2 pi k f T) for the (k, a) in terms."""
    total = 0.0
    for k, a in terms:
        if k == 0:
            total += a * (high - low)
        else:
            total += a * (math.sin(2 * math.pi * k * high * period)
                          - math.sin(2 * math.pi * k * low * period)) / (2 * math.pi * k * period)
    return total


def test_white_spectra_chopped():
    found = figures(run_post(CASES / "noise_white").stdout)
    low, high = 1.0, 1 / (4 * STEP_PERIOD)

    # 4 sin^2(x) sin^2(2x) = 1 - cos(2x)/2 - cos(4x) + cos(6x)/2 with x = pi f T
    weighted = integral_of_cosines([(0, 1.0), (1, -0.5), (2, -1.0), (3, 0.5)], low, high)
    difference = math.sqrt((40e-9**2 + 20e-9**2) / 2 * weighted) * 1e6
    assert found["chop_difference_uv"] == pytest.approx(difference, rel=0.01)

    # four windows of white current, each with half weight
    ramp = math.sqrt(1e-13**2 * WINDOW / 2) / RAMP_CAPACITANCE / 10 * 1e6
    assert found["chop_ramp_current_uv"] == pytest.approx(ramp, rel=0.01)
    assert found["chop_ramp_current_uv"] == pytest.approx(found["ramp_current_uv"] / math.sqrt(2), rel=0.01)
    assert found["chop_ktc_uv"] == pytest.approx(found["ktc_uv"] / math.sqrt(2), rel=1e-3)
    assert found["chop_uv"] == pytest.approx(math.sqrt(difference**2 + ramp**2 + found["chop_ktc_uv"]**2), rel=0.01)

    # the bridge's 30 nV/rtHz enters once a conversion, and the pair averages it with cos^2(2x)
    assert found["bridge_uv"] == pytest.approx(30e-9 * math.sqrt(high - low) * 1e6, rel=0.01)
    averaged = integral_of_cosines([(0, 0.5), (2, 0.5)], low, high)
    assert found["bridge_chop_uv"] == pytest.approx(30e-9 * math.sqrt(averaged) * 1e6, rel=0.01)


def test_bridge_below_the_converter_fails(tmp_path):
    folder = white_case(tmp_path)
    shutil.copy(folder / "noise_zero_high.dat", folder / "noise_zero_low.dat")
    done = run_post(folder)
    assert done.returncode != 0
    assert "bridge_noisy.dat" in done.stderr
    assert "chop_uv" not in done.stdout


def write_ramp(folder, window="4.800000e+01", capacitance="8.000000e+00", fine_window="1.920000e+02"):
    (folder / "run.log").write_text(f"window_us = {window}\nramp_capacitance_pf = {capacitance}\n"
                                    f"window_fine_us = {fine_window}\n")


def test_doubled_window(tmp_path):
    # two windows of 96 us still do not overlap within the 112 us step, so the white current's
    # figure grows by the square root of two and nothing else moves
    base = figures(run_post(CASES / "noise_white").stdout)
    folder = white_case(tmp_path)
    write_ramp(folder, window="9.600000e+01")
    done = run_post(folder)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["ramp_current_uv"] == pytest.approx(base["ramp_current_uv"] * math.sqrt(2), rel=0.01)
    assert found["ktc_uv"] == pytest.approx(base["ktc_uv"], rel=1e-3)
    assert found["difference_uv"] == pytest.approx(base["difference_uv"], rel=1e-3)


def test_doubled_capacitance(tmp_path):
    base = figures(run_post(CASES / "noise_white").stdout)
    folder = white_case(tmp_path)
    write_ramp(folder, capacitance="1.600000e+01")
    found = figures(run_post(folder).stdout)
    assert found["ramp_current_uv"] == pytest.approx(base["ramp_current_uv"] / 2, rel=0.01)
    assert found["ktc_uv"] == pytest.approx(base["ktc_uv"] / math.sqrt(2), rel=0.01)


@pytest.mark.parametrize("text", [
    "ramp_capacitance_pf = 8.000000e+00\nwindow_fine_us = 1.920000e+02\n",
    "window_us = 4.800000e+01\nwindow_fine_us = 1.920000e+02\n",
    "window_us = 4.800000e+01\nramp_capacitance_pf = 8.000000e+00\n",
    "window_us = 4.800000e+01\nramp_capacitance_pf = 8.000000e+00\nwindow_fine_us = 4.100000e+02\n",
    "window_us = 4.800000e+01\nwindow_us = 4.800000e+01\nramp_capacitance_pf = 8.000000e+00\n",
    "window_us = nan(ind)\nramp_capacitance_pf = 8.000000e+00\n",
    "window_us = 4.800000e+01\nramp_capacitance_pf = -8.000000e+00\n",
    "window_us = 2.000000e+02\nramp_capacitance_pf = 8.000000e+00\n",
])
def test_garbled_ramp_fails(tmp_path, text):
    folder = white_case(tmp_path)
    (folder / "run.log").write_text(text)
    done = run_post(folder)
    assert done.returncode != 0
    assert "run.log" in done.stderr
    assert "noise_uv" not in done.stdout


def test_white_spectra_in_fine_mode():
    found = figures(run_post(CASES / "noise_white").stdout)
    low, high = 1.0, 1 / (4 * STEP_PERIOD)

    # the same front end, differenced over steps 400 us apart: 4 sin^2(x) = 2 - 2 cos(2x)
    weighted = integral_of_cosines([(0, 2.0), (1, -2.0)], low, high, FINE_STEP_PERIOD)
    difference = math.sqrt((40e-9**2 + 20e-9**2) / 2 * weighted) * 1e6
    assert found["fine_difference_uv"] == pytest.approx(difference, rel=0.01)

    # a quarter of the mirror's noise current over four times the window: half the default figure
    ramp = math.sqrt(2.5e-14**2 * FINE_WINDOW) / RAMP_CAPACITANCE / 10 * 1e6
    assert found["fine_ramp_current_uv"] == pytest.approx(ramp, rel=0.01)
    assert found["fine_ramp_current_uv"] == pytest.approx(found["ramp_current_uv"] / 2, rel=0.01)
    assert found["fine_ktc_uv"] == pytest.approx(found["ktc_uv"], rel=1e-6)
    total = math.sqrt(difference**2 + ramp**2 + found["ktc_uv"]**2)
    assert found["fine_noise_uv"] == pytest.approx(total, rel=0.01)
    assert found["fine_noise_lsb"] == pytest.approx(total / 7.8125, rel=0.01)
    assert found["window_fine_us"] == pytest.approx(192)

    # with chop, 4 sin^2(x) sin^2(2x) over the fine step, and half the current's and kT/C's power
    weighted = integral_of_cosines([(0, 1.0), (1, -0.5), (2, -1.0), (3, 0.5)], low, high, FINE_STEP_PERIOD)
    chopped = math.sqrt((40e-9**2 + 20e-9**2) / 2 * weighted) * 1e6
    assert found["fine_chop_difference_uv"] == pytest.approx(chopped, rel=0.01)
    assert found["fine_chop_ramp_current_uv"] == pytest.approx(ramp / math.sqrt(2), rel=0.01)
    chop_total = math.sqrt(chopped**2 + ramp**2 / 2 + found["ktc_uv"]**2 / 2)
    assert found["fine_chop_lsb"] == pytest.approx(chop_total / 7.8125, rel=0.01)


def test_fine_mode_takes_the_slow_mirror_current(tmp_path):
    # a slow mirror as noisy as the default one doubles the fine ramp part, and the default mode's figures stay
    base = figures(run_post(CASES / "noise_white").stdout)
    folder = white_case(tmp_path)
    shutil.copy(folder / "ramp_current.dat", folder / "ramp_current_slow.dat")
    found = figures(run_post(folder).stdout)
    assert found["fine_ramp_current_uv"] == pytest.approx(4 * base["fine_ramp_current_uv"], rel=0.01)
    assert found["ramp_current_uv"] == pytest.approx(base["ramp_current_uv"], rel=1e-6)
    (folder / "ramp_current_slow.dat").unlink()
    done = run_post(folder)
    assert done.returncode != 0
    assert "ramp_current_slow.dat: missing" in done.stderr


def test_ktc_follows_temperature():
    cold = figures(run_post(CASES / "noise_white", "-40").stdout)["ktc_uv"]
    hot = figures(run_post(CASES / "noise_white", "85").stdout)["ktc_uv"]
    assert hot / cold == pytest.approx(math.sqrt(358.15 / 233.15), rel=0.001)


@pytest.mark.parametrize("name", ["noise_zero_high.dat", "noise_zero_low.dat", "ramp_current.dat", "gains.dat",
                                  "bridge_noisy.dat", "run.log"])
def test_missing_file_fails(tmp_path, name):
    folder = white_case(tmp_path)
    (folder / name).unlink()
    done = run_post(folder)
    assert done.returncode != 0
    assert name in done.stderr
    assert "noise_uv" not in done.stdout


def test_garbled_file_fails(tmp_path):
    folder = white_case(tmp_path)
    shutil.copy(CASES / "noise_garbled_density.dat", folder / "noise_zero_low.dat")
    done = run_post(folder)
    assert done.returncode != 0
    assert "noise_zero_low.dat" in done.stderr
    assert "noise_uv" not in done.stdout


def test_missing_temperature_fails(tmp_path):
    done = run_post(white_case(tmp_path), "")
    assert done.returncode != 0
    assert "SIGNOFF_TEMP" in done.stderr
