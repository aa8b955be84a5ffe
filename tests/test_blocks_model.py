# ---------------------------------------------------------------------------------------------
# test_blocks_model.py: band table, window use and worst picking
# ---------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import model_bench as mb  # noqa: E402


def band(code, kv=0.3e9):
    """A band of the capacitor law: period 0.6 ns + 0.05 ns a code at 0.75 V, slope kv."""
    f75 = 1 / (0.6e-9 + 0.05e-9 * code)
    return {round(v, 3): f75 + kv * (0.75 - v) for v in mb.TUNE_V}


def test_local_kvco_known_answer_and_sign():
    c = band(3, kv=0.3e9)
    assert mb.local_kvco(c, 0.50) == pytest.approx(0.3e9, rel=1e-9)
    rising = {v: -f for v, f in c.items()}
    assert mb.local_kvco(rising, 1.00) == pytest.approx(0.3e9, rel=1e-9)


def test_interp_inside_and_beyond():
    c = {0.4: 1.0e9, 0.5: 0.9e9}
    assert mb.interp(c, 0.45) == pytest.approx(0.95e9)
    assert mb.interp(c, 0.3) == pytest.approx(1.1e9)


def test_in_use_window():
    c = band(0)        # 1.667 GHz at vmid: far above 1 GHz
    assert mb.in_use(c, 0.5, 1.0) == []
    c = {0.4: 1.03e9, 0.5: 1.0e9, 0.75: 0.93e9, 1.0: 0.86e9, 1.1: 0.83e9}
    assert mb.in_use(c, 0.5, 1.0) == [18, 19, 20]
    assert mb.in_use(c, 0.55, 1.0) == [18, 19]


def test_capacitor_law_fill():
    def law(c, v):
        return 1 / (0.6e-9 + 0.2e-9 * (v - 0.75) + 0.05e-9 * c)
    measured = {c: {v: law(c, v) for v in mb.TABLE_V} for c in (4, 6, 9)}
    table, worst = mb.full_table(measured)
    assert worst < 1e-9
    f, was = table[20]
    assert not was and table[6][1]
    for v in mb.TABLE_V:
        assert f[v] == pytest.approx(law(20, v), rel=1e-9)
    # one measured band off the law by 2% shows in the residual
    measured[6] = {v: 1.02 * law(6, v) for v in mb.TABLE_V}
    assert mb.full_table(measured)[1] > 0.005


def pt(bw, pk):
    return {"bw_hz": bw, "peak_db": pk}


def test_judge_worst_in_both_orders(monkeypatch):
    monkeypatch.setattr(mb.loopmodel, "bandwidth_hz", lambda p: p["bw"])
    monkeypatch.setattr(mb.loopmodel, "peaking_db", lambda p: p["pk"])
    monkeypatch.setattr(mb.loopmodel, "phase_margin_deg", lambda p: 60.0)
    a = {"bw": 1.4e6, "pk": 0.5}
    b = {"bw": 2.9e6, "pk": 1.5}
    for pts in ([dict(a), dict(b)], [dict(b), dict(a)]):
        worst, lo, hi, pk = mb.judge(pts)
        assert lo["bw"] == 1.4e6 and hi["bw"] == 2.9e6 and pk["pk"] == 1.5
        # 2.9 is 3.4% under 3, 1.4 is 7.7% over 1.3: the high end is the worst
        assert worst["bw"] == 2.9e6


def write_filter(folder, r, c1, c2, garble=False):
    import numpy as np
    (folder / "filter").mkdir(parents=True, exist_ok=True)
    f = np.logspace(2, 9, 36)
    w = 2 * np.pi * f
    z = 1 / (1j * w * c2 + 1 / (r + 1 / (1j * w * c1)))
    rows = [f"{a:.8e} {b.real:.8e} {b.imag:.8e}" for a, b in zip(f, z)]
    if garble:
        rows = rows[:5]
    (folder / "filter" / "filter.txt").write_text("\n".join(rows) + "\n")


class _Corner:
    def __init__(self, d):
        self.dir = d


