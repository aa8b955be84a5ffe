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

    def analyse(corner, code, vals, timing=None):
        return {v: fmax[code] * (0.7 + 0.3 * k / 11) for k, v in enumerate(vco.LEVELS)}, {}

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


# ---- windows from the bands below
def test_expected_periods_known():
    table = {0: {v: 1.0 for v in vco.LEVELS}, 1: {v: 0.8 for v in vco.LEVELS}}
    p = vco.expected_periods(table, 3)                  # 1 ns, 1.25 ns: on to 1.75 ns
    assert p[vco.key(vco.VSLOW)] == pytest.approx(1.75e-9, abs=1e-15)
    table[2] = {v: 0.5 for v in vco.LEVELS}             # the two highest: 1.25, 2 ns
    assert vco.expected_periods(table, 4)[vco.key(vco.VFAST)] == pytest.approx(3.5e-9, abs=1e-15)


def test_expected_periods_never_faster():
    table = {0: {v: 0.8 for v in vco.LEVELS}, 1: {v: 1.0 for v in vco.LEVELS}}
    assert vco.expected_periods(table, 3)[vco.key(vco.VMID)] == pytest.approx(1e-9, abs=1e-15)


def test_expected_periods_too_few_bands():
    assert vco.expected_periods({}, 0) == {}
    assert vco.expected_periods({0: {v: 1.0 for v in vco.LEVELS}}, 2) == {}


def test_timing_known():
    periods = {vco.key(v): 1e-9 for v in vco.LEVELS}
    periods[vco.key(vco.VSLOW)] = 2e-9                  # 8 x 2 ns x 1.1 past WINDOW
    windows, tail = vco.timing_for(periods)
    w = dict(zip(vco.LEVELS, windows))
    assert w[vco.VHI] == pytest.approx(8.8e-9, abs=1e-15)
    assert w[vco.VSLOW] == pytest.approx(vco.WINDOW, abs=1e-15)
    assert w[vco.VMID] == pytest.approx(vco.WINDOW, abs=1e-15)
    assert tail == pytest.approx(vco.TAIL_MIN, abs=1e-15)
    periods[vco.key(vco.VCLAMP)] = 2e-9                 # last level: 17.6 ns of crossings
    assert vco.timing_for(periods)[1] == pytest.approx(17.6e-9 - vco.WINDOW, abs=1e-15)
    assert vco.timing_for({}) == vco.full_timing()
    del periods[vco.key(vco.VFAST)]
    assert vco.timing_for(periods) == vco.full_timing()


# ---- a band's measures
def _vals(timing, period, late=()):
    """Measures of a band running at one period, first crossing 0.1 ns into each window;
    levels in late have their NMAX-th crossing past the window."""
    vals = {"ivdd": -1e-3}
    windows = timing[0]
    for i, v in enumerate(vco.LEVELS):
        t1 = vco.level_start(i, windows) + vco.settle(i)
        r1 = t1 + 0.1e-9
        vals[f"r{i}_1"] = r1
        for n in range(2, vco.NMAX + 1):
            vals[f"p{i}_{n}"] = (n - 1) * period + (windows[i] if i in late and n == vco.NMAX else 0)
        if v == vco.VMID:
            for n in range(1, vco.NMAX + 1):
                vals[f"r{i}_{n}x"] = r1 + (n - 1) * period
                vals[f"f{i}_{n}"] = r1 + (n - 0.6) * period
    return vals


def test_analyse_known():
    w = vco.timing_for({vco.key(v): 1e-9 for v in vco.LEVELS})
    freqs, extra = vco.analyse(type("C", (), {"vdd": 1.8})(), 5, _vals(w, 1e-9), w)
    assert all(f == pytest.approx(1.0, abs=1e-9) for f in freqs.values())
    assert extra["duty"] == pytest.approx(40.0, abs=1e-6)
    assert extra["power"] == pytest.approx(1.8, abs=1e-9)


