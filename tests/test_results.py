# ---------------------------------------------------------------------------------------------
# test_results.py: the results tables' reading and worst values
# ---------------------------------------------------------------------------------------------
import hashlib
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import results  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "results"
BW = {"name": "bandwidth", "figure": "model.bw_mhz", "min": 1.3, "max": 3.0}
VREP = {"name": "r7_vrep", "figure": "divider.vrep_v", "min": 0.94, "max": 1.27}


def run_with(tmp_path, values):
    (tmp_path / "spec").mkdir()
    shutil.copy(CASES / values, tmp_path / "spec" / "values.csv")
    return tmp_path


# worst value, both orders
@pytest.mark.parametrize("found, expect", [
    ([(1.2, "s"), (3.5, "s")], 3.5),      # 0.5 over the max beats 0.1 under the min
    ([(3.5, "s"), (1.2, "s")], 3.5),
    ([(1.5, "s"), (2.9, "s")], 2.9),      # inside: nearest a limit
    ([(2.9, "s"), (1.5, "s")], 2.9),
    ([(1.25, "s"), (3.02, "s")], 1.25),   # 0.05 under the min beats 0.02 over the max
    ([(3.02, "s"), (1.25, "s")], 1.25),
])
def test_worst(found, expect):
    assert results.worst(BW, found) == expect


def test_margin_sign():
    assert results.margin(BW, 2.0) == pytest.approx(0.7)
    assert results.margin(BW, 1.0) == pytest.approx(-0.3)
    assert results.margin(BW, 3.3) == pytest.approx(-0.3)


def test_values_by_corner(tmp_path):
    values = results.read_values(run_with(tmp_path, "values_ok.csv"))
    assert sorted(values["bandwidth"]) == ["ff_hot", "tt"]
    assert [v for v, _ in values["bandwidth"]["tt"]] == [1.2, 3.5]
    assert results.worst(BW, values["bandwidth"]["tt"]) == 3.5
    assert values["r7_vrep"]["ss_cold"] == [(1.275, "layout")]


def test_source_marks():
    cover = {"name": "cover_low", "figure": "vco.cover_min_ghz", "max": 0.8}
    assert results.source(BW, {"schematic"}) == "model"
    assert results.source(cover, {"schematic"}) == "schematic"
    assert results.source(VREP, {"schematic"}) == "schematic, div_head and replica extracted"
    assert results.source(VREP, {"layout"}) == "extracted"
    assert results.source(cover, {"layout", "schematic"}) == "schematic"
    with pytest.raises(results.RunError):
        results.source(VREP, {"garbled"})


@pytest.mark.parametrize("case", ["values_garbled.csv", "values_corner.csv", "values_columns.csv"])
def test_bad_values_fail(tmp_path, case):
    with pytest.raises(results.RunError):
        results.read_values(run_with(tmp_path, case))


def test_missing_run_fails(tmp_path):
    with pytest.raises(results.RunError):
        results.read_values(tmp_path)
    with pytest.raises(results.RunError):
        results.read_report(tmp_path)


def test_report_without_spec_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {}}))
    with pytest.raises(results.RunError):
        results.read_report(tmp_path)


def test_commit_check():
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "HEAD"], capture_output=True,
                          text=True, check=True).stdout.strip()
    path = "signoff/jolt.limits.toml"
    blob = subprocess.run(["git", "-C", str(ROOT), "show", f"{head}:{path}"], capture_output=True,
                          check=True).stdout
    good = {"inputs": {path: hashlib.sha256(blob).hexdigest(), "build/signoff/x.spice": "0"}}
    results.check_commit(good, head)
    with pytest.raises(results.RunError):
        results.check_commit({"inputs": {path: "0" * 64}}, head)
    with pytest.raises(results.RunError):
        results.check_commit({"inputs": {}}, head)


# drawn cells' runs beside the loop's
def drawn_lines(monkeypatch, case):
    monkeypatch.setattr(results, "check_commit", lambda report, commit: None)
    return results.drawn(CASES / "drawn" / case / "jolt", "abc1234")


def test_drawn_known_answer(monkeypatch):
    lines = drawn_lines(monkeypatch, "ok")
    head = next(l for l in lines if l.startswith("| div_head"))
    ring = next(l for l in lines if l.startswith("| replica"))
    assert "| 412.5 | 150.2 | head_margin | >= 1.2 | 1.4 | 1.3 | 1.25 | 1.6 | 1.55 | met |" in head
    assert "| 526.7 | 85.9 | ring_vrep | >= 0.94 and <= 1.27 | 1.119 | 1.111 | 1.236 |" in ring


