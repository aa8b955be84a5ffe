# ---------------------------------------------------------------------------------------------
# test_blocks_deck.py: known answers of the blocks and lpf decks
# ---------------------------------------------------------------------------------------------
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "blocks.cir"
FIGURES = ("vwin_lo_trip_v", "vwin_hi_trip_v", "vwin_hyst_mv", "vwin_power_mw", "duty_pct",
           "rise_ps", "fall_ps", "power_mw", "refbuf_vth_rise_v", "refbuf_vth_fall_v",
           "refbuf_delay_ps", "refbuf_power_mw")
LPF_DECK = ROOT / "benches" / "lpf.cir"
LPF_FIGURES = ("lpf_r_kohm", "lpf_c1_pf", "lpf_c2_pf")
# stand-ins: vwin half-hysteresis hi and lo, outbuf inverted, refbuf rise and fall delays
PLAIN = {"hhi": 3e-3, "hlo": 2e-3, "obinv": 0, "drise": 300e-12, "dfall": 200e-12}
SWAPPED = {"hhi": 2e-3, "hlo": 3e-3, "obinv": 0, "drise": 200e-12, "dfall": 300e-12}


def run_case(tmp_path, case, params, deck=DECK, want=FIGURES):
    """A whole deck at 1.8 V on a case's cells, with the stand-ins' parameters."""
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    cells = tmp_path / "cells.spice"
    line = ".param " + " ".join(f"{k}={v}" for k, v in params.items())
    cells.write_text(line + "\n" + (CASES / case).read_text())
    corner = SimpleNamespace(header=header, netlist=cells, dir=tmp_path, name="case")
    return spice.run(corner, deck.stem, deck.read_text(), want=want)


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    return run_case(tmp_path_factory.mktemp("plain"), "blocks_cells.sp", PLAIN)


@pytest.fixture(scope="module")
def swapped(tmp_path_factory):
    return run_case(tmp_path_factory.mktemp("swapped"), "blocks_cells.sp", SWAPPED)


def test_deck_prints_its_figures():
    for deck, figures in ((DECK, FIGURES), (LPF_DECK, LPF_FIGURES)):
        text = deck.read_text().lower()
        for name in figures:
            assert name in text


def test_vwin_known_answer(plain):
    assert plain["vwin_hi_trip_v"] == pytest.approx(1.006, abs=1e-4)
    assert plain["vwin_lo_trip_v"] == pytest.approx(0.496, abs=1e-4)   # falling, not rising
    assert plain["vwin_hyst_mv"] == pytest.approx(4.0, abs=0.1)         # lo's 4, not hi's 6
    assert plain["vwin_power_mw"] == pytest.approx(0.018, rel=1e-3)


def test_vwin_narrower_either_way(swapped):
    assert swapped["vwin_hi_trip_v"] == pytest.approx(1.004, abs=1e-4)
    assert swapped["vwin_lo_trip_v"] == pytest.approx(0.494, abs=1e-4)
    assert swapped["vwin_hyst_mv"] == pytest.approx(4.0, abs=0.1)       # hi's 4, not lo's 6


def test_outbuf_known_answer(plain):
    assert plain["duty_pct"] == pytest.approx(47.5, abs=0.1)
    assert plain["rise_ps"] == pytest.approx(70.0, abs=1.0)
    assert plain["fall_ps"] == pytest.approx(50.0, abs=1.0)             # not the rise's 70
    assert plain["power_mw"] == pytest.approx(1.8, rel=1e-3)


def test_refbuf_known_answer(plain):
    # Schmitt at 1.2 V and 0.7 V, reached on a 1.8 V/us ramp, then the delay
    assert plain["refbuf_vth_rise_v"] == pytest.approx(1.2005, abs=2e-3)
    assert plain["refbuf_vth_fall_v"] == pytest.approx(0.6996, abs=2e-3)
    # rise: 83 ps to 1.2 V, 300 ps, 5 ps to mid-swing; fall: 56 + 200 + 5 ps
    assert plain["refbuf_delay_ps"] == pytest.approx(388.0, abs=25)
    assert plain["refbuf_power_mw"] == pytest.approx(0.0018, rel=1e-3)


def test_refbuf_slower_either_way(swapped):
    # rise 83 + 200 + 5 ps; fall 56 + 300 + 5 ps: the fall is the slower
    assert swapped["refbuf_delay_ps"] == pytest.approx(361.0, abs=25)


def test_lpf_known_answer(tmp_path):
    lpf = run_case(tmp_path, "blocks_cells.sp", PLAIN, LPF_DECK, LPF_FIGURES)
    assert lpf["lpf_r_kohm"] == pytest.approx(10.0, rel=1e-3)
    assert lpf["lpf_c1_pf"] == pytest.approx(50.0, rel=1e-3)
    assert lpf["lpf_c2_pf"] == pytest.approx(2.0, rel=1e-3)        # not C1's 50


def test_outbuf_inverted_fails(tmp_path):
    with pytest.raises(spice.SimError):
        run_case(tmp_path, "blocks_cells.sp", dict(PLAIN, obinv=1))


def test_garbled_case_fails(tmp_path):
    with pytest.raises(spice.SimError):
        run_case(tmp_path, "cells_garbled.sp", PLAIN)


def test_lpf_garbled_case_fails(tmp_path):
    with pytest.raises(spice.SimError):
        run_case(tmp_path, "cells_garbled.sp", PLAIN, LPF_DECK, LPF_FIGURES)


def test_missing_case_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_case(tmp_path, "blocks_no_such_case.sp", PLAIN)
