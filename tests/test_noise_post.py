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
CROSSING_TIME = 48e-6
RAMP_CAPACITANCE = 8e-12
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
    ramp = math.sqrt(1e-13**2 * CROSSING_TIME) / RAMP_CAPACITANCE / 10 * 1e6
    assert found["ramp_current_uv"] == pytest.approx(ramp, rel=0.01)

    ktc = math.sqrt(2 * BOLTZMANN * 300.15 / RAMP_CAPACITANCE) / 10 * 1e6
    assert found["ktc_uv"] == pytest.approx(ktc, rel=0.01)

    assert found["noise_uv"] == pytest.approx(math.sqrt(difference**2 + ramp**2 + ktc**2), rel=0.01)


def test_ktc_follows_temperature():
    cold = figures(run_post(CASES / "noise_white", "-40").stdout)["ktc_uv"]
    hot = figures(run_post(CASES / "noise_white", "85").stdout)["ktc_uv"]
    assert hot / cold == pytest.approx(math.sqrt(358.15 / 233.15), rel=0.001)


@pytest.mark.parametrize("name", ["noise_zero_high.dat", "noise_zero_low.dat", "ramp_current.dat", "gains.dat"])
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
