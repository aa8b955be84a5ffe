# --------------------------------------------------------------------------------------------
# test_vco_figures: coverage, overlap and Kvco of the vco bench
# --------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import vco  # noqa: E402

CASES = ROOT / "tests" / "cases"


def table(name):
    return vco.read_table(CASES / name)


# ---- known answers: three bands, worst overlap between bands 0 and 1
def test_coverage_known():
    assert vco.coverage(table("vco_two_worst_first.csv")) == pytest.approx((0.745, 1.340), abs=1e-12)


def test_overlap_known_worst_first():
    ov = vco.overlaps(table("vco_two_worst_first.csv"))
    assert ov == pytest.approx([100 * 0.066 / 0.252, 100 * 0.081 / 0.210], abs=1e-9)
    assert min(ov) == pytest.approx(26.190476, abs=1e-5)


def test_overlap_known_worst_last():
    ov = vco.overlaps(table("vco_two_worst_last.csv"))
    assert ov == pytest.approx([100 * 0.116 / 0.252, 100 * 0.056 / 0.210], abs=1e-9)
    assert min(ov) == pytest.approx(26.666667, abs=1e-5)


def test_kvco_value_and_sign():
    t = table("vco_two_worst_first.csv")
    assert vco.kvco(t, 0, vco.VMID) == pytest.approx(-0.40, abs=1e-9)
    assert vco.kvco(t, 1, vco.VHI) == pytest.approx(-0.32, abs=1e-9)
    assert vco.kvco(t, 1, vco.VLO) == pytest.approx(-0.40, abs=1e-9)
    assert vco.kvco(t, 2, vco.VLO) == pytest.approx(-0.30, abs=1e-9)


def test_in_use():
    assert vco.in_use(table("vco_two_worst_first.csv")) == [1, 2]
    assert vco.in_use(table("vco_two_worst_last.csv")) == [1, 2]


# ---- worst band picked in both orders
def test_spread_worst_first():
    t = table("vco_two_worst_first.csv")
    assert vco.kvco_spread(t, [1, 2]) == pytest.approx(100 * 0.08 / 0.36, abs=1e-6)
    assert vco.kvco_spread(t, [2, 1]) == pytest.approx(100 * 0.08 / 0.36, abs=1e-6)


def test_spread_worst_last():
    t = table("vco_two_worst_last.csv")
    assert vco.kvco_spread(t, [1, 2]) == pytest.approx(100 * 0.08 / 0.30, abs=1e-6)
    assert vco.kvco_spread(t, [2]) == pytest.approx(100 * 0.08 / 0.30, abs=1e-6)
    assert vco.kvco_spread(t, [1]) == pytest.approx(0.0, abs=1e-6)


def test_vmid_and_clamp():
    assert vco.vmid_range(table("vco_two_worst_first.csv")) == pytest.approx((0.850, 1.200), abs=1e-12)
    assert vco.vmid_range(table("vco_two_worst_last.csv")) == pytest.approx((0.825, 1.150), abs=1e-12)
    assert vco.at(table("vco_two_worst_first.csv"), 0, vco.VCLAMP) == pytest.approx(1.348, abs=1e-12)


def test_rising_kvco_is_a_large_spread():
    t = table("vco_rising_band.csv")
    assert vco.kvco(t, 2, vco.VHI) == pytest.approx(+0.30, abs=1e-9)
    assert vco.kvco_spread(t, [1, 2]) == pytest.approx(600.0, abs=1e-6)


# ---- bad inputs raise
@pytest.mark.parametrize("name", ["vco_bad_missing_level.csv", "vco_bad_garbled.csv",
                                  "vco_bad_band_gap.csv", "vco_bad_nan.csv",
                                  "vco_bad_no_header.csv", "vco_bad_duplicate.csv",
                                  "vco_bad_short_row.csv"])
def test_bad_table_raises(name):
    with pytest.raises(ValueError):
        table(name)


def test_missing_file_raises():
    with pytest.raises(FileNotFoundError):
        table("vco_no_such_table.csv")


def test_no_band_in_use_raises():
    with pytest.raises(ValueError):
        vco.kvco_spread(table("vco_two_worst_first.csv"), [])


def test_band_not_tuning_raises():
    t = table("vco_two_worst_first.csv")
    t[1][vco.key(vco.VFAST)] = t[1][vco.key(vco.VSLOW)]
    with pytest.raises(ValueError):
        vco.overlaps(t)


# ---- time step of a band: 50 steps a cycle at its fastest level
def test_step_known():
    assert vco.step_for(1.0) == pytest.approx(20.0e-12, abs=1e-16)
    assert vco.step_for(2.5) == pytest.approx(8.0e-12, abs=1e-16)
    assert vco.step_for(0.5429) == pytest.approx(36.8e-12, abs=1e-16)   # floored to 0.1 ps


def test_step_bad_input_raises():
    for bad in (0.0, -1.0, float("nan"), float("inf")):
        with pytest.raises(ValueError):
            vco.step_for(bad)


def test_check_steps_edge():
    vco.check_steps(3, 20e-12, {0.38: 1.0, 1.10: 0.7})          # exactly 50 a cycle
    vco.check_steps(3, 20e-12, {1.10: 0.7, 0.38: 1.0})
    with pytest.raises(vco.spice.SimError):
        vco.check_steps(3, 20e-12, {0.38: 1.01, 1.10: 0.7})      # 49.5 a cycle
    with pytest.raises(vco.spice.SimError):
        vco.check_steps(3, 20e-12, {1.10: 0.7, 0.38: 1.01})


def _fake_bands(monkeypatch, fmax):
    """run_bands on a table of fastest levels, with no simulator: returns (out, steps run)."""
    ran = []

    def run(corner, name, body, **kw):
        step = float(body.split(".tran ")[1].split()[0])
        ran.append((int(name[4:]), step))
        return {"code": int(name[4:])}

    def analyse(corner, code, vals):
        return {vco.VSLOW: fmax[code] * 0.7, vco.VCLAMP: fmax[code]}, {}

    class Corner:
        vdd = 1.8
    monkeypatch.setattr(vco.spice, "run", run)
    monkeypatch.setattr(vco, "analyse", analyse)
    monkeypatch.setattr(vco, "NBANDS", len(fmax))
    return vco.run_bands(Corner()), ran


def test_run_bands_lagged_steps(monkeypatch):
    fmax = [1.6, 1.5, 1.2, 1.0, 0.8, 0.5]
    out, ran = _fake_bands(monkeypatch, fmax)
    steps = dict(ran)
    assert sorted(out) == list(range(6)) and len(ran) == 6
    assert steps[0] == pytest.approx(8e-12) and steps[1] == pytest.approx(8e-12)
    for k in range(2, 6):
        assert steps[k] == pytest.approx(1e-9 / (50 * fmax[k - 2]), abs=1e-13)


def test_run_bands_faster_band_runs_again(monkeypatch):
    fmax = [1.6, 1.5, 1.2, 1.0, 1.3, 0.8]      # band 4 faster than band 2
    out, ran = _fake_bands(monkeypatch, fmax)
    codes = [k for k, _ in ran]
    assert codes.count(4) == 2 and all(codes.count(k) == 1 for k in (0, 1, 2, 3, 5))
    last = {}
    for k, s in ran:
        last[k] = s
    assert last[4] == pytest.approx(vco.step_for(1.02 * 1.3))
    for k in range(6):
        assert last[k] * 50 * fmax[k] * 1e9 <= 1 + 1e-9
