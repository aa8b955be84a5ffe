# ---------------------------------------------------------------------------------------------
# loop_start.py: the whole loop's start at every divide ratio
# ---------------------------------------------------------------------------------------------
import concurrent.futures
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_bench as lb  # noqa: E402
import model_bench as mb  # noqa: E402
import spice  # noqa: E402

NS = range(16, 21)         # divide ratios of the specification
T_START = 3e-9             # first nanoseconds after the operating point
STEP_CAP = 20000           # time steps at most a run
V_START = 0.75             # vctrl at vmid, as the search holds it
_TEND = re.compile(r"^start_tend\s*=\s*(\S+)\s*$", re.M)


def band_for(guess, n):
    """The slowest band at or above n x fref at vmid (the search's pick), by the probes' law."""
    ok = [c for c, f in guess.items() if f >= n * lb.FREF]
    if not ok:
        raise spice.SimError(f"no band reaches {n * lb.FREF / 1e9:.2f} GHz at vmid")
    return max(ok)


def start_deck(code, n, start):
    """The loop from its DC point, reference low, for T_START at divide ratio n on band code."""
    rec = [".control", f"stop after {STEP_CAP}", "run", "let start_tend = time[length(time) - 1]",
           "print start_tend", "quit", ".endc"]
    body, _ = lb.pll_deck(code, 0, V_START, None, T_START, rec, None, start=start, n=n)
    return body


def started(log):
    """1 when the log shows the transient's end at T_START, else 0; a garbled log raises."""
    m = _TEND.search(log)
    if not m:
        raise spice.SimError("start: no start_tend in the log")
    tend = float(m.group(1))
    return int(tend >= T_START * (1 - 1e-6))


def one(corner, code, n, start):
    name = f"start_n{n}"
    try:
        spice.run(corner, name, start_deck(code, n, start), parents=("divider", "pll"),
                  want=["start_tend"])
        ok = started((corner.dir / name / f"{name}.log").read_text())
        why = "" if ok else f"stopped before {T_START * 1e9:.0f} ns ({STEP_CAP} steps)"
    except spice.SimError as e:
        ok, why = 0, str(e)
    return ok, why


def main():
    corner = spice.Corner()
    probes = {c: mb.tune(corner, c, [0.75], None, f"probe_b{c:02d}", mb.PROBE_WINDOW)[0][1]
              for c in mb.PROBES}
    guess = mb.probe_law(probes)
    start = lb.start_ic(corner.netlist, lb.bias_ng(corner))
    bands = {n: band_for(guess, n) for n in NS}
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.jobs()) as pool:
        res = {n: pool.submit(one, corner, bands[n], n, start) for n in NS}
        res = {n: f.result() for n, f in res.items()}
    for n in NS:
        ok, why = res[n]
        print(f"start: N {n} on band {bands[n]}: " + ("operating point and first "
              f"{T_START * 1e9:.0f} ns" if ok else f"no start: {why}"), file=sys.stderr)
        spice.figure(f"start_ok_n{n}", ok)
    spice.figure("start_ok", min(ok for ok, _ in res.values()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, RuntimeError, ValueError, OSError) as err:
        print(f"loop_start bench failed: {err}", file=sys.stderr)
        sys.exit(1)
