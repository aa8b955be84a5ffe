# ---------------------------------------------------------------------------------------------
# test_noise.py: known answers of the noise budget's measurements
# ---------------------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import noise  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
T0 = 1e-9
Q = 2e-15


def shape(x):
    """A ring-like ISF (rad/C): positive at the rising crossing, negative at the falling."""
    return 3e12 * np.cos(2 * np.pi * x) + 0.5e12


def kicked_crossings(h_of_x, kicks_at, gap=6, count=30, drift=0.0):
    """Rising crossings of a ring of period T0 kicked at phases kicks_at (charge Q each)."""
    t_kicks, tc, shift = [], [], 0.0
    n_tot = (count + 2) * gap
    kick_cycles = {2 + k * gap: x for k, x in enumerate(kicks_at)}
    for n in range(n_tot):
        t = n * T0 + drift * (n / n_tot) ** 2 + shift
        tc.append(t)
        if n in kick_cycles:
            x = kick_cycles[n]
            t_kicks.append(t + x * T0)
            shift += -h_of_x(x) * Q * T0 / (2 * np.pi)      # phase advance = earlier edges
    return np.array(tc), np.array(t_kicks)


def test_isf_known_answer():
    xs = (np.arange(30) + 0.3) / 30
    tc, tk = kicked_crossings(shape, xs, count=30, drift=20e-12)
    x, h, period, res = noise.isf_from_kicks(tc, tk, Q, skip=3.0)
    assert period == pytest.approx(T0, rel=1e-4)
    assert np.allclose(np.sort(x), np.sort(xs), atol=1e-3)
    order = np.argsort(x)
    assert np.allclose(h[order], shape(np.sort(xs)), rtol=0, atol=2e-3 * 3e12)
    assert res < 1e-15


def test_isf_sign_and_scale():
    # a kick that delays every later edge by 1 ps is a phase step of -2 pi 1 ps / T0 per Q
    tc, tk = kicked_crossings(lambda x: -2 * np.pi * 1e-12 / T0 / Q, [0.25, 0.5, 0.75], count=3)
    _, h, _, _ = noise.isf_from_kicks(tc, tk, Q)
    assert np.allclose(h, -2 * np.pi * 1e-3 / Q, rtol=1e-6)
    _, h2, _, _ = noise.isf_from_kicks(tc, tk, 2 * Q)
    assert np.allclose(h2, h / 2, rtol=1e-6)


def test_isf_bad_input():
    tc, tk = kicked_crossings(shape, [0.5, 0.6], count=2)
    with pytest.raises(noise.NoiseError):
        noise.isf_from_kicks(tc, tk, 0.0)
    with pytest.raises(noise.NoiseError):
        noise.isf_from_kicks(tc[:3], tk, Q)
    with pytest.raises(noise.NoiseError):
        noise.isf_from_kicks(tc, tk + 1e-6, Q)           # kicks after the last crossing


def test_flat_spectrum_jitter():
    # -100 dBc/Hz flat, 10 kHz to 25 MHz, 1 GHz: sqrt(2e-10 x 24.99e6) / (2 pi 1e9) = 11.25 ps
    f = np.logspace(3, 8, 51)
    s = noise.l_to_sphi(np.full(len(f), -100.0))
    want = math.sqrt(2e-10 * (25e6 - 1e4)) / (2 * math.pi * 1e9)
    assert want == pytest.approx(11.25e-12, rel=1e-3)
    assert noise.rms_jitter(f, s, 1e9) == pytest.approx(want, rel=1e-3)
    assert noise.rms_jitter(f, s, 0.5e9) == pytest.approx(2 * want, rel=1e-3)


def test_one_over_f2_spectrum_jitter():
    f = np.logspace(3, 8, 26)
    k = 1e2
    s = k / f ** 2
    want = math.sqrt(k * (1 / 1e4 - 1 / 25e6)) / (2 * math.pi * 1e9)
    assert noise.rms_jitter(f, s, 1e9) == pytest.approx(want, rel=2e-3)


