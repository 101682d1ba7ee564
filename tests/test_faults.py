import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))


def test_faults_are_there():
    assert len(PATCHES) >= 6


# a fault whose patch no longer applies fails the sign-off's fault check, not its row
@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_applies_exactly(patch):
    applied = subprocess.run(["patch", "-p1", "--dry-run", "--forward", "-d", str(ROOT), "-i", str(patch)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert "offset" not in applied.stdout and "fuzz" not in applied.stdout, applied.stdout


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_says_it_is_deliberate(patch):
    assert patch.read_text().startswith("deliberate test bug")
