import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = sorted((ROOT / "signoff").glob("tcam_*.toml"))
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def declared():
    faults = []
    for config in CONFIGS:
        if config.name.endswith(".limits.toml"):
            continue
        for fault in tomllib.loads(config.read_text()).get("fault", []):
            faults.append((config.name, fault))
    return faults


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_a_fault_patch_says_it_is_a_test_bug_and_still_applies(patch):
    assert "deliberate test bug" in patch.read_text().splitlines()[0]
    result = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_every_patch_is_declared_and_every_declared_patch_exists():
    named = {fault["patch"] for _, fault in declared() if "patch" in fault}
    assert named == {str(patch.relative_to(ROOT)) for patch in PATCHES}


def test_the_pull_up_fault_changes_both_views_alike():
    text = (ROOT / "tests" / "faults" / "repeater_pullup_min_cell.patch").read_text()
    added = re.findall(r"^\+(?!\+\+)(.*)$", text, re.MULTILINE)
    assert added == ["PULL_UP = 420", "PULL_UP = 0.42", "W=0.42", "W=0.42"]
