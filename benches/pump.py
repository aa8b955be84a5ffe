# ---------------------------------------------------------------------------------------------
# pump.py: charge pump, PFD and clamp bench
# ---------------------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import spice  # noqa: E402

TABLE = Path(__file__).resolve().parent.parent / "rtl" / "icp_table.mem"
WINDOW = [round(0.40 + 0.05 * k, 2) for k in range(15)]     # 0.40 .. 1.10 V
OFFSETS_NS = [-5.0, -1.0, -0.3, 0.3, 1.0, 5.0]             # ref leads fb by this much (ns)
PERIOD = 20e-9
T_UP = 20e-9                                               # sustained UP starts here
FINE_NS = 120                                              # clamp run at 20 ps: dip and response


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
    """(time, vctrl) from an ngspice wrdata file of one vector."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as e:
        raise BadInput(f"clamp wave: {e}") from None
    if not rows or any(len(r) != 2 for r in rows):
        raise BadInput(f"clamp wave {path}: not two columns")
    t = [_finite(r[0], "time") for r in rows]
    v = [_finite(r[1], "vctrl") for r in rows]
    return t, v


def polarity(up_before, up_after, dn_before, dn_after, step=0.002):
    """1 if ref leading (UP) lowers vctrl and fb leading (DN) raises it, each by more than step."""
    a, b, c, d = (_finite(x, "vctrl") for x in (up_before, up_after, dn_before, dn_after))
    return 1 if (b < a - step and d > c + step) else 0


def op_currents(path, names):
    """Currents of named voltage sources from an operating point written by 'print all'."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise BadInput(f"operating point: {e}") from None
    found = {}
    for line in text.splitlines():
        name, eq, value = line.partition(" = ")
        if eq and name.strip().endswith("#branch"):
            found[name.strip()[:-len("#branch")].lower()] = value
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise BadInput(f"operating point {path}: no current for {', '.join(missing)}")
    return {n: _finite(found[n.lower()], f"i({n})") for n in names}


def bits(code):
    return [(code >> k) & 1 for k in range(4)]


def bias_inst(name, ibias, vdd="vdd"):
    """One bias block whose pump reference sinks from ibias; other current ports tied to vdd."""
    return (f"x{name} ben {ibias} {name}_ivco {name}_irep {name}_ildo {name}_vmid {name}_vfast "
            f"{name}_vslow {name}_vlo {name}_vhi {vdd} 0 bias\n"
            f"v{name}a {name}_ivco {vdd} 0\nv{name}b {name}_irep {vdd} 0\nv{name}c {name}_ildo {vdd} 0\n")


def cp_inst(name, up, upb, dn, dnb, code, hold, vctrl, b):
    icp = " ".join("vdd" if x else "0" for x in bits(code))
    h = " ".join("vdd" if x else "0" for x in hold)
    return (f"x{name} {up} {upb} {dn} {dnb} {icp} {h} {b}_vmid {b}_vfast {b}_vslow {b}_ib "
            f"{vctrl} vdd 0 cp\n")


TABLE_CODES = table_codes(TABLE)                           # codes the band table uses
CODES = sorted(set([1, 2, 4, 15] + TABLE_CODES))


def dc_deck(code, vdd):
    """Two pumps (UP held on / DN held on), each with its own bias block, swept together.

    Returns the circuit, its sweep over the window and measures, and the measures' names."""
    body = [f"vdd vdd 0 {vdd}", f"ven ben 0 {vdd}", "vhi_ hi 0 {vdd}".replace("{vdd}", str(vdd)),
            "vcu vctrlu 0 0.75", "ecd vx 0 vctrlu 0 1", "vcd vx vctrld 0"]
    body.append(bias_inst("bu", "bu_ib") + bias_inst("bd", "bd_ib"))
    body.append(cp_inst("pu", "hi", "0", "0", "hi", code, (0, 0), "vctrlu", "bu"))
    body.append(cp_inst("pd", "0", "hi", "hi", "0", code, (0, 0), "vctrld", "bd"))
    sweep = [".dc vcu 0.40 1.10 0.05"]
    for v in WINDOW:
        tag = f"{int(round(v * 100)):03d}"
        # vcu supplies the UP pump's sink current and, through ecd/vcd, nothing else
        sweep.append(f".meas dc iu{tag} find i(vcu) at={v}")
        sweep.append(f".meas dc id{tag} find i(vcd) at={v}")
    return "\n".join(body), "\n".join(sweep), [f"iu{int(round(v*100)):03d}" for v in WINDOW] + \
        [f"id{int(round(v*100)):03d}" for v in WINDOW]


