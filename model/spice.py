"""Run the project's ngspice decks inside signoff's command benches.

A command bench is started by signoff with the corner in its environment:
SIGNOFF_HEADER (the corner's models, temperature and .param vdd), SIGNOFF_NETLIST (the listed leaf
cells), SIGNOFF_DIR (the run folder), SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP.  Every deck that
a bench writes goes through run(): it includes the header and the cells, adds the parents
(spice/divider.spice, spice/jolt_pll.spice) when asked, runs ngspice in batch mode with one thread,
and returns the measures.  A failed .meas, an ngspice error or a missing value raises SimError,
so the bench exits non-zero: a figure is never a default.

Decks run in parallel processes, each with one ngspice thread; the pool is sized by a count
(JOLT_JOBS, default the number of cores), never by time.
"""
import concurrent.futures
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARENTS = {"divider": ROOT / "spice" / "divider.spice", "pll": ROOT / "spice" / "jolt_pll.spice"}

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"

_MEAS = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\b")
_FAILED = re.compile(r"^\s*\.?meas\S*\s+\S+\s+(\S+)\s.*failed!", re.IGNORECASE)


class SimError(RuntimeError):
    """A simulation that did not give every figure it was asked for."""


class Corner:
    """The corner signoff gave this bench (from the environment)."""

    def __init__(self):
        env = os.environ
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                               "SIGNOFF_TEMP", "SIGNOFF_CORNER") if not env.get(k)]
        if missing:
            raise SimError("not started by signoff: missing " + ", ".join(missing))
        self.header = Path(env["SIGNOFF_HEADER"])
        self.netlist = Path(env["SIGNOFF_NETLIST"])
        self.dir = Path(env["SIGNOFF_DIR"])
        self.name = env["SIGNOFF_CORNER"]
        self.vdd = float(env["SIGNOFF_VDD"])
        self.temp = float(env["SIGNOFF_TEMP"])
        self.process = env.get("SIGNOFF_PROCESS", "tt")


def jobs():
    """How many ngspice processes run at once (a count, from JOLT_JOBS or the cores)."""
    return max(1, int(os.environ.get("JOLT_JOBS", os.cpu_count() or 1)))


def run(corner, name, body, parents=(), want=(), may_fail=()):
    """Run one deck and return {measure: value}.

    body: the deck's own lines (sources, instances, analyses, .meas), without .end.
    parents: keys of PARENTS to include after the leaf cells.
    want: measures that must be present; each failed .meas raises unless listed in may_fail.
    """
    work = corner.dir / name
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    lines = [f"* {name} at {corner.name} (written by model/spice.py)",
             f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {PARENTS[p]}" for p in parents]
    lines += [body.rstrip(), ".end", ""]
    deck = work / f"{name}.cir"
    deck.write_text("\n".join(lines))
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (work / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        raise SimError(f"{name}: ngspice exit {proc.returncode}; see {work / (name + '.log')}")
    for bad in ("Error:", "Error on line", "fatal", "singular matrix", "Timestep too small",
                "could not find a valid modelname", "unknown subckt", "Unable to find definition"):
        if bad.lower() in log.lower():
            raise SimError(f"{name}: ngspice said '{bad}'; see {work / (name + '.log')}")
    values, failed = {}, set()
    for line in log.splitlines():
        m = _FAILED.match(line)
        if m:
            failed.add(m.group(1).lower())
            continue
        m = _MEAS.match(line)
        if m:
            values[m.group(1).lower()] = float(m.group(2))
    bad = sorted(failed - {f.lower() for f in may_fail})
    if bad:
        raise SimError(f"{name}: failed measures {bad}; see {work / (name + '.log')}")
    absent = [w for w in want if w.lower() not in values]
    if absent:
        raise SimError(f"{name}: measures {absent} not printed; see {work / (name + '.log')}")
    return values


def run_many(corner, decks):
    """Run [(name, body, kwargs)] in parallel processes; returns {name: values} or raises."""
    out = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs()) as pool:
        futs = {pool.submit(run, corner, n, b, **kw): n for n, b, kw in decks}
        for fut in concurrent.futures.as_completed(futs):
            out[futs[fut]] = fut.result()
    return out


def read_wrdata(path):
    """Columns of an ngspice wrdata file (x1 y1 x2 y2 ...) as lists of floats, one list a column."""
    rows = [list(map(float, l.split())) for l in Path(path).read_text().splitlines() if l.strip()]
    if not rows:
        raise SimError(f"{path}: no data")
    return [list(c) for c in zip(*rows)]


def figure(name, value):
    """Print one figure for signoff as 'name = number'."""
    print(f"{name} = {value:.6g}", flush=True)
