import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run_bench(tmp_path, rtl):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    image = tmp_path / "logic_sequence.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tests/logic_sequence_tb.sv"), str(rtl)],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    found = re.findall(r"(?m)^failures = (\d+)$", done.stdout)
    assert found, "the logic bench printed no failure count:\n" + done.stdout[-2000:]
    return int(found[-1]), done.stdout


def test_sequence_and_codes(tmp_path):
    failures, log = run_bench(tmp_path, ROOT / "rtl/bidstep_logic.sv")
    assert failures == 0, log[-4000:]


def test_bench_sees_zero_dropped_in_step1(tmp_path):
    # deliberate test bug: zero held only through the reset clocks of step 1
    # (the sequencing fault of the plan's first revision), applied to a copy
    text = (ROOT / "rtl/bidstep_logic.sv").read_text()
    wrong = text.replace("zero  = step == STEP1;", "zero  = step == STEP1 && !counting;")
    assert wrong != text
    (tmp_path / "wrong.sv").write_text(wrong)
    failures, _ = run_bench(tmp_path, tmp_path / "wrong.sv")
    assert failures > 0
