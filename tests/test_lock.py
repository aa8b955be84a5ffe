# ---------------------------------------------------------------------------------------------
# test_lock.py: known answers of the lock figures
# ---------------------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import lock  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
FREF = 50e6
N = 20
DT = 2e-12            # sample step


def square(t, period, t0, duty=0.5, edge=50e-12):
    """Clock of period, rising at t0 + k period, with linear edges."""
    ph = np.mod(t - t0, period)
    high = duty * period
    v = np.where(ph < edge, ph / edge,
                 np.where(ph < high, 1.0, np.where(ph < high + edge, 1 - (ph - high) / edge, 0.0)))
    return VDD * v


def edges_to_wave(t, rises, period_frac=0.5, edge=20e-12):
    """Clock with given rising edges, high for period_frac of each interval."""
    v = np.zeros_like(t)
    for a, b in zip(rises[:-1], rises[1:]):
        hi = a + period_frac * (b - a)
        seg = (t >= a - edge / 2) & (t < hi + edge / 2)
        rise = np.clip((t[seg] - (a - edge / 2)) / edge, 0, 1)
        fall = np.clip((hi + edge / 2 - t[seg]) / edge, 0, 1)
        v[seg] = np.maximum(v[seg], np.minimum(rise, fall))
    return VDD * v


def pair(offset, cycles=44, out_rises=None, duty=0.5):
    """ref, fb (fb later by offset), vctrl and an output clock."""
    t = np.arange(0, cycles / FREF, DT)
    ref = square(t, 1 / FREF, 1e-9)
    fb = square(t, 1 / FREF, 1e-9 + offset)
    if out_rises is None:
        out = square(t, 1 / (N * FREF), 0.2e-9, duty=duty)
    else:
        out = edges_to_wave(t, out_rises)
    return t, ref, fb, np.full_like(t, 0.8), out


def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert lock.crossings(t, v, 0.25) == pytest.approx([0.25, 2.25])
    assert lock.crossings(t, v, 0.25, rising=False) == pytest.approx([1.75])


def test_phase_error_known_offset_and_sign():
    m = lock.measure(*pair(+37e-12), VDD, N, FREF)
    assert m["phase_ps"] == pytest.approx(37.0, abs=0.5)
    assert m["locked"] == 1
    assert m["ref_fb_spread_ps"] < 1.0
    assert m["freq_error_ppm"] == pytest.approx(0.0, abs=1.0)
    assert m["vctrl_v"] == pytest.approx(0.8)


def test_swapped_ref_and_fb_flip_the_sign():
    t, ref, fb, vc, out = pair(+37e-12)
    m = lock.measure(t, fb, ref, vc, out, VDD, N, FREF)
    assert m["phase_ps"] == pytest.approx(-37.0, abs=0.5)


def test_unequal_offsets_in_both_orders():
    a = lock.measure(*pair(+120e-12), VDD, N, FREF)["phase_ps"]
    b = lock.measure(*pair(-45e-12), VDD, N, FREF)["phase_ps"]
    assert a == pytest.approx(120.0, abs=0.5)
    assert b == pytest.approx(-45.0, abs=0.5)


def test_wandering_fb_is_not_locked():
    t, ref, fb, vc, out = pair(0.0)
    tf = 1e-9 + np.arange(44) / FREF + 30e-12 * np.sin(2 * np.pi * np.arange(44) / 9)
    fb = edges_to_wave(t, np.append(tf, tf[-1] + 1 / FREF))
    m = lock.measure(t, ref, fb, vc, out, VDD, N, FREF)
    assert m["ref_fb_spread_ps"] == pytest.approx(60.0, rel=0.05)
    assert m["locked"] == 0


def test_off_frequency_output_is_not_locked():
    t = np.arange(0, 44 / FREF, DT)
    out = square(t, 1 / (N * FREF * (1 + 300e-6)), 0.2e-9)
    _, ref, fb, vc, _ = pair(0.0)
    m = lock.measure(t, ref, fb, vc, out, VDD, N, FREF)
    assert m["freq_error_ppm"] == pytest.approx(300.0, rel=0.02)
    assert m["locked"] == 0