def test_jitter_bad_spectrum():
    f = np.logspace(5, 8, 11)                              # starts above 10 kHz
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter(f, np.full(11, 1e-10), 1e9)
    f = np.logspace(3, 8, 11)
    s = np.full(11, 1e-10)
    s[4] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter(f, s, 1e9)
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter(f[::-1], np.full(11, 1e-10), 1e9)


def test_read_raw_and_devices():
    raw = noise.read_raw(CASES / "noise_small.txt")
    assert list(raw["frequency"]) == [1e3, 1e6]
    dev = noise.by_device(raw)
    tot, fl = dev["xvco.xrn3"]
    assert tot[0] == pytest.approx(25e-22) and fl[0] == pytest.approx(16e-22)
    assert dev["xvco.xrt"][0][1] == pytest.approx(16e-24)


def test_read_raw_garbled():
    for name in ("noise_garbled.txt", "noise_short.txt"):
        with pytest.raises(noise.NoiseError):
            noise.read_raw(CASES / name)
    with pytest.raises(FileNotFoundError):
        noise.read_raw(CASES / "noise_absent.txt")


def _rings(w, fl_amp, f, names):
    """Bias-point noise outputs: white w and flicker fl_amp(x) / sqrt(f) (A^2/Hz) per device."""
    out = []
    for j in range(noise.PHASES):
        x = j / noise.PHASES
        raw = {"frequency": f}
        for name in names:
            fl = fl_amp(x) / f
            tot = w + fl
            base = f"onoise.m.{name}.msky130_fd_pr__nfet_01v8"
            raw[base] = np.sqrt(tot)
            raw[base + ".1overf"] = np.sqrt(fl)
        out.append(raw)
    return out


def test_hajimiri_known_answer():
    f = np.logspace(3, 10, 71)
    fo = np.array([1e5, 1e6])
    xs = np.arange(40) / 40
    feed = {"frequency": f, "onoise.m.xvco.xmpo.msky130_fd_pr__pfet_01v8": np.full(71, 1e-30)}
    # constant h on n1, white only: S = 3 h^2 W / (2 pi f)^2
    isf = dict(x_n1=xs, h_n1=np.full(40, 2e12), x_vr=xs, h_vr=np.zeros(40), period=1e-9)
    ring, _, _, _ = noise.vco_phase_noise(isf, _rings(1e-22, lambda x: 0.0, f, ["xvco.xrn3"]), feed, fo)
    assert ring == pytest.approx(3 * 4e24 * 1e-22 / (2 * np.pi * fo) ** 2, rel=1e-3)
    # an odd ISF against a steady flicker source: no upconversion; white still counts <h^2>
    isf["h_n1"] = 2e12 * np.sin(2 * np.pi * xs)
    ring, _, _, _ = noise.vco_phase_noise(isf, _rings(1e-22, lambda x: 1e-16, f, ["xvco.xrn3"]), feed, fo)
    assert ring == pytest.approx(3 * 2e24 * 1e-22 / (2 * np.pi * fo) ** 2, rel=2e-2)
    # a ring PMOS sees h_n1 - h_vr: equal ISFs cancel
    isf = dict(x_n1=xs, h_n1=np.full(40, 2e12), x_vr=xs, h_vr=np.full(40, 2e12), period=1e-9)
    ring, tune, c0, _ = noise.vco_phase_noise(isf, _rings(1e-22, lambda x: 1e-16, f, ["xvco.xrp3"]),
                                           feed, fo)
    assert np.all(ring < 1e-6 * 3 * 4e24 * 1e-22 / (2 * np.pi * fo) ** 2)
    assert c0 == pytest.approx(2e12)
    assert tune == pytest.approx(4e24 * 1e-30 / (2 * np.pi * fo) ** 2, rel=1e-3)


def test_supply_fit_known_answer():
    n = np.arange(400)
    tc = n * T0 + 3e-12 * np.sin(2 * np.pi * 10e6 * n * T0 + 0.4) + 1e-16 * n ** 2
    amp, period = noise.supply_ripple_fit(tc, 10e6)
    assert amp == pytest.approx(3e-12, rel=1e-3)
    assert period == pytest.approx(T0, rel=1e-5)
    with pytest.raises(noise.NoiseError):
        noise.supply_ripple_fit(tc[:10], 10e6)