def pfd_deck(vdd, off):
    """One PFD, ref leading fb by off ns, outputs loaded like the pump's switch gates (15 fF).

    Returns the UP and DN time integrals over the second cycle (23..43 ns), after one whole
    cycle has cleared the start state, and, at zero offset, the UP and DN pulse widths at half
    supply."""
    half = vdd / 2
    tr = 5.0 + max(0.0, -off)      # ref edge time in ns
    tf = 5.0 + max(0.0, off)
    body = [f"vdd vdd 0 {vdd}",
            f"vr r 0 pulse(0 {vdd} {tr}n 100p 100p 9.9n 20n)",
            f"vf f 0 pulse(0 {vdd} {tf}n 100p 100p 9.9n 20n)",
            "xp r f u ub d db vdd 0 pfd"]
    body += [f"c{n} {n} 0 15f" for n in ("u", "ub", "d", "db")]
    body += [".save v(u) v(d)",
             ".meas tran su integ v(u) from=23n to=43n", ".meas tran sd integ v(d) from=23n to=43n"]
    want = ["su", "sd"]
    if off == 0.0:
        body.append(f".meas tran ur trig v(u) val={half} rise=1 td=20n targ v(u) val={half} fall=1 td=20n")
        body.append(f".meas tran dr trig v(d) val={half} rise=1 td=20n targ v(d) val={half} fall=1 td=20n")
        want += ["ur", "dr"]
    # 10 ps: reset width within 0.3% of a 4 ps step
    body.append(".tran 10p 44n")
    return "\n".join(body), want


def lpf_text(node, tag):
    """The loop filter as the plan gives it (R 12.5 kOhm to C1 65 pF, C2 1.6 pF, both to vdd)."""
    return (f"r{tag} {node} n{tag} 12.5k\nc1{tag} n{tag} vdd 65p\nc2{tag} {node} vdd 1.6p\n")


def pol_deck(vdd, lead):
    """PFD + pump (code 8) + filter, ref leading fb by lead ns for two cycles: vctrl before and after."""
    tr = 5.0 + max(0.0, -lead)
    tf = 5.0 + max(0.0, lead)
    body = [f"vdd vdd 0 {vdd}", f"ven ben 0 {vdd}",
            f"vr r 0 pulse(0 {vdd} {tr}n 100p 100p 9.9n 20n)",
            f"vf f 0 pulse(0 {vdd} {tf}n 100p 100p 9.9n 20n)",
            "xp r f u ub d db vdd 0 pfd",
            bias_inst("bp", "bp_ib"),
            cp_inst("cpp", "u", "ub", "d", "db", 8, (0, 0), "vc", "bp"),
            lpf_text("vc", "p"),
            ".ic v(vc)=0.75 v(np)=0.75",
            ".save v(vc)",
            ".meas tran v0 find v(vc) at=3n",
            # two cycles: 75 mV at tt, against 97 mV after four
            ".meas tran v1 find v(vc) at=43n",
            ".options klu",
            ".tran 20p 44n"]
    return "\n".join(body), ["v0", "v1"]


def clamp_deck(vdd, out, stop, step, klu=False):
    """Sustained UP at code 15 from vctrl = vmid (filter charged to vmid): vctrl and vfast."""
    body = [f"vdd vdd 0 {vdd}", f"ven ben 0 {vdd}", f"vhi_ hi 0 {vdd}",
            bias_inst("bk", "bk_ib"),
            # UP switched on at T_UP with a 100 ps edge and held
            f"vu up 0 pwl(0 0 20n 0 20.1n {vdd})", f"vub upb 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)",
            cp_inst("ck", "up", "upb", "0", "hi", 15, (0, 0), "vck", "bk"),
            lpf_text("vck", "k"),
            ".ic v(vck)=0.75 v(nk)=0.75",
            ".save v(vck) v(bk_vfast)",
            ".options klu" if klu else "* sparse: klu no faster at 200 ps",
            f".tran {step} {stop}",
            f".meas tran vfl find v(bk_vfast) at={stop}",
            ".control", "run", f"wrdata {out} v(vck)", "quit", ".endc"]
    return "\n".join(body), ["vfl"]


def power_deck(vdd):
    """pfd + pump idle at code 8, zero phase error, 50 MHz: average supply current."""
    body = [f"vdd vdd 0 {vdd}", f"ven ben 0 {vdd}", f"vdp vdp 0 {vdd}",
            f"vr r 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)",
            f"vf f 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)",
            "xp r f u ub d db vdp 0 pfd",
            bias_inst("bw", "bw_ib"),
            # the pump's own supply is vdp too (through the instance's vdd port)
            f"xcw u ub d db 0 0 0 vdp 0 0 bw_vmid bw_vfast bw_vslow bw_ib vcw vdp 0 cp",
            lpf_text("vcw", "w"),
            ".ic v(vcw)=0.75 v(nw)=0.75",
            ".save i(vdp)",
            # one whole reference cycle after 20 ns: within 0.01% of the cycle after 40 ns
            ".options klu",
            ".tran 10p 40n",
            ".meas tran ip avg i(vdp) from=20n to=40n"]
    return "\n".join(body), ["ip"]


