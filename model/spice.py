# ---------------------------------------------------------------------------------------------
# spice.py: runs the benches' decks in ngspice
# ---------------------------------------------------------------------------------------------
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import runlog

ROOT = Path(__file__).resolve().parent.parent
PARENTS = {"divider": ROOT / "spice" / "divider.spice", "pll": ROOT / "spice" / "jolt_pll.spice"}
SCHEMATICS = ROOT / "spice"              # leaf schematics, spice/CELL.spice

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"

# CPU priority: the loop bench is the sign-off's longest path
NICE = 10                # short benches yield the core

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


def schematic_lines(netlist, cells):
    """.include lines of named leaf schematics, for cells that the netlist does not hold."""
    if not cells:
        return []
    try:
        text = Path(netlist).read_text().lower()
    except OSError as e:
        raise SimError(f"netlist: {e}") from None
    out = []
    for cell in cells:
        path = SCHEMATICS / f"{cell}.spice"
        if not path.is_file():
            raise SimError(f"schematic {path} not found")
        if re.search(rf"^\s*\.subckt\s+{re.escape(cell.lower())}\s", text, re.MULTILINE):
            raise SimError(f"{cell} is in the netlist already: include it once")
        out.append(f".include {path}")
    return out


def run(corner, name, body, parents=(), want=(), may_fail=(), schematics=()):
    """Run one deck and return {measure: value}.

    body: the deck's own lines (sources, instances, analyses, .meas), without .end.
    parents: keys of PARENTS to include after the leaf cells.
    schematics: leaf cells taken from spice/CELL.spice, beside the netlist's listed cells.
    want: measures that must be present; each failed .meas raises unless listed in may_fail.
    """
    work = corner.dir / name
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    lines = [f"* {name} at {corner.name} (written by model/spice.py)",
             f".include {corner.header}", f".include {corner.netlist}"]
    lines += schematic_lines(corner.netlist, schematics)
    lines += [f".include {PARENTS[p]}" for p in parents]
    lines += [body.rstrip(), ".end", ""]
    deck = work / f"{name}.cir"
    deck.write_text("\n".join(lines))
    t0 = time.monotonic()
    proc = subprocess.run(["nice", "-n", str(NICE), "ngspice", "-b", deck.name], cwd=work,
                          capture_output=True, text=True)
    wall = time.monotonic() - t0
    with open(corner.dir / "run_times.txt", "a") as f:      # wall time a deck
        f.write(f"{name} {wall:.1f}\n")
    print(f"[spice] {name}: {wall:.1f} s", file=sys.stderr, flush=True)
    log = proc.stdout + proc.stderr
    (work / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        raise SimError(f"{name}: ngspice exit {proc.returncode}; see {work / (name + '.log')}")
    try:                                                     # stepping and timestep failures
        runlog.check_text(log, str(work / f"{name}.log"))
    except runlog.RunLogError as e:
        raise SimError(f"{name}: {e}") from None
    for bad in ("Error:", "Error on line", "fatal", "singular matrix", "Timestep too small",
                "could not find a valid modelname", "unknown subckt", "Unable to find definition",
                "IC on non-existent node"):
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


# where Newton fails, source stepping: true gmin stepping took 2 to 3 times as long
STEPPING = ".options gminsteps=0"


def op_text(circuit):
    """The circuit at its sources' values: operating point to op.txt."""
    return circuit.rstrip() + f"\n{STEPPING}\n.control\nop\nprint all > op.txt\nquit\n.endc"


def nodeset_lines(path):
    """.nodeset lines from an operating point written by 'print all': node voltages only."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise ValueError(f"operating point: {e}") from None
    out = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, eq, value = line.partition(" = ")
        name = name.strip()
        if not eq or not name or " " in name:
            raise ValueError(f"operating point, line {number}: not 'name = value': {line!r}")
        try:
            v = float(value)
        except ValueError:
            raise ValueError(f"operating point, line {number}: not a number: {value!r}") from None
        if not math.isfinite(v):
            raise ValueError(f"operating point, line {number}: not finite")
        if "#" in name:                      # branch currents, devices' inner nodes
            continue
        out.append(f".nodeset v({name})={v:.12g}")
    if not out:
        raise ValueError(f"operating point {path}: no node voltages")
    return out


def run_sweep(c, name, circuit, analysis, want=(), schematics=()):
    """A .dc sweep started from the circuit's own operating point (.nodeset at every point).

    In the kit's HSPICE mode each .dc point restarts from nothing, and the bias block's loop
    needs gmin stepping there (about 4 s a point); from the nodesets Newton mostly converges
    directly."""
    run(c, f"{name}_op", op_text(circuit), schematics=schematics)
    ns = nodeset_lines(c.dir / f"{name}_op" / "op.txt")
    return run(c, name, "\n".join([circuit.rstrip()] + ns + [STEPPING, analysis]), want=want,
               schematics=schematics)


def read_wrdata(path):
    """Columns of an ngspice wrdata file (x1 y1 x2 y2 ...) as lists of floats, one list a column."""
    rows = [list(map(float, l.split())) for l in Path(path).read_text().splitlines() if l.strip()]
    if not rows:
        raise SimError(f"{path}: no data")
    return [list(c) for c in zip(*rows)]


def figure(name, value):
    """Print one figure for signoff as 'name = number'."""
    print(f"{name} = {value:.6g}", flush=True)
