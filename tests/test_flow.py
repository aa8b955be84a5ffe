# ---------------------------------------------------------------------------------------------
# test_flow.py: the flow script's report readers
# ---------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# ---- slack ----

def test_slack_slow():
    assert flow.parse_slack(case("sta_slow.log")) == (pytest.approx(0.5785), pytest.approx(0.1759))


def test_slack_fast():
    assert flow.parse_slack(case("sta_fast.log")) == (pytest.approx(4.7038), pytest.approx(0.1025))


def test_slack_negative():
    text = "worst slack max -0.2894\nworst slack min -0.0150\n"
    assert flow.parse_slack(text) == (pytest.approx(-0.2894), pytest.approx(-0.015))


def test_worst_setup_slow_hold_fast_both_orders():
    slow = flow.parse_slack(case("sta_slow.log"))
    fast = flow.parse_slack(case("sta_fast.log"))
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert flow.worst_of(corners) == (pytest.approx(0.5785), pytest.approx(0.1025))


def test_worst_setup_fast_hold_slow_both_orders():
    a, b = (1.0, -0.2), (-0.5, 0.3)
    assert flow.worst_of({"slow": a, "fast": b}) == (-0.5, -0.2)
    assert flow.worst_of({"slow": b, "fast": a}) == (-0.5, -0.2)


def test_worst_of_none_fails():
    with pytest.raises(flow.ReportError):
        flow.worst_of({})


@pytest.mark.parametrize("name", ["sta_no_hold.log", "sta_inf.log"])
def test_slack_missing_or_unconstrained_fails(name):
    with pytest.raises(flow.ReportError):
        flow.parse_slack(case(name))


def test_slack_garbled_fails():
    with pytest.raises(flow.ReportError):
        flow.parse_slack("worst slack max 0.57x5\nworst slack min 0.1\n")


def test_slack_empty_fails():
    with pytest.raises(flow.ReportError):
        flow.parse_slack("")


# ---- power ----

def test_power_in_milliwatts():
    assert flow.parse_power_mw(case("power_tt.log")) == pytest.approx(1.592131, rel=1e-6)


def test_power_cut_fails():
    with pytest.raises(flow.ReportError):
        flow.parse_power_mw(case("power_cut.log"))


def test_power_garbled_fails():
    text = case("power_tt.log").replace("1.592131e-03", "1.59e-0x")
    with pytest.raises(flow.ReportError):
        flow.parse_power_mw(text)


# ---- router and antennas ----

def test_router_last_iteration_clean():
    assert flow.parse_drt(case("route.log")) == 0


def test_router_last_iteration_left():
    assert flow.parse_drt(case("route_left.log")) == 2


def test_router_cut_fails():
    with pytest.raises(flow.ReportError):
        flow.parse_drt(case("route_cut.log"))


def test_antennas_clean():
    assert flow.parse_antenna(case("power_tt.log")) == 0


def test_antennas_counted():
    text = "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 3 pin violations.\n"
    assert flow.parse_antenna(text) == 5


def test_antennas_missing_fails():
    with pytest.raises(flow.ReportError):
        flow.parse_antenna(case("power_cut.log"))


# ---- Magic DRC ----

def test_drc_clean():
    assert flow.parse_magic_drc(case("drc_clean.log")) == 0


def test_drc_count():
    assert flow.parse_magic_drc(case("drc_66.log")) == 66


def test_drc_cut_fails():
    with pytest.raises(flow.ReportError):
        flow.parse_magic_drc(case("drc_cut.log"))


# ---- Netgen ----

def test_lvs_match():
    assert flow.parse_netgen(case("lvs_match.rpt")) == 0


def test_lvs_mismatch_counted():
    # one inverter left out of the netlist: flagged device counts, instances, pins, verdicts
    assert flow.parse_netgen(case("lvs_mismatch.rpt")) == 9


def test_lvs_property_errors_counted():
    text = case("lvs_match.rpt").replace(
        "Final result: Circuits match uniquely.",
        "Final result: Circuits match uniquely.\nProperty errors were found.")
    assert flow.parse_netgen(text) >= 1


def test_lvs_cut_fails():
    text = case("lvs_match.rpt").split("Final result:")[0]
    with pytest.raises(flow.ReportError):
        flow.parse_netgen(text)


def test_lvs_other_verdict_counted():
    text = case("lvs_match.rpt").replace("Final result: Circuits match uniquely.",
                                         "Final result: Circuits match, with symmetries.")
    assert flow.parse_netgen(text) == 1


def test_lvs_empty_verdict_fails():
    text = case("lvs_match.rpt").replace("Final result: Circuits match uniquely.", "Final result:")
    with pytest.raises(flow.ReportError):
        flow.parse_netgen(text)


# ---- kit and flow from the environment ----

def test_kit_unset_fails_clearly(monkeypatch, capsys):
    with pytest.raises(flow.ReportError, match=r"\$PDK_ROOT and \$FLOW_HOME not set"):
        flow.kit({})
    with pytest.raises(flow.ReportError, match=r"^\$FLOW_HOME not set"):
        flow.kit({"PDK_ROOT": "/x", "FLOW_HOME": ""})
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert flow.main() == 1
    assert "PDK_ROOT" in capsys.readouterr().err


def test_kit_without_its_files_fails(tmp_path):
    (tmp_path / "flow").mkdir()
    (tmp_path / "flow" / "Makefile").write_text("")
    with pytest.raises(flow.ReportError, match="holds no sky130A"):
        flow.kit({"PDK_ROOT": str(tmp_path / "nokit"), "FLOW_HOME": str(tmp_path / "flow")})
    (tmp_path / "pdk" / "sky130A").mkdir(parents=True)
    with pytest.raises(flow.ReportError, match="holds no Makefile"):
        flow.kit({"PDK_ROOT": str(tmp_path / "pdk"), "FLOW_HOME": str(tmp_path / "pdk")})


def test_kit_paths_under_the_environment(tmp_path):
    (tmp_path / "pdk" / "sky130A").mkdir(parents=True)
    (tmp_path / "flow").mkdir()
    (tmp_path / "flow" / "Makefile").write_text("")
    k = flow.kit({"PDK_ROOT": str(tmp_path / "pdk"), "FLOW_HOME": str(tmp_path / "flow")})
    assert k.slow == tmp_path / "pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib"
    assert k.fast.name == "sky130_fd_sc_hd__ff_n40C_1v95.lib"
    assert k.flow_home == tmp_path / "flow"
    assert all(str(p).startswith(str(tmp_path / "flow")) for p in k.lefs)
    assert k.magicrc.is_relative_to(tmp_path / "pdk")
