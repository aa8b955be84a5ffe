# ---------------------------------------------------------------------------------------------
# test_mismatch_decks.py: known answers of the mismatch decks' measures
# ---------------------------------------------------------------------------------------------
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import spice  # noqa: E402

CASES = ROOT / "tests" / "cases" / "mismatch"
BENCHES = ROOT / "benches"


def deck_lines(deck, drop=("x",)):
    """The deck without its cells (and lines starting with drop), without .end."""
    keep = []
    for line in (BENCHES / deck).read_text().splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".end" or any(word.startswith(d) for d in drop):
            continue
        keep.append(line)
    return keep


def run_case(tmp_path, deck, case, want, drop=("x",)):
    """The deck's measures around a case's stand-in for its cells, at 1.8 V."""
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    corner = SimpleNamespace(header=header, netlist=netlist, dir=tmp_path, name="case")
    body = "\n".join(deck_lines(deck, drop) + [(CASES / case).read_text()])
    return spice.run(corner, Path(deck).stem, body, want=want)


# ---- pump_match.cir: worst mismatch over codes and window --------------------------------------

PUMP = ("mismatch_pct", "mismatch_inner_pct", "worst_code", "worst_vctrl")


def pump(tmp_path, case):
    return run_case(tmp_path, "pump_match.cir", case, PUMP)


def test_pump_even(tmp_path):
    v = pump(tmp_path, "pump_even.sp")
    assert v["mismatch_pct"] == pytest.approx(200 * 0.02 / 2.02, rel=1e-4)
    assert v["mismatch_inner_pct"] == pytest.approx(200 * 0.02 / 2.02, rel=1e-4)


def test_pump_worst_first(tmp_path):
    v = pump(tmp_path, "pump_low_c6.sp")
    assert v["mismatch_pct"] == pytest.approx(200 * 0.06 / 2.06, rel=1e-4)
    assert v["worst_code"] == 6 and v["worst_vctrl"] == pytest.approx(0.40)
    assert v["mismatch_inner_pct"] == pytest.approx(200 * 0.03 / 2.03, rel=1e-4)


def test_pump_worst_last_up_larger(tmp_path):
    v = pump(tmp_path, "pump_high_c11.sp")
    assert v["mismatch_pct"] == pytest.approx(200 * 0.06 / 2.06, rel=1e-4)
    assert v["worst_code"] == 11 and v["worst_vctrl"] == pytest.approx(1.10)
    assert v["mismatch_inner_pct"] == pytest.approx(200 * 0.06 / 2.06, rel=1e-4)


def test_pump_reversed_current_reads_200(tmp_path):
    v = pump(tmp_path, "pump_reversed.sp")
    assert v["mismatch_pct"] == pytest.approx(200.0, rel=1e-6)
    assert v["worst_vctrl"] == pytest.approx(0.40)
    assert v["mismatch_inner_pct"] == pytest.approx(0.0, abs=1e-6)


def test_pump_no_current_gives_no_figure(tmp_path):
    with pytest.raises(spice.SimError):
        pump(tmp_path, "pump_open.sp")


def test_pump_garbled_fails(tmp_path):
    with pytest.raises(spice.SimError):
        pump(tmp_path, "pump_garbled.sp")


# ---- phase_offset.cir: lead of fb at zero net charge --------------------------------------------

PHASE = ("phase_offset_ps", "icp_ua", "secant_step_ps")


def phase(tmp_path, case):
    return run_case(tmp_path, "phase_offset.cir", case, PHASE, drop=("x", ".ic"))


def test_phase_linear(tmp_path):
    v = phase(tmp_path, "phase_linear.sp")
    assert v["phase_offset_ps"] == pytest.approx(50.0, abs=0.3)
    assert v["icp_ua"] == pytest.approx(50.0, rel=0.01)


def test_phase_bent_takes_the_secant_step(tmp_path):
    # Q(l) = Icp (l (1 + l / 1 ns) - 50 ps): line 45.45 ps, secant 47.83 ps, root 47.72 ps
    v = phase(tmp_path, "phase_bent.sp")
    assert v["phase_offset_ps"] == pytest.approx(47.83, abs=0.3)
    assert v["secant_step_ps"] == pytest.approx(2.37, abs=0.3)


def test_phase_ref_leading_is_negative(tmp_path):
    v = phase(tmp_path, "phase_ref_leads.sp")
    assert v["phase_offset_ps"] == pytest.approx(-80.0, abs=0.3)


def test_phase_reversed_polarity_gives_no_figure(tmp_path):
    with pytest.raises(spice.SimError):
        phase(tmp_path, "phase_reversed.sp")


def test_phase_garbled_fails(tmp_path):
    with pytest.raises(spice.SimError):
        phase(tmp_path, "phase_garbled.sp")


# ---- div_delay_mc.cir: clock-to-output delay and count ------------------------------------------

DIV = ("div_delay_ps", "count_n", "count_ok", "vrep_v", "vdiv_v")


def div(tmp_path, case):
    # the case stands in for the cells, the fb load and the rail's start
    return run_case(tmp_path, "div_delay_mc.cir", case, DIV, drop=("x", "c", ".ic"))


def test_div_known_answer(tmp_path):
    v = div(tmp_path, "div_ok.sp")
    assert v["div_delay_ps"] == pytest.approx(150.0, abs=0.5)
    assert v["count_ok"] == 1 and v["count_n"] == pytest.approx(20.0, abs=0.01)
    assert v["vrep_v"] == pytest.approx(1.10, abs=1e-4)
    assert v["vdiv_v"] == pytest.approx(1.12, abs=1e-4)


def test_div_threshold_is_half_the_rail(tmp_path):
    v = div(tmp_path, "div_low_rail.sp")
    assert v["div_delay_ps"] == pytest.approx(200.0, abs=0.5)       # at 0.9 V: 600


def test_div_short_count(tmp_path):
    v = div(tmp_path, "div_short.sp")
    assert v["count_ok"] == 0 and v["count_n"] == pytest.approx(19.0, abs=0.01)


def test_div_stopped_fails(tmp_path):
    with pytest.raises(spice.SimError):
        div(tmp_path, "div_stopped.sp")


def test_div_garbled_fails(tmp_path):
    with pytest.raises(spice.SimError):
        div(tmp_path, "div_garbled.sp")


def test_missing_case_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        div(tmp_path, "div_no_such_case.sp")