def test_loop_shaping():
    p = dict(icp_a=45e-6, r_ohm=12.5e3, c1_f=65e-12, c2_f=1.6e-12, kvco_hz_per_v=0.34e9, n=20,
             fref_hz=50e6)
    f = np.array([1e4, 1e9])
    low, high = noise._transfers(p, f)
    assert abs(low[0]) == pytest.approx(20, rel=1e-3)      # reference: N inside the loop
    assert abs(high[0]) < 1e-3 and abs(high[1]) == pytest.approx(1, rel=1e-3)


def test_missing_parameters():
    p = dict(icp_a=45e-6, r_ohm=12.5e3, c1_f=65e-12, c2_f=1.6e-12, kvco_hz_per_v=0.34e9, n=20,
             fref_hz=50e6, band=5, vctrl_v=0.8)           # no f0_hz
    with pytest.raises(noise.NoiseError):
        noise.jitter(None, p)
    with pytest.raises(noise.NoiseError):
        noise.supply_jitter(None, dict(p, f0_hz="x"))


def test_ring_netlist():
    noise.check_ring(CASES / "noise_vco_ring.txt")
    with pytest.raises(noise.NoiseError):
        noise.check_ring(CASES / "noise_vco_novr.txt")          # ring not on vr
    with pytest.raises(noise.NoiseError):
        noise.check_ring(CASES / "noise_small.txt")             # no vco at all


def _flat(value, f):
    name = "onoise.m.xcp.xsn3.msky130_fd_pr__nfet_01v8"
    return {"frequency": f, name: np.full(len(f), math.sqrt(value)),
            name + ".1overf": np.zeros(len(f))}


def _pump(white, flick, f):
    name = "onoise.m.xcp.xsn3.msky130_fd_pr__nfet_01v8"
    return {"frequency": f, name: np.full(len(f), math.sqrt(white + flick)),
            name + ".1overf": np.full(len(f), math.sqrt(flick))}


BUDGET_P = dict(icp_a=45e-6, r_ohm=12.5e3, c1_f=65e-12, c2_f=1.6e-12, kvco_hz_per_v=0.34e9, n=20,
                fref_hz=50e6)


def _budget(pump_parts, ref_edge=(0.0, 0.0), slope=-800e-12, s_vdiv=1e-18):
    fr = np.logspace(3, 10, 71)
    f = np.array([1e4, 2e4])
    div = {"frequency": fr, "s_vdiv": np.full(len(fr), s_vdiv), "slope": slope}
    return noise.budget(BUDGET_P, f, np.zeros(len(f)), pump_parts, ref_edge, div, 27.0)


def test_budget_lines():
    fr = np.logspace(3, 10, 71)
    s = _budget([(_flat(1e-22, fr), 200e-12)])
    # inside the loop: pump i (2 pi / Icp) N, white share x on-time share
    want = 1e-22 * 200e-12 * 50e6 * (2 * np.pi / 45e-6) ** 2 * 400
    assert s["pump"][0] == pytest.approx(want, rel=2e-3)
    s2 = _budget([(_flat(1e-22, fr), 400e-12)])
    assert s2["pump"][0] == pytest.approx(2 * want, rel=2e-3)
    # reference crystal -150 dBc/Hz above 10 kHz, x N^2 in band
    assert s["ref"][1] == pytest.approx(2e-15 * 400, rel=2e-3)
    # divider: flat rail noise sampled at fref through the measured delay slope (-800 ps/V)
    assert s["div"][1] == pytest.approx((2 * np.pi * 50e6) ** 2 * (800e-12) ** 2 * 1e-18 * 401 * 400,
                                        rel=2e-2)
    # twice the slope, four times the line
    assert _budget([(_flat(1e-22, fr), 200e-12)], slope=-1.6e-9)["div"][1] == pytest.approx(
        4 * s["div"][1], rel=1e-6)
    # filter R: 4kTR through Kvco / f, high-passed by the loop (far below its bandwidth: small)
    assert 0 < s["r"][0] < 4 * noise.K_B * 300 * 12.5e3 * (0.34e9 / 1e4) ** 2


