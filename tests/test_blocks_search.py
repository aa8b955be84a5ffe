# ---------------------------------------------------------------------------------------------
# test_blocks_search.py: band search log and count rule
# ---------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import blocks  # noqa: E402
import spice  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "model_search_tt.log"


def test_count_rule():
    # 32 f / (N fref): 1.0 GHz at N = 20 is exactly 32; a hair slower is 31
    assert blocks.count(1.0e9, 20) == 32
    assert blocks.count(0.999e9, 20) == 31
    assert blocks.count(0.8e9, 16) == 32
    assert blocks.count(1.0e9, 16) == 40
    assert blocks.count(0.5e9, 20) == 16


def test_search_log_known_answer():
    code, steps = blocks.parse_search(CASE.read_text(), 20)
    assert code == 5
    assert [s[0] for s in steps] == [16, 8, 4, 6, 5, 5]
    assert steps[2][1] == pytest.approx(1.07072e9)


def test_search_log_wrong_decision_fails():
    # same counts judged at N = 16: code 8 (0.885 GHz, count 35) must be kept, so trial 4 is wrong
    with pytest.raises(spice.SimError):
        blocks.parse_search(CASE.read_text(), 16)


def test_search_log_garbled_fails():
    text = CASE.read_text()
    with pytest.raises(spice.SimError):
        blocks.parse_search(text.replace("sar: code 5\n", ""), 20)
    with pytest.raises(spice.SimError):
        blocks.parse_search("\n".join(text.splitlines()[1:]), 20)
    with pytest.raises(spice.SimError):
        blocks.parse_search(text.replace("sar: code 5", "sar: code 4"), 20)