# the lock rule on both sides of each bound: spread under 50 ps pp, frequency within 100 ppm
def fb_alternating(spread):
    """ref and fb, fb later by 0 and `spread` on alternate cycles: a known pp spread."""
    t, ref, _, vc, out = pair(0.0)
    tf = 1e-9 + np.arange(45) / FREF + spread * (np.arange(45) % 2)
    return t, ref, edges_to_wave(t, tf), vc, out


@pytest.mark.parametrize("spread_ps, locked", [(40.0, 1), (60.0, 0)])
def test_lock_rule_spread_bound(spread_ps, locked):
    m = lock.measure(*fb_alternating(spread_ps * 1e-12), VDD, N, FREF)
    assert m["ref_fb_spread_ps"] == pytest.approx(spread_ps, abs=0.5)
    assert abs(m["freq_error_ppm"]) < 1.0
    assert m["locked"] == locked


@pytest.mark.parametrize("ppm, locked", [(50.0, 1), (150.0, 0), (-50.0, 1), (-150.0, 0)])
def test_lock_rule_frequency_bound(ppm, locked):
    t = np.arange(0, 44 / FREF, DT)
    out = square(t, 1 / (N * FREF * (1 + ppm * 1e-6)), 0.2e-9)
    _, ref, fb, vc, _ = pair(0.0)
    m = lock.measure(t, ref, fb, vc, out, VDD, N, FREF)
    assert m["freq_error_ppm"] == pytest.approx(ppm, abs=3.0)
    assert m["ref_fb_spread_ps"] < 1.0
    assert m["locked"] == locked


@pytest.mark.parametrize("beta", [0.01, 0.1])
def test_spur_of_known_phase_modulation(beta):
    """Edge train phase-modulated at fref with index beta: sideband beta/2."""
    k = np.arange(40 * N)
    t0 = 1 / (N * FREF)
    tk = k * t0 + 0.3e-9
    tk = tk + beta / (2 * np.pi) * t0 * np.sin(2 * np.pi * FREF * tk)
    spur, period = lock.spur_dbc(tk, FREF)
    assert spur == pytest.approx(20 * math.log10(beta / 2), abs=0.5)
    assert period == pytest.approx(t0, rel=1e-4)


def test_spur_through_measure():
    beta = 0.05
    k = np.arange(44 * N + 2)
    t0 = 1 / (N * FREF)
    tk = k * t0 + 0.2e-9
    tk = tk + beta / (2 * np.pi) * t0 * np.sin(2 * np.pi * FREF * tk)
    m = lock.measure(*pair(0.0, out_rises=tk), VDD, N, FREF)
    assert m["spur_dbc"] == pytest.approx(20 * math.log10(beta / 2), abs=0.5)


def test_clean_train_has_no_spur():
    k = np.arange(40 * N)
    spur, _ = lock.spur_dbc(k / (N * FREF), FREF)
    assert spur < -150


def test_duty_40_60():
    m = lock.measure(*pair(0.0, duty=0.4), VDD, N, FREF)
    assert m["duty_pct"] == pytest.approx(40.0, abs=0.3)
    m = lock.measure(*pair(0.0, duty=0.6), VDD, N, FREF)
    assert m["duty_pct"] == pytest.approx(60.0, abs=0.3)


def test_too_few_edges_fails():
    t, ref, fb, vc, out = pair(0.0, cycles=20)
    with pytest.raises(RuntimeError, match="too few"):
        lock.measure(t, ref, fb, vc, out, VDD, N, FREF)


def test_no_output_edges_fails():
    t, ref, fb, vc, out = pair(0.0)
    with pytest.raises(RuntimeError, match="too few output edges"):
        lock.measure(t, ref, fb, vc, np.zeros_like(out), VDD, N, FREF)


def test_no_fb_fails():
    t, ref, fb, vc, out = pair(0.0)
    with pytest.raises(RuntimeError, match="too few"):
        lock.measure(t, ref, np.zeros_like(fb), vc, out, VDD, N, FREF)


