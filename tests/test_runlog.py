# ---------------------------------------------------------------------------------------------
# test_runlog.py: convergence check of ngspice logs
# ---------------------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import runlog  # noqa: E402
import spice  # noqa: E402

CASES = Path(__file__).with_name("cases") / "runlog"


def fails(path):
    """The message of the check's failure on a log."""
    with pytest.raises(runlog.RunLogError) as e:
        runlog.check(path)
    return str(e.value)


# ---- logs of real ngspice 45 runs (the .cir beside each log)

def test_sweep_with_gmin_stepping_off_fails():
    # the pump deck's pattern (G9): source stepping fails, the transient operating point finishes,
    # and the sweep still prints a value at every point
    text = (CASES / "float_gminsteps0.log").read_text()
    assert "Transient op finished successfully" in text and "7.499985e-01" in text
    msg = fails(CASES / "float_gminsteps0.log")
    assert "source stepping failed" in msg and "transient operating point" in msg
    assert "gmin stepping failed" not in msg            # gmin stepping was off


def test_all_stepping_failed_fails():
    msg = fails(CASES / "float_default.log")
    assert "gmin stepping failed" in msg and "source stepping failed" in msg


def test_operating_point_aborted_fails():
    msg = fails(CASES / "nodc.log")
    assert "timestep too small" in msg and "analysis aborted" in msg


def test_transient_timestep_too_small_fails():
    msg = fails(CASES / "tstep.log")
    assert "doAnalyses: TRAN:  Timestep too small" in msg


def test_counts_and_first_lines():
    # nodc: op and dc each fail source stepping once; float_gminsteps0: once, on line 21
    kinds = {k: (n, first) for k, n, first, _ in runlog.failures((CASES / "nodc.log").read_text())}
    assert kinds["source stepping failed"][0] == 2
    assert kinds["gmin stepping failed"][0] == 2
    kinds = {k: (n, first) for k, n, first, _ in
             runlog.failures((CASES / "float_gminsteps0.log").read_text())}
    assert kinds == {"source stepping failed": (1, 21), "transient operating point": (2, 22)}


def test_clean_logs_pass():
    # benches behav and vwin_mc at tt ('ngspice-45 done' after quit; in vwin_mc dynamic gmin
    # failed and true gmin completed), and held.cir (no .control: its statistics end it)
    runlog.check(CASES / "behav_tt.log")
    runlog.check(CASES / "vwin_mc_tt.log")
    runlog.check(CASES / "held.log")
    text = (CASES / "vwin_mc_tt.log").read_text()
    assert "Dynamic gmin stepping failed" in text and "True gmin stepping completed" in text
    assert runlog.failures(text) == []


# ---- the gmin chain, from ngspice's own lines in either order

DYN_FAIL = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
TRUE_DONE = "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n"
TRUE_FAIL = "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
SRC_DONE = "Note: Starting source stepping\nNote: Source stepping completed\n"
END = "x = 1\nngspice-45 done\n"


def test_gmin_mended_by_true_gmin_passes():
    runlog.check_text(DYN_FAIL + TRUE_DONE + END)
    runlog.check_text(DYN_FAIL + TRUE_DONE + DYN_FAIL + TRUE_DONE + END)


def test_gmin_mended_by_source_stepping_passes():
    # both gmin methods fail; source stepping then completes: a converged operating point
    runlog.check_text(DYN_FAIL + TRUE_FAIL + SRC_DONE + END)
    runlog.check_text(DYN_FAIL + TRUE_DONE + DYN_FAIL + TRUE_FAIL + SRC_DONE + END)


def test_gmin_stepping_that_ends_failed_fails():
    # a failed gmin chain with no later method completed, at the log's end
    with pytest.raises(runlog.RunLogError, match="gmin stepping failed"):
        runlog.check_text("x = 1\nngspice-45 done\n" + DYN_FAIL)
    # a failed gmin chain that the next operating point interrupts
    with pytest.raises(runlog.RunLogError, match="gmin stepping failed"):
        runlog.check_text(DYN_FAIL + TRUE_FAIL + DYN_FAIL + TRUE_DONE + END)


def test_singular_matrix_mended_is_a_note():
    text = "Warning: singular matrix:  check node x\n" + DYN_FAIL + TRUE_DONE + END
    runlog.check_text(text)
    assert runlog.notes(text)["singular matrix"] == 1


# ---- a log that is missing, empty or cut short

def test_missing_log_fails(tmp_path):
    assert "No such file" in fails(tmp_path / "run.log")
    with pytest.raises(runlog.RunLogError):
        runlog.check_run(tmp_path)


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(runlog.RunLogError, match="SIGNOFF_DIR"):
        runlog.check_run()


def test_empty_and_cut_logs_fail(tmp_path):
    (tmp_path / "empty.log").write_text("")
    assert "empty" in fails(tmp_path / "empty.log")
    text = (CASES / "behav_tt.log").read_text()
    (tmp_path / "cut.log").write_text(text[:text.index("ngspice-45 done")])
    assert "cut short" in fails(tmp_path / "cut.log")
    text = (CASES / "held.log").read_text()
    (tmp_path / "cut2.log").write_text(text[:text.index("Total elapsed time")])
    assert "cut short" in fails(tmp_path / "cut2.log")


# ---- the posts and the deck runner call the check

def _post(tmp_path, log, argv):
    if log:
        shutil.copy(CASES / log, tmp_path / "run.log")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, *argv], cwd=ROOT, env=env, capture_output=True, text=True)


@pytest.mark.parametrize("argv", [["model/runlog.py"], ["benches/loop_behav.py"],
                                  ["benches/vco_post.py"], ["benches/pump_post.py"]])
def test_posts_fail_a_run_that_did_not_converge(tmp_path, argv):
    done = _post(tmp_path, "float_gminsteps0.log", argv)
    assert done.returncode == 1
    assert done.stdout.startswith("Error: run log:") and "source stepping failed" in done.stdout


@pytest.mark.parametrize("argv", [["model/runlog.py"], ["benches/loop_behav.py"],
                                  ["benches/vco_post.py"], ["benches/pump_post.py"]])
def test_posts_fail_without_a_log(tmp_path, argv):
    done = _post(tmp_path, None, argv)
    assert done.returncode == 1 and "Error: run log:" in done.stdout


def test_runlog_post_passes_a_clean_log(tmp_path):
    done = _post(tmp_path, "vwin_mc_tt.log", ["model/runlog.py"])
    assert done.returncode == 0 and done.stdout == ""


class _Corner:
    """The corner spice.run needs, without the kit."""

    def __init__(self, folder):
        self.header = folder / "header.spice"
        self.netlist = folder / "cells.spice"
        self.header.write_text("* no models\n")
        self.netlist.write_text("* no cells\n")
        self.dir = folder
        self.name = "tt"


def _body(deck):
    """A case deck without its title and .end, as spice.run takes it."""
    lines = (CASES / deck).read_text().splitlines()[1:]
    return "\n".join(l for l in lines if l.strip().lower() != ".end")


def test_deck_runner_fails_a_sweep_that_did_not_converge(tmp_path):
    with pytest.raises(spice.SimError, match="source stepping failed"):
        spice.run(_Corner(tmp_path), "g9", _body("float_gminsteps0.cir"))


def test_deck_runner_passes_a_converged_sweep(tmp_path):
    body = _body("held.cir")
    assert spice.run(_Corner(tmp_path), "g9_held", body, want=["vo"])["vo"] == pytest.approx(1.0)
