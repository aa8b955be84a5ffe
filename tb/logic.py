# ---------------------------------------------------------------------------------------------
# logic.py: bench logic, jolt_ctrl around real-number block models
# ---------------------------------------------------------------------------------------------
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "logic_params_tt.txt"
CASE_F11 = ROOT / "tests" / "cases" / "logic_params_f11.txt"   # 7 to 9% steps, slow cold
CASE_G18 = ROOT / "tests" / "cases" / "logic_params_g18.txt"   # 1.5 to 2.7% steps

SCALARS = ["fref_hz", "vdd_v", "temp_c", "icp_step_a", "icp_mismatch", "r_ohm", "c1_f", "c2_f",
           "vmid_v", "vfast_v", "vslow_v", "vclamp_v", "settle_us", "div_fmax_hz"]
NBANDS = 32
NPOINTS = 5                                     # vctrl 0.40 0.50 0.75 1.00 1.10 V
TEMPS = (-40.0, 27.0, 100.0)                    # tables every file must hold
COLD = [f"cold_n{n}" for n in range(16, 21)]
ALL = COLD + ["cold_phases", "range_30mhz", "range_70mhz", "range_end_61mhz", "range_end_35mhz", "drift",
              "drift_f11", "phase_step", "ref_lost", "stuck_div", "stuck_latch", "no_lock",
              "n_refused", "registers", "dead_pump", "band_end_hot", "ref_lost_stuck", "reset_search",
              "n_locked", "slow_ramp", "g18_bands_lo", "g18_bands_hi", "fb_jitter"]
OWN_CASE = {"drift_f11": CASE_F11,              # scenarios on their own corner file
            "g18_bands_lo": CASE_G18, "g18_bands_hi": CASE_G18}
MODEL = COLD + ["cold_phases"]
DRIFT = [(n, t0) for n in range(16, 21) for t0 in (-40.0, 100.0)]   # every N, from either end
NO_LOCK_US = 40.0                               # cold start limit in jolt_tb.sv


MISSES = ROOT / "tb" / "misses"                # failing scenarios kept in, with reasons


class BenchError(RuntimeError):
    pass


def read_misses(path=MISSES):
    """{scenario: reason} of the listed misses; a bad line or unknown scenario raises."""
    out = {}
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        scen, _, reason = line.partition(" ")
        if scen not in ALL or len(reason.split()) < 3 or scen in out:
            raise BenchError(f"{path} line {number}: want a known scenario and a reason")
        out[scen] = reason.strip()
    return out


# ---- corner parameter file ----
def read_params(path):
    """Scalars, levels {T: (vlo, vhi)} and bands {T: 32 x 5 Hz} of a corner file."""
    scal, levels, bands = {}, {}, {}
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        f = line.split()
        try:
            if f[0] == "levels" and len(f) == 4:
                levels[float(f[1])] = (float(f[2]), float(f[3]))
            elif f[0] == "band" and len(f) == 3 + NPOINTS:
                code = int(f[2])
                if not 0 <= code < NBANDS:
                    raise ValueError(f"code {code}")
                bands.setdefault(float(f[1]), {})[code] = [float(x) for x in f[3:]]
            elif f[0] in SCALARS and len(f) >= 2:
                scal[f[0]] = float(f[1])
            else:
                raise ValueError("unknown item")
        except ValueError as err:
            raise BenchError(f"{path} line {number}: {err}: {raw!r}") from None
    missing = [k for k in SCALARS if k not in scal]
    if missing:
        raise BenchError(f"{path}: missing {', '.join(missing)}")
    need = set(TEMPS) | {scal["temp_c"]}
    for t in sorted(need | set(levels) | set(bands)):
        if t not in levels:
            raise BenchError(f"{path}: no levels line at {t:g} C")
        if len(bands.get(t, {})) != NBANDS:
            raise BenchError(f"{path}: {len(bands.get(t, {}))} band lines at {t:g} C, not 32")
    for t, table in bands.items():
        for code, f in table.items():
            if min(f) <= 0 or any(a < b for a, b in zip(f, f[1:])):
                raise BenchError(f"{path}: band {code} at {t:g} C does not fall with vctrl")
    return scal, levels, {t: [bands[t][c] for c in range(NBANDS)] for t in bands}


def write_inputs(params, folder):
    """params.dat (scalars in jolt_tb.sv's order) and tables.dat (levels and bands by rising T)."""
    scal, levels, bands = params
    pfile, tfile = folder.resolve() / "params.dat", folder.resolve() / "tables.dat"
    pfile.write_text(" ".join(repr(scal[k]) for k in SCALARS) + "\n")
    rows = [str(len(bands))]
    for t in sorted(bands):
        rows.append(f"{t!r} {levels[t][0]!r} {levels[t][1]!r}")
        rows += [" ".join(repr(x) for x in f) for f in bands[t]]
    tfile.write_text("\n".join(rows) + "\n")
    return pfile, tfile


