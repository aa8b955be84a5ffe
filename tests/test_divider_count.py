# ---------------------------------------------------------------------------------------------
# test_divider_count.py: known answers of the model bench's count deck
# ---------------------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import divider_count as divider  # noqa: E402
import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ---- edges ----

def test_rise_interpolated():
    assert divider.rises([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 0.5) == [pytest.approx(0.5)]


def test_rise_only_upward():
    assert divider.rises([0.0, 1.0, 2.0], [2.0, 1.0, 0.0], 0.5) == []


def test_rise_after():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    y = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert divider.rises(t, y, 0.5, after=2.0) == [pytest.approx(2.5)]


def test_rise_sampled_level():
    assert divider.rises([0.0, 1.0], [0.0, 1.0], [0.0, 1.0]) == []
    assert divider.rises([0.0, 1.0], [0.0, 1.0], [0.25, 0.25]) == [pytest.approx(0.25)]


# ---- counting ----

def test_count_known_answer():
    ok, ns = divider.count_periods([5e-9, 25e-9, 45e-9], 1e9, 20)
    assert ok and ns == (20.0, 20.0)


def test_count_factor_two_caught():
    assert not divider.count_periods([5e-9, 25e-9, 45e-9], 1e9, 10)[0]
    assert not divider.count_periods([5e-9, 45e-9, 85e-9], 1e9, 20)[0]


def test_count_one_short_both_orders():
    assert not divider.count_periods([0.0, 19e-9, 39e-9], 1e9, 20)[0]
    assert not divider.count_periods([0.0, 20e-9, 39e-9], 1e9, 20)[0]


def test_count_too_few_edges_is_a_miss():
    ok, ns = divider.count_periods([0.0, 20e-9], 1e9, 20)
    assert not ok and ns[0] == 2


def test_count_bad_input_raises():
    with pytest.raises(ValueError):
        divider.count_periods([0.0, 20e-9, 40e-9], 0.0, 20)


def test_ratio_bits():
    assert divider.pbits(17) == {"p0": 1, "p1": 0, "p2": 0, "p3": 0}
    assert divider.pbits(19) == {"p0": 1, "p1": 1, "p2": 0, "p3": 0}
    assert divider.pbits(20) == {"p0": 0, "p1": 0, "p2": 1, "p3": 0}
    with pytest.raises(ValueError):
        divider.pbits(15)


# ---- missing or garbled input ----

def test_garbled_file_raises():
    with pytest.raises(ValueError):
        spice.read_wrdata(CASES / "divider_garbled_wave.txt")


def test_missing_file_raises():
    with pytest.raises(FileNotFoundError):
        spice.read_wrdata(CASES / "divider_no_such_wave.txt")


def test_unequal_lengths_raise():
    with pytest.raises(ValueError):
        divider.rises([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


def test_time_not_increasing_raises():
    with pytest.raises(ValueError):
        divider.rises([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], 0.5)


def test_nan_raises():
    with pytest.raises(ValueError):
        divider.rises([0.0, 1.0, 2.0], [0.0, math.nan, 2.0], 0.5)


# ---- operating point to nodesets ----

def test_nodesets_known_answer():
    lines = spice.nodeset_lines(CASES / "divider_op_print.txt")
    assert lines == [".nodeset v(bd_ib)=0.56228163345", ".nodeset v(vctrlu)=0.75",
                     ".nodeset v(xbd.vr)=0.940754"]


def test_nodesets_skip_currents_and_inner_nodes():
    text = " ".join(spice.nodeset_lines(CASES / "divider_op_print.txt"))
    assert "#" not in text and "2.5038" not in text


@pytest.mark.parametrize("name", ["divider_op_garbled.txt", "divider_op_absent.txt",
                                  "divider_garbled_wave.txt"])
def test_nodesets_bad_input_raises(name):
    with pytest.raises(ValueError):
        spice.nodeset_lines(CASES / name)


def test_nodesets_empty_raises(tmp_path):
    empty = tmp_path / "op.txt"
    empty.write_text("ecd#branch = 2.5e-05\n")
    with pytest.raises(ValueError):
        spice.nodeset_lines(empty)


def test_nodesets_not_finite_raises(tmp_path):
    bad = tmp_path / "op.txt"
    bad.write_text("vr = nan\n")
    with pytest.raises(ValueError):
        spice.nodeset_lines(bad)