def main():
    corner = spice.Corner()
    vdd = corner.vdd
    decks = []
    # the dip and the response at a 20 ps step (the dip comes 21 to 25 ns after UP starts),
    # the settled level and vfast over 3 us at 200 ps
    wave = corner.dir / "clamp" / "clamp_vctrl.txt"
    body, want = clamp_deck(vdd, wave, f"{FINE_NS}n", "20p", klu=True)
    decks.append(("clamp", body, {"want": want}))
    wave_long = corner.dir / "clamp_long" / "clamp_vctrl.txt"
    body, want = clamp_deck(vdd, wave_long, "3u", "200p")
    decks.append(("clamp_long", body, {"want": want}))
    body, want = power_deck(vdd)
    decks.append(("power", body, {"want": want}))
    for name, lead in (("pol_up", 5.0), ("pol_dn", -5.0)):
        body, want = pol_deck(vdd, lead)
        decks.append((name, body, {"want": want}))
    for k, off in enumerate([0.0] + OFFSETS_NS):
        body, want = pfd_deck(vdd, off)
        decks.append((f"pfd{k}", body, {"want": want}))
    # every code at its operating point (vctrl 0.75 V); the band table's codes then swept
    circuits = {code: dc_deck(code, vdd) for code in CODES}
    ops = [(f"dc_c{code:02d}_op", spice.op_text(circuits[code][0]), {}) for code in CODES]
    # longest first; the 3 us clamp run beside the sweeps
    res = spice.run_many(corner, decks[:1] + decks[2:5] + ops + decks[5:])
    sweeps = [decks[1]]
    for code in TABLE_CODES:
        circuit, sweep, want = circuits[code]
        ns = spice.nodeset_lines(corner.dir / f"dc_c{code:02d}_op" / "op.txt")
        sweeps.append((f"dc_c{code:02d}", "\n".join([circuit] + ns + [spice.STEPPING, sweep]),
                       {"want": want}))
    res.update(spice.run_many(corner, sweeps))

    for code in CODES:
        i = op_currents(corner.dir / f"dc_c{code:02d}_op" / "op.txt", ("vcu", "vcd"))
        # vcu's current flows out of its + node into the UP pump: i(vcu) is -Iup
        spice.figure(f"icp_up_ua_c{code:02d}", -i["vcu"] * 1e6)
        spice.figure(f"icp_dn_ua_c{code:02d}", abs(i["vcd"]) * 1e6)
    rows = []
    for code in TABLE_CODES:
        r = res[f"dc_c{code:02d}"]
        for v in WINDOW:
            tag = f"{int(round(v * 100)):03d}"
            rows.append((code, v, -r[f"iu{tag}"], abs(r[f"id{tag}"])))
            print(f"code {code} at {v:.2f} V: up {-r[f'iu{tag}']*1e6:.3f} uA, "
                  f"dn {abs(r[f'id{tag}'])*1e6:.3f} uA", file=sys.stderr)
    pct, wcode, wv = mismatch(rows)
    print(f"worst mismatch {pct:.3f} % at code {wcode}, {wv:.2f} V", file=sys.stderr)
    spice.figure("mismatch_pct", pct)

    a, b = res["pol_up"], res["pol_dn"]
    print(f"pol: ref leading {a['v0']:.4f} -> {a['v1']:.4f} V; fb leading {b['v0']:.4f} -> "
          f"{b['v1']:.4f} V", file=sys.stderr)
    spice.figure("pol_ok", polarity(a["v0"], a["v1"], b["v0"], b["v1"]))

    t, v = read_wave(wave)
    vfl = res["clamp_long"]["vfl"]                         # vfast, settled (3 us)
    vmin, _, resp = clamp_figures(t, v, vfl)
    dip_inside(t, v)
    t, v = read_wave(wave_long)
    vmin_long, vend, _ = clamp_figures(t, v, vfl)
    print(f"clamp: lowest {vmin:.4f} V in {FINE_NS} ns, {vmin_long:.4f} V in 3 us, end {vend:.4f} V, "
          f"vfast {vfl:.4f} V, {resp:.2f} ns from vfast to a tenth of the fall rate", file=sys.stderr)
    spice.figure("clamp_v", min(vmin, vmin_long))          # lowest vctrl, sustained UP, code 15
    spice.figure("clamp_settled_v", vend)                  # vctrl after 3 us
    spice.figure("clamp_resp_ns", resp)                    # vfast crossing to 1/10 fall rate

    z = res["pfd0"]
    spice.figure("pfd_reset_ps", min(z["ur"], z["dr"]) * 1e12)
    ok = True
    for k, off in enumerate(OFFSETS_NS):
        f = res[f"pfd{k + 1}"]
        net = (f["su"] - f["sd"]) / vdd * 1e9      # net UP-DN time in one cycle, ns
        good = (net > 0) == (off > 0) and abs(net - off) <= 0.2 * abs(off) + 0.05
        print(f"pfd offset {off:+.1f} ns: net up-dn {net:+.3f} ns {'ok' if good else 'WRONG'}",
              file=sys.stderr)
        ok = ok and good
    spice.figure("pfd_ok", 1 if ok else 0)

    spice.figure("cp_power_uw", abs(res["power"]["ip"]) * vdd * 1e6)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, BadInput) as e:
        print(f"pump bench failed: {e}", file=sys.stderr)
        sys.exit(1)
