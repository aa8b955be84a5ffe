# ---------------------------------------------------------------------------------------------
# test_fault_patches.py: planted faults apply at their lines
# ---------------------------------------------------------------------------------------------
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = [f for f in tomllib.loads((ROOT / "signoff" / "jolt.toml").read_text()).get("fault", [])
          if "patch" in f]
CIRCUIT = [f for f in FAULTS if f["name"].startswith("circuit_")]


def dry_run(patch, folder):
    """patch -p1 --dry-run without fuzz on a copy of the files it names."""
    targets = [line[6:].strip() for line in patch.read_text().splitlines() if line.startswith("+++ b/")]
    assert targets, f"{patch.name} names no file"
    for target in targets:
        (folder / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / target, folder / target)
    return subprocess.run(["patch", "-p1", "--dry-run", "-F", "0", "-i", str(patch)], cwd=folder,
                          capture_output=True, text=True)


def test_every_fault_is_a_patch_here():
    assert len(FAULTS) >= 3
    for fault in FAULTS:
        assert (ROOT / fault["patch"]).is_file(), fault["patch"]


@pytest.mark.parametrize("fault", FAULTS, ids=[f["name"] for f in FAULTS])
def test_patch_applies(fault, tmp_path):
    """Each fault applies to the tree: git apply --check, and patch without fuzz."""
    patch = ROOT / fault["patch"]
    assert "deliberate test bug" in " ".join(patch.read_text().splitlines()[:2]).lower()
    run = dry_run(patch, tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    check = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert check.returncode == 0, check.stderr


@pytest.mark.parametrize("fault", CIRCUIT, ids=[f["name"] for f in CIRCUIT])
def test_circuit_patch_at_its_line(fault, tmp_path):
    """A circuit fault's hunks sit at their exact lines: no offset."""
    run = dry_run(ROOT / fault["patch"], tmp_path)
    assert run.returncode == 0 and "offset" not in run.stdout, run.stdout + run.stderr


def test_offset_patch_is_caught(tmp_path):
    """The filter fault's hunk four lines off is reported as an offset."""
    fault = next(f for f in CIRCUIT if f["name"] == "circuit_c2_tenfold")
    bad = tmp_path / "bad.patch"
    bad.write_text((ROOT / fault["patch"]).read_text().replace("@@ -14,3 +14,3 @@", "@@ -18,3 +18,3 @@"))
    assert "(offset -4 lines)" in dry_run(bad, tmp_path / "tree").stdout
