import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_faults():
    assert len(PATCHES) >= 5


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_fault_applies_to_the_product(patch, tmp_path):
    # a patch whose context has drifted would make signoff's fault check fail on a reject
    assert shutil.which("patch"), "the patch command is missing"
    assert patch.read_text().splitlines()[0].startswith("deliberate test bug")
    done = subprocess.run(
        ["patch", "-p1", "--dry-run", "--force", "-i", str(patch)],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    assert done.returncode == 0, done.stdout + done.stderr
    assert "FAILED" not in done.stdout
