# --------------------------------------------------------------------------------------------
# plot_tuning: VCO tuning curves of every band
# --------------------------------------------------------------------------------------------
import csv
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(src, dst):
    bands = defaultdict(list)
    with open(src, newline="") as fh:
        for row in csv.DictReader(fh):
            bands[int(row["band"])].append((float(row["vctrl"]), float(row["f_ghz"])))
    if not bands:
        sys.exit(f"{src}: no rows")
    fig, ax = plt.subplots(figsize=(6.4, 4.8), dpi=80)
    cmap = plt.get_cmap("viridis")
    n = max(bands) + 1
    for code in sorted(bands):
        pts = sorted(bands[code])
        ax.plot([p[0] for p in pts], [p[1] for p in pts], color=cmap(code / max(1, n - 1)),
                lw=0.9, marker=".", ms=2.5, label=f"{code}" if code % 8 == 0 or code == n - 1 else None)
    ax.axhspan(0.8, 1.0, color="0.85", zorder=0, label="0.8-1.0 GHz")
    for v in (0.50, 0.75, 1.00):
        ax.axvline(v, color="0.6", lw=0.6, ls=":")
    ax.set_xlim(0.38, 1.12)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("f (GHz)")
    corner = Path(src).resolve().parent.name      # CSV sits in its corner's folder
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "uncommitted"   # run where the bench ran
    ax.set_title(f"VCO tuning, every band (code 0 fastest), bench vco, corner {corner}, "
                 f"commit {commit}", fontsize=9)
    ax.legend(title="band", fontsize=7, ncol=2, loc="upper right")
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(dst)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 benches/plot_tuning.py CSV PNG")
    main(sys.argv[1], sys.argv[2])