def test_drawn_needs_lvs(monkeypatch):
    with pytest.raises(results.RunError, match="no lvs check"):
        drawn_lines(monkeypatch, "nolvs")


def test_drawn_needs_the_run(monkeypatch, tmp_path):
    monkeypatch.setattr(results, "check_commit", lambda report, commit: None)
    with pytest.raises(results.RunError, match="missing"):
        results.drawn(tmp_path / "jolt", "abc1234")


# section 8: both ways over the corners
def test_port_known_answer():
    lines = results.port(CASES / "port" / "ok")
    delay = next(l for l in lines if l.startswith("| replica rail | delay"))
    assert "| 150.0 | 180.0 | 170.0 | 120.0 | 135.0 | -20.0% to +20.0% of tt |" in delay
    direct = next(l for l in lines if l.startswith("| direct supply | current"))
    assert direct.endswith("| max/min 1.226 |")                 # 149.7 / 122.1, not 122.1 / 149.7
    assert any("-11% to +19% as published" in l for l in lines)


def test_port_spread_both_orders():
    assert results.spread({"tt": 100.0, "a": 80.0, "b": 125.0}) == pytest.approx((-20.0, 25.0))
    assert results.spread({"b": 125.0, "a": 80.0, "tt": 100.0}) == pytest.approx((-20.0, 25.0))


def test_port_needs_every_corner():
    with pytest.raises(results.RunError, match="direct supply: delay_ps not printed at every corner"):
        results.port(CASES / "port" / "nocorner")


# the loop bench's table
def test_loop_table_known_answer():
    lines = results.loop_table(CASES / "loop" / "ok")
    assert lines[2] == "| tt | 6 | 45.3 | 1 | 21.3 | 0.886 | -61.5 | 6.05 | 90.8 | -25.5 | 9.1 | 22.6 |"
    assert lines[6].startswith("| ff_hot | 15 | 51.6 |")


def test_loop_table_needs_every_figure():
    with pytest.raises(results.RunError, match="bench loop at ff_hot: spur_dbc not printed"):
        results.loop_table(CASES / "loop" / "short")


def test_deck_figures_with_post(tmp_path):
    """A deck's .meas lines (with their from= tails) and its post script's figures, per corner."""
    for corner, v in (("tt", "1.5e-04"), ("ff_hot", "2.5e-04")):
        folder = tmp_path / "spec" / "pump" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"iavg                =  {v} from=  4.0e-08 to=  8.0e-08\n"
                                        "tclk0               =  2.5e-11\nnot a figure = x\n")
        (folder / "post.log").write_text(f"clamp_v = {0.3 if corner == 'tt' else 0.29}\n")
    figs = results.figures_of(tmp_path, "pump", True)
    assert figs["iavg"] == {"tt": 1.5e-4, "ff_hot": 2.5e-4}
    assert figs["tclk0"]["tt"] == 2.5e-11
    assert figs["clamp_v"] == {"tt": 0.3, "ff_hot": 0.29}
    assert "not" not in figs


def _power_run(tmp_path, drop=None):
    """A run folder with each power figure at tt: 1, 2, ... mW after scaling."""
    decks = dict(results.benches())
    for k, (_, _, bench, name, scale) in enumerate(results.POWER, 1):
        if name == drop:
            continue
        folder = tmp_path / "spec" / bench / "tt"
        folder.mkdir(parents=True, exist_ok=True)
        log = folder / ("run.log" if decks[bench] else "command.log")
        with log.open("a") as fh:
            fh.write(f"{name} = {k / scale}\n")
    return tmp_path


def test_power_table(tmp_path):
    out = results.power(_power_run(tmp_path))
    n = len(results.POWER)
    assert out[2].split("|")[3].strip() == "1.000"
    assert out[-1].split("|")[3].strip() == f"{n * (n + 1) / 2:.3f}"
    assert out[-1].split("|")[2].strip() == "7.2"


def test_power_table_missing_figure(tmp_path):
    with pytest.raises(results.RunError):
        results.power(_power_run(tmp_path, drop="cp_power_uw"))


def test_values_of_samples_and_statistics(tmp_path):
    values = results.read_values(run_with(tmp_path, "values_samples.csv"))
    mm = {"name": "mm_pump_mismatch", "figure": "pump_match.mismatch_pct", "max": 5, "samples": 30}
    assert results.worst(mm, values["mm_pump_mismatch"]["tt"]) == 5.05885
    assert results.worst(mm, list(reversed(values["mm_pump_mismatch"]["tt"]))) == 5.05885
    assert values["mm_phase_offset"]["tt"] == [(108.45, "schematic")]
    assert results.limit_text(mm) == "<= 5 (every sample of 30 samples)"


