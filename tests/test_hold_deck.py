# ---------------------------------------------------------------------------------------------
# test_hold_deck.py: known answers of the hold deck's settling errors
# ---------------------------------------------------------------------------------------------
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "hold.cir"
FIGURES = ("hold_err_mid_mv", "hold_err_fast_mv", "hold_err_slow_mv", "hold_err_max_mv")


def run_case(tmp_path, case, offsets):
    """The whole deck at 1.8 V on a case's cells; offsets (V) of the pump's mid, fast, slow."""
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    cells = tmp_path / "cells.spice"
    omid, ofast, oslow = offsets
    cells.write_text(f".param omid={omid} ofast={ofast} oslow={oslow}\n" + (CASES / case).read_text())
    corner = SimpleNamespace(header=header, netlist=cells, dir=tmp_path, name="case")
    return spice.run(corner, "hold", DECK.read_text(), want=FIGURES)


def test_deck_prints_its_figures():
    text = DECK.read_text().lower()
    for name in ("hold_err_", "hold_err_max_mv", "mid", "fast", "slow"):
        assert name in text


def test_worst_last(tmp_path):
    v = run_case(tmp_path, "hold_cells.sp", (0.5e-3, -1e-3, 4e-3))
    assert v["hold_err_mid_mv"] == pytest.approx(0.5, abs=0.02)
    assert v["hold_err_fast_mv"] == pytest.approx(1.0, abs=0.02)      # below its level: still positive
    assert v["hold_err_slow_mv"] == pytest.approx(4.0, abs=0.02)
    assert v["hold_err_max_mv"] == pytest.approx(4.0, abs=0.02)


def test_worst_first(tmp_path):
    v = run_case(tmp_path, "hold_cells.sp", (4e-3, -1e-3, 0.5e-3))
    assert v["hold_err_mid_mv"] == pytest.approx(4.0, abs=0.02)
    assert v["hold_err_slow_mv"] == pytest.approx(0.5, abs=0.02)
    assert v["hold_err_max_mv"] == pytest.approx(4.0, abs=0.02)


def test_garbled_case_fails(tmp_path):
    with pytest.raises(spice.SimError):
        run_case(tmp_path, "cells_garbled.sp", (0, 0, 0))


def test_missing_case_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_case(tmp_path, "hold_no_such_case.sp", (0, 0, 0))
