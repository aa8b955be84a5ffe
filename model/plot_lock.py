# ---------------------------------------------------------------------------------------------
# plot_lock.py: lock transient and phase step of a loop run
# ---------------------------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(rundir, png):
    rundir = Path(rundir)
    run = json.loads((rundir / "lock_run.json").read_text())
    vc = np.loadtxt(rundir / "lock_vctrl.csv", delimiter=",", skiprows=1)
    st = np.loadtxt(rundir / "lock_step.csv", delimiter=",", skiprows=1)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=100)
    # vctrl
    a1.plot(vc[:, 0] * 1e6, vc[:, 1] * 1e3, lw=0.8)
    a1.axvspan(run["window_from_s"] * 1e6, vc[-1, 0] * 1e6, color="0.9", label="judged window")
    a1.set_xlabel("time (us)")
    a1.set_ylabel("vctrl (mV)")
    a1.grid(True, lw=0.3)
    a1.legend(fontsize=8)
    # phase step
    a2.plot(st[:, 0], st[:, 1] * 1e12, ".", ms=3, label="transistors, about settled value")
    a2.plot(st[:, 0], st[:, 2] * 1e12, lw=1, label="model")
    a2.axhline(0, color="0.5", lw=0.5)
    a2.set_xlabel("reference cycle after the step")
    a2.set_ylabel("fb - ref (ps)")
    a2.grid(True, lw=0.3)
    a2.legend(fontsize=8)
    a2.set_title(f"step {run['step_ps']:.0f} ps, model error {run['model_error_pct']:.1f}%, "
                 f"static offset {run['offset_ps']:.1f} ps", fontsize=8)
    fig.suptitle(f"Lock from a 0.5 ns step: bench loop, corner {run['corner']}, "
                 f"commit {run['commit']}", fontsize=9)
    fig.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
