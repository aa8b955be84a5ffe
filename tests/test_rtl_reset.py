# ---------------------------------------------------------------------------------------------
# test_rtl_reset.py: no X or Z on jolt_ctrl's outputs after reset
# ---------------------------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RTL = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))


def unknown_outputs(sources, tmp_path):
    """Count of X/Z reads from the reset bench; a run with no count line fails."""
    vvp = tmp_path / "reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(vvp),
                            str(CASES / "logic_reset_tb.sv")] + sources,
                           cwd=ROOT, capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(vvp)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    found = re.findall(r"^RESET_XZ bad = (\d+)$", run.stdout, re.M)
    assert len(found) == 1, "reset bench printed no count:\n" + run.stdout
    return int(found[0]), run.stdout


def test_outputs_known_after_reset(tmp_path):
    bad, log = unknown_outputs(RTL, tmp_path)
    assert bad == 0, log


def test_check_catches_unreset_output(tmp_path):
    bad, _ = unknown_outputs([str(CASES / "logic_reset_xstub.sv")], tmp_path)
    assert bad == 32                           # band X at 8 addresses, 4 looks


def test_missing_rtl_fails(tmp_path):
    build = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(tmp_path / "x"),
                            str(CASES / "logic_reset_tb.sv")],
                           cwd=ROOT, capture_output=True, text=True)
    assert build.returncode != 0
