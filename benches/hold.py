# ---------------------------------------------------------------------------------------------
# hold.py: hold driver settling bench (R5)
# ---------------------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import spice  # noqa: E402

T0 = 5e-9
TSETTLE = 320e-9
LEVELS = [("mid", (1, 0), "vmid"), ("fast", (0, 1), "vfast"), ("slow", (1, 1), "vslow")]


def deck(vdd, hold, level):
    h0, h1 = hold
    t0n = T0 * 1e9
    step = f"pwl(0 0 {t0n}n 0 {t0n + 0.1}n {vdd})"
    src = lambda name, node, bit: f"{name} {node} 0 " + (step if bit else "0")  # noqa: E731
    tm = (T0 + TSETTLE) * 1e9
    body = [f"vdd vdd 0 {vdd}", f"ven en 0 {vdd}",
            "xb en ib b_ivco b_irep b_ildo vmid vfast vslow vlo vhi vdd 0 bias",
            "vba b_ivco vdd 0", "vbb b_irep vdd 0", "vbc b_ildo vdd 0",
            src("vh0", "hold0", h0), src("vh1", "hold1", h1),
            # pump idle at code 8 (UP and DN off), as during the band search
            f"xc 0 vdd 0 vdd 0 0 0 vdd hold0 hold1 vmid vfast vslow ib vctrl vdd 0 cp",
            "xf vctrl vdd 0 lpf",
            # precharge: vctrl (and through R, C1) at vdd until t0
            f"vsw swc 0 pwl(0 {vdd} {t0n}n {vdd} {t0n + 0.1}n 0)",
            "ssw vctrl vdd swc 0 swpre",
            ".model swpre sw vt=0.5 vh=0.1 ron=10 roff=1e12",
            f".tran 0.2n {tm + 1}n",
            f".meas tran vc find v(vctrl) at={tm}n",
            f".meas tran vl find v({level}) at={tm}n",
            f".meas tran vstart find v(vctrl) at={t0n}n"]
    return "\n".join(body)


def main():
    corner = spice.Corner()
    decks = [(f"hold_{tag}", deck(corner.vdd, hold, level), {"want": ["vc", "vl", "vstart"]})
             for tag, hold, level in LEVELS]
    res = spice.run_many(corner, decks)
    worst = 0.0
    for tag, _, level in LEVELS:
        r = res[f"hold_{tag}"]
        err = abs(r["vc"] - r["vl"]) * 1e3
        print(f"hold {tag}: vctrl {r['vstart']:.3f} V at t0, {r['vc']:.4f} V at +320 ns, "
              f"{level} {r['vl']:.4f} V", file=sys.stderr)
        spice.figure(f"hold_err_{tag}_mv", err)
        worst = max(worst, err)
    spice.figure("hold_err_max_mv", worst)


if __name__ == "__main__":
    try:
        main()
    except spice.SimError as e:
        print(f"hold bench failed: {e}", file=sys.stderr)
        sys.exit(1)