def test_step_sequence_reads_each_cycle():
    t = np.arange(0, 10 / FREF, DT)
    tr = 2e-9 + np.arange(11) / FREF
    err = 500e-12 * 0.7 ** np.arange(10)
    ref = edges_to_wave(t, tr)
    fb = edges_to_wave(t, np.append(tr[:10] + err, tr[10]))
    seq = lock.step_sequence(t, ref, fb, VDD)
    assert seq[:9] == pytest.approx(err[:9], abs=0.5e-12)


def test_step_sequence_swapped_is_negative():
    t = np.arange(0, 10 / FREF, DT)
    tr = 2e-9 + np.arange(11) / FREF
    ref = edges_to_wave(t, tr)
    fb = edges_to_wave(t, tr + 300e-12)
    assert lock.step_sequence(t, fb, ref, VDD)[:9] == pytest.approx(-300e-12, abs=0.5e-12)


def read_case(name):
    d = np.loadtxt(CASES / name, delimiter=",", skiprows=1)
    return d[:, 1], d[:, 2]


def test_model_error_known_pair():
    """Case file: 500 ps x unit response + 30 ps offset, 40 ps bump at cycle 6."""
    meas, unit = read_case("lock_step_pair.csv")
    r = lock.compare_step(meas, unit, 40)
    assert r["step"] == pytest.approx(500e-12, abs=0.01e-12)
    assert r["offset"] == pytest.approx(30e-12, abs=0.01e-12)
    assert r["error_pct"] == pytest.approx(100 * 40 / 500, abs=0.05)
    assert r["worst_cycle"] == 6
    assert r["tail"] == pytest.approx(500e-12 * unit[-40:].mean())


def test_model_error_both_signs():
    """A dip and a bump of unequal size: the larger one is the figure."""
    meas, unit = read_case("lock_step_pair.csv")
    meas = meas.copy()
    meas[12] -= 65e-12
    r = lock.compare_step(meas, unit, 40)
    assert r["error_pct"] == pytest.approx(100 * 65 / 500, abs=0.05)
    assert r["worst_cycle"] == 12


