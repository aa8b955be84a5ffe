# ---------------------------------------------------------------------------------------------
# results.py: README and datasheet tables from one sign-off run
# ---------------------------------------------------------------------------------------------
import csv
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
USAGE = "usage: python3 doc/results.py RUN_FOLDER [COMMIT]   (RUN_FOLDER: build/signoff/jolt)"
DRAWN = ["div_head", "replica"]        # their runs sit beside the loop's: build/signoff/CELL
COLUMNS = ["row", "where", "value", "unit", "netlist"]

# what a bench's figures come from
FROM_BENCH = {"model": "model", "behav": "model", "logic": "model (RTL)", "flow": "flow (gates)"}
FROM_NETLIST = {"schematic": "schematic", "layout": "extracted", "configured": "extracted"}

# per-band and per-code lists
PER_ITEM = re.compile(r"_(b|c)\d\d$")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+|nan|inf)$")
MEAS = re.compile(r"^([a-z][a-z0-9_]*)\s+=\s+([-+0-9.eE]+)(\s+(from|at|targ|trig)=.*)?$")  # a deck's .meas line


class RunError(RuntimeError):
    """A run folder that cannot give the tables."""


def rows(config="jolt"):
    """Every row: the locked limits, then the project's own."""
    limits = tomllib.loads((ROOT / f"signoff/{config}.limits.toml").read_text())
    own = tomllib.loads((ROOT / f"signoff/{config}.toml").read_text())
    return [(r, "spec") for r in limits.get("spec", [])] + [(r, "own") for r in own.get("spec", [])]


def benches(config="jolt"):
    """Bench names of the configuration, in order, with their kind (deck or command)."""
    own = tomllib.loads((ROOT / f"signoff/{config}.toml").read_text())
    return [(b["name"], "deck" in b) for b in own.get("bench", [])]


def limit_text(r):
    parts = []
    if "min" in r:
        parts.append(f">= {r['min']:g}")
    if "max" in r:
        parts.append(f"<= {r['max']:g}")
    text = " and ".join(parts) if parts else "recorded"
    if "samples" in r:
        text += f" ({r.get('statistic', 'every sample')} of {r['samples']} samples)"
    return text


def margin(r, v):
    """Distance inside the limits; negative outside."""
    bars = [v - r["min"]] if "min" in r else []
    bars += [r["max"] - v] if "max" in r else []
    return min(bars, default=0.0)


def drawn_in(bench, config="jolt"):
    """The drawn cells (with a layout key) among a bench's cells."""
    conf = tomllib.loads((ROOT / f"signoff/{config}.toml").read_text())
    laid = {c["name"] for c in conf.get("cell", []) if c.get("layout")}
    cells = next((b.get("cell", []) for b in conf.get("bench", []) if b["name"] == bench), [])
    return sorted(laid & set([cells] if isinstance(cells, str) else cells))


def source(r, netlists):
    """model, schematic or extracted, from the bench and the netlists it ran."""
    bench = r["figure"].rpartition(".")[0]
    if bench in FROM_BENCH:
        return FROM_BENCH[bench]
    kinds = {FROM_NETLIST.get(n) for n in netlists}
    if None in kinds or not kinds:
        raise RunError(f"row {r['name']}: unknown netlist kind {sorted(netlists)} in values.csv")
    if "schematic" in kinds and drawn_in(bench):
        return "schematic, " + " and ".join(drawn_in(bench)) + " extracted"
    return "schematic" if "schematic" in kinds else "extracted"


