# ---------------------------------------------------------------------------------------------
# head.py: drawn divider head's speed over the clamp frequency
# ---------------------------------------------------------------------------------------------
import concurrent.futures
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import divider  # noqa: E402
import spice  # noqa: E402

# head from the netlist (drawn once extracted); the rest from their schematics
SCHEMATICS = ("div_tail", "lvlup", "replica", "ldo", "bias", "vco")
N_HEAD = (17, 19, 20)                        # cell 1 swallows at full rate with p0 set
START = 1.2                                  # the row's bound, tried first
UP = (1.4, 1.6, 1.8, 2.0)                    # upward to the first miss
DOWN = (1.0, 0.8, 0.6, 0.4)                  # downward to the first pass, when 1.2 misses
HALVINGS = 2                                 # 0.2 grid halved twice
RESOLUTION = 0.05                            # ratio units, between grid's pass and miss


def log(msg):
    print(f"[head] {msg}", file=sys.stderr, flush=True)


# ---- search ---------------------------------------------------------------------------------

def highest_ratio(counts, start=START, up=UP, down=DOWN, halvings=HALVINGS):
    """Highest ratio at which counts(ratio) holds: start, grid to the first change, bisection.

    Returns (ratio, tried) with tried as [(ratio, ok)] in order; 0.0 when no ratio counts, and
    the top of the grid when every ratio counts."""
    grid_up = [start] + list(up)
    if any(b <= a for a, b in zip(grid_up, grid_up[1:])):
        raise ValueError("upward grid must rise from the start")
    grid_down = [start] + list(down)
    if any(b >= a for a, b in zip(grid_down, grid_down[1:])):
        raise ValueError("downward grid must fall from the start")
    if halvings < 0:
        raise ValueError("halvings must not be negative")
    tried = []

    def ok(r):
        v = counts(r)
        if not isinstance(v, bool):
            raise ValueError(f"count at {r} gave {v!r}, not a pass or a miss")
        tried.append((r, v))
        return v

    lo = hi = None
    if ok(start):
        lo = start
        for r in up:
            if not ok(r):
                hi = r
                break
            lo = r
    else:
        hi = start
        for r in down:
            if ok(r):
                lo = r
                break
            hi = r
    if lo is None:
        return 0.0, tried
    if hi is None:
        return lo, tried
    for _ in range(halvings):
        mid = round(0.5 * (lo + hi), 6)
        if ok(mid):
            lo = mid
        else:
            hi = mid
    return lo, tried


def clamp_ratio(highest):
    """The row's figure: the lowest over N of each N's highest ratio ({n: ratio})."""
    if not highest:
        raise ValueError("no ratio found")
    for n, r in highest.items():
        if not isinstance(r, (int, float)) or r != r or r < 0:
            raise ValueError(f"N = {n}: ratio {r!r}")
    return min(highest.values())


# ---- bench ----------------------------------------------------------------------------------

def main():
    c = spice.Corner()
    log(f"corner {c.name} vdd {c.vdd} temp {c.temp}; search resolution {RESOLUTION} in ratio")
    vrep0, fclamp = divider.rail_and_clamp(c, SCHEMATICS)
    ic_at = divider.rail_start(c, vrep0, SCHEMATICS)
    gate = threading.BoundedSemaphore(min(2, spice.jobs()))      # counting decks at once

    def counts(n, ratio):
        f = ratio * fclamp
        name, body, kw = divider.count_decks(c, [f], ic_at, n, SCHEMATICS)[0]
        with gate:
            res = spice.run(c, name, body, **kw)
        ok = divider.judge_counts(c, {name: res}, [f], n)[f][0]
        log(f"N = {n} at {ratio:.3f} x fclamp: {'ok' if ok else 'miss'}")
        return ok

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(N_HEAD)) as pool:
        found = {n: pool.submit(highest_ratio, lambda r, n=n: counts(n, r)) for n in N_HEAD}
        searched = {n: found[n].result() for n in N_HEAD}
    highest = {n: searched[n][0] for n in N_HEAD}

    figure = clamp_ratio(highest)
    for n in N_HEAD:
        r, tried = searched[n]
        note = ""
        if all(ok for _, ok in tried):
            note = " (the grid's top: at least this)"
        elif r == 0.0:
            note = f" (nothing counts down to {DOWN[-1]})"
        log(f"N = {n}: highest {r:.3f} x fclamp = {r * fclamp / 1e9:.3f} GHz{note}")
    log(f"clamp_ratio {figure:.3f} (resolution {RESOLUTION}), fclamp {fclamp / 1e9:.3f} GHz")
    spice.figure("clamp_ratio", figure)
    spice.figure("fclamp_ghz", fclamp / 1e9)
    for n in N_HEAD:
        spice.figure(f"fhigh_n{n}_ghz", highest[n] * fclamp / 1e9)


if __name__ == "__main__":
    main()