def test_model_error_first_value_under_one():
    """The model's first error a little under the step: the step is read back from it."""
    unit = 0.98 * np.exp(-np.arange(80) / 12.0)
    r = lock.compare_step(400e-12 * unit + 25e-12, unit, 40)
    assert r["step"] == pytest.approx(400e-12)
    assert r["offset"] == pytest.approx(25e-12)
    assert r["error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_drift_response_open_loop_is_a_ramp():
    d = lock.drift_response(np.ones(6), -15e-12)
    assert d == pytest.approx(-15e-12 * np.arange(6))


def test_drift_response_closed_loop():
    unit = np.array([1.0, 0.5, 0.25, 0.0])
    assert lock.drift_response(unit, 2.0) == pytest.approx([0.0, 2.0, 3.0, 3.5])


def test_model_error_with_preset_drift():
    k = np.arange(80)
    unit = 0.99 * np.exp(-k / 10.0) * np.cos(k / 15.0)
    extra = lock.drift_response(unit, -15e-12)
    meas = 480e-12 * unit + extra + 40e-12
    r = lock.compare_step(meas, unit, 40, extra)
    assert r["step"] == pytest.approx(480e-12)
    assert r["offset"] == pytest.approx(40e-12)
    assert r["error_pct"] == pytest.approx(0.0, abs=1e-9)
    # the drift left out of the model is a gap of its own
    assert lock.compare_step(meas, unit, 40)["error_pct"] > 2


def test_model_error_offset_drops_out():
    unit = np.exp(-np.arange(80) / 12.0)
    for off in (55e-12, -20e-12):
        r = lock.compare_step(500e-12 * unit + off, unit, 40)
        assert r["offset"] == pytest.approx(off)
        assert r["error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_model_error_slow_loop_is_caught():
    """Transistors settling at half the model's rate: a gap far over 20%."""
    k = np.arange(80)
    r = lock.compare_step(500e-12 * np.exp(-k / 16.0), np.exp(-k / 8.0), 40)
    assert r["error_pct"] > 20


def test_model_error_garbled_input_fails():
    meas, unit = read_case("lock_step_pair.csv")
    with pytest.raises(ValueError):
        lock.compare_step(meas[:-1], unit, 40)
    bad = meas.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        lock.compare_step(bad, unit, 40)
    with pytest.raises(ValueError, match="unit"):
        lock.compare_step(meas, 2 * unit, 40)
    with pytest.raises(ValueError, match="unit"):
        lock.compare_step(meas, -unit, 40)
    with pytest.raises(RuntimeError, match="too few"):
        lock.compare_step(meas[:50], unit[:50], 40)


# ---- preset trim ----

import loop_bench  # noqa: E402


def test_trim_step_sign_and_size():
    # 300 ppm/mV, f falls as vctrl rises: +383 ppm fast wants 1.277 mV up
    slope = -0.3e9 / (N * FREF) * 1e6
    assert loop_bench.trim_step(0.85, 383.0, slope) == pytest.approx(0.85 + 383 / 3e5, abs=1e-9)
    assert loop_bench.trim_step(0.85, -383.0, slope) == pytest.approx(0.85 - 383 / 3e5, abs=1e-9)


def test_trim_step_zero_slope_fails():
    with pytest.raises(RuntimeError):
        loop_bench.trim_step(0.85, 100.0, 0.0)


def plant(v_lock, slope_true, names):
    """A loop whose fb error is linear in the filter voltage."""
    def settle(corner, code, v, state, name):
        names.append(name)
        return state, 1e-9, 0.0, slope_true * (v - v_lock)
    return settle


def test_trim_converges_on_measured_slope(monkeypatch):
    # the band's slope 20% off (as at ss_hot): one step leaves 20%, the measured one closes it
    names = []
    kvco = 0.32e9
    true = -1.2 * kvco / (N * FREF) * 1e6
    monkeypatch.setattr(loop_bench, "settle", plant(0.85, true, names))
    ppm0 = true * (0.8 - 0.85)
    v, ppm, _ = loop_bench.trim(None, 2, 0.8, ppm0, kvco, {})
    assert abs(ppm) <= loop_bench.TRIM_PPM
    assert v == pytest.approx(0.85, abs=1e-6)
    assert names == ["trim1", "trim2"]


def test_trim_stops_at_three_steps(monkeypatch):
    # a plant that never comes within the goal: three steps, no more
    names = []
    monkeypatch.setattr(loop_bench, "settle",
                        lambda c, code, v, s, name: (names.append(name), (s, 1e-9, 0.0, 500.0))[1])
    v, ppm, _ = loop_bench.trim(None, 2, 0.8, 500.0, 0.3e9, {})
    assert names == ["trim1", "trim2", "trim3"]
    assert ppm == 500.0


def test_edge_rate_ppm_known_answer():
    # 1.0003 GHz against 1 GHz: +300 ppm; 0.9997 GHz: -300 ppm
    for f, want in ((1.0003e9, 300.0), (0.9997e9, -300.0)):
        edges = 3e-9 + np.arange(35) / f
        assert loop_bench.edge_rate_ppm(edges, 1e-9) == pytest.approx(want, abs=0.5)


def test_edge_rate_ppm_ignores_one_late_edge():
    # a 1 ps late edge in 35 moves the line by far less than 50 ppm
    edges = np.arange(35) * 1e-9
    edges[17] += 1e-12
    assert abs(loop_bench.edge_rate_ppm(edges, 1e-9)) < 5


def test_edge_rate_ppm_too_few_or_garbled_fails():
    with pytest.raises(Exception):
        loop_bench.edge_rate_ppm(np.arange(5) * 1e-9, 1e-9)
    with pytest.raises(Exception):
        loop_bench.edge_rate_ppm(np.arange(35)[::-1] * 1e-9, 1e-9)