def read_values(run):
    """{row: {corner: [(value, netlist)]}} from spec/values.csv."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise RunError(f"{path} is missing: not a finished signoff run")
    values = {}
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames != COLUMNS:
            raise RunError(f"{path}: columns {reader.fieldnames}, expected {COLUMNS}")
        for n, line in enumerate(reader, 2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise RunError(f"{path} line {n}: value {line['value']!r} is not a number") from None
            # "tt", "tt sample 4" or "tt, 3sigma of 30 samples"
            corner = line["where"].split()[0].rstrip(",") if line["where"] else ""
            if corner not in CORNERS:
                raise RunError(f"{path} line {n}: corner {line['where']!r} is not one of {CORNERS}")
            values.setdefault(line["row"], {}).setdefault(corner, []).append((value, line["netlist"]))
    return values


def read_report(run):
    """report.json: verdict, and {row: (status, pending reason)} of the spec check."""
    path = run / "report.json"
    if not path.is_file():
        raise RunError(f"{path} is missing: not a finished signoff run")
    report = json.loads(path.read_text())
    spec = report.get("checks", {}).get("spec")
    if spec is None:
        raise RunError(f"{path} has no spec check")
    states = {item["name"]: (item["status"], item.get("pending")) for item in spec["items"]}
    return report, states


def check_commit(report, commit):
    """The run judged this commit's files: every input's hash against git."""
    differ = []
    for path, digest in report.get("inputs", {}).items():
        if path.startswith("build/"):
            continue
        blob = subprocess.run(["git", "-C", str(ROOT), "show", f"{commit}:{path}"], capture_output=True)
        if blob.returncode != 0 or hashlib.sha256(blob.stdout).hexdigest() != digest:
            differ.append(path)
    if not report.get("inputs"):
        raise RunError("report.json lists no inputs, so its commit cannot be checked")
    if differ:
        raise RunError(f"the run did not judge commit {commit}: {len(differ)} inputs differ "
                       f"({', '.join(differ[:6])})")


def worst(r, found):
    """Worst value of a corner (first one for a recorded row)."""
    if "min" not in r and "max" not in r:
        return found[0][0]
    return min((v for v, _ in found), key=lambda v: margin(r, v))


def row_state(r, cells, states):
    name = r["name"]
    status, pending = states.get(name, (None, None))
    if r.get("stretch"):
        if not cells:
            return "no figure (stretch)"
        if "min" not in r and "max" not in r:
            return "recorded (stretch)"
        ok = all(margin(r, v) >= 0 for v in cells.values())
        return ("met" if ok else "not met") + " (stretch)"
    if status is None:
        raise RunError(f"row {name} has no item in report.json's spec check")
    word = {"pass": "met", "fail": "not met", "error": "not run (error)"}[status]
    if not cells:
        word = "no figure" if status != "error" else word
    return word + (", pending" if pending else "")


def table(run, values, states, config="jolt"):
    """README lines: one a row, figures by corner."""
    out = ["| row | limit | unit | from | " + " | ".join(CORNERS) + " | state |",
           "|---|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    summary = []
    for r, kind in rows(config):
        per = values.get(r["name"], {})
        cells = {c: worst(r, per[c]) for c in CORNERS if c in per}
        corners = r.get("corners", CORNERS)
        shown = [f"{cells[c]:.4g}" if c in cells else ("-" if c in corners else "") for c in CORNERS]
        netlists = {n for found in per.values() for _, n in found}
        origin = source(r, netlists) if netlists else FROM_BENCH.get(r["figure"].rpartition(".")[0], "schematic")
        name = r["name"] + (" (own)" if kind == "own" else "")
        state = row_state(r, cells, states)
        out.append(f"| {name} | {limit_text(r)} | {r.get('unit', '')} | {origin} | "
                   + " | ".join(shown) + f" | {state} |")
        summary.append((r, kind, cells, origin, state))
    return out, summary


def electrical(summary):
    """Datasheet section 4: least, typical and greatest over the corners."""
    out = ["| parameter | row | min | typ (tt) | max | unit | limit | from | state |",
           "|---|---|---|---|---|---|---|---|---|"]
    for r, kind, cells, origin, state in summary:
        if cells:
            lo, hi = f"{min(cells.values()):.4g}", f"{max(cells.values()):.4g}"
            typ = f"{cells['tt']:.4g}" if "tt" in cells else "-"
        else:
            lo = typ = hi = "not run yet"
        about = r.get("about", r["name"]).replace("|", "/")
        out.append(f"| {about} | {r['name']} | {lo} | {typ} | {hi} | {r.get('unit', '')} | "
                   f"{limit_text(r)} | {origin} | {state} |")
    return out


def figures_of(run, bench, deck):
    """{figure: {corner: value}} as one bench printed them at each corner."""
    figs = {}
    for c in CORNERS:
        folder = run / "spec" / bench / c
        logs = (("run.log", MEAS), ("post.log", FIGURE)) if deck else (("command.log", FIGURE), ("post.log", FIGURE))
        for log, pattern in ((folder / name, p) for name, p in logs):
            if not log.is_file():
                continue
            for line in log.read_text(errors="replace").splitlines():
                m = pattern.match(line.strip())
                if m and not PER_ITEM.search(m.group(1)):
                    figs.setdefault(m.group(1), {})[c] = float(m.group(2))
    return figs


def bench_figures(run):
    """Datasheet figures by bench, as each printed them at each corner."""
    out = []
    for bench, deck in benches():
        figs = figures_of(run, bench, deck)
        origin = FROM_BENCH.get(bench, "schematic")
        out += [f"#### bench {bench} ({origin})", ""]
        if not figs:
            out += ["no figures in this run (see its log)", ""]
            continue
        out += [f"Bench {bench}'s figures as it printed them at each corner.", ""]
        out.append("| figure | " + " | ".join(CORNERS) + " |")
        out.append("|---|" + "---|" * len(CORNERS))
        for name, per in figs.items():
            out.append(f"| {name} | " + " | ".join(f"{per[c]:.4g}" if c in per else "-" for c in CORNERS) + " |")
        out.append("")
    return out


# the 1.2 V original's published figures: Replica Bias Scheme for Efficient Power Utilization in
# High-Frequency CMOS Digital Circuits, "Proposed divider - Simulation Results" and "Conventional
# implementation - Simulation results" (clock-to-output delay min, typ, max in ps; current in mA)
ORIGINAL = {"replica rail": ((305, 345, 400), (1.2, 1.4, 1.5), "-11% to +19%"),
            "direct supply": ((145, 235, 360), (1.5, 2.0, 2.51), "-39% to +50%")}


def spread(per):
    """Delay's extremes against tt, in %: (lowest, highest)."""
    return tuple(100.0 * (f(per.values()) / per["tt"] - 1.0) for f in (min, max))