def test_filter_fit_known_answer(tmp_path, monkeypatch):
    monkeypatch.setattr(mb.spice, "run", lambda *a, **k: {})
    for r, c1, c2 in ((12.5e3, 65e-12, 1.6e-12), (11.2e3, 57.5e-12, 16e-12)):
        write_filter(tmp_path, r, c1, c2)
        got = mb.filter_run(_Corner(tmp_path))
        assert got[0] == pytest.approx(r, rel=1e-3)
        assert got[1] == pytest.approx(c1, rel=1e-3)
        assert got[2] == pytest.approx(c2, rel=1e-3)


def test_filter_fit_garbled_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(mb.spice, "run", lambda *a, **k: {})
    write_filter(tmp_path, 12.5e3, 65e-12, 1.6e-12, garble=True)
    with pytest.raises(mb.spice.SimError):
        mb.filter_run(_Corner(tmp_path))


def test_fit_filter_loop_points_known_answer():
    # the loop bench's nine impedance points; both filters, so a swapped C1 and C2 shows
    import numpy as np
    f = np.array([1e3, 1e4, 1e5, 3e5, 1e6, 3e6, 1e7, 3e7, 1e8])
    for r, c1, c2 in ((12.5e3, 65e-12, 1.6e-12), (6.0e3, 30e-12, 5e-12)):
        w = 2 * np.pi * f
        z = 1 / (1j * w * c2 + 1 / (r + 1 / (1j * w * c1)))
        got = mb.blocks.fit_filter(f, z)
        assert got[0] == pytest.approx(r, rel=1e-3)
        assert got[1] == pytest.approx(c1, rel=1e-3)
        assert got[2] == pytest.approx(c2, rel=1e-3)
        assert got[3] < 1e-6


def test_fit_filter_wrong_shape_or_input_fails():
    import numpy as np
    f = np.logspace(3, 8, 12)
    w = 2 * np.pi * f
    # a second pole at 2 MHz: no R, C1, C2 fits it within 2%
    z = 1 / (1j * w * 1.6e-12 + 1 / (12.5e3 + 1 / (1j * w * 65e-12))) / (1 + 1j * f / 2e6)
    with pytest.raises(mb.spice.SimError):
        mb.blocks.fit_filter(f, z)
    with pytest.raises(mb.spice.SimError):
        mb.blocks.fit_filter(f[:5], z)
    z = z.copy()
    z[3] = np.nan
    with pytest.raises(mb.spice.SimError):
        mb.blocks.fit_filter(f, z)


# ---- tuning runs: tail after the last window
def test_tail_known_answer():
    # six rises at 0.5 GHz take 12 ns: 6 ns past a 6 ns window; none at 1 GHz
    assert mb.tail_for(0.5e9, 6e-9) == pytest.approx(6e-9, rel=1e-9)
    assert mb.tail_for(1.0e9, 6e-9) == 0.0
    assert mb.tail_for(0.25e9, 12e-9) == pytest.approx(12e-9, rel=1e-9)


def test_tail_bad_floor_fails():
    for f in (0.0, -1e9, float("nan")):
        with pytest.raises(ValueError):
            mb.tail_for(f, 6e-9)


# ---- everything on vctrl: R, C1, C2 and a shunt (G12) -------------------------------------------

def vctrl_z(f, r, c1, c2, g):
    import numpy as np
    w = 2 * np.pi * f
    return 1 / (1j * w * c2 + g + 1 / (r + 1 / (1j * w * c1)))


def vctrl_f():
    import numpy as np
    return np.logspace(3, 6.7, 38)      # the deck's sweep: 1 kHz to 5 MHz, 10 a decade


def test_fit_vctrl_known_answer():
    # the lpf alone and the assembled netlist at tt (C2 2.46 pF, 30 MOhm), and a shunt of 4 MOhm
    f = vctrl_f()
    for r, c1, c2, g in ((12.5e3, 65e-12, 1.6e-12, 0.0), (12.46e3, 65.05e-12, 2.466e-12, 1 / 30e6),
                         (22e3, 37e-12, 2.15e-12, 1 / 4e6)):
        got = mb.blocks.fit_vctrl(f, vctrl_z(f, r, c1, c2, g))
        assert got[0] == pytest.approx(r, rel=1e-3)
        assert got[1] == pytest.approx(c1, rel=1e-3)
        assert got[2] == pytest.approx(c2, rel=1e-3)
        assert got[3] == pytest.approx(g, rel=1e-3, abs=1e-9)       # 1 GOhm: none in the loop
        assert got[4] < 1e-4


