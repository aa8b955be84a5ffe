# ---------------------------------------------------------------------------------------------
# plot_noise.py: output phase noise by source
# ---------------------------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {"vco": "oscillator", "r": "filter R", "pump": "pump at the loop's offset",
          "ref": "crystal (assumed)", "refbuf": "reference buffer", "div": "divider and its rail"}


def main(rundir, png, corner="tt"):
    rundir = Path(rundir)
    run = json.loads((rundir / f"noise_{corner}.json").read_text())
    data = np.genfromtxt(rundir / f"noise_{corner}.csv", delimiter=",", names=True)
    f = data["f_hz"]
    fig, ax = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    free = data["vco_ring_free"] + data["vco_feed_free"]
    ax.semilogx(f, 10 * np.log10(free / 2), "k:", lw=1, label="oscillator, free-running")
    total = np.zeros(len(f))
    for key, label in LABELS.items():
        s = data[key]
        total += s
        ax.semilogx(f, 10 * np.log10(s / 2), lw=1, ls="--" if key == "vco" else "-",
                    label=f"{label}: {run[f'jitter_{key}_ps']:.2f} ps")
    ax.semilogx(f, 10 * np.log10(total / 2), "k", lw=1.6, label=f"output: {run['jitter_ps']:.2f} ps rms")
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("L (dBc/Hz)")
    ax.set_xlim(f[0], f[-1])
    ax.set_ylim(-170, max(-60, 10 * np.log10(np.max(free) / 2) + 5))
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="upper right")
    ax.set_title(f"Phase noise by source at the output, 10 kHz to 25 MHz: {run['run']}, corner "
                 f"{run['corner']},\ncommit {run['commit']}, band {run['band']}, vctrl "
                 f"{run['vctrl_v']:.3f} V, {run['f0_hz'] / 1e9:.3f} GHz; oscillator L(1 MHz) "
                 f"{run['pn_1mhz_dbc']:.1f} dBc/Hz", fontsize=8)
    fig.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png)


if __name__ == "__main__":
    main(*sys.argv[1:])