def test_analyse_short_window_raises():
    corner = type("C", (), {"vdd": 1.8})()
    w = vco.timing_for({vco.key(v): 1e-9 for v in vco.LEVELS})
    with pytest.raises(vco.ShortWindow):
        vco.analyse(corner, 5, _vals(w, 1e-9, late={3}), w)
    full = vco.full_timing()                           # a full window takes fewer crossings
    freqs, _ = vco.analyse(corner, 5, _vals(full, 1e-9, late={3}), full)
    assert freqs[vco.LEVELS[3]] == pytest.approx(1.0, abs=1e-9)


def test_analyse_garbled_raises():
    corner = type("C", (), {"vdd": 1.8})()
    full = vco.full_timing()
    vals = _vals(full, 1e-9)
    for n in range(2, vco.NMAX + 1):
        del vals[f"p4_{n}"]
    with pytest.raises(vco.spice.SimError):
        vco.analyse(corner, 5, vals, full)


def test_run_bands_short_window_runs_again(monkeypatch):
    fmax = [1.6, 1.5, 1.2, 1.0, 0.8]
    ran = []

    def run(corner, name, body, **kw):
        tend = float(body.split(".tran ")[1].split()[1])
        ran.append((int(name[4:]), tend))
        return {}

    def analyse(corner, code, vals, timing=None):
        if code == 3 and timing != vco.full_timing():
            raise vco.ShortWindow("band 3: slow")
        return {v: fmax[code] * (0.7 + 0.3 * k / 11) for k, v in enumerate(vco.LEVELS)}, {}

    class Corner:
        vdd = 1.8
    monkeypatch.setattr(vco.spice, "run", run)
    monkeypatch.setattr(vco, "analyse", analyse)
    monkeypatch.setattr(vco, "NBANDS", len(fmax))
    vco.run_bands(Corner())
    full = vco.level_start(len(vco.LEVELS), vco.full_timing()[0]) + vco.TAIL
    tends = {}
    for k, t in ran:
        tends.setdefault(k, []).append(t)
    assert tends[0] == [pytest.approx(full)] and tends[1] == [pytest.approx(full)]
    assert len(tends[3]) == 2 and tends[3][0] < full and tends[3][1] == pytest.approx(full)
    assert tends[2][0] < full and tends[4][0] < full   # from bands 0 and 1, 2 and 3


def test_run_bands_measure_past_end_runs_again(monkeypatch):
    fmax = [1.6, 1.5, 1.2, 1.0, 0.8]
    ran = []

    def run(corner, name, body, **kw):
        tend = float(body.split(".tran ")[1].split()[1])
        ran.append((int(name[4:]), tend))
        if name == "band04" and len([k for k, _ in ran if k == 4]) == 1:
            raise vco.spice.SimError("band04: ngspice said 'Error:'")   # a crossing past the end
        return {}

    def analyse(corner, code, vals, timing=None):
        return {v: fmax[code] * (0.7 + 0.3 * k / 11) for k, v in enumerate(vco.LEVELS)}, {}

    class Corner:
        vdd = 1.8
    monkeypatch.setattr(vco.spice, "run", run)
    monkeypatch.setattr(vco, "analyse", analyse)
    monkeypatch.setattr(vco, "NBANDS", len(fmax))
    vco.run_bands(Corner())
    full = vco.level_start(len(vco.LEVELS), vco.full_timing()[0]) + vco.TAIL
    tends = [t for k, t in ran if k == 4]
    assert len(tends) == 2 and tends[0] < full and tends[1] == pytest.approx(full)


def test_run_bands_full_timing_error_raises(monkeypatch):
    def run(corner, name, body, **kw):
        raise vco.spice.SimError(f"{name}: ngspice exit 1")

    class Corner:
        vdd = 1.8
    monkeypatch.setattr(vco.spice, "run", run)
    monkeypatch.setattr(vco, "NBANDS", 2)
    with pytest.raises(vco.spice.SimError):
        vco.run_bands(Corner())
