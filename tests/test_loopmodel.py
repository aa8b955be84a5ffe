# ---------------------------------------------------------------------------------------------
# test_loopmodel.py: known answers of the loop model
# ---------------------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loopmodel  # noqa: E402

NOMINAL = dict(icp_a=47.5e-6, r_ohm=12.5e3, c1_f=65e-12, c2_f=1.6e-12, kvco_hz_per_v=0.34e9,
               n=20, fref_hz=50e6)


def textbook(zeta, fn_hz, **over):
    """C2 = 0: H/N = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2), wn^2 = Icp Kvco / (N C1)."""
    icp, kvco, n, c1 = 50e-6, 0.3e9, 20, 60e-12
    wn = 2 * math.pi * fn_hz
    c1 = icp * kvco / (n * wn ** 2)
    r = 2 * zeta / (wn * c1)
    p = dict(icp_a=icp, r_ohm=r, c1_f=c1, c2_f=0.0, kvco_hz_per_v=kvco, n=n, fref_hz=50e6)
    p.update(over)
    return p


def bw_ratio(zeta):
    """Textbook -3 dB bandwidth over fn."""
    a = 1 + 2 * zeta ** 2
    return math.sqrt(a + math.sqrt(a * a + 1))


def test_textbook_bandwidth():
    for zeta in (0.5, 1 / math.sqrt(2), 1.0):
        p = textbook(zeta, 1e6)
        assert loopmodel.bandwidth_hz(p) == pytest.approx(bw_ratio(zeta) * 1e6, rel=2e-3)


def test_textbook_peaking():
    # zeta = 1/sqrt(2): peak |H|^2 = (1 + sqrt 5)/2 at x^2 = (sqrt 5 - 1)/2, 2.090 dB
    p = textbook(1 / math.sqrt(2), 1e6)
    assert loopmodel.peaking_db(p) == pytest.approx(10 * math.log10((1 + math.sqrt(5)) / 2), abs=0.01)
    # zeta = 1: peak |H|^2 = 3 / 2.25 at x^2 = 0.5: 1.249 dB
    assert loopmodel.peaking_db(textbook(1.0, 1e6)) == pytest.approx(10 * math.log10(4 / 3), abs=0.01)


def test_icp_factor_of_two_caught():
    p = textbook(1 / math.sqrt(2), 1e6)
    q = dict(p, icp_a=2 * p["icp_a"])
    assert loopmodel.bandwidth_hz(q) > 1.25 * loopmodel.bandwidth_hz(p)
    assert abs(loopmodel.peaking_db(q) - loopmodel.peaking_db(p)) > 0.5
    # and the gain itself: |A| at fn is exactly sqrt(1 + (2 zeta)^2) for the textbook loop
    assert abs(loopmodel.loop_gain(p, 1e6)) == pytest.approx(math.sqrt(1 + 2.0), rel=1e-6)
    assert abs(loopmodel.loop_gain(q, 1e6)) == pytest.approx(2 * math.sqrt(3.0), rel=1e-6)


def test_nominal_plan_figures():
    # plan: 2.0 MHz and 0.8 dB nominal (R 12.5 k, C1 65 p, C2 1.6 p)
    assert loopmodel.bandwidth_hz(NOMINAL) / 1e6 == pytest.approx(2.13, abs=0.05)
    assert loopmodel.peaking_db(NOMINAL) == pytest.approx(0.80, abs=0.05)


def test_step_first_sample_and_settled():
    e = loopmodel.step_response(NOMINAL, 0.5e-9, 400)
    # first edge: the whole step less what the loop moves fb during its own UP pulse (a few ps)
    assert e[0] == pytest.approx(0.5e-9, rel=0.01)
    assert abs(e[-1]) < 1e-12
    assert np.max(np.abs(e[-40:])) < 2e-12


def test_step_sign():
    # reference lagging: negative error, mirrored response (linear to a few ps)
    e_lead = loopmodel.step_response(NOMINAL, 0.5e-9, 60)
    e_lag = loopmodel.step_response(NOMINAL, -0.5e-9, 60)
    assert e_lag[0] == pytest.approx(-0.5e-9, rel=0.01)
    assert np.max(np.abs(e_lead + e_lag)) < 0.02 * 0.5e-9


def test_step_matches_continuous_and_catches_icp():
    # at 2 MHz against 50 MHz the sampled loop stays within 10% of the step of the
    # continuous one; a pump current off by 2 lies far outside that
    e = loopmodel.step_response(NOMINAL, 0.5e-9, 120)
    c = loopmodel.step_response_continuous(NOMINAL, 0.5e-9, 120)
    assert np.max(np.abs(e - c)) < 0.10 * 0.5e-9
    for f in (0.5, 2.0):
        d = loopmodel.step_response(dict(NOMINAL, icp_a=f * NOMINAL["icp_a"]), 0.5e-9, 120)
        assert np.max(np.abs(d - e)) > 0.2 * 0.5e-9


