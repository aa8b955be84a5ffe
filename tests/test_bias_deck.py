# ---------------------------------------------------------------------------------------------
# test_bias_deck.py: known answers of the bias deck's figures
# ---------------------------------------------------------------------------------------------
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "bias.cir"
FIGURES = ("irefcp_ua", "ivco_ua", "irefrep_ua", "irefldo_ua", "vmid_v", "vfast_v", "vslow_v",
           "vlo_v", "vhi_v", "power_mw", "off_ua")


def run_case(tmp_path, case):
    """The whole deck at 1.8 V on a case's cells."""
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    cells = tmp_path / "cells.spice"
    cells.write_text((CASES / case).read_text())
    corner = SimpleNamespace(header=header, netlist=cells, dir=tmp_path, name="case")
    return spice.run(corner, "bias", DECK.read_text(), want=FIGURES)


def test_deck_prints_its_figures():
    text = DECK.read_text().lower()
    for name in FIGURES:
        assert name in text


def test_known_answer(tmp_path):
    v = run_case(tmp_path, "bias_cells.sp")
    assert v["irefcp_ua"] == pytest.approx(10.0, rel=1e-3)
    assert v["ivco_ua"] == pytest.approx(50.0, rel=1e-3)
    assert v["irefrep_ua"] == pytest.approx(2.5, rel=1e-3)
    assert v["irefldo_ua"] == pytest.approx(2.4, rel=1e-3)        # not irefrep's
    assert v["vmid_v"] == pytest.approx(0.75, abs=1e-4)
    assert v["vfast_v"] == pytest.approx(0.40, abs=1e-4)
    assert v["vslow_v"] == pytest.approx(1.10, abs=1e-4)
    assert v["vlo_v"] == pytest.approx(0.50, abs=1e-4)
    assert v["vhi_v"] == pytest.approx(1.00, abs=1e-4)
    # own supply only: 40.1 uA at 1.8 V; the ports' 64.9 uA come from vddl
    assert v["power_mw"] == pytest.approx(0.07218, rel=1e-3)
    # en = 0: the leak alone
    assert v["off_ua"] == pytest.approx(0.1, rel=1e-2)


def test_garbled_case_fails(tmp_path):
    with pytest.raises(spice.SimError):
        run_case(tmp_path, "cells_garbled.sp")


def test_missing_case_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_case(tmp_path, "bias_no_such_case.sp")