# ---- simulation ----
def compile_bench(folder):
    srcs = sorted(str(p) for p in (ROOT / "tb").glob("*.sv"))      # timescale first
    srcs += sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    out = folder.resolve() / "jolt_tb.vvp"
    run = subprocess.run(["iverilog", "-g2012", "-s", "jolt_tb", "-o", str(out)] + srcs,
                         cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError("iverilog failed:\n" + run.stderr)
    return out


def parse_run(text, scen):
    """Errors and figures of one scenario's log; a missing or garbled line raises."""
    done = re.findall(rf"^DONE {re.escape(scen)} errors = (\d+)$", text, re.M)
    if len(done) != 1:
        raise BenchError(f"{scen}: no DONE line (the run did not finish)")
    figs = {}
    for line in text.splitlines():
        if line.startswith("FIG "):
            m = re.fullmatch(r"FIG (\w+) = ([-+0-9.eE]+)", line.strip())
            if not m:
                raise BenchError(f"{scen}: cannot parse {line!r}")
            figs[m.group(1)] = float(m.group(2))
    return int(done[0]), figs


def run_scenario(vvp, scen, pfile, tfile, extra=()):
    run = subprocess.run(["vvp", "-n", str(vvp), f"+scen={scen}", f"+params={pfile}",
                          f"+tables={tfile}", *extra], cwd=ROOT, capture_output=True, text=True)
    for line in run.stdout.splitlines():
        if line.startswith("ASSERT"):
            print(line, file=sys.stderr)
    if run.returncode != 0:
        raise BenchError(f"{scen}: vvp exit {run.returncode}\n{run.stdout[-2000:]}{run.stderr}")
    return parse_run(run.stdout, scen)


def worst_lock(figs_by_n):
    """Worst (longest) cold lock time over N."""
    if not figs_by_n:
        raise BenchError("no cold start ran")
    return max(figs_by_n.values())


def figure(name, value):
    print(f"{name} = {value:g}")


def jobs():
    """Simulator processes at once (a count, from JOLT_JOBS)."""
    return max(1, int(os.environ.get("JOLT_JOBS", "2")))


def drift_ramps(vvp, pfile, tfile):
    """The -40 to 100 C ramp and back at every N, from either end; {(n, t0): (errors, figs)}."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs()) as pool:
        futs = {(n, t0): pool.submit(run_scenario, vvp, "drift_model", pfile, tfile,
                                     (f"+drift_n={n}", f"+drift_t0={t0:.1f}"))
                for n, t0 in DRIFT}
        out = {k: f.result() for k, f in futs.items()}
    for (n, t0), (errors, figs) in sorted(out.items()):
        print(f"drift N={n} from {t0:.0f} C: {'pass' if errors == 0 else f'{errors} failed'} {figs}",
              file=sys.stderr)
    return out


# ---- modes ----
def one_scenario(vvp, scen, pfile, tfile):
    if scen in OWN_CASE:
        own = pfile.parent / scen
        own.mkdir(exist_ok=True)
        return run_scenario(vvp, scen, *write_inputs(read_params(OWN_CASE[scen]), own))
    return run_scenario(vvp, scen, pfile, tfile)


def bench(vvp, pfile, tfile, scenarios):
    """Every scenario, side by side; {scen: (errors, figs)} in the given order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs()) as pool:
        futs = {scen: pool.submit(one_scenario, vvp, scen, pfile, tfile) for scen in scenarios}
        results = {scen: futs[scen].result() for scen in scenarios}
    for scen, (errors, figs) in results.items():
        print(f"{scen}: {'pass' if errors == 0 else f'{errors} failed'} {figs}", file=sys.stderr)
    return results


def main(argv):
    ap = argparse.ArgumentParser(description="logic bench")
    ap.add_argument("--params", default=str(CASE))
    ap.add_argument("--model", action="store_true", help="cold starts and drift ramp only")
    args = ap.parse_args(argv)
    params = read_params(args.params)
    base = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    folder = base / "logic_tb"
    folder.mkdir(parents=True, exist_ok=True)
    pfile, tfile = write_inputs(params, folder)
    vvp = compile_bench(folder)
    res = bench(vvp, pfile, tfile, MODEL if args.model else ALL)
    failures = sum(e for e, _ in res.values())
    locks = {s: res[s][1][f"lock_time_n{s[-2:]}_us"] for s in COLD}
    locks["cold_phases"] = res["cold_phases"][1]["cold_phases_worst_us"]
    if args.model:
        for s in COLD:
            figure(f"lock_time_n{s[-2:]}_us", locks[s])
        figure("lock_time_phases_us", locks["cold_phases"])
        figure("lock_time_us", worst_lock(locks))
        ramps = drift_ramps(vvp, pfile, tfile)
        failures += sum(e for e, _ in ramps.values())
        figure("drift_losses", sum(r["drift_losses"] for _, r in ramps.values()))
        figure("drift_steps", sum(r["drift_steps"] for _, r in ramps.values()))
        for (n, t0), (_, r) in sorted(ramps.items()):
            figure(f"drift_steps_n{n}_{'cold' if t0 < 0 else 'hot'}", r["drift_steps"])
        figure("drift_pe_max_ns", max(r["drift_pe_max_ns"] for _, r in ramps.values()))
        figure("logic_assertions_failed", failures)
        return 0
    flagged = all(res[s][0] == 0 and res[s][1].get("range_flag") == 1
                  for s in ("range_30mhz", "range_70mhz"))
    misses = read_misses()
    for scen, reason in misses.items():
        print(f"listed miss {scen}: {'still fails' if res[scen][0] else 'PASSES: take it off tb/misses'}"
              f" ({reason})", file=sys.stderr)
    # a listed miss counts only if it passes (the list is stale); every other failure counts
    failures = sum(e for s, (e, _) in res.items() if s not in misses)
    failures += sum(1 for s in misses if res[s][0] == 0)
    figure("failures", failures)
    figure("listed_misses", sum(1 for s in misses if res[s][0]))
    figure("scenarios", len(res))
    figure("range_fail_flagged", int(flagged))
    figure("lock_time_us", worst_lock(locks))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, OSError) as err:
        print(f"logic bench failed: {err}", file=sys.stderr)
        sys.exit(1)
