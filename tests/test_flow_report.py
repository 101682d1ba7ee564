import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/flow_run"
LOGS = Path("logs/sky130hd/bidstep_logic/base")


def run_report(work):
    return subprocess.run([sys.executable, str(ROOT / "flow/flow_report.py"), str(work)],
                          capture_output=True, text=True, timeout=60)


def figures(output):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}


@pytest.fixture
def work(tmp_path):
    folder = tmp_path / "work"
    shutil.copytree(CASE, folder)
    return folder


def edit(work, name, changes):
    path = work / LOGS / name
    metrics = json.loads(path.read_text())
    metrics.update(changes)
    path.write_text(json.dumps(metrics))


def corners(check, slow, fast):
    return {
        f"finish__timing__{check}__ws__corner:slow": slow,
        f"finish__timing__{check}__ws__corner:fast": fast,
        f"finish__timing__{check}__ws": min(slow, fast),
    }


def test_known_run():
    done = run_report(CASE)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["setup_slack_ns"] == 46.8784
    assert found["hold_slack_ns"] == 0.1537
    assert found["setup_slack_slow_ns"] == 46.8784
    assert found["setup_slack_fast_ns"] == 48.7383
    assert found["hold_slack_slow_ns"] == 0.6228
    assert found["hold_slack_fast_ns"] == 0.1537
    assert found["route_violations"] == 0
    assert found["antenna_nets"] == 0
    assert found["cell_area_um2"] == 3717.32
    assert found["core_area_um2"] == 9954.55


def test_worst_corner_in_either_order(work):
    edit(work, "6_report.json", corners("setup", 30.0, 12.5) | corners("hold", 0.2, 0.8))
    done = run_report(work)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["setup_slack_ns"] == 12.5
    assert found["hold_slack_ns"] == 0.2
    assert found["setup_slack_fast_ns"] == 12.5
    assert found["hold_slack_slow_ns"] == 0.2


def test_negative_slack_keeps_its_sign(work):
    edit(work, "6_report.json", corners("setup", -0.35, 4.0) | corners("hold", 0.5, -0.12))
    found = figures(run_report(work).stdout)
    assert found["setup_slack_ns"] == -0.35
    assert found["hold_slack_ns"] == -0.12


def test_final_route_count(work):
    edit(work, "5_2_route.json", {"detailedroute__route__drc_errors": 3})
    found = figures(run_report(work).stdout)
    assert found["route_violations"] == 3


@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json"])
def test_missing_report(work, name):
    (work / LOGS / name).unlink()
    done = run_report(work)
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert "slack" not in done.stdout


def test_truncated_report(work):
    path = work / LOGS / "6_report.json"
    path.write_text(path.read_text()[:200])
    done = run_report(work)
    assert done.returncode != 0
    assert "not JSON" in done.stderr


@pytest.mark.parametrize("name, changes", [
    ("6_report.json", {"finish__timing__hold__ws__corner:fast": "0.2 ns"}),
    ("6_report.json", {"finish__timing__setup__ws__corner:slow": None}),
    ("5_2_route.json", {"detailedroute__route__drc_errors": 1.5}),
    ("5_2_route.json", {"detailedroute__route__drc_errors": -1}),
])
def test_garbled_value(work, name, changes):
    edit(work, name, changes)
    done = run_report(work)
    assert done.returncode != 0
    assert "not a" in done.stderr


@pytest.mark.parametrize("name, key", [
    ("6_report.json", "finish__timing__hold__ws__corner:fast"),
    ("6_report.json", "finish__timing__setup__ws"),
    ("6_report.json", "finish__design__instance__area__stdcell"),
    ("5_2_route.json", "detailedroute__route__drc_errors"),
])
def test_missing_key(work, name, key):
    path = work / LOGS / name
    metrics = json.loads(path.read_text())
    del metrics[key]
    path.write_text(json.dumps(metrics))
    done = run_report(work)
    assert done.returncode != 0
    assert key in done.stderr


def test_unconstrained_corner(work):
    edit(work, "6_report.json", corners("setup", 1e30, 1e30))
    done = run_report(work)
    assert done.returncode != 0
    assert "constrained" in done.stderr


def test_corners_disagree_with_flow(work):
    edit(work, "6_report.json", {"finish__timing__hold__ws": 0.8})
    done = run_report(work)
    assert done.returncode != 0
    assert "differs" in done.stderr