def test_fit_vctrl_catches_factor_of_two():
    f = vctrl_f()
    base = (12.46e3, 65.05e-12, 2.466e-12, 1 / 30e6)
    for i in range(4):
        x = list(base)
        x[i] *= 2
        got = mb.blocks.fit_vctrl(f, vctrl_z(f, *x))
        assert got[i] == pytest.approx(x[i], rel=1e-3)
        assert abs(got[i] / base[i] - 1) > 0.9


def test_fit_vctrl_garbled_fails():
    import numpy as np
    f = vctrl_f()
    z = vctrl_z(f, 12.46e3, 65.05e-12, 2.466e-12, 1 / 30e6)
    with pytest.raises(mb.spice.SimError):
        mb.blocks.fit_vctrl(f[:5], z[:5])           # too few points
    bad = z.copy()
    bad[7] = np.nan
    with pytest.raises(mb.spice.SimError):
        mb.blocks.fit_vctrl(f, bad)
    with pytest.raises(mb.spice.SimError):
        mb.blocks.fit_vctrl(f[::-1], z)             # frequencies out of order
    with pytest.raises(mb.spice.SimError):
        mb.blocks.fit_vctrl(f, np.conj(z))          # inductive: a sign lost
    # a second pole at 2 MHz: no R, C1, C2 and shunt fits it within 2%
    with pytest.raises(mb.spice.SimError):
        mb.blocks.fit_vctrl(f, z / (1 + 1j * f / 2e6))


def test_vctrl_filter_reads_the_run(tmp_path, monkeypatch):
    import numpy as np
    f = vctrl_f()
    z = vctrl_z(f, 12.46e3, 65.05e-12, 2.466e-12, 1 / 30e6)

    def fake_run(corner, name, body, **kw):
        assert "xcp 0 vdd 0 vdd" in body and "xvco vctrl" in body and "xwin vctrl" in body
        (tmp_path / name).mkdir(exist_ok=True)
        np.savetxt(tmp_path / name / "vctrl.txt", np.column_stack([f, z.real, z.imag]))
        (tmp_path / name / f"{name}.log").write_text(log)
        return {}
    monkeypatch.setattr(mb.blocks.spice, "run", fake_run)
    log = "Note: Source stepping completed\n"
    got = mb.blocks.vctrl_filter(_Corner(tmp_path), 6, 9, 0.8825)
    assert got[2] == pytest.approx(2.466e-12, rel=1e-3)
    log = "Warning: source stepping failed\n"
    with pytest.raises(mb.spice.SimError):
        mb.blocks.vctrl_filter(_Corner(tmp_path), 6, 9, 0.8825)


def test_charge_fb_edges_known_answer():
    import blocks
    pts = blocks.charge_fb_pwl([0.0, 100e-12, -50e-12])
    rises = [t for (t, hi), (_, nxt) in zip(pts, pts[1:]) if not hi and nxt]
    # cycle 0 repeats the first offset; offset i on cycle i + 1; the reference at 10 + 20 k ns
    assert rises == pytest.approx([10e-9, 30e-9, 50.1e-9, 69.95e-9], abs=1e-15)
    deck = blocks.charge_deck(8, 0.5, [0.0, 100e-12, -50e-12])
    assert "from=2.2000e-08 to=4.2000e-08" in deck          # qc0: cycle 1
    assert "qc2 integ i(vsense) from=6.2000e-08 to=8.2000e-08" in deck
    assert "tran 5.000e-12 8.2500e-08" in deck


def test_charge_fb_out_of_order_fails():
    import blocks
    with pytest.raises(ValueError):
        blocks.charge_fb_pwl([0.0, -25e-9])
