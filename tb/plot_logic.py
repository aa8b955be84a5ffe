# ---------------------------------------------------------------------------------------------
# plot_logic.py: cold lock and drift ramp of the logic bench, as PNG
# ---------------------------------------------------------------------------------------------
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logic  # noqa: E402

OUT = Path(__file__).resolve().parent / "plots"
STATES = ["idle", "start", "search", "range", "acquire", "lock wait", "locked", "fail"]


def trace(vvp, scen, pfile, tfile, folder):
    path = folder / f"{scen}.trace"
    run = subprocess.run(["vvp", "-n", str(vvp), f"+scen={scen}", f"+params={pfile}",
                          f"+tables={tfile}", f"+trace={path}"], cwd=logic.ROOT,
                         capture_output=True, text=True)
    errors, _ = logic.parse_run(run.stdout, scen)
    if run.returncode != 0 or errors:
        raise logic.BenchError(f"{scen}: {errors} failed\n{run.stdout[-1500:]}")
    rows = [[float(x) for x in line.split()] for line in path.read_text().splitlines()]
    return [list(col) for col in zip(*rows)]


def main():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=logic.ROOT,
                            capture_output=True, text=True).stdout.strip()
    folder = Path(tempfile.mkdtemp(prefix="logic_plot_"))
    pfile, tfile = logic.write_inputs(logic.read_params(logic.CASE), folder)
    vvp = logic.compile_bench(folder)
    OUT.mkdir(exist_ok=True)
    note = f"bench logic, tests/cases/logic_params_tt.txt (hand-written), commit {commit}"

    # cold start, N = 20
    t, v, b, s, _, lk = trace(vvp, "cold_n20", pfile, tfile, folder)
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 5.2), sharex=True)
    ax[0].plot(t, v, lw=0.8)
    ax[0].set_ylabel("vctrl (V)")
    ax[0].set_ylim(0.3, 1.85)
    ax[1].step(t, b, where="post", lw=0.8)
    ax[1].set_ylabel("band")
    ax[2].step(t, s, where="post", lw=0.8)
    ax[2].set_yticks(range(8), STATES, fontsize=7)
    ax[2].set_xlabel("time from reset (us)")
    ax[0].set_title(f"Cold start to lock, N = 20 (1.0 GHz)\n{note}", fontsize=8)
    for a in ax:
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(OUT / "logic_cold_n20.png", dpi=80)

    # drift ramp -40 -> 100 -> -40 C, N = 20
    t, v, b, s, temp, lk = trace(vvp, "drift", pfile, tfile, folder)
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 5.2), sharex=True)
    ax[0].plot(t, temp, lw=0.8)
    ax[0].set_ylabel("temperature (C)")
    ax[1].plot(t, v, lw=0.6)
    ax[1].axhline(0.5, color="gray", lw=0.6, ls="--")
    ax[1].axhline(1.0, color="gray", lw=0.6, ls="--")
    ax[1].set_ylabel("vctrl (V)")
    ax[1].set_ylim(0.3, 1.2)
    ax[2].step(t, b, where="post", lw=0.8, label="band")
    ax[2].set_ylabel("band")
    ax[2].set_xlabel("time from reset (us)")
    ax[0].set_title(f"Drift ramp at 1 C/us, N = 20, locked throughout\n{note}", fontsize=8)
    for a in ax:
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(OUT / "logic_drift.png", dpi=80)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (logic.BenchError, OSError) as err:
        print(f"plot failed: {err}", file=sys.stderr)
        sys.exit(1)
