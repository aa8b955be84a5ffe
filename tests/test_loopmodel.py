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
