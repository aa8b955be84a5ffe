# ---------------------------------------------------------------------------------------------
# test_rtl_lock_checks.py: the logic bench's lock checks against the two planted logic faults
# ---------------------------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import logic  # noqa: E402

FAULTS = ROOT / "tests" / "faults"


def build(tmp_path, patch=None):
    """The bench compiled on rtl/ as it is, or on a copy with one fault patch applied."""
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    if patch:
        done = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(FAULTS / patch)],
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    srcs = sorted(str(p) for p in (ROOT / "tb").glob("*.sv")) + sorted(str(p) for p in rtl.glob("*.sv"))
    vvp = tmp_path / "tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "jolt_tb", "-o", str(vvp)] + srcs,
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return vvp, logic.write_inputs(logic.read_params(logic.CASE), tmp_path)


def run(vvp, inputs, scen):
    out = subprocess.run(["vvp", "-n", str(vvp), f"+scen={scen}", f"+params={inputs[0]}",
                          f"+tables={inputs[1]}"], cwd=ROOT, capture_output=True, text=True)
    errors, figs = logic.parse_run(out.stdout, scen)
    return errors, figs, out.stdout


def test_clean_logic_passes_dead_pump_and_jitter(tmp_path):
    vvp, inputs = build(tmp_path)
    errors, figs, _ = run(vvp, inputs, "dead_pump")
    assert errors == 0 and figs["dead_pump_locks"] >= 1          # the flag rose and fell
    assert figs["dead_pump_losses"] == figs["dead_pump_locks"]
    assert figs["dead_pump_slips_max"] <= 2
    errors, figs, _ = run(vvp, inputs, "fb_jitter")
    assert errors == 0 and 0 < figs["jitter_lock_us"] <= 10


def test_sum_per_window_fault_caught(tmp_path):
    vvp, inputs = build(tmp_path, "logic_sum_per_window.patch")
    errors, figs, log = run(vvp, inputs, "dead_pump")
    assert errors >= 1 and figs["dead_pump_slips_max"] >= 3
    assert "loss not flagged" in log


def test_rising_window_fault_caught(tmp_path):
    vvp, inputs = build(tmp_path, "logic_rising_window.patch")
    errors, _, log = run(vvp, inputs, "fb_jitter")
    assert errors >= 1 and "not 32" in log


def test_unknown_scenario_fails(tmp_path):
    vvp, inputs = build(tmp_path)
    with pytest.raises(logic.BenchError):
        logic.run_scenario(vvp, "no_such_scenario", *inputs)