def port(run):
    """Datasheet section 8: both ways over the corners, beside the original's figures."""
    decks = dict(benches())
    ways = {"replica rail": figures_of(run, "divider", decks["divider"]),
            "direct supply": figures_of(run, "divider_direct", decks["divider_direct"])}
    out = ["| way | figure | " + " | ".join(CORNERS) + " | spread or ratio |",
           "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for way, figs in ways.items():
        for name in ("delay_ps", "current_ua"):
            per = figs.get(name, {})
            if sorted(per) != sorted(CORNERS):
                raise RunError(f"{way}: {name} not printed at every corner ({sorted(per)})")
        d, i = figs["delay_ps"], figs["current_ua"]
        lo, hi = spread(d)
        out.append(f"| {way} | delay (ps) | " + " | ".join(f"{d[c]:.1f}" for c in CORNERS)
                   + f" | {lo:+.1f}% to {hi:+.1f}% of tt |")
        out.append(f"| {way} | current (uA) | " + " | ".join(f"{i[c]:.1f}" for c in CORNERS)
                   + f" | max/min {max(i.values()) / min(i.values()):.3f} |")
        if way == "replica rail":
            for name, label in (("cells_ua", "cells (uA)"), ("overhead_ua", "overhead (uA)"),
                                ("vrep_v", "vrep (V)"), ("dropout_mv", "dropout (mV)"),
                                ("headroom_mv", "headroom (mV)")):
                per = figs.get(name, {})
                out.append(f"| {way} | {label} | " + " | ".join(
                    f"{per[c]:.4g}" if c in per else "-" for c in CORNERS) + " | |")
    for way, ((dmin, dtyp, dmax), (imin, _, imax), stated) in ORIGINAL.items():
        out.append(f"| original, {way} (1.2 V) | delay (ps); current (mA) | min {dmin}, typ {dtyp}, "
                   f"max {dmax}; {imin} to {imax} | | | | | {stated} as published; "
                   f"max/min {imax / imin:.2f} |")
    return out


LOOP = [("band", "band", "{:.0f}"), ("icp_ua", "Icp (uA)", "{:.1f}"), ("locked", "locked", "{:.0f}"),
        ("ref_fb_spread_ps", "ref-to-fb spread (ps)", "{:.1f}"), ("vctrl_v", "vctrl (V)", "{:.3f}"),
        ("spur_dbc", "spur (dBc)", "{:.1f}"), ("power_mw", "power (mW)", "{:.2f}"),
        ("phase_error_ps", "phase error (ps)", "{:.1f}"), ("phase_tail_ps", "model tail (ps)", "{:.1f}"),
        ("model_error_pct", "model error (%)", "{:.1f}"), ("run_minutes", "transient (core-min)", "{:.1f}")]


def loop_table(run):
    """README: the loop bench's figures, a corner a line."""
    figs = figures_of(run, "loop", False)
    out = ["| corner | " + " | ".join(label for _, label, _ in LOOP) + " |",
           "|---|" + "---|" * len(LOOP)]
    for c in CORNERS:
        missing = [name for name, _, _ in LOOP if c not in figs.get(name, {})]
        if missing:
            raise RunError(f"bench loop at {c}: {', '.join(missing)} not printed")
        out.append(f"| {c} | " + " | ".join(fmt.format(figs[name][c]) for name, _, fmt in LOOP) + " |")
    return out


# section 9: (block, plan mW, bench, figure, to mW at tt's 1.8 V)
POWER = [("vco", 4.0, "vco", "power_mw", 1.0),
         ("outbuf", 1.2, "blocks", "power_mw", 1.0),
         ("divider with replica and ldo", 0.8, "divider", "current_ua", 1.8e-3),
         ("pfd and cp with its clamp", 0.6, "pump", "cp_power_uw", 1e-3),
         ("refbuf", 0.1, "blocks", "refbuf_power_mw", 1.0),
         ("bias", 0.25, "bias", "power_mw", 1.0),
         ("vwin", 0.05, "blocks", "vwin_power_mw", 1.0),
         ("logic (flow, tt Liberty)", 0.2, "flow", "power_mw", 1.0)]


def power(run):
    """Datasheet section 9: each block's power at tt from its own bench, and their sum."""
    out = ["| block | plan (mW) | at tt (mW) | bench, figure |", "|---|---|---|---|"]
    total = plan = 0.0
    decks = dict(benches())
    for block, budget, bench, name, scale in POWER:
        if bench not in decks:
            raise RunError(f"bench {bench} is not in signoff/jolt.toml")
        per = figures_of(run, bench, decks[bench]).get(name, {})
        if "tt" not in per:
            raise RunError(f"bench {bench}: {name} not printed at tt")
        mw = per["tt"] * scale
        total, plan = total + mw, plan + budget
        out.append(f"| {block} | {budget:g} | {mw:.3f} | {bench}, {name} |")
    out.append(f"| sum of the block benches | {plan:g} | {total:.3f} | - |")
    return out


def goals(report):
    """README: each goal's figure and verdict from report.json's goals check."""
    check = report.get("checks", {}).get("goals")
    if check is None:
        raise RunError("report.json has no goals check")
    figures = check.get("figures", {})
    out = ["| goal | figure | verdict |", "|---|---|---|"]
    for item in check.get("items", []):
        name = item["name"]
        if name not in figures:
            raise RunError(f"goal {name}: no figure in report.json ({item.get('text', '')[:80]})")
        out.append(f"| {name} | {figures[name]['value']:.4g} | {item['status']}: {item['text']} |")
    for name, fig in figures.items():
        if not any(item["name"] == name for item in check.get("items", [])):
            out.append(f"| {name} | {fig['value']:.4g} | recorded (no bound) |")
    return out


def drawn(run, commit):
    """The drawn cells' runs beside the loop's: DRC, LVS, area, wiring and their rows."""
    out = ["| cell | drc | lvs | area (um^2) | wiring (fF) | row | limit | "
           + " | ".join(CORNERS) + " | state |",
           "|---|---|---|---|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for cell in DRAWN:
        folder = run.parent / cell
        report, states = read_report(folder)
        check_commit(report, commit)
        checks = report["checks"]
        for check in ("drc", "lvs"):
            if check not in checks:
                raise RunError(f"{folder}/report.json has no {check} check")
        figs = report.get("figures", {})
        for key in (f"{cell}.area_um2", f"{cell}.wiring_fF"):
            if key not in figs:
                raise RunError(f"{folder}/report.json has no figure {key}")
        values = read_values(folder)
        for r, _ in rows(cell):
            per = values.get(r["name"], {})
            cells = {c: worst(r, per[c]) for c in CORNERS if c in per}
            shown = [f"{cells[c]:.4g}" if c in cells else "-" for c in CORNERS]
            out.append(f"| {cell} | {checks['drc']['status']} | {checks['lvs']['status']} | "
                       f"{figs[cell + '.area_um2']:.1f} | {figs[cell + '.wiring_fF']:.1f} | "
                       f"{r['name']} | {limit_text(r)} | " + " | ".join(shown)
                       + f" | {row_state(r, cells, states)} |")
    return out


def replace_between(path, tag, lines):
    begin, end = f"<!-- {tag}:begin -->", f"<!-- {tag}:end -->"
    text = path.read_text()
    if text.count(begin) != 1 or text.count(end) != 1:
        raise RunError(f"{path.relative_to(ROOT)} needs one {begin} and one {end}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    path.write_text(head + begin + "\n" + "\n".join(lines) + "\n" + end + tail)


def main(argv):
    if len(argv) not in (2, 3):
        print(USAGE, file=sys.stderr)
        return 2
    run = Path(argv[1])
    commit = argv[2] if len(argv) == 3 else subprocess.run(
        ["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
        check=True).stdout.strip()
    report, states = read_report(run)
    check_commit(report, commit)
    values = read_values(run)
    named = (f"Generated by doc/results.py from `signoff run signoff/jolt.toml` at commit {commit} "
             f"(verdict SIGNOFF {report['verdict']}). From: model (loop model or behavioural "
             "bench), schematic (transistors, schematics with wire loads), extracted (drawn cells).")
    lines, summary = table(run, values, states)
    replace_between(ROOT / "README.md", "results", [named, ""] + lines)
    replace_between(ROOT / "README.md", "loop", loop_table(run))
    replace_between(ROOT / "README.md", "goals", goals(report))
    cells = drawn(run, commit)
    named_cells = (f"Generated by doc/results.py from `signoff run signoff/CELL.toml` for "
                   f"{' and '.join(DRAWN)} at commit {commit}; figures on the extracted layout.")
    replace_between(ROOT / "README.md", "drawn", [named_cells, ""] + cells)
    replace_between(ROOT / "doc" / "datasheet.md", "drawn", [named_cells, ""] + cells)
    sheet = ROOT / "doc" / "datasheet.md"
    replace_between(sheet, "port", [named + " Original: typed in from its published tables.", ""]
                    + port(run))
    replace_between(sheet, "electrical", [named, ""] + electrical(summary))
    replace_between(sheet, "power", [named, ""] + power(run))
    replace_between(sheet, "figures", [named + " Per-band and per-code lists are in the run's logs.", ""]
                    + bench_figures(run))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (RunError, OSError, KeyError, json.JSONDecodeError, subprocess.CalledProcessError) as err:
        print(f"results: {err}", file=sys.stderr)
        sys.exit(1)
