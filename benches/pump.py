"""Bench "pump": charge pump currents, mismatch, polarity, clamp, and the PFD (cells cp pfd bias).

Figures (at the corner signoff gives):
  icp_up_ua_cNN, icp_dn_ua_cNN  pump current of code NN at vctrl = 0.75 V (UP sinks, DN sources), uA
  mismatch_pct                  worst |Iup - Idn| / mean over vctrl 0.40..1.10 V at code 8
  pol_ok                        1 if UP (ref leading) lowers vctrl and DN (fb leading) raises it
  clamp_v                       lowest vctrl under a sustained UP at code 15 from vmid (filter R, C1, C2)
  clamp_settled_v               vctrl at the end of that run (3 us): the clamp's static level
  pfd_reset_ps                  UP/DN overlap pulse width at zero phase error
  pfd_ok                        1 if the PFD's net UP-DN time has the right sign and size at each offset
  cp_power_uw                   pump + pfd supply power, code 8, idle, 50 MHz at zero phase error
The bias block supplies ibias (its irefcp) and the levels; currents are DC sweeps of a vctrl source.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import spice  # noqa: E402

CODES = [1, 2, 4, 8, 15]
WINDOW = [round(0.40 + 0.05 * k, 2) for k in range(15)]     # 0.40 .. 1.10 V
OFFSETS_NS = [-5.0, -1.0, -0.3, 0.3, 1.0, 5.0]             # ref leads fb by this much (ns)
PERIOD = 20e-9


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


def dc_deck(code, vdd):
    """Two pumps (UP held on / DN held on), each with its own bias block, swept together."""
    body = [f"vdd vdd 0 {vdd}", f"ven ben 0 {vdd}", "vhi_ hi 0 {vdd}".replace("{vdd}", str(vdd)),
            "vcu vctrlu 0 0.75", "ecd vx 0 vctrlu 0 1", "vcd vx vctrld 0"]
    body.append(bias_inst("bu", "bu_ib") + bias_inst("bd", "bd_ib"))
    body.append(cp_inst("pu", "hi", "0", "0", "hi", code, (0, 0), "vctrlu", "bu"))
    body.append(cp_inst("pd", "0", "hi", "hi", "0", code, (0, 0), "vctrld", "bd"))
    pts = WINDOW if code == 8 else [0.75]
    body.append(".dc vcu 0.40 1.10 0.05" if code == 8 else ".dc vcu 0.70 0.80 0.05")
    for v in pts:
        tag = f"{int(round(v * 100)):03d}"
        # vcu supplies the UP pump's sink current and, through ecd/vcd, nothing else
        body.append(f".meas dc iu{tag} find i(vcu) at={v}")
        body.append(f".meas dc id{tag} find i(vcd) at={v}")
    return "\n".join(body), [f"iu{int(round(v*100)):03d}" for v in pts] + \
        [f"id{int(round(v*100)):03d}" for v in pts]


def pfd_deck(vdd, off):
    """One PFD, ref leading fb by off ns, outputs loaded like the pump's switch gates (15 fF).

    Returns the UP and DN time integrals over the third cycle (40..60 ns) and, at zero offset,
    the UP and DN pulse widths at half supply."""
    half = vdd / 2
    tr = 5.0 + max(0.0, -off)      # ref edge time in ns
    tf = 5.0 + max(0.0, off)
    body = [f"vdd vdd 0 {vdd}",
            f"vr r 0 pulse(0 {vdd} {tr}n 100p 100p 9.9n 20n)",
            f"vf f 0 pulse(0 {vdd} {tf}n 100p 100p 9.9n 20n)",
            "xp r f u ub d db vdd 0 pfd"]
    body += [f"c{n} {n} 0 15f" for n in ("u", "ub", "d", "db")]
    body += [".meas tran su integ v(u) from=43n to=63n", ".meas tran sd integ v(d) from=43n to=63n"]
    want = ["su", "sd"]
    if off == 0.0:
        body.append(f".meas tran ur trig v(u) val={half} rise=1 td=40n targ v(u) val={half} fall=1 td=40n")
        body.append(f".meas tran dr trig v(d) val={half} rise=1 td=40n targ v(d) val={half} fall=1 td=40n")
        want += ["ur", "dr"]
    body.append(".tran 4p 64n")
    return "\n".join(body), want


def lpf_text(node, tag):
    """The loop filter as the plan gives it (R 12.5 kOhm to C1 65 pF, C2 1.6 pF, both to vdd)."""
    return (f"r{tag} {node} n{tag} 12.5k\nc1{tag} n{tag} vdd 65p\nc2{tag} {node} vdd 1.6p\n")


def pol_deck(vdd, lead):
    """PFD + pump (code 8) + filter, ref leading fb by lead ns for four cycles: vctrl before and after."""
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
            ".meas tran v0 find v(vc) at=3n",
            ".meas tran v1 find v(vc) at=83n",
            ".tran 20p 84n"]
    return "\n".join(body), ["v0", "v1"]


def clamp_deck(vdd):
    """Sustained UP at code 15 from vctrl = vmid (filter charged to vmid): lowest vctrl."""
    body = [f"vdd vdd 0 {vdd}", f"ven ben 0 {vdd}", f"vhi_ hi 0 {vdd}",
            bias_inst("bk", "bk_ib"),
            # UP switched on at 20 ns with a 100 ps edge and held
            f"vu up 0 pwl(0 0 20n 0 20.1n {vdd})", f"vub upb 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)",
            cp_inst("ck", "up", "upb", "0", "hi", 15, (0, 0), "vck", "bk"),
            lpf_text("vck", "k"),
            ".ic v(vck)=0.75 v(nk)=0.75",
            ".tran 200p 3u",
            ".meas tran vmin min v(vck) from=20n to=3u",
            ".meas tran vend find v(vck) at=3u",
            ".meas tran vfl find v(bk_vfast) at=3u"]
    return "\n".join(body), ["vmin", "vend", "vfl"]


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
            ".tran 10p 100n",
            ".meas tran ip avg i(vdp) from=40n to=100n"]
    return "\n".join(body), ["ip"]


def main():
    corner = spice.Corner()
    vdd = corner.vdd
    decks = []
    wants = {}
    for code in CODES:
        body, want = dc_deck(code, vdd)
        decks.append((f"dc_c{code:02d}", body, {"want": want}))
    for k, off in enumerate([0.0] + OFFSETS_NS):
        body, want = pfd_deck(vdd, off)
        decks.append((f"pfd{k}", body, {"want": want}))
    for name, lead in (("pol_up", 5.0), ("pol_dn", -5.0)):
        body, want = pol_deck(vdd, lead)
        decks.append((name, body, {"want": want}))
    for name, fn in (("clamp", clamp_deck), ("power", power_deck)):
        body, want = fn(vdd)
        decks.append((name, body, {"want": want}))
    res = spice.run_many(corner, decks)

    for code in CODES:
        r = res[f"dc_c{code:02d}"]
        # vcu's current flows out of its + node into the UP pump: i(vcu) is -Iup
        spice.figure(f"icp_up_ua_c{code:02d}", -r["iu075"] * 1e6)
        # vcd carries the DN pump's current from vctrld toward vx: i(vcd) = +Idn flows vx->vctrld?
        spice.figure(f"icp_dn_ua_c{code:02d}", abs(r["id075"]) * 1e6)
    r8 = res["dc_c08"]
    worst = 0.0
    for v in WINDOW:
        tag = f"{int(round(v * 100)):03d}"
        iu, idn = -r8[f"iu{tag}"], abs(r8[f"id{tag}"])
        worst = max(worst, abs(iu - idn) / ((iu + idn) / 2))
        print(f"code 8 at {v:.2f} V: up {iu*1e6:.3f} uA, dn {idn*1e6:.3f} uA", file=sys.stderr)
    spice.figure("mismatch_pct", 100 * worst)

    a, b = res["pol_up"], res["pol_dn"]
    down = a["v1"] < a["v0"] - 0.002
    up = b["v1"] > b["v0"] + 0.002
    print(f"pol: ref leading {a['v0']:.4f} -> {a['v1']:.4f} V; fb leading {b['v0']:.4f} -> "
          f"{b['v1']:.4f} V", file=sys.stderr)
    spice.figure("pol_ok", 1 if (down and up) else 0)

    c = res["clamp"]
    print(f"clamp: min {c['vmin']:.3f} V, end {c['vend']:.3f} V, vfast {c['vfl']:.3f} V", file=sys.stderr)
    spice.figure("clamp_v", c["vmin"])
    spice.figure("clamp_settled_v", c["vend"])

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
    except spice.SimError as e:
        print(f"pump bench failed: {e}", file=sys.stderr)
        sys.exit(1)
