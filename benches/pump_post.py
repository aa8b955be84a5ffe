# ---------------------------------------------------------------------------------------------
# pump_post.py: mismatch and clamp figures of the pump deck
# ---------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import runlog  # noqa: E402
import spice  # noqa: E402

TABLE = Path(__file__).resolve().parent.parent / "rtl" / "icp_table.mem"
WINDOW = [round(0.40 + 0.05 * k, 2) for k in range(15)]     # 0.40 .. 1.10 V
T_UP = 20e-9                                               # ref rises, UP held from here


class BadInput(ValueError):
    """A measurement input that is missing, short or not a number."""


def _finite(x, what):
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise BadInput(f"{what}: not a number: {x!r}") from None
    if x != x or x in (float("inf"), float("-inf")):
        raise BadInput(f"{what}: not finite")
    return x


def table_codes(path):
    """The pump codes the band table uses (one hex code a line, 32 bands; // comments)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as e:
        raise BadInput(f"pump table: {e}") from None
    codes = []
    for line in lines:
        word = line.split("//", 1)[0].strip()
        if not word:
            continue
        try:
            code = int(word, 16)
        except ValueError:
            raise BadInput(f"pump table: not a hex code: {word!r}") from None
        if not 1 <= code <= 15:
            raise BadInput(f"pump table: code {code} out of 1..15")
        codes.append(code)
    if len(codes) != 32:
        raise BadInput(f"pump table: {len(codes)} codes, not one for each of 32 bands")
    return sorted(set(codes))


def mismatch(rows):
    """Worst |Iup - Idn| / mean over rows (code, vctrl, iup, idn): (percent, code, vctrl)."""
    if not rows:
        raise BadInput("mismatch: no rows")
    worst = None
    for row in rows:
        if len(row) != 4:
            raise BadInput(f"mismatch: row {row!r} is not (code, vctrl, iup, idn)")
        code, v = int(row[0]), _finite(row[1], "vctrl")
        iu, idn = _finite(row[2], "iup"), _finite(row[3], "idn")
        if iu <= 0 or idn <= 0:
            raise BadInput(f"mismatch: code {code} at {v:.2f} V has a current of wrong sign")
        pct = 100 * abs(iu - idn) / ((iu + idn) / 2)
        if worst is None or pct > worst[0]:
            worst = (pct, code, v)
    return worst


def clamp_figures(t, v, vfast, t_up=T_UP):
    """Sustained UP: (lowest vctrl, last vctrl, response in ns).

    Response: from vctrl falling through vfast until its fall rate is under a tenth of the
    rate at that crossing (the clamp has taken the pump's current)."""
    if len(t) != len(v) or len(t) < 3:
        raise BadInput("clamp: time and vctrl differ in length or are too short")
    t = [_finite(x, "time") for x in t]
    v = [_finite(x, "vctrl") for x in v]
    vfast = _finite(vfast, "vfast")
    if any(b <= a for a, b in zip(t, t[1:])):
        raise BadInput("clamp: time is not rising")
    idx = [k for k, x in enumerate(t) if x >= t_up]
    if len(idx) < 3:
        raise BadInput("clamp: no samples after UP starts")
    kc = next((k for k in idx[1:] if v[k - 1] > vfast >= v[k]), None)
    if kc is None:
        raise BadInput("clamp: vctrl never fell through vfast")
    cross = t[kc - 1] + (t[kc] - t[kc - 1]) * (v[kc - 1] - vfast) / (v[kc - 1] - v[kc])
    rate0 = (v[kc - 1] - v[kc]) / (t[kc] - t[kc - 1])          # fall rate at the crossing
    resp = None
    for k in range(kc + 1, len(t)):
        if (v[k - 1] - v[k]) / (t[k] - t[k - 1]) < 0.1 * rate0:
            resp = (t[k - 1] - cross) * 1e9
            break
    if resp is None:
        raise BadInput("clamp: vctrl still falling at the end")
    kmin = min(idx, key=lambda k: v[k])
    return v[kmin], v[-1], resp


def dip_inside(t, v, margin=20e-9):
    """Time of the lowest vctrl; raises when it lies within margin of the run's end (cut short)."""
    if len(t) != len(v) or len(t) < 2:
        raise BadInput("dip: time and vctrl differ in length or are too short")
    k = min(range(len(v)), key=lambda i: _finite(v[i], "vctrl"))
    if _finite(t[-1], "time") - _finite(t[k], "time") < margin:
        raise BadInput(f"dip: lowest vctrl at {t[k] * 1e9:.1f} ns, within {margin * 1e9:.0f} ns "
                       "of the run's end")
    return t[k]


def read_wave(path):
    """(scale, values) from an ngspice wrdata file of one vector: time, or a swept source."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as e:
        raise BadInput(f"wave: {e}") from None
    if not rows or any(len(r) != 2 for r in rows):
        raise BadInput(f"wave {path}: not two columns")
    x = [_finite(r[0], "scale") for r in rows]
    y = [_finite(r[1], "value") for r in rows]
    return x, y


def window_currents(path, sign):
    """The pump current at each window point from a DC sweep file, in A, with sign applied."""
    v, i = read_wave(path)
    if len(v) != len(WINDOW) or any(abs(a - b) > 1e-6 for a, b in zip(v, WINDOW)):
        raise BadInput(f"sweep {path}: not the window {WINDOW[0]:.2f} .. {WINDOW[-1]:.2f} V "
                       "in 50 mV steps")
    return [sign * x for x in i]


def main():
    runlog.require()
    run = Path(os.environ["SIGNOFF_DIR"])
    # LOG CHECK: the shared check of the deck's log (run.log) for stepping failures, one call here
    # currents: UP sinks from vctrl (Vsense reads it negative), DN sources into it
    rows = []
    for code in table_codes(TABLE):
        up = window_currents(run / f"pump_up_c{code:02d}.txt", -1)
        dn = window_currents(run / f"pump_dn_c{code:02d}.txt", 1)
        for v, iu, idn in zip(WINDOW, up, dn):
            rows.append((code, v, iu, idn))
            print(f"code {code} at {v:.2f} V: up {iu * 1e6:.3f} uA, dn {idn * 1e6:.3f} uA",
                  file=sys.stderr)
    pct, wcode, wv = mismatch(rows)
    print(f"worst mismatch {pct:.3f} % at code {wcode}, {wv:.2f} V", file=sys.stderr)
    spice.figure("mismatch_pct", pct)

    _, vf = read_wave(run / "clamp_vfast.txt")
    vfl = vf[-1]                                           # vfast, settled (3 us)
    t, v = read_wave(run / "clamp_fine.txt")
    vmin, _, resp = clamp_figures(t, v, vfl)
    dip_inside(t, v)
    t, v = read_wave(run / "clamp_long.txt")
    vmin_long, vend, _ = clamp_figures(t, v, vfl)
    print(f"clamp: lowest {vmin:.4f} V in the fine run, {vmin_long:.4f} V in 3 us, end "
          f"{vend:.4f} V, vfast {vfl:.4f} V, {resp:.2f} ns from vfast to a tenth of the fall rate",
          file=sys.stderr)
    spice.figure("clamp_v", min(vmin, vmin_long))          # lowest vctrl, sustained UP, code 15
    spice.figure("clamp_settled_v", vend)                  # vctrl after 3 us
    spice.figure("clamp_resp_ns", resp)                    # vfast crossing to 1/10 fall rate


if __name__ == "__main__":
    try:
        main()
    except (BadInput, KeyError) as e:
        print(f"pump post failed: {e}", file=sys.stderr)
        sys.exit(1)
