import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))


def test_faults_are_present():
    assert len(PATCHES) >= 3


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_fault_patch_applies_to_the_tree(patch):
    # A planted fault that no longer applies would leave its configuration's fault check in error.
    assert patch.read_text().startswith("deliberate test bug")
    done = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
