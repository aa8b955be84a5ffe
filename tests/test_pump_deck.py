# ---------------------------------------------------------------------------------------------
# test_pump_deck.py: known answers of the pump deck's front-end measures
# ---------------------------------------------------------------------------------------------
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "pump.cir"
FIGURES = ("cp_power_uw", "pfd_reset_ps", "pfd_ok", "pol_ok")


def deck_lines():
    """The deck's parameters and its .control block up to the clamp runs."""
    lines = DECK.read_text().splitlines()
    keep = [l for l in lines if l.lower().startswith((".param", ".csparam"))]
    start = next(k for k, l in enumerate(lines) if l.strip().lower() == ".control")
    stop = next(k for k, l in enumerate(lines) if l.startswith("* ---- clamp"))
    return keep + lines[start:stop] + ["quit", ".endc"]


def run_case(tmp_path, case):
    """The front-end measures on a case's sources (ul, dl, vctrl, the load on vdp), at 1.8 V."""
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    corner = SimpleNamespace(header=header, netlist=netlist, dir=tmp_path, name="case")
    body = "\n".join([(CASES / case).read_text()] + deck_lines())
    return spice.run(corner, "pump", body, want=FIGURES)


def test_deck_keeps_its_measures():
    text = " ".join(deck_lines())
    for name in FIGURES + ("tran 10p", "v(ul)", "v(dl)", "v(vctrl)", "i(vdp)"):
        assert name in text.lower()


def test_known_answer(tmp_path):
    v = run_case(tmp_path, "pump_deck_ok.sp")
    assert v["cp_power_uw"] == pytest.approx(720.0, rel=1e-3)       # 400 uA at 1.8 V
    assert v["pfd_reset_ps"] == pytest.approx(240.0, abs=0.5)       # the shorter, DN
    assert v["pfd_ok"] == 1
    assert v["pol_ok"] == 1


def test_swapped(tmp_path):
    v = run_case(tmp_path, "pump_deck_swapped.sp")
    assert v["pfd_reset_ps"] == pytest.approx(230.0, abs=0.5)       # the shorter, UP
    assert v["pfd_ok"] == 0                                         # net UP-DN of wrong sign
    assert v["pol_ok"] == 0                                         # vctrl down, then up


def test_twice_the_offset(tmp_path):
    v = run_case(tmp_path, "pump_deck_double.sp")
    assert v["pfd_ok"] == 0
    assert v["cp_power_uw"] == pytest.approx(1440.0, rel=1e-3)


def test_missing_output_fails(tmp_path):
    with pytest.raises(spice.SimError):
        run_case(tmp_path, "pump_deck_nodn.sp")


def test_missing_case_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_case(tmp_path, "pump_deck_no_such_case.sp")


# ---- net charge at zero offset (G7): the largest magnitude over the three levels --------------

def charge_lines():
    """The deck's parameters and its net-charge section, up to the DC points."""
    lines = DECK.read_text().splitlines()
    keep = [l for l in lines if l.lower().startswith((".param", ".csparam"))]
    start = next(k for k, l in enumerate(lines) if l.startswith("* ---- net charge"))
    stop = next(k for k, l in enumerate(lines) if k > start and l.startswith("* ---- DC points"))
    return keep + [".control"] + lines[start:stop] + ["quit", ".endc"]


def run_charge(tmp_path, case):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    corner = SimpleNamespace(header=header, netlist=netlist, dir=tmp_path, name="case")
    body = "\n".join([(CASES / case).read_text()] + charge_lines())
    return spice.run(corner, "pump", body, want=("net_charge_fc",))


def test_charge_section_is_in_the_deck():
    text = " ".join(charge_lines()).lower()
    for name in ("net_charge_fc", "i(vsense)", "from=22n to=42n", "0.50 0.75 1.00", "b3=1", "b0=1"):
        assert name in text
    assert "gminsteps" not in DECK.read_text().lower()          # ngspice steps gmin (G9)


@pytest.mark.parametrize("case", ["pump_charge_low.sp", "pump_charge_high.sp"])
def test_charge_largest_in_either_order(tmp_path, case):
    # 4 fC at one end, -1 fC at the other: a mean or the last level would read 1.5 or -1
    assert run_charge(tmp_path, case)["net_charge_fc"] == pytest.approx(4.0, abs=0.05)


def test_charge_sign_kept(tmp_path):
    # out of vctrl (UP-like) reads negative
    assert run_charge(tmp_path, "pump_charge_sink.sp")["net_charge_fc"] == pytest.approx(-4.0, abs=0.05)


def test_charge_one_cycle_only(tmp_path):
    # 3.6 fC at 10 ns lies outside the cycle read; 1.8 fC at 30 ns is the figure
    assert run_charge(tmp_path, "pump_charge_early.sp")["net_charge_fc"] == pytest.approx(1.8, abs=0.05)


def test_charge_without_sense_fails(tmp_path):
    with pytest.raises(spice.SimError):
        run_charge(tmp_path, "pump_charge_nosense.sp")