def test_missing_or_bad_parameter_fails():
    p = dict(NOMINAL)
    del p["c1_f"]
    with pytest.raises(ValueError):
        loopmodel.bandwidth_hz(p)
    with pytest.raises(ValueError):
        loopmodel.step_response(dict(NOMINAL, icp_a=float("nan")), 0.5e-9, 10)
    with pytest.raises(ValueError):
        loopmodel.peaking_db(dict(NOMINAL, kvco_hz_per_v=-1))


# ---- the transistor step against the model (G11, G17) -------------------------------------------
CASES = Path(__file__).resolve().parent / "cases" / "loop_step"
LIMIT_PCT = 20.0          # row model_match


def step_case(name):
    import json
    c = json.loads((CASES / "params.json").read_text())
    return np.loadtxt(CASES / f"{name}.csv"), c


def compare_case(name):
    meas, c = step_case(name)
    return loopmodel.compare_applied(meas, c["params"], c["step_s"], c["window"], c["drift_s"])


def test_applied_step_right_answer_passes():
    r = compare_case("right")
    assert r["gain"] == pytest.approx(1.0, abs=0.005)
    assert r["error_pct"] < 1.0 and r["gap_pct"] < 1.0
    assert r["applied"] == 0.5e-9
    # the offset the window means give, and the step about it
    assert r["step"] == pytest.approx(0.5e-9 - r["offset"])


def test_applied_step_flipped_sign_fails():
    r = compare_case("flipped")
    assert r["gap_pct"] > 150 and r["error_pct"] > LIMIT_PCT


def test_applied_step_doubled_fails():
    r = compare_case("doubled")
    assert r["gap_pct"] > 80 and r["error_pct"] > LIMIT_PCT


@pytest.mark.parametrize("name,k", [("gain_1p4", 1.4), ("gain_0p7", 0.7)])
def test_loop_gain_off_fails_by_the_fitted_factor(name, k):
    r = compare_case(name)
    assert r["gain"] == pytest.approx(k, rel=0.01)
    assert r["error_pct"] == pytest.approx(100 * abs(k - 1), abs=1.0)
    assert r["error_pct"] > LIMIT_PCT
    # the fitted loop follows the sequence: the factor explains the whole gap
    assert r["fit_gap_pct"] < 1.0


def test_fitted_bandwidth_follows_the_factor():
    _, c = step_case("right")
    p = c["params"]
    r = compare_case("gain_1p4")
    bw = loopmodel.bandwidth_hz(loopmodel.scaled(p, r["gain"]))
    assert bw > 1.25 * loopmodel.bandwidth_hz(p)


def test_applied_step_garbled_or_short_fails():
    meas, c = step_case("right")
    p, s, w = c["params"], c["step_s"], c["window"]
    bad = meas.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        loopmodel.compare_applied(bad, p, s, w)
    with pytest.raises(ValueError):
        loopmodel.compare_applied(meas[:50], p, s, w)
    with pytest.raises(ValueError):
        loopmodel.compare_applied(meas, p, 0.0, w)
    with pytest.raises(ValueError):
        loopmodel.compare_applied(meas, dict(p, icp_a=float("nan")), s, w)


# ---- the filter with a shunt (G12) --------------------------------------------------------------

def test_shunt_filter_and_phase_margin():
    base = dict(NOMINAL, icp_a=45.29e-6, kvco_hz_per_v=0.363e9)
    # C2 1.6 to 2.42 pF: bandwidth up 4 to 6%, phase margin 72 to 67 degrees
    wide = dict(base, c2_f=2.42e-12)
    assert loopmodel.phase_margin_deg(base) == pytest.approx(72.0, abs=1.0)
    assert loopmodel.phase_margin_deg(wide) == pytest.approx(67.0, abs=1.0)
    assert 1.03 < loopmodel.bandwidth_hz(wide) / loopmodel.bandwidth_hz(base) < 1.07
    # the shunt: Z at DC is 1/G, at 1 MHz nearly as without it
    g = dict(wide, g_shunt_s=1 / 4e6)
    assert abs(loopmodel.z_filter(g, 2j * math.pi * 1.0)) == pytest.approx(4e6, rel=0.01)
    z1 = loopmodel.z_filter(wide, 2j * math.pi * 1e6)
    assert abs(loopmodel.z_filter(g, 2j * math.pi * 1e6) / z1 - 1) < 0.01
    # the sampled loop with a tiny shunt equals the one without
    a = loopmodel.step_response(wide, 0.5e-9, 60)
    b = loopmodel.step_response(dict(wide, g_shunt_s=1e-18), 0.5e-9, 60)
    assert np.max(np.abs(a - b)) < 1e-15
    with pytest.raises(ValueError):
        loopmodel.bandwidth_hz(dict(wide, g_shunt_s=-1e-6))


