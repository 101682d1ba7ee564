import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc/cpu_table.py"

# run folder -> log text, under a made-up build/signoff
RUNS = {
    "bidstep/spec/zero/tt/run.log": "tran ...\ncpu_s = 120.0\n",
    "bidstep/spec/zero/ss/run.log": "cpu_s = 60.0\n",
    "bidstep/spec/raw_offset/tt_sample_1/run.log": "cpu_s = 30.0\n",
    "bidstep/spec/raw_offset/tt_sample_2/run.log": "cpu_s = 90.0\n",
    "bidstep/spec/transfer/tt/command.log": "code_fs = 129\ncpu_s = 600.0\n",
    "bidstep/faults/load_long/run/spec/model/ff/command.log": "cpu_s = 6.0\n",
    "preamp/spec/preamp_gain/tt/run.log": "  cpu_s = 3.0\n",
    "bidstep/spec/startup/ss_supply_rise_us_1/run.log": "cpu_s = 4.0\n",
    "bidstep/spec/startup/ss_supply_rise_us_1000/run.log": "cpu_s = 8.0\n",
}


def make_tree(top, runs=RUNS):
    for name, text in runs.items():
        path = top / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    # a fault's own sign-off log beside its run folder is not a bench run
    (top / "bidstep/faults/load_long/run.log").write_text("SIGNOFF FAIL\n")
    return top


def run(top):
    return subprocess.run([sys.executable, str(SCRIPT), str(top)], capture_output=True, text=True, timeout=60)


def test_known_minutes(tmp_path):
    done = run(make_tree(tmp_path / "signoff"))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == "| bench | tt | ss | ff | all |"
    assert "| bidstep: zero | 2.0 | 1.0 |  | 3.0 |" in lines
    assert "| bidstep: raw_offset | 2.0 |  |  | 2.0 |" in lines
    assert "| bidstep: transfer | 10.0 |  |  | 10.0 |" in lines
    assert "| bidstep: model, fault load_long |  |  | 0.1 | 0.1 |" in lines
    assert "| preamp: preamp_gain | 0.1 |  |  | 0.1 |" in lines
    assert "| bidstep: startup |  | 0.2 |  | 0.2 |" in lines
    # 921 s in all
    assert lines[-1] == "| all benches |  |  |  | 15.3 |"


@pytest.mark.parametrize("text, message", [
    ("tran ...\n", "found 0"),
    ("cpu_s = 1.0\ncpu_s = 2.0\n", "found 2"),
    ("cpu_s = fast\n", "not a number"),
    ("cpu_s = -3\n", "not a time"),
    ("cpu_s = nan\n", "not a time"),
])
def test_garbled_run_fails(tmp_path, text, message):
    top = make_tree(tmp_path / "signoff", dict(RUNS, **{"bidstep/spec/zero/ss/run.log": text}))
    done = run(top)
    assert done.returncode == 1
    assert "zero/ss/run.log" in done.stderr and message in done.stderr
    assert "all benches" not in done.stdout


def test_run_without_log_fails(tmp_path):
    top = make_tree(tmp_path / "signoff")
    (top / "bidstep/spec/zero/ss/run.log").unlink()
    done = run(top)
    assert done.returncode == 1
    assert "zero/ss: expected one run.log or command.log, found 0" in done.stderr


def test_missing_folder_fails(tmp_path):
    done = run(tmp_path / "nothing")
    assert done.returncode == 1
    assert "missing" in done.stderr
