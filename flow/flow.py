# ---------------------------------------------------------------------------------------------
# flow.py: control logic through OpenROAD, Magic and Netgen
# ---------------------------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
TOP = "jolt_ctrl"
RESULTS = WORK / "results" / "sky130hd" / TOP / "base"
LOGS = WORK / "logs" / "sky130hd" / TOP / "base"
CHECKS = WORK / "checks"

# ---- kit and corners (as in flow/config.mk) ----
KIT = None                                           # set by main from the environment


def kit(environ):
    """The kit's files under $PDK_ROOT and the flow's under $FLOW_HOME."""
    unset = [name for name in ("PDK_ROOT", "FLOW_HOME") if not environ.get(name)]
    if unset:
        raise ReportError(" and ".join(f"${name}" for name in unset) + " not set: the kit and the flow "
                          "are read from there")
    pdk = Path(environ["PDK_ROOT"]) / "sky130A"
    home = Path(environ["FLOW_HOME"])
    for name, path in (("PDK_ROOT", pdk), ("FLOW_HOME", home / "Makefile")):
        if not path.exists():
            raise ReportError(f"${name} is {environ[name]}, which holds no {path.name}")
    lib = pdk / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    return SimpleNamespace(
        flow_home=home,
        slow=lib / "sky130_fd_sc_hd__ss_n40C_1v60.lib",
        fast=lib / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
        typical=lib / "sky130_fd_sc_hd__tt_025C_1v80.lib",
        lefs=[home / "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef",
              home / "platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef"],
        cells_spice=pdk / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice",
        magicrc=pdk / "libs.tech" / "magic" / "sky130A.magicrc",
        netgen_setup=pdk / "libs.tech" / "netgen" / "sky130A_setup.tcl")


THREADS = 2

FIGURES = ["setup_slack_ns", "hold_slack_ns", "drc_violations", "route_violations", "lvs_errors",
           "power_mw"]


class ReportError(Exception):
    """A report that is missing or can't be read."""


# ---- parsers ----
def parse_slack(text):
    """(setup, hold) in ns from report_worst_slack -max and -min."""
    found = {}
    for side, value in re.findall(r"^worst slack (max|min) (\S+)\s*$", text, re.M):
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"worst slack {side}: '{value}' is no number")
        if not math.isfinite(number):
            raise ReportError(f"worst slack {side} is {value}: no constrained path")
        if side in found:
            raise ReportError(f"worst slack {side} reported twice")
        found[side] = number
    if set(found) != {"max", "min"}:
        raise ReportError("worst setup or hold slack missing")
    return found["max"], found["min"]


def worst_of(corners):
    """Worst setup and hold over {corner: (setup, hold)}."""
    if not corners:
        raise ReportError("no corner timed")
    return (min(setup for setup, _ in corners.values()),
            min(hold for _, hold in corners.values()))


def parse_power_mw(text):
    """Total power in mW from report_power (watts)."""
    rows = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$", text, re.M)
    if len(rows) != 1:
        raise ReportError(f"report_power: {len(rows)} total rows, one expected")
    try:
        watts = float(rows[0][3])
    except ValueError:
        raise ReportError(f"report_power total '{rows[0][3]}' is no number")
    if not math.isfinite(watts) or watts <= 0:
        raise ReportError(f"report_power total {watts} W")
    return watts * 1e3


def parse_drt(text):
    """Violations after the detailed router's last iteration."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise ReportError("detailed router's violation count missing")
    return int(counts[-1])


def parse_antenna(text):
    """Nets and pins that break the antenna rule, from check_antennas."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text)
    if len(nets) != 1 or len(pins) != 1:
        raise ReportError("antenna checker's counts missing")
    return int(nets[0]) + int(pins[0])


def parse_magic_drc(text):
    """Violations from Magic's 'drc count total'."""
    counts = re.findall(r"^Total DRC errors found: (\d+)\s*$", text, re.M)
    if len(counts) != 1:
        raise ReportError("Magic's DRC total missing")
    return int(counts[0])


def parse_netgen(text):
    """Mismatches of the top cell: 0 only when its circuits match uniquely."""
    finals = re.findall(r"^Final result:[ \t]*(.*)$", text, re.M)
    if len(finals) != 1 or not finals[0].strip():
        raise ReportError("Netgen's final result missing")
    problems = re.findall(r"\*\*Mismatch|\(no matching|\(no pin|do not match|failed pin matching|"
                          r"Property errors", text)
    if finals[0].strip() == "Circuits match uniquely." and not problems:
        return 0
    return max(1, len(problems))


# ---- tools ----
def run(command, log, **kwargs):
    """One tool run, its output in log; a failure raises."""
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, **kwargs)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise ReportError(f"{command[0]} exited {done.returncode} (log {log})")
    return text


