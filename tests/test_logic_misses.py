# ---------------------------------------------------------------------------------------------
# test_logic_misses.py: the logic bench's list of misses
# ---------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import logic  # noqa: E402


def test_listed_misses_read(tmp_path):
    f = tmp_path / "misses"
    f.write_text("# header\n\ndrift_f11   loses lock once here\nphase_step  slow loop response case\n")
    assert logic.read_misses(f) == {"drift_f11": "loses lock once here",
                                    "phase_step": "slow loop response case"}


def test_project_list_reads():
    assert all(s in logic.ALL for s in logic.read_misses())


@pytest.mark.parametrize("text", ["drift_f11\n", "drift_f11 too short\n", "no_such_case a b c d\n",
                                  "drift_f11 a b c\ndrift_f11 a b c\n"])
def test_garbled_list_fails(tmp_path, text):
    f = tmp_path / "misses"
    f.write_text(text)
    with pytest.raises(logic.BenchError):
        logic.read_misses(f)


def test_missing_list_fails(tmp_path):
    with pytest.raises(OSError):
        logic.read_misses(tmp_path / "absent")
