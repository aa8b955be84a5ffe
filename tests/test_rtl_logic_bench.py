# ---------------------------------------------------------------------------------------------
# test_rtl_logic_bench.py: parameter reader and log parser of tb/logic.py
# ---------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import logic  # noqa: E402

CASE = ROOT / "tests" / "cases" / "logic_params_tt.txt"


def edited(tmp_path, change):
    lines = change(CASE.read_text().splitlines())
    path = tmp_path / "corner.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_case_known_answers():
    scal, levels, bands = logic.read_params(CASE)
    assert scal["fref_hz"] == 50e6 and scal["settle_us"] == 0.43
    assert sorted(bands) == [-40.0, 27.0, 100.0]
    assert levels[27.0] == (0.5, 1.0)
    assert bands[27.0][0][2] == pytest.approx(1.15e9, rel=1e-3)     # code 0 at vmid
    assert bands[27.0][31][2] == pytest.approx(0.60e9, rel=1e-3)    # code 31 at vmid
    assert bands[27.0][0][0] > bands[27.0][0][4]                     # falls with vctrl


def test_f11_case_known_answers():
    scal, _, bands = logic.read_params(logic.CASE_F11)
    assert scal["temp_c"] == -40.0
    step = bands[-40.0][1][2] / bands[-40.0][2][2] - 1                # code 1 to 2 at vmid
    assert 0.07 < step < 0.09


def test_tables_written_in_rising_temperature(tmp_path):
    # 100 C lines first in the file: still written -40, 27, 100
    def hot_first(lines):
        hot = [l for l in lines if l.startswith(("band 100 ", "levels 100 "))]
        return hot + [l for l in lines if l not in hot]
    params = logic.read_params(edited(tmp_path, hot_first))
    _, tfile = logic.write_inputs(params, tmp_path)
    rows = tfile.read_text().split("\n")
    assert rows[0] == "3"
    assert [float(rows[1 + 33 * k].split()[0]) for k in range(3)] == [-40.0, 27.0, 100.0]
    assert float(rows[2].split()[2]) == pytest.approx(1.2425e9, rel=1e-3)  # -40 C, code 0, vmid


@pytest.mark.parametrize("change", [
    lambda ls: [l for l in ls if not l.startswith("band 27 31 ")],         # a band missing
    lambda ls: [l for l in ls if not l.startswith("vmid_v")],              # a scalar missing
    lambda ls: [l for l in ls if not l.startswith("levels 100 ")],         # levels missing
    lambda ls: ls + ["band 27 5 1e9 2e9"],                                 # short line
    lambda ls: ls + ["vswing_v 1.0"],                                      # unknown item
    lambda ls: ls + ["band 27 32 1e9 1e9 1e9 1e9 1e9"],                    # code out of range
    lambda ls: [l.replace("r_ohm        12500", "r_ohm 12.5k") for l in ls],  # garbled number
    lambda ls: [" ".join(l.split()[:3] + l.split()[3:][::-1]) if l.startswith("band 27 4 ")
                else l for l in ls],                                       # columns swapped
])
def test_bad_files_fail(tmp_path, change):
    with pytest.raises(logic.BenchError):
        logic.read_params(edited(tmp_path, change))


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        logic.read_params(tmp_path / "none.txt")


def test_log_parse():
    text = "x\nFIG lock_time_n16_us = 6.861\nFIG drift_steps = 5\nDONE cold_n16 errors = 2\n"
    errors, figs = logic.parse_run(text, "cold_n16")
    assert errors == 2 and figs == {"lock_time_n16_us": 6.861, "drift_steps": 5.0}


@pytest.mark.parametrize("text", [
    "FIG lock_time_n16_us = 6.861\n",                                      # run did not finish
    "FIG lock_time_n16_us = six\nDONE cold_n16 errors = 0\n",              # garbled figure
    "DONE cold_n16 errors = 0\nDONE cold_n16 errors = 0\n",                # two runs in one log
    "DONE cold_n17 errors = 0\n",                                          # another scenario
])
def test_log_parse_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_run(text, "cold_n16")


def test_worst_lock_both_orders():
    assert logic.worst_lock({"cold_n16": 6.86, "cold_n20": 7.5}) == 7.5
    assert logic.worst_lock({"cold_n20": 7.5, "cold_n16": 6.86}) == 7.5
    with pytest.raises(logic.BenchError):
        logic.worst_lock({})


def test_g18_case_known_answers():
    scal, _, bands = logic.read_params(logic.CASE_G18)
    mid = [bands[27.0][c][2] for c in range(32)]
    assert mid[0] == pytest.approx(1.22e9, rel=1e-3)
    assert mid[0] / mid[1] - 1 == pytest.approx(0.027, abs=0.001)     # fast end
    assert mid[30] / mid[31] - 1 == pytest.approx(0.015, abs=0.001)   # slow end
    kvco = (bands[27.0][16][1] - bands[27.0][16][3]) / mid[16] / 0.5  # 0.50 to 1.00 V
    assert kvco == pytest.approx(0.18, abs=0.005)
    assert scal["r_ohm"] == 22000 and scal["c1_f"] == pytest.approx(37e-12)


def test_g18_scenarios_on_their_table():
    assert {"g18_bands_lo", "g18_bands_hi"} <= set(logic.ALL)
    assert logic.OWN_CASE["g18_bands_lo"] == logic.OWN_CASE["g18_bands_hi"] == logic.CASE_G18
