# ---------------------------------------------------------------------------------------------
# test_divider_direct.py: known answers of the direct-supply deck's measures
# ---------------------------------------------------------------------------------------------
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "divider_direct.cir"


def deck_lines():
    """The deck's parameters, clock, analysis and measures, without its cells."""
    keep = []
    for line in DECK.read_text().splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word in (".param", ".options", ".tran", ".meas") or word == "vck":
            keep.append(line)
    return keep


def run_case(tmp_path, case):
    """The deck's measures on a case's sources (out, fb, the load on vdd), at 1.8 V."""
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    corner = SimpleNamespace(header=header, netlist=netlist, dir=tmp_path, name="case")
    body = "\n".join(deck_lines() + [(CASES / case).read_text(), ".control", "run", "quit", ".endc"])
    return spice.run(corner, "direct", body, want=("delay_ps", "current_ua", "count_ok"))


def test_deck_keeps_its_measures():
    text = " ".join(deck_lines())
    for name in ("delay_ps", "current_ua", "count_ok", "vck"):
        assert name in text.lower()


def test_known_answer(tmp_path):
    v = run_case(tmp_path, "direct_ok.sp")
    assert v["delay_ps"] == pytest.approx(130.0, abs=0.5)
    assert v["current_ua"] == pytest.approx(137.0, rel=1e-3)
    assert v["count_ok"] == 1
    assert v["count_n1"] == pytest.approx(20.0, abs=0.01)


def test_rising_edge_of_out(tmp_path):
    v = run_case(tmp_path, "direct_fall.sp")
    assert v["delay_ps"] == pytest.approx(130.0, abs=0.5)            # not the fall's 75


def test_count_one_short(tmp_path):
    v = run_case(tmp_path, "direct_short.sp")
    assert v["count_ok"] == 0 and v["count_n1"] == pytest.approx(19.0, abs=0.01)


def test_count_long_reads_as_miss(tmp_path):
    v = run_case(tmp_path, "direct_long.sp")
    assert v["count_ok"] == 0 and v["count_n2"] == pytest.approx(28.0, abs=0.01)


def test_stopped_divider_fails(tmp_path):
    with pytest.raises(spice.SimError):
        run_case(tmp_path, "direct_stopped.sp")


def test_garbled_case_fails(tmp_path):
    with pytest.raises(spice.SimError):
        run_case(tmp_path, "direct_garbled.sp")


def test_missing_case_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_case(tmp_path, "direct_no_such_case.sp")