def test_goals_table():
    report = {"checks": {"goals": {"items": [
        {"name": "total_power_mw", "status": "pass", "text": "7.69 (at most 14)"}],
        "figures": {"total_power_mw": {"value": 7.69}, "direct_current_ratio": {"value": 1.21}}}}}
    out = results.goals(report)
    assert out[2] == "| total_power_mw | 7.69 | pass: 7.69 (at most 14) |"
    assert out[3] == "| direct_current_ratio | 1.21 | recorded (no bound) |"


def test_goals_without_figure_fails():
    report = {"checks": {"goals": {"items": [
        {"name": "total_power_mw", "status": "error", "text": "no figure spec.logic_power"}],
        "figures": {}}}}
    with pytest.raises(results.RunError):
        results.goals(report)
    with pytest.raises(results.RunError):
        results.goals({"checks": {}})


# a row's state: signoff's verdict for specification rows, the limits for stretch rows
PE = {"name": "phase_error", "figure": "loop.phase_error_ps", "max": 100, "stretch": True}


@pytest.mark.parametrize("cells", [{"tt": 91.6, "ss_hot": 120.4}, {"ss_hot": 120.4, "tt": 91.6}])
def test_stretch_row_over_at_one_corner(cells):
    assert results.row_state(PE, cells, {}) == "not met (stretch)"


def test_stretch_row_states():
    assert results.row_state(PE, {"tt": 91.6, "ff_cold": 58.8}, {}) == "met (stretch)"
    assert results.row_state(PE, {"tt": 100.0}, {}) == "met (stretch)"          # on the bound
    assert results.row_state(PE, {}, {}) == "no figure (stretch)"
    low = {"name": "cover_high", "figure": "vco.cover_max_ghz", "min": 1.0, "stretch": True}
    assert results.row_state(low, {"tt": 1.67, "ss_cold": 0.99}, {}) == "not met (stretch)"
    rec = {"name": "div_delay_tt", "figure": "divider.delay_ps", "stretch": True}
    assert results.row_state(rec, {"tt": 155.6}, {}) == "recorded (stretch)"


def test_row_states_from_the_report():
    cells = {"tt": 2.0, "ss_hot": 0.0}
    assert results.row_state(BW, cells, {"bandwidth": ("pass", None)}) == "met"
    assert results.row_state(BW, cells, {"bandwidth": ("fail", None)}) == "not met"
    assert results.row_state(BW, cells, {"bandwidth": ("fail", "no step at ff_hot")}) == "not met, pending"
    assert results.row_state(BW, cells, {"bandwidth": ("error", None)}) == "not run (error)"
    assert results.row_state(BW, {}, {"bandwidth": ("error", "x")}) == "not run (error), pending"
    assert results.row_state(BW, {}, {"bandwidth": ("fail", None)}) == "no figure"


def test_row_state_needs_the_report_item():
    with pytest.raises(results.RunError, match="no item"):
        results.row_state(BW, {"tt": 2.0}, {"peaking": ("pass", None)})
    with pytest.raises(KeyError):
        results.row_state(BW, {"tt": 2.0}, {"bandwidth": ("garbled", None)})


def test_table_states_by_row(monkeypatch, tmp_path):
    """A row over its limit at one corner, a pending row and an error, through the table."""
    stretch = dict(PE, unit="ps")
    monkeypatch.setattr(results, "rows", lambda config="jolt": [(BW, "spec"), (VREP, "own"), (stretch, "spec")])
    values = {"bandwidth": {"tt": [(2.26, "schematic")], "ff_hot": [(3.2, "schematic")]},
              "r7_vrep": {"tt": [(1.12, "schematic")]},
              "phase_error": {"tt": [(91.6, "schematic")], "ss_hot": [(120.4, "schematic")]}}
    states = {"bandwidth": ("fail", "over at ff_hot"), "r7_vrep": ("error", None)}
    lines, summary = results.table(tmp_path, values, states)
    state = {l.split("|")[1].strip(): l.split("|")[-2].strip() for l in lines[2:]}
    assert state == {"bandwidth": "not met, pending", "r7_vrep (own)": "not run (error)",
                     "phase_error": "not met (stretch)"}
    assert [s for *_, s in summary] == ["not met, pending", "not run (error)", "not met (stretch)"]


def test_bench_tables_have_a_lead_sentence(tmp_path):
    """Each bench's table in the datasheet follows a sentence, as the house style asks."""
    out = results.bench_figures(_power_run(tmp_path))
    tables = [i for i, l in enumerate(out) if l.startswith("| figure |")]
    assert tables
    for i in tables:
        lead = out[i - 2]
        assert out[i - 1] == "" and lead.endswith(".") and not lead.startswith(("#", "|")), out[i - 3:i + 1]
