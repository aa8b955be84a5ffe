# ---------------------------------------------------------------------------------------------
# test_crossings.py: the crossing table's reading of run outputs
# ---------------------------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import crossings  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "crossings"
README = CASES / "readme_ok.md"
DATASHEET = CASES / "datasheet_ok.md"


def copy_ok(tmp_path):
    shutil.copytree(CASES / "ok", tmp_path / "run")
    return tmp_path / "run"


# known answers
def test_row_line_measured():
    rows = crossings.read_run(CASES / "ok", "ring", "x1")
    status, value, unit, limits, _ = rows["ring_vrep"]
    assert (status, unit, limits) == ("missed", "V", "at least 0.94, at most 1.27")
    assert value == pytest.approx(1.307586)


def test_row_line_schematic_and_not_measured():
    assert crossings.read_run(CASES / "ok", "bias", "x1")["bias_power"][:3] == ("met", 0.0922735, "mW")
    status, value = crossings.read_run(CASES / "ok", "bias", "x2")["bias_power"][:2]
    assert (status, value) == ("not measured", None)


def test_bench_figures_command_and_deck():
    figs = crossings.bench_figures(CASES / "ok", "bias", "x1")
    assert figs == {"irefcp_ua": 13.0643, "power_mw": 0.0922735}      # per-code list left out
    assert crossings.bench_figures(CASES / "ok", "ring", "x1") == {"vrep_v": 1.307586, "ring_mhz": 456.87}


def test_signoff_ranges():
    ranges, commit = crossings.signoff_ranges(README)
    assert commit == "0af7851"
    assert crossings.span(ranges["bias_power"]) == "0.06056 to 0.09481"
    assert ranges["ring_vrep"] == [1.119, 1.111, 1.236, 1.151, 1.022]
    assert ranges["direct_delay_ff_cold"] == [69.66]
    assert ranges["flow_drc"] == []


def test_signoff_figures():
    figures = crossings.signoff_figures(DATASHEET)
    assert figures["bias"]["power_mw"] == [0.07547, 0.06056, 0.06492, 0.09481, 0.09044]
    assert figures["logic"]["logic_failures"] == [0]


def test_datasheet_garbled(tmp_path):
    bad = tmp_path / "datasheet.md"
    bad.write_text(DATASHEET.read_text().replace("| 8.538 |", "| 8.5x |"))
    with pytest.raises(crossings.RunError, match="not a number"):
        crossings.signoff_figures(bad)
    bad.write_text(DATASHEET.read_text().replace("<!-- figures:begin -->", ""))
    with pytest.raises(crossings.RunError, match="no figures"):
        crossings.signoff_figures(bad)


# least and greatest, both orders
@pytest.mark.parametrize("values", [[1.236, 1.022], [1.022, 1.236]])
def test_span_orders(values):
    assert crossings.span(values) == "1.022 to 1.236"


# a miss at either crossing, both orders
@pytest.mark.parametrize("per, expect", [
    ({"x1": "missed", "x2": "met"}, "misses at X1"),
    ({"x1": "met", "x2": "missed"}, "misses at X2"),
    ({"x1": "missed", "x2": "missed"}, "misses at X1 and X2"),
    ({"x1": "not measured", "x2": "missed"}, "misses at X2, no figure at X1"),
    ({"x1": "met", "x2": "not measured"}, "no figure at X2"),
    ({"x1": "met", "x2": "met"}, "met"),
    ({"x1": "measured", "x2": "measured"}, "recorded"),
])
def test_verdict(per, expect):
    assert crossings.verdict(per) == expect


def test_group_and_limits():
    assert crossings.group(["direct_delay_tt", "direct_delay_ss_hot"]) == "direct_delay_*"
    assert crossings.group(["ring_vrep"]) == "ring_vrep"
    assert crossings.limit_text({"min": 0.94, "max": 1.27}) == ">= 0.94 and <= 1.27"
    assert crossings.limit_text({"max": 5}) == "<= 5"
    assert crossings.limit_text({}) == "recorded"


