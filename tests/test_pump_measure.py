# ---------------------------------------------------------------------------------------------
# test_pump_measure.py: known answers of the pump post script's measures
# ---------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pump_post as pump  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# ---- mismatch
def test_mismatch_known_answer():
    # |40 - 42| / 41 = 4.878 %: a factor 2 (difference over the sum) would give 2.44 %
    pct, code, v = pump.mismatch([(9, 0.40, 40e-6, 42e-6)])
    assert pct == pytest.approx(4.8780, abs=1e-3)
    assert (code, v) == (9, 0.40)


def test_mismatch_sign_does_not_matter():
    a = pump.mismatch([(9, 0.75, 42e-6, 40e-6)])[0]
    b = pump.mismatch([(9, 0.75, 40e-6, 42e-6)])[0]
    assert a == pytest.approx(b)


@pytest.mark.parametrize("order", [1, -1])
def test_mismatch_picks_the_worst_in_either_order(order):
    rows = [(8, 0.40, 40e-6, 40.4e-6), (10, 1.10, 50e-6, 52e-6), (11, 0.75, 55e-6, 55.5e-6)]
    pct, code, v = pump.mismatch(rows[::order])
    assert (code, v) == (10, 1.10)
    assert pct == pytest.approx(100 * 2 / 51, abs=1e-6)


@pytest.mark.parametrize("rows", [
    [],                                           # missing
    [(9, 0.40, "4.1e-5x", 40e-6)],                # garbled
    [(9, 0.40, float("nan"), 40e-6)],             # not a number
    [(9, 0.40, -40e-6, 40e-6)],                   # wrong sign (sink read as source)
    [(9, 0.40, 40e-6)],                           # short row
])
def test_mismatch_bad_input_raises(rows):
    with pytest.raises(pump.BadInput):
        pump.mismatch(rows)


# ---- clamp level and response
def test_clamp_known_answer():
    t, v = pump.read_wave(CASES / "pump_clamp_wave.txt")
    vmin, vend, resp = pump.clamp_figures(t, v, 0.40)
    assert vmin == pytest.approx(0.372, abs=1e-6)
    assert vend == pytest.approx(0.383, abs=1e-4)
    # falls through 0.40 V at 31.667 ns at 30 mV/ns; under 3 mV/ns from 34.5 ns
    assert resp == pytest.approx(2.833, abs=0.01)


@pytest.mark.parametrize("deep_first", [True, False])
def test_clamp_lowest_of_two_dips(deep_first):
    t = [k * 1e-9 for k in range(60)]
    v = [0.75] * 21 + [0.45, 0.40, 0.388] + [0.385] * 36
    a, b = (30, 45) if deep_first else (45, 30)
    v[a], v[b] = 0.361, 0.377
    vmin, _, resp = pump.clamp_figures(t, v, 0.40)
    assert vmin == pytest.approx(0.361)
    # 50 mV/ns at the crossing (22 ns), 3 mV/ns after 23 ns
    assert resp == pytest.approx(1.0)


def test_clamp_ignores_before_up():
    t = [k * 1e-9 for k in range(40)]
    v = [0.75] * 40
    v[5] = 0.30                                   # before UP starts at 20 ns
    v[25], v[26], v[27] = 0.42, 0.39, 0.38
    vmin, _, _ = pump.clamp_figures(t, v, 0.40)
    assert vmin == pytest.approx(0.38)


def test_clamp_wave_garbled_raises():
    with pytest.raises(pump.BadInput):
        pump.read_wave(CASES / "pump_clamp_garbled.txt")


def test_clamp_wave_missing_raises():
    with pytest.raises(pump.BadInput):
        pump.read_wave(CASES / "pump_clamp_absent.txt")


def test_clamp_never_reaching_vfast_raises():
    t, v = pump.read_wave(CASES / "pump_clamp_nocross.txt")
    with pytest.raises(pump.BadInput):
        pump.clamp_figures(t, v, 0.40)


def test_clamp_still_falling_raises():
    t = [k * 1e-9 for k in range(30)]
    v = [0.75] * 21 + [0.75 - 0.04 * k for k in range(1, 10)]
    with pytest.raises(pump.BadInput):
        pump.clamp_figures(t, v, 0.40)


def test_clamp_time_not_rising_raises():
    with pytest.raises(pump.BadInput):
        pump.clamp_figures([0, 30e-9, 25e-9, 40e-9], [0.75, 0.45, 0.39, 0.38], 0.40)


# ---- codes of the band table
def test_table_codes_known_answer():
    assert pump.table_codes(CASES / "pump_table_ok.mem") == [5, 6, 7, 8, 9, 10, 11]


@pytest.mark.parametrize("name", ["pump_table_garbled.mem", "pump_table_short.mem",
                                  "pump_table_absent.mem"])
def test_table_codes_bad_input_raises(name):
    with pytest.raises(pump.BadInput):
        pump.table_codes(CASES / name)


# ---- the short clamp run holds its dip
def test_dip_inside_known_answer():
    t, v = pump.read_wave(CASES / "pump_clamp_wave.txt")
    assert pump.dip_inside(t, v) == pytest.approx(t[v.index(min(v))])


@pytest.mark.parametrize("late", [True, False])
def test_dip_inside_lowest_of_two(late):
    t = [k * 1e-9 for k in range(100)]
    v = [0.75] * 100
    a, b = (30, 90) if late else (90, 30)
    v[a], v[b] = 0.36, 0.30                       # the deeper one decides
    if b == 90:
        with pytest.raises(pump.BadInput):
            pump.dip_inside(t, v)
    else:
        assert pump.dip_inside(t, v) == pytest.approx(30e-9)


@pytest.mark.parametrize("t, v", [([0.0, 1e-9], [0.7]), ([0.0, 1e-9], [0.7, float("nan")]), ([], [])])
def test_dip_inside_bad_input_raises(t, v):
    with pytest.raises(pump.BadInput):
        pump.dip_inside(t, v)


# ---- DC sweep files of the window
def test_window_currents_known_answer():
    i = pump.window_currents(CASES / "pump_sweep_up.txt", -1)
    assert len(i) == 15
    # UP sinks: the file's -29.362 uA at 0.40 V reads +29.362 uA
    assert i[0] == pytest.approx(29.362e-6, rel=1e-6)
    assert i[-1] == pytest.approx(30.542e-6, rel=1e-6)


def test_window_currents_sign_kept():
    assert pump.window_currents(CASES / "pump_sweep_up.txt", 1)[0] < 0


@pytest.mark.parametrize("name", ["pump_sweep_short.txt", "pump_sweep_garbled.txt",
                                  "pump_sweep_absent.txt"])
def test_window_currents_bad_input_raises(name):
    with pytest.raises(pump.BadInput):
        pump.window_currents(CASES / name, -1)
