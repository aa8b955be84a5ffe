# ---------------------------------------------------------------------------------------------
# crossings.py: doc/crossings.md's tables from the crossing runs
# ---------------------------------------------------------------------------------------------
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
USAGE = "usage: python3 doc/crossings.py RUN_FOLDER   (RUN_FOLDER: build/crossings, from make crossings)"
CROSSINGS = ["x1", "x2"]
SIGNOFF = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]

# bench by configuration, in make crossings' order
RUNS = [("crossings", "bias"), ("crossings", "blocks"), ("crossings", "lpf"), ("crossings", "pump"),
        ("crossings", "hold"), ("crossings", "divider_direct"), ("crossings_replica", "ring"),
        ("crossings", "divider"), ("crossings", "vco"), ("crossings_div_head", "head")]
BASE = {"crossings": "jolt", "crossings_replica": "replica", "crossings_div_head": "div_head"}

# signoff sim's row line: "row NAME, STATUS: TEXT"
ROW = re.compile(r"^row ([\w.+-]+), (met|missed|measured|not measured)( on the schematic)?: (.*)$")
# its TEXT when measured: "VALUE [UNIT] (LIMITS) at WHERE[; spread]"
MEASURED = re.compile(r"^(\S+)(?: (\S+))? \(([^)]*)\) at (\S+)(?: [^;]*)?(?:;.*)?$")
# a command bench's figure line, a deck's .meas line
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+|nan|inf)$")
MEAS = re.compile(r"^([a-z][a-z0-9_]*)\s+=\s+([-+0-9.eE]+)(\s+(at|from)=.*)?$")
PER_ITEM = re.compile(r"_(b|c)\d\d$")      # per-band and per-code lists
BEGIN, END = "<!-- crossings:begin -->", "<!-- crossings:end -->"


class RunError(RuntimeError):
    """An output that cannot give the table."""


def number(word, where):
    try:
        return float(word)
    except ValueError:
        raise RunError(f"{where}: {word!r} is not a number") from None


def row_lines(log, corner):
    """{row: (status, value or None, unit, limits, text)} from one run's printed row lines."""
    if not log.is_file():
        raise RunError(f"{log} is missing: the run did not happen")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        if not line.startswith("row "):
            continue
        m = ROW.match(line)
        if not m:
            raise RunError(f"{log}: row line not understood: {line!r}")
        name, status, text = m.group(1), m.group(2), m.group(4)
        if status == "not measured":
            found[name] = (status, None, "", "", text)
            continue
        v = MEASURED.match(text)
        if not v:
            raise RunError(f"{log}: row {name}: figure not understood: {text!r}")
        if v.group(4) != corner:
            raise RunError(f"{log}: row {name} measured at {v.group(4)}, not at {corner}")
        found[name] = (status, number(v.group(1), f"{log} row {name}"), v.group(2) or "", v.group(3), text)
    if not found:
        raise RunError(f"{log} holds no row line: the run did not finish")
    return found


def values_at(run_dir, corner):
    """{row: [value]} at this corner from spec/values.csv."""
    path = run_dir / "spec" / "values.csv"
    if not path.is_file():
        raise RunError(f"{path} is missing: the run did not finish")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != "row,where,value,unit,netlist":
        raise RunError(f"{path}: not signoff's values table")
    values = {}
    for n, line in enumerate(lines[1:], 2):
        parts = line.split(",")
        if len(parts) != 5:
            raise RunError(f"{path} line {n}: {line!r}")
        if parts[1].split()[0] != corner:
            raise RunError(f"{path} line {n}: corner {parts[1]!r}, not {corner}")
        values.setdefault(parts[0], []).append(number(parts[2], f"{path} line {n}"))
    return values


def read_run(folder, bench, corner):
    """One bench at one crossing: its row lines, each measured figure also in values.csv."""
    rows = row_lines(folder / f"{bench}.{corner}.log", corner)
    measured = {n: r for n, r in rows.items() if r[1] is not None}
    if measured:
        values = values_at(folder / f"{bench}.{corner}", corner)
        for name, r in measured.items():
            near = [v for v in values.get(name, []) if math.isclose(v, r[1], rel_tol=1e-6, abs_tol=1e-12)
                    or math.isnan(v) and math.isnan(r[1])]
            if not near:
                raise RunError(f"{bench} at {corner}: row {name} printed {r[1]:g}, "
                               f"values.csv holds {values.get(name, 'nothing')}")
    return rows