def test_table_rows(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "RUNS", [("crossings", "bias"), ("crossings_replica", "ring")])
    lines, blank = crossings.tables(copy_ok(tmp_path), README, DATASHEET)
    assert "| bias | bias_power | <= 0.3 | mW | 0.06056 to 0.09481 | 0.09227 | no figure | no figure at X2 |" in lines
    assert "| ring | ring_vrep | >= 0.94 and <= 1.27 | V | 1.022 to 1.236 | 1.308 | 1.1 | misses at X1 |" in lines
    assert "| bias | irefcp_ua | 8.538 to 12 | 13.06 | - |" in lines
    assert "| ring | ring_mhz | - | 456.9 | - |" in lines
    assert blank == ["bias: bias_power"]
    assert "at commit 34aa4d5" in lines[0]


# missing or garbled outputs fail
def test_missing_log(tmp_path):
    run = copy_ok(tmp_path)
    (run / "ring.x2.log").unlink()
    with pytest.raises(crossings.RunError, match="missing"):
        crossings.read_run(run, "ring", "x2")


def test_log_without_rows(tmp_path):
    run = copy_ok(tmp_path)
    (run / "ring.x2.log").write_text("ring x2: vrep_v=1.1\n")
    with pytest.raises(crossings.RunError, match="no row line"):
        crossings.read_run(run, "ring", "x2")


@pytest.mark.parametrize("line, words", [
    ("row ring_vrep, met: 1.1O V (at least 0.94, at most 1.27) at x2", "not a number"),
    ("row ring_vrep, met: 1.1 V (at least 0.94, at most 1.27) at x1", "not at x2"),
    ("row ring_vrep, fine: 1.1 V (at least 0.94) at x2", "not understood"),
    ("row ring_vrep, met: 1.1 V at x2", "not understood"),
])
def test_garbled_row_line(tmp_path, line, words):
    run = copy_ok(tmp_path)
    (run / "ring.x2.log").write_text(line + "\n")
    with pytest.raises(crossings.RunError, match=words):
        crossings.read_run(run, "ring", "x2")


def test_values_disagree(tmp_path):
    run = copy_ok(tmp_path)
    (run / "ring.x2" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nring_vrep,x2,2.2,V,layout\n")
    with pytest.raises(crossings.RunError, match="printed 1.1"):
        crossings.read_run(run, "ring", "x2")


@pytest.mark.parametrize("text, words", [
    (None, "missing"),
    ("row,value\nring_vrep,1.1\n", "not signoff's"),
    ("row,where,value,unit,netlist\nring_vrep,x1,1.1,V,layout\n", "not x2"),
    ("row,where,value,unit,netlist\nring_vrep,x2,one,V,layout\n", "not a number"),
])
def test_values_garbled(tmp_path, text, words):
    run = copy_ok(tmp_path)
    path = run / "ring.x2" / "spec" / "values.csv"
    path.unlink() if text is None else path.write_text(text)
    with pytest.raises(crossings.RunError, match=words):
        crossings.read_run(run, "ring", "x2")


def test_readme_without_table(tmp_path):
    bad = tmp_path / "README.md"
    bad.write_text(README.read_text().replace("<!-- drawn:end -->", ""))
    with pytest.raises(crossings.RunError, match="no drawn table"):
        crossings.signoff_ranges(bad)


def test_no_commit_file(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "RUNS", [("crossings", "bias")])
    run = copy_ok(tmp_path)
    (run / "commit.txt").unlink()
    with pytest.raises(crossings.RunError, match="commit.txt"):
        crossings.tables(run, README, DATASHEET)


def test_row_not_in_configuration(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "RUNS", [("crossings_div_head", "ring")])
    with pytest.raises(crossings.RunError, match="not in div_head"):
        crossings.tables(copy_ok(tmp_path), README, DATASHEET)
