# ---------------------------------------------------------------------------------------------
# test_loop_start.py: the loop's start at every divide ratio
# ---------------------------------------------------------------------------------------------
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loop_bench as lb  # noqa: E402
import loop_start as ls  # noqa: E402
import spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "loop_start"


def test_started_known_answer():
    assert ls.started((CASES / "ran.log").read_text()) == 1
    assert ls.started((CASES / "stopped.log").read_text()) == 0      # 1.23 of 3 ns


def test_started_garbled_or_missing_fails():
    with pytest.raises(spice.SimError):
        ls.started("ngspice-45 done\n")
    with pytest.raises(spice.SimError):
        ls.started("start_tend = 3.0e-09 ns\n")
    with pytest.raises(FileNotFoundError):
        ls.started((CASES / "no_such.log").read_text())


def test_band_for_picks_the_slowest_fast_enough():
    # law: 1.2 GHz on code 0, 40 MHz slower a code
    guess = {c: 1.2e9 - 40e6 * c for c in range(32)}
    assert ls.band_for(guess, 20) == 5          # 1.0 GHz exactly
    assert ls.band_for(guess, 16) == 10         # 0.8 GHz exactly
    assert ls.band_for(dict(reversed(list(guess.items()))), 19) == 6
    with pytest.raises(spice.SimError):
        ls.band_for({c: 0.7e9 for c in range(32)}, 16)


def test_start_state_names_drawn_and_schematic(tmp_path):
    drawn, schem = tmp_path / "drawn.spice", tmp_path / "schem.spice"
    drawn.write_text(".subckt div_head clk\nX1 xc1_n1a xc1_qa vdd vdd p\n.ends\n")
    schem.write_text(".subckt div_head clk\nXC1 clk m1 p0 c1 out vdd vdiv vss dh_c1\n.ends\n")
    d = "\n".join(lb.start_ic(drawn, 0.74))
    s = "\n".join(lb.start_ic(schem, 0.74))
    assert "v(xpll.xdiv.xhead.xc1_qa)=0" in d and "xc1.qa" not in d
    assert "v(xpll.xdiv.xhead.xc2.qbb)=1.16" in s and "xc1_qa" not in s
    for text in (d, s):
        plates = [w for w in text.split() if w.startswith("v(xpll.xvco.c")]
        assert len(plates) == 15 and all(w.endswith(")=0") for w in plates)
        assert "v(xpll.xbias.ng)=0.74" in text
        assert "v(xpll.xdiv.xtail.xc4.qa)=0" in text


def test_start_state_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SimError):
        lb.start_ic(tmp_path / "none.spice", 0.74)


def test_dc_start_needs_its_state():
    with pytest.raises(ValueError):
        lb.pll_deck(5, 0, 0.75, None, 3e-9, [".control", "run", ".endc"])
    body, ctl = lb.pll_deck(5, 0, 0.75, None, 3e-9, [".control", "run", ".endc"],
                            start=["* s"], n=17)
    assert (ctl["p0"], ctl["p1"], ctl["p2"], ctl["p3"]) == (1, 0, 0, 0)
    assert lb.OPTRAN in body


def test_start_state_on_a_missing_node_fails(tmp_path):
    # ngspice only warns of an .ic on a node the netlist lacks: the run must fail
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    corner = SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                             dir=tmp_path, name="case")
    body = ["v1 a 0 1", "r1 a b 1k", "c1 b 0 1p", ".tran 1n 10n", ".meas tran vb find v(b) at=10n"]
    assert spice.run(corner, "ic_ok", "\n".join(body + [".ic v(b)=0"]), want=["vb"])["vb"] > 0.99
    with pytest.raises(spice.SimError):
        spice.run(corner, "ic_missing", "\n".join(body + [".ic v(b)=0 v(xpll.nosuch)=0"]))


def test_probe_law_known_answer():
    import model_bench as mb
    # periods 1.0 ns on code 4 and 1.5 ns on code 14: 50 ps a code, 0.8 ns on code 0
    guess = mb.probe_law({4: 1e9, 14: 1 / 1.5e-9})
    assert guess[0] == pytest.approx(1.25e9, rel=1e-9)
    assert guess[24] == pytest.approx(0.5e9, rel=1e-9)
    assert len(guess) == 32
