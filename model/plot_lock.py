"""Plot the lock transient (vctrl against time) of a loop run: python3 model/plot_lock.py RUNDIR PNG.

RUNDIR is the loop bench's run folder at one corner (it holds lock_vctrl.csv, written by
model/jolt.py); the title names the corner and the commit the plot was made from.
"""
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(rundir, png):
    rundir = Path(rundir)
    d = np.loadtxt(rundir / "lock_vctrl.csv", delimiter=",", skiprows=1)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "uncommitted"
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.plot(d[:, 0] * 1e6, d[:, 1], lw=1)
    ax.axvspan(d[-1, 0] * 1e6 - 0.8, d[-1, 0] * 1e6, color="0.9", label="judged window (40 ref cycles)")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("vctrl (V)")
    ax.set_title(f"Lock transient, bench loop, corner {rundir.name}, commit {commit}", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