def test_budget_pump_at_the_loop_offset():
    # both on for the overlap (240 ps), one side alone for the offset (92 ps): white adds by duty,
    # flicker by duty x amplitude, squared
    fr = np.logspace(3, 10, 71)
    both, lead = _pump(1e-22, 4e-22, fr), _pump(0.5e-22, 1e-22, fr)
    s = _budget([(both, 240e-12), (lead, 92e-12)])
    d1, d2 = 240e-12 * 50e6, 92e-12 * 50e6
    want = (d1 * 1e-22 + d2 * 0.5e-22 + (d1 * 2e-11 + d2 * 1e-11) ** 2) * (2 * np.pi / 45e-6) ** 2 * 400
    assert s["pump"][0] == pytest.approx(want, rel=2e-3)
    # the overlap alone (the old line) is smaller by the offset's share (0.46 x 0.5 / 2.4)
    s0 = _budget([(both, 240e-12)])
    assert s["pump"][0] > 1.15 * s0["pump"][0]


def test_budget_reference_buffer_line():
    # a white edge variance of (200 fs)^2 spreads over 0..fref/2: S_t = 2 var / fref
    s = _budget([], ref_edge=((200e-15) ** 2, 0.0))
    want = (2 * np.pi * 50e6) ** 2 * 2 * (200e-15) ** 2 / 50e6 * 400
    assert s["refbuf"][1] == pytest.approx(want, rel=2e-3)
    # flicker as given
    s = _budget([], ref_edge=(0.0, np.array([1e-31, 1e-31])))
    assert s["refbuf"][0] == pytest.approx((2 * np.pi * 50e6) ** 2 * 1e-31 * 400, rel=2e-3)
    # every line is labelled; the crystal as an assumption
    assert set(noise.LABELS) == set(noise.SOURCES)
    assert "assumed" in noise.LABELS["ref"]
    assert all("assumed" not in noise.LABELS[k] and "plan" not in noise.LABELS[k]
               for k in noise.SOURCES if k != "ref")


def test_no_plan_constants_left():
    # the divider's plan figures (154 ps, 1.2, 62 uA, 1.1 V) are gone from the budget
    text = (Path(noise.__file__)).read_text()
    for name in ("DIV_DELAY_S", "DIV_DELAY_EXP", "DIV_LOAD_A", "RAIL_V"):
        assert name not in text


def test_kick_edge_shifts_known_answer():
    t0, k, per = 1e-9, 4, 3e-9
    base = t0 + per * np.arange(2 * k + 3) + 0.6e-9 + 0.02e-12 * np.arange(2 * k + 3)   # slow drift
    shifts = np.array([1e-12, -2e-12, 0.5e-12, 3e-12])
    rise = base.copy()
    rise[3::2] += shifts
    rise[0] += 5e-12                     # the first edges settle: not used
    rise[1] -= 2e-12
    assert noise.kick_edge_shifts(rise, t0, k, per) == pytest.approx(shifts, abs=1e-18)
    with pytest.raises(noise.NoiseError):
        noise.kick_edge_shifts(rise[:-1], t0, k, per)          # an edge missing
    bad = rise.copy()
    bad[4] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.kick_edge_shifts(bad, t0, k, per)


def test_edge_timing_known_answer():
    # h = 20 ps/fC over 100 ps in 5 points, white 1e-22 A^2/Hz: var = h^2 W / 2 x 100 ps
    fr = np.logspace(3, 10, 71)
    f = np.array([1e4, 1e5])
    times = np.linspace(0, 100e-12, 5)
    h = np.full(5, 20e3)
    raws = [_pump(1e-22, 0.0, fr)] * 5
    var, fl = noise.edge_timing(times, h, raws, f)
    assert var == pytest.approx(20e3 ** 2 * 1e-22 / 2 * 125e-12, rel=1e-6)   # gradient widths
    assert np.all(fl == 0)
    # flicker: (sum h sqrt(F) dt)^2
    var, fl = noise.edge_timing(times, h, [_pump(0.0, 1e-22, fr)] * 5, f)
    assert fl[0] == pytest.approx((20e3 * 1e-11 * 125e-12) ** 2, rel=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.edge_timing(times[:4], h, raws, f)
    with pytest.raises(noise.NoiseError):
        noise.edge_timing(times[::-1], h, raws, f)
