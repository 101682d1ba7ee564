import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/cpu_seconds.sh"

# A child python burns a known CPU time, reads it with process_time, and runs the script on its
# own process id; the script must print the same seconds.
BURN = """
import os, subprocess, sys, time
start = time.process_time()
while time.process_time() - start < float(sys.argv[2]):
    pass
spent = time.process_time()
done = subprocess.run([sys.argv[1], str(os.getpid())], capture_output=True, text=True)
print(f"spent = {spent:.3f}")
print(done.stdout, end="")
print(done.stderr, end="", file=sys.stderr)
sys.exit(done.returncode)
"""


@pytest.mark.parametrize("seconds", [0.6, 1.5])
def test_known_cpu_time(tmp_path, seconds):
    program = tmp_path / "burn.py"
    program.write_text(BURN)
    done = subprocess.run([sys.executable, str(program), str(SCRIPT), str(seconds)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    spent = float(re.search(r"(?m)^spent = (\S+)$", done.stdout).group(1))
    found = float(re.search(r"(?m)^cpu_s = (\S+)$", done.stdout).group(1))
    assert spent >= seconds
    assert found == pytest.approx(spent, abs=0.15)


def test_inside_ngspice(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text(f"""cpu seconds from a deck
r1 a 0 1k
v1 a 0 pulse(0 1 0 1n 1n 1u 2u)
.control
tran 1n 400u
shell {SCRIPT}
.endc
.end
""")
    before = os.times()
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    after = os.times()
    assert done.returncode == 0, done.stderr
    found = float(re.search(r"(?m)cpu_s = (\S+)$", done.stdout).group(1))
    used = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    assert 0 < found <= used + 0.05
    assert found == pytest.approx(used, abs=0.3 + 0.1 * used)


def test_outside_ngspice_fails():
    done = subprocess.run([str(SCRIPT)], capture_output=True, text=True, timeout=30)
    assert done.returncode != 0
    assert "no ancestor process named ngspice" in done.stderr
    assert "cpu_s" not in done.stdout


@pytest.mark.parametrize("argument, message", [("12ab", "not a process id"), ("999999999", "no process 999999999")])
def test_bad_process_fails(argument, message):
    done = subprocess.run([str(SCRIPT), argument], capture_output=True, text=True, timeout=30)
    assert done.returncode != 0
    assert message in done.stderr
    assert "cpu_s" not in done.stdout