def bench_figures(folder, bench, corner):
    """{figure: value} as the bench printed them (per-band and per-code lists left out)."""
    where = folder / f"{bench}.{corner}" / "spec" / bench / corner
    figs = {}
    for log, pattern in ((where / "command.log", FIGURE), (where / "post.log", FIGURE), (where / "run.log", MEAS)):
        if log.is_file():
            for line in log.read_text(errors="replace").splitlines():
                m = pattern.match(line.strip())
                if m and not PER_ITEM.search(m.group(1)):
                    figs[m.group(1)] = float(m.group(2))
    return figs


def signoff_ranges(readme):
    """{row: [values over the five corners]} and the run's commit, from README's results tables."""
    text = readme.read_text()
    commit = re.search(r"at commit (\w+)", text)
    ranges = {}
    for block in ("results", "drawn"):
        part = re.search(rf"<!-- {block}:begin -->(.*?)<!-- {block}:end -->", text, re.S)
        if not part:
            raise RunError(f"{readme}: no {block} table")
        header = None
        for line in part.group(1).splitlines():
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            if not line.startswith("|") or set(cells[0]) <= set("-"):
                continue
            if header is None:
                header = cells
                if not set(SIGNOFF) <= set(header) or "row" not in header:
                    raise RunError(f"{readme}: {block} table lacks the columns row and {SIGNOFF}")
                continue
            got = dict(zip(header, cells))
            name = got["row"].removesuffix(" (own)")
            ranges[name] = [number(got[c], f"{readme} row {name} {c}") for c in SIGNOFF
                            if got.get(c, "") not in ("", "-")]
    if not commit:
        raise RunError(f"{readme}: the results tables name no commit")
    return ranges, commit.group(1)


def limit_text(entry):
    """A row's bounds as '>= 45 and <= 55', or 'recorded'."""
    parts = [f"{sign} {entry[key]:g}" for key, sign in (("min", ">="), ("max", "<=")) if key in entry]
    return " and ".join(parts) or "recorded"


def signoff_figures(datasheet):
    """{bench: {figure: [values over the five corners]}} from the datasheet's section 4.2."""
    part = re.search(r"<!-- figures:begin -->(.*?)<!-- figures:end -->", datasheet.read_text(), re.S)
    if not part:
        raise RunError(f"{datasheet}: no figures by bench")
    figures, bench, header = {}, None, None
    for line in part.group(1).splitlines():
        m = re.match(r"^#### bench (\w+)", line)
        if m:
            bench, header = m.group(1), None
            figures[bench] = {}
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if bench is None or not line.startswith("|") or set(cells[0]) <= set("-"):
            continue
        if header is None:
            header = cells
            if header[1:] != SIGNOFF:
                raise RunError(f"{datasheet}: bench {bench}'s table has columns {header}")
            continue
        figures[bench][cells[0]] = [number(c, f"{datasheet} {bench}.{cells[0]}") for c in cells[1:]
                                    if c not in ("", "-")]
    return figures


def span(values):
    """'least to greatest' of the sign-off corners."""
    if not values:
        return "-"
    lo, hi = min(values), max(values)
    return f"{lo:.4g}" if lo == hi else f"{lo:.4g} to {hi:.4g}"


def spec_rows(config):
    """{row: spec entry} of the configuration the crossing run includes."""
    base = BASE[config]
    found = {}
    for name in (f"signoff/{base}.limits.toml", f"signoff/{base}.toml"):
        for r in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            found[r["name"]] = r
    return found


def verdict(per, stretch=False):
    """Row's state at the crossings: per = {corner: status}."""
    missed = [c.upper() for c in CROSSINGS if per.get(c) == "missed"]
    blank = [c.upper() for c in CROSSINGS if per.get(c) in (None, "not measured")]
    words = []
    if missed:
        words.append("misses at " + " and ".join(missed))
    if blank:
        words.append("no figure at " + " and ".join(blank))
    if not words:
        words.append("recorded" if all(per[c] == "measured" for c in CROSSINGS) else "met")
    return ", ".join(words) + (" (stretch)" if stretch and (missed or not blank) else "")


