import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import fine_bench as bench  # noqa: E402
import transfer_bench  # noqa: E402


def result(code, difference, overrange=0.0):
    return {"code": code, "count_difference": difference, "overrange": overrange}


def test_inputs_are_read():
    assert bench.parse_inputs("4") == (4.0,)
    assert bench.parse_inputs("-3, 3") == (-3.0, 3.0)


@pytest.mark.parametrize("text", ["", "4,", "four", "3,3", "nan", "1e999"])
def test_garbled_inputs_fail(text):
    with pytest.raises(transfer_bench.BenchError):
        bench.parse_inputs(text)


def test_full_scale_and_zero_figures():
    figures = bench.summary({4.0: result(498, 497.6), 0.0: result(-1, -0.7)})
    assert figures["code_fs"] == 498
    assert figures["overrange_fs"] == 0.0
    # the magnitudes, so that a negative residual cannot meet its max
    assert figures["code_zero"] == 1
    assert figures["residual_lsb"] == pytest.approx(0.7)
    assert "agree_lsb" not in figures


def test_agreement_takes_the_worst_input_in_either_order():
    transistor = {-3.0: result(-380, -380.4), 3.0: result(384, 383.9)}
    worse_low = {-3.0: result(-383, -382.9), 3.0: result(385, 384.2)}
    worse_high = {-3.0: result(-381, -380.6), 3.0: result(388, 387.5)}
    low = bench.summary(transistor, worse_low)
    assert (low["agree_lsb"], low["fraction_error_lsb"]) == pytest.approx((3, 2.5))
    high = bench.summary(transistor, worse_high)
    assert (high["agree_lsb"], high["fraction_error_lsb"]) == pytest.approx((4, 3.6))
    assert "code_fs" not in high


def test_missing_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches/fine_bench.py"), "--inputs", "4"], cwd=tmp_path,
                          env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode == 2
    assert "SIGNOFF_DIR" in done.stderr
