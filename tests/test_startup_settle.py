# ---------------------------------------------------------------------------------------------
# test_startup_settle: settle time and figures of the start-up bench
# ---------------------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import spice  # noqa: E402
import startup  # noqa: E402

CASES = ROOT / "tests" / "cases"
TAU = 40e-9


def wave(name):
    d = np.loadtxt(CASES / name, delimiter=",", skiprows=1)
    return d[:, 0], d[:, 1]


# ---- known answers: a rising and a falling node, en at 20 ns
def test_rise_known():
    t, v = wave("startup_rise.csv")
    assert startup.settle_time(t, v, 20e-9) == pytest.approx(TAU * math.log(100), abs=1.5e-9)


def test_fall_known():
    t, v = wave("startup_fall.csv")
    assert startup.settle_time(t, v, 20e-9) == pytest.approx(TAU * math.log(1.05 / 0.0075), abs=1.5e-9)


def test_measured_from_en():
    t, v = wave("startup_rise.csv")
    assert startup.settle_time(t, v, 0.0) == pytest.approx(20e-9 + TAU * math.log(100), abs=1.5e-9)


# ---- not shown settled: an error, never a figure
def test_drift_at_end_raises():
    t, v = wave("startup_ramp.csv")
    with pytest.raises(spice.SimError, match="drifts"):
        startup.settle_time(t, v, 20e-9)


def test_settled_late_raises():
    t, v = wave("startup_late.csv")
    with pytest.raises(spice.SimError, match="not settled"):
        startup.settle_time(t, v, 20e-9)


def test_short_run_raises():
    t, v = wave("startup_rise.csv")
    keep = t <= 0.2e-6
    with pytest.raises(spice.SimError, match="too short"):
        startup.settle_time(t[keep], v[keep], 20e-9)


def test_bad_columns_raise():
    t, v = wave("startup_rise.csv")
    with pytest.raises(spice.SimError):
        startup.settle_time(t, v[:-1], 20e-9)
    v2 = v.copy()
    v2[300] = np.nan
    with pytest.raises(spice.SimError):
        startup.settle_time(t, v2, 20e-9)
    with pytest.raises(spice.SimError):
        startup.settle_time(t[::-1], v, 20e-9)


def test_garbled_file_raises():
    with pytest.raises(ValueError):
        wave("startup_garbled.csv")
    with pytest.raises(FileNotFoundError):
        wave("startup_no_such_wave.csv")


# ---- figures: the slowest node wins, in either order
def test_figures_worst_first_and_last():
    a = {"vdiv": 0.5e-6, "vrep": 0.3e-6, "vmid": 0.1e-6, "vfast": 0.4e-6, "vslow": 0.2e-6,
         "vlo": 0.1e-6, "vhi": 0.1e-6}
    for times in (a, dict(reversed(list(a.items())))):
        f = startup.figures(times)
        assert f["settle_vdiv_us"] == pytest.approx(0.5)
        assert f["settle_vrep_us"] == pytest.approx(0.3)
        assert f["settle_levels_us"] == pytest.approx(0.4)
        assert f["settle_us"] == pytest.approx(0.5)
    b = dict(a, vhi=0.7e-6)
    for times in (b, dict(reversed(list(b.items())))):
        assert startup.figures(times)["settle_us"] == pytest.approx(0.7)
        assert startup.figures(times)["settle_levels_us"] == pytest.approx(0.7)


def test_figures_missing_node_raises():
    with pytest.raises(spice.SimError):
        startup.figures({"vdiv": 0.5e-6, "vrep": 0.3e-6})


# ---- the run's own stop: every node checked, by the bench's rule or stricter
def test_stop_check_follows_rule():
    text = startup.stop_check(startup.T_STOP)
    loop = [l.split()[2:] for l in text.splitlines() if l.strip().startswith("foreach")]
    assert loop == [startup.NODES]
    assert f"time ge (tend - {startup.FINAL:.4g})" in text
    assert f"time lt (tend - {startup.HOLD:.4g})" in text
    assert f"> {startup.MARGIN * startup.FLAT:g} * band" in text
    assert 0 < startup.MARGIN <= 1
    assert startup.CHECK_FROM >= startup.T_EN + startup.HOLD + startup.FINAL
    assert f"if tc < {startup.T_STOP:.4g}" in text
    deck = startup.deck(extra=["xdiv.xldo.g"])
    assert f".tran 10p {startup.T_STOP:.4g} 0 50p uic" in deck
    assert deck.index("stop when") < deck.index("wrdata startup.dat")