# ---- the PFD and pump as a measured charge curve ---------------------------------------------
def linear_curve(icp, d0=7e-12):
    d = np.array([-300, -100, -30, 0, 30, 100, 300, 700]) * 1e-12
    return loopmodel.charge_curve(d, icp * (d - d0))


def measured_curve():
    import json
    c = json.loads((Path(__file__).resolve().parent / "cases" / "charge_curve" / "ss_hot.json").read_text())
    # the bench's charge is into vctrl (DN positive); the model's sign is UP positive
    return loopmodel.charge_curve(c["offsets_s"], -np.array(c["charge_c"])), c["icp_dc_a"]


def test_linear_curve_is_the_linear_pump():
    p = dict(NOMINAL, q_curve=linear_curve(NOMINAL["icp_a"]))
    assert p["q_curve"]["d0"] == pytest.approx(7e-12, abs=1e-18)
    e = loopmodel.step_response(NOMINAL, 0.5e-9, 80)
    c = loopmodel.step_response(p, 0.5e-9, 80)
    assert np.max(np.abs(c - e)) < 1e-16
    assert loopmodel.curve_gain(p["q_curve"]) == pytest.approx(NOMINAL["icp_a"], rel=1e-9)
    assert loopmodel.bandwidth_hz(loopmodel.lock_params(p)) == pytest.approx(
        loopmodel.bandwidth_hz(NOMINAL), rel=1e-6)


def test_doubled_curve_is_twice_the_current():
    p = dict(NOMINAL, q_curve=linear_curve(2 * NOMINAL["icp_a"]))
    e2 = loopmodel.step_response(dict(NOMINAL, icp_a=2 * NOMINAL["icp_a"]), 0.5e-9, 80)
    e1 = loopmodel.step_response(NOMINAL, 0.5e-9, 80)
    c = loopmodel.step_response(p, 0.5e-9, 80)
    assert np.max(np.abs(c - e2)) < 1e-16
    assert np.max(np.abs(c - e1)) > 0.1e-9
    assert loopmodel.lock_params(p)["icp_a"] == pytest.approx(2 * NOMINAL["icp_a"], rel=1e-9)


def test_measured_curve_gain_at_lock():
    curve, icp_dc = measured_curve()
    # zero charge 11.5 ps before the reference; over +-15 ps about it 65 uA, far out the DC 34 uA
    assert curve["d0"] == pytest.approx(-11.52e-12, abs=0.05e-12)
    assert loopmodel.curve_gain(curve) == pytest.approx(65.27e-6, rel=0.005)
    far = (curve["q"][-1] - curve["q"][-2]) / (curve["d"][-1] - curve["d"][-2])
    assert far == pytest.approx(icp_dc, rel=0.02)
    # scaled: the curve and the DC current alike
    p = loopmodel.scaled(dict(NOMINAL, icp_a=icp_dc, q_curve=curve), 0.5)
    assert loopmodel.lock_params(p)["icp_a"] == pytest.approx(0.5 * 65.27e-6, rel=0.005)


def test_curve_model_passes_its_own_step_and_the_linear_model_fails_it():
    curve, icp_dc = measured_curve()
    p_dc = dict(NOMINAL, icp_a=icp_dc)
    p_q = dict(p_dc, q_curve=curve)
    meas = loopmodel.step_response(p_q, 0.5e-9, 80)
    r = loopmodel.compare_applied(meas, p_q, 0.5e-9, 40)
    assert r["gain"] == pytest.approx(1.0, abs=0.01) and r["error_pct"] < 1.0
    lin = loopmodel.compare_applied(meas, p_dc, 0.5e-9, 40)
    assert lin["gain"] > 1.1 and lin["error_pct"] > LIMIT_PCT


def test_charge_curve_garbled_fails():
    d = np.array([-100, -30, 0, 30, 100]) * 1e-12
    q = 40e-6 * d
    loopmodel.charge_curve(d, q)
    with pytest.raises(ValueError):
        loopmodel.charge_curve(d, -q)                       # sign flipped
    with pytest.raises(ValueError):
        loopmodel.charge_curve(d[::-1], q[::-1])            # offsets falling
    with pytest.raises(ValueError):
        loopmodel.charge_curve(d[:4], q[:4])                # too few points
    bad = q.copy()
    bad[2] = np.nan
    with pytest.raises(ValueError):
        loopmodel.charge_curve(d, bad)
    with pytest.raises(ValueError):
        loopmodel.charge_curve(d, q + 10e-15)               # no zero crossing
