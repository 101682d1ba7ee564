import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/bidstep_logic.sv"
LOGIC_FAULTS = sorted((ROOT / "tests/faults").glob("logic_*.patch"))

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic_bench.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

TYPICAL = {"typical": logic_bench.MODELS["typical"]}


def wrong_copy(tmp_path, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1
    path = tmp_path / "wrong.sv"
    path.write_text(text.replace(old, new))
    return path


def typical_failures(rtl, work):
    failures, _ = logic_bench.run_bench(rtl, work, TYPICAL)
    return failures


# bench on the logic as it is

def test_logic_passes_every_model(tmp_path, capsys):
    assert logic_bench.main(["--work", str(tmp_path)]) == 0
    printed = capsys.readouterr()
    lines = printed.out.splitlines()
    assert lines[0] == "failures = 0", printed.err
    assert len(lines) == 2 and re.fullmatch(r"cpu_s = \d+\.\d", lines[1])
    for name in logic_bench.MODELS:
        assert (tmp_path / name / "logic_tb.log").is_file()


# wrong copies of the logic

def test_zero_dropped_in_step1_fails(tmp_path):
    # deliberate test bug: zero held only through the reset clocks of step 1
    wrong = wrong_copy(tmp_path, "zero  = step == STEP1;", "zero  = step == STEP1 && !counting;")
    assert typical_failures(wrong, tmp_path / "work") > 0


def test_missing_discarded_step_fails(tmp_path):
    # deliberate test bug: idle goes straight to step 1
    wrong = wrong_copy(tmp_path, "      step     <= PRIME;", "      step     <= STEP1;")
    assert typical_failures(wrong, tmp_path / "work") > 0


def test_code_left_unknown_after_reset_fails(tmp_path):
    # deliberate test bug: rst_n does not clear code
    wrong = wrong_copy(tmp_path, "      code          <= '0;\n", "")
    assert typical_failures(wrong, tmp_path / "work") > 0


def test_time_out_fails(tmp_path):
    # deliberate test bug: ready never rises, so the stimulus waits for ever
    wrong = wrong_copy(tmp_path, "        ready     <= 1'b1;", "        ready     <= 1'b0;")
    with pytest.raises(logic_bench.BenchError, match="time-out"):
        typical_failures(wrong, tmp_path / "work")


def test_swap_kept_after_chop_change_fails(tmp_path):
    # deliberate test bug: a new chop level leaves swap high into the discarded step
    wrong = wrong_copy(tmp_path, "step == IDLE || restart || step == PRIME) swap", "step == IDLE || step == PRIME) swap")
    assert typical_failures(wrong, tmp_path / "work") > 0


def test_first_chopped_conversion_ready_fails(tmp_path):
    # deliberate test bug: ready and a code from the first conversion of chop mode, before a pair
    wrong = wrong_copy(tmp_path, "if (!chopped || paired) begin", "if (1'b1) begin")
    assert typical_failures(wrong, tmp_path / "work") > 0


def test_chopped_sum_wraps_fails(tmp_path):
    # deliberate test bug: the chopped sum wraps in place of saturating
    wrong = wrong_copy(tmp_path, "code      <= sum_over ? {sum[14], {11{!sum[14]}}} : sum[11:0];",
                       "code      <= sum[11:0];")
    assert typical_failures(wrong, tmp_path / "work") > 0


def test_fine_change_ignored_fails(tmp_path):
    # deliberate test bug: a new fine level neither restarts nor reaches slow
    wrong = wrong_copy(tmp_path, "(chop != chopped || fine != slow)", "chop != chopped")
    assert typical_failures(wrong, tmp_path / "work") > 0


def test_sum_fit_at_default_width_fails(tmp_path):
    # deliberate test bug: the fit check of the default mode, blind to fine sums past 6143
    wrong = wrong_copy(tmp_path, "sum_over = sum[14:11] != {4{sum[11]}};", "sum_over = sum[12] != sum[11];")
    assert typical_failures(wrong, tmp_path / "work") > 0


@pytest.mark.parametrize("patch", LOGIC_FAULTS, ids=lambda path: path.stem)
def test_logic_fault_applies_and_fails(tmp_path, patch):
    copy = tmp_path / "tree"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(RTL, copy / "rtl")
    applied = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert "offset" not in applied.stdout and "fuzz" not in applied.stdout
    assert typical_failures(copy / "rtl/bidstep_logic.sv", tmp_path / "work") > 0


def test_compile_failure_fails(tmp_path, capsys):
    wrong = wrong_copy(tmp_path, "endmodule", "")
    assert logic_bench.main(["--rtl", str(wrong), "--work", str(tmp_path / "work")]) != 0
    printed = capsys.readouterr()
    assert "failures" not in printed.out
    assert "iverilog failed" in printed.err


# failure count parser

def test_count_read_among_other_lines():
    log = "conversions = 52\nFAIL at 1.000 ns: zero 0 in step 1\nfailures = 7\nlogic_tb.sv:273: $finish called\n"
    assert logic_bench.failure_count(log) == 7
    assert logic_bench.failure_count("failures = 0\n") == 0
    assert logic_bench.failure_count("failures = 12") == 12


@pytest.mark.parametrize("log", [
    "",
    "conversions = 52\n",
    "failed checks before the time-out: 3\n",
])
def test_missing_count_fails(log):
    with pytest.raises(logic_bench.BenchError, match="no failure count"):
        logic_bench.failure_count(log)


@pytest.mark.parametrize("log", [
    "failures = \n",
    "failures = three\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = 4 5\n",
    "failures: 0\n",
])
def test_garbled_count_fails(log):
    with pytest.raises(logic_bench.BenchError, match="garbled"):
        logic_bench.failure_count(log)


def test_two_counts_fail():
    with pytest.raises(logic_bench.BenchError, match="2 failure counts"):
        logic_bench.failure_count("failures = 0\nfailures = 3\n")
