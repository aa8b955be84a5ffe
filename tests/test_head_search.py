# ---------------------------------------------------------------------------------------------
# test_head_search.py: known answers of the head bench's search and ratio
# ---------------------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import divider  # noqa: E402
import head  # noqa: E402
import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
FCASE = 1.68e9                     # case oscillator: 0.9 V +- 0.9 V sine


def below(edge):
    """A head that counts right up to edge (ratio units)."""
    return lambda r: r <= edge


# ---- search: known answers ----

def test_search_upward_known_answer():
    r, tried = head.highest_ratio(below(1.37))
    assert r == pytest.approx(1.35)
    assert [x for x, _ in tried] == pytest.approx([1.2, 1.4, 1.3, 1.35])


def test_search_starts_at_the_bound():
    _, tried = head.highest_ratio(below(1.9))
    assert tried[0] == (1.2, True)


def test_search_resolution():
    for edge in (1.21, 1.29, 1.44, 1.61, 1.99):
        r, _ = head.highest_ratio(below(edge))
        assert r <= edge < r + head.RESOLUTION + 1e-9


def test_search_downward_when_bound_misses():
    r, tried = head.highest_ratio(below(0.93))
    assert r == pytest.approx(0.9)
    assert [x for x, _ in tried] == pytest.approx([1.2, 1.0, 0.8, 0.9, 0.95])


def test_search_just_under_bound_is_not_a_pass():
    r, _ = head.highest_ratio(below(1.19))
    assert 1.15 <= r < 1.2


def test_search_nothing_counts():
    r, tried = head.highest_ratio(below(0.1))
    assert r == 0.0 and [x for x, _ in tried] == pytest.approx([1.2, 1.0, 0.8, 0.6, 0.4])


def test_search_everything_counts():
    r, _ = head.highest_ratio(below(10.0))
    assert r == pytest.approx(2.0)


# ---- the figure: lowest over N ----

def test_ratio_picks_lowest_both_orders():
    assert head.clamp_ratio({17: 2.0, 19: 1.8, 20: 1.4}) == pytest.approx(1.4)
    assert head.clamp_ratio({20: 1.4, 19: 1.8, 17: 2.0}) == pytest.approx(1.4)
    assert head.clamp_ratio({17: 1.25, 19: 1.8, 20: 1.4}) == pytest.approx(1.25)


def test_ratio_of_a_miss_is_its_figure():
    assert head.clamp_ratio({17: 1.35, 19: 0.9, 20: 1.4}) == pytest.approx(0.9)


# ---- clamp frequency, the ratio's denominator ----

def clamp_freq(name):
    cols = spice.read_wrdata(CASES / name)
    return divider.ring_frequency(cols[0], cols[1], 0.9, 10e-9)


def test_clamp_frequency_known_answer():
    assert clamp_freq("head_clamp_wave.txt") == pytest.approx(FCASE, rel=1e-3)


def test_ratio_from_case_frequency():
    f = clamp_freq("head_clamp_wave.txt")
    assert 1.35 * f / 1e9 == pytest.approx(2.268, rel=1e-3)


def test_clamp_frequency_stopped_oscillator_raises():
    with pytest.raises(ValueError):
        clamp_freq("head_clamp_stopped.txt")


# ---- missing or garbled input ----

def test_clamp_garbled_raises():
    with pytest.raises(ValueError):
        clamp_freq("head_clamp_garbled.txt")


def test_clamp_missing_raises():
    with pytest.raises(FileNotFoundError):
        clamp_freq("head_no_such_wave.txt")


@pytest.mark.parametrize("answer", [None, 1, "ok", math.nan])
def test_search_garbled_count_raises(answer):
    with pytest.raises(ValueError):
        head.highest_ratio(lambda r: answer)


def test_search_missing_wave_raises():
    def counts(r):
        spice.read_wrdata(CASES / "head_no_such_wave.txt")
        return True
    with pytest.raises(FileNotFoundError):
        head.highest_ratio(counts)


def test_search_grid_out_of_order_raises():
    with pytest.raises(ValueError):
        head.highest_ratio(below(1.5), up=(1.6, 1.4))
    with pytest.raises(ValueError):
        head.highest_ratio(below(0.5), down=(0.8, 1.0))


@pytest.mark.parametrize("found", [{}, {17: math.nan, 19: 1.4, 20: 1.4}, {17: -1.0},
                                   {17: None, 19: 1.3}])
def test_ratio_garbled_raises(found):
    with pytest.raises(ValueError):
        head.clamp_ratio(found)