def group(names):
    """Rows on one figure at one corner each (direct_delay_tt ...) shown as one: direct_delay_*."""
    if len(names) == 1:
        return names[0]
    stem = names[0]
    while stem and not all(n.startswith(stem) for n in names):
        stem = stem[:-1]
    return stem + "*"


def tables(folder, readme=ROOT / "README.md", datasheet=ROOT / "doc" / "datasheet.md"):
    """The generated part of doc/crossings.md, and the runs with a row not measured."""
    ranges, signoff_commit = signoff_ranges(readme)
    signed_figures = signoff_figures(datasheet)
    commit_file = folder / "commit.txt"
    if not commit_file.is_file():
        raise RunError(f"{commit_file} is missing: not make crossings' folder")
    commit = commit_file.read_text().strip()
    rows_out = ["| bench | row | limit | unit | sign-off, five corners | X1 | X2 | at a crossing |",
                "|---|---|---|---|---|---|---|---|"]
    figs_out = ["| bench | figure | sign-off, five corners | X1 | X2 |", "|---|---|---|---|---|"]
    blank = []
    for config, bench in RUNS:
        runs = {c: read_run(folder, bench, c) for c in CROSSINGS}
        entries = spec_rows(config)
        names = list(dict.fromkeys(n for c in CROSSINGS for n in runs[c]))
        by_figure = {}
        for name in names:
            if name not in entries:
                raise RunError(f"bench {bench}: row {name} is not in {BASE[config]}'s configuration")
            by_figure.setdefault(entries[name]["figure"], []).append(name)
        for figure, same in by_figure.items():
            first = [runs[c].get(same[0]) for c in CROSSINGS]
            unit = next((r[2] for r in first if r and r[2]), entries[same[0]].get("unit", ""))
            shown = [f"{r[1]:.4g}" if r and r[1] is not None else "no figure" for r in first]
            per = {c: (runs[c].get(same[0]) or ("not measured",))[0] for c in CROSSINGS}
            if any(per[c] == "not measured" for c in CROSSINGS):
                blank.append(f"{bench}: {same[0]}")
            stretch = all(entries[n].get("stretch") for n in same)
            signed = [v for n in same for v in ranges.get(n, [])]
            rows_out.append(f"| {bench} | {group(same)} | {limit_text(entries[same[0]])} | {unit} | "
                            f"{span(signed)} | {shown[0]} | {shown[1]} | {verdict(per, stretch)} |")
        figs = {c: bench_figures(folder, bench, c) for c in CROSSINGS}
        for name in dict.fromkeys(n for c in CROSSINGS for n in figs[c]):
            shown = [f"{figs[c][name]:.4g}" if name in figs[c] else "-" for c in CROSSINGS]
            signed = signed_figures.get(bench, {}).get(name, [])
            figs_out.append(f"| {bench} | {name} | {span(signed)} | {shown[0]} | {shown[1]} |")
    head = [f"Generated by doc/crossings.py from `make crossings` at commit {commit} (build/crossings); "
            f"the sign-off range is from README.md's results tables and doc/datasheet.md section 4.2 "
            f"(sign-off run at commit {signoff_commit}).", ""]
    return head + rows_out + ["", "Every figure each bench printed at the crossings (per-band and per-code "
                              "lists left out); a drawn cell's bench has no sign-off range here:", ""] + figs_out, blank


def write(doc, lines):
    text = doc.read_text()
    if BEGIN not in text or END not in text:
        raise RunError(f"{doc} lacks the markers {BEGIN} and {END}")
    start, rest = text.split(BEGIN, 1)
    doc.write_text(start + BEGIN + "\n" + "\n".join(lines) + "\n" + END + rest.split(END, 1)[1])


def main(argv):
    if len(argv) != 2:
        sys.exit(USAGE)
    try:
        lines, blank = tables(Path(argv[1]))
        write(ROOT / "doc" / "crossings.md", lines)
    except RunError as e:
        sys.exit(f"crossings.py: {e}")
    print(f"wrote doc/crossings.md from {argv[1]}")
    if blank:
        sys.exit("crossings.py: rows with no figure at a crossing: " + "; ".join(blank))


if __name__ == "__main__":
    main(sys.argv)