def openroad(name, script):
    path = CHECKS / f"{name}.tcl"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(script)
    return run(["openroad", "-no_init", "-threads", str(THREADS), "-exit", str(path)],
               CHECKS / f"{name}.log", cwd=ROOT)


def design(lib):
    """Final layout and its parasitics, timed with one Liberty."""
    lefs = "".join(f"read_lef {lef}\n" for lef in KIT.lefs)
    return (f"{lefs}read_liberty {lib}\nread_db {RESULTS / '6_final.odb'}\n"
            f"read_spef {RESULTS / '6_final.spef'}\nset ::clock_tree_built 1\n"
            f"source {ROOT / 'flow' / 'jolt_ctrl.sdc'}\n"
            f"# port budgets set: loads timed again\nread_spef {RESULTS / '6_final.spef'}\n")


def orfs():
    env = dict(os.environ, JOLT_ROOT=str(ROOT), TMPDIR="/tmp")
    # serial, outside a parent make's -j and -k
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(name, None)
    run(["make", "-f", str(KIT.flow_home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
         f"WORK_HOME={WORK}", f"NUM_CORES={THREADS}"], WORK / "orfs.log", cwd=ROOT, env=env)


def timing(corner, lib):
    text = openroad(f"sta_{corner}", design(lib) + f"""
report_checks -path_delay max -group_path_count 5 -digits 3 > {CHECKS}/setup_{corner}.rpt
report_checks -path_delay min -group_path_count 5 -digits 3 > {CHECKS}/hold_{corner}.rpt
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
""")
    return parse_slack(text)


def power_and_netlist():
    text = openroad("power_tt", design(KIT.typical) + f"""
report_power -digits 6
check_antennas -report_file {CHECKS}/antennas.rpt
write_verilog -include_pwr_gnd {CHECKS}/{TOP}_pwr.v
""")
    return parse_power_mw(text), parse_antenna(text)


def magic(name, body):
    path = CHECKS / f"{name}.tcl"
    path.write_text(f"gds read {RESULTS / '6_final.gds'}\nload {TOP}\nselect top cell\n{body}quit -noprompt\n")
    cells = CHECKS / "cells"
    cells.mkdir(exist_ok=True)
    return run(["magic", "-dnull", "-noconsole", "-rcfile", str(KIT.magicrc), str(path)],
               CHECKS / f"{name}.log", cwd=cells)


def drc():
    return parse_magic_drc(magic("drc", """drc euclidean on
drc style drc(full)
drc check
drc catchup
drc count total
"""))


def lvs():
    magic("extract", f"""extract do local
extract no all
extract all
ext2spice lvs
ext2spice -o {CHECKS / (TOP + '.spice')}
""")
    script = CHECKS / "lvs.tcl"
    script.write_text(f"""set layout [readnet spice {CHECKS / (TOP + '.spice')}]
set source [readnet spice {KIT.cells_spice}]
readnet verilog {CHECKS / (TOP + '_pwr.v')} $source
lvs "$layout {TOP}" "$source {TOP}" {KIT.netgen_setup} {CHECKS / 'lvs.rpt'}
""")
    run(["netgen", "-batch", "source", str(script)], CHECKS / "netgen.log", cwd=CHECKS)
    report = CHECKS / "lvs.rpt"
    if not report.exists():
        raise ReportError("Netgen wrote no report")
    return parse_netgen(report.read_text(errors="replace"))


def main():
    global KIT
    try:
        KIT = kit(os.environ)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    shutil.rmtree(WORK, ignore_errors=True)          # every run from the sources
    CHECKS.mkdir(parents=True, exist_ok=True)
    figures, failed = {}, []

    def step(name, action):
        try:
            return action()
        except (ReportError, OSError) as error:
            failed.append(f"{name}: {error}")
            return None

    step("orfs", orfs)
    if failed:
        print(f"flow: {failed[0]}", file=sys.stderr)
        return 1
    corners = {}
    for corner, lib in (("slow", KIT.slow), ("fast", KIT.fast)):
        slack = step(f"timing {corner}", lambda: timing(corner, lib))
        if slack is not None:
            corners[corner] = slack
    if len(corners) == 2:
        figures["setup_slack_ns"], figures["hold_slack_ns"] = worst_of(corners)
    typical = step("power", power_and_netlist)
    if typical is not None:
        figures["power_mw"], antennas = typical
        router = step("route", lambda: parse_drt((LOGS / "5_2_route.log").read_text()))
        if router is not None:
            figures["route_violations"] = router + antennas
        errors = step("lvs", lvs)
        if errors is not None:
            figures["lvs_errors"] = errors
    violations = step("drc", drc)
    if violations is not None:
        figures["drc_violations"] = violations

    for name in FIGURES:
        if name in figures:
            value = figures[name]
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for problem in failed:
        print(f"flow: {problem}", file=sys.stderr)
    return 1 if failed or len(figures) != len(FIGURES) else 0


if __name__ == "__main__":
    sys.exit(main())
