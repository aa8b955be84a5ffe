# ---------------------------------------------------------------------------------------------
# test_divider_decks.py: known answers of the divider and head decks
# ---------------------------------------------------------------------------------------------
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
DIVIDER = ROOT / "benches" / "divider.cir"
HEAD = ROOT / "benches" / "head.cir"
FO = 1.5e9                         # stand-in oscillator at the clamp

# settled rail, 52 mV dropout, 150 uA besides the pass device, 180 ps delay
BASE = dict(fo=FO, vrstub=1.12, vrslope=0, drop=0.052, rload=12e3, dly=180e-12,
            fedge17=2.9e9, fedge19=2.9e9, fedge20=2.9e9)


def deck_body(deck):
    """The deck with the stand-in cells in place of the project's, as signoff would run it."""
    keep = []
    for line in deck.read_text().splitlines():
        if line.lower().startswith(".include $root/spice/"):
            continue
        keep.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(keep)


def run_case(tmp_path, deck, stub="divider_stub.sp", **case):
    values = dict(BASE, **case)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8 " + " ".join(f"{k}={v:g}" for k, v in values.items()) + "\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / stub).read_text())
    corner = SimpleNamespace(header=header, netlist=netlist, dir=tmp_path, name="case")
    return spice.run(corner, deck.stem, deck_body(deck))


# ---- divider deck ----

def test_divider_known_answer(tmp_path):
    v = run_case(tmp_path, DIVIDER)
    assert v["fclamp_ghz"] == pytest.approx(1.5, rel=1e-4)
    assert v["delay_ps"] == pytest.approx(180.0, abs=0.5)
    assert v["current_ua"] == pytest.approx(152.5, rel=1e-3)
    assert abs(v["cells_ua"]) == pytest.approx(2.5, rel=1e-3)
    assert v["vrep_v"] == pytest.approx(1.12, abs=1e-4)
    assert v["vdiv_v"] == pytest.approx(1.12, abs=1e-4)
    assert v["dropout_mv"] == pytest.approx(52.0, abs=0.01)
    assert v["headroom_mv"] == pytest.approx(628.0, abs=0.01)
    assert v["count_ok"] == 1
    assert v["clamp_count_ok"] == 1
    # grid 1.6, 2.4 count, 3.2 misses; 2.8 counts, 3.0 misses
    assert v["fmax_ghz"] == pytest.approx(2.8, rel=1e-6)


def test_divider_one_clamp_miss_and_low_fmax(tmp_path):
    # N = 19 and 20 miss at 1.2 x fclamp (1.8 GHz); 1.6 misses, so from 1.0: 1.3, 1.45 count
    v = run_case(tmp_path, DIVIDER, fedge19=1.7e9, fedge20=1.5e9)
    assert (v["clamp_count_n17"], v["clamp_count_n19"], v["clamp_count_n20"]) == (1, 0, 0)
    assert v["clamp_count_ok"] == 0
    assert v["fmax_ghz"] == pytest.approx(1.45, rel=1e-6)


def test_divider_rail_still_settling_fails(tmp_path):
    with pytest.raises(spice.SimError):
        run_case(tmp_path, DIVIDER, vrslope=0.1e6)


# ---- head deck ----

def test_head_search_lowest_in_the_middle(tmp_path):
    # up: 1.9 (1.2 .. 1.8, 2.0 misses, 1.9), 1.35 (1.4 misses, 1.3, 1.35), 1.55
    v = run_case(tmp_path, HEAD, fedge17=1.93 * FO, fedge19=1.37 * FO, fedge20=1.57 * FO)
    assert v["clamp_ratio"] == pytest.approx(1.35, abs=1e-6)
    assert v["fhigh_n17_ghz"] == pytest.approx(1.9 * 1.5, rel=1e-4)
    assert v["fhigh_n19_ghz"] == pytest.approx(1.35 * 1.5, rel=1e-4)
    assert v["fhigh_n20_ghz"] == pytest.approx(1.55 * 1.5, rel=1e-4)


def test_head_search_lowest_first_downward_and_top(tmp_path):
    # down: 0.9 (1.2, 1.0 miss, 0.8, 0.9, 0.95 misses); 2.0, the grid's top; 1.15
    v = run_case(tmp_path, HEAD, fedge17=0.93 * FO, fedge19=2.5 * FO, fedge20=1.19 * FO)
    assert v["clamp_ratio"] == pytest.approx(0.9, abs=1e-6)
    assert v["fhigh_n19_ghz"] == pytest.approx(2.0 * 1.5, rel=1e-4)
    assert v["fhigh_n20_ghz"] == pytest.approx(1.15 * 1.5, rel=1e-4)


def test_head_nothing_counts_is_zero(tmp_path):
    v = run_case(tmp_path, HEAD, fedge17=0.1 * FO)
    assert v["clamp_ratio"] == 0 and v["fhigh_n17_ghz"] == 0


# ---- missing or garbled input ----

def test_garbled_stub_fails(tmp_path):
    (tmp_path / "garbled.sp").write_text("* no oscillator here\n.subckt vco a b\n")
    with pytest.raises(spice.SimError):
        run_case(tmp_path, HEAD, stub=str(tmp_path / "garbled.sp"))


def test_missing_stub_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_case(tmp_path, DIVIDER, stub="divider_no_such_stub.sp")
