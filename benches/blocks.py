# --------------------------------------------------------------------------------------------
# blocks bench: window comparators, output buffer, loop filter
# --------------------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import spice  # noqa: E402


# ---- vwin: slow vctrl ramps through the bias block's own vlo and vhi
def vwin_deck(vdd):
    half = vdd / 2
    # hi pass: 0.95 -> 1.06 -> 0.95; lo pass: 0.55 -> 0.44 -> 0.55; 4 mV/us on the slow parts
    pwl = ("0 0.8 2u 0.95 29.5u 1.06 57u 0.95 59u 0.8 61u 0.55 88.5u 0.44 116u 0.55 118u 0.8")
    return f"""
Vdd  vdd  0 {{vdd}}
Vdw  vddw 0 {{vdd}}
Ven  en   0 {{vdd}}
XB en vdd vdd vdd vdd vmid vfast vslow vlo vhi vdd 0 bias
XW vctrl vlo vhi below above vddw 0 vwin
Vc vctrl 0 pwl({pwl})
Cb below 0 5f
Ca above 0 5f
.options method=trap
.tran 10n 118u 0 10n
.meas tran vhr find v(vctrl) when v(above)={half} rise=1
.meas tran vhf find v(vctrl) when v(above)={half} fall=1
.meas tran vlf find v(vctrl) when v(below)={half} rise=1
.meas tran vlr find v(vctrl) when v(below)={half} fall=1
.meas tran vhilev avg v(vhi) from=2u to=57u
.meas tran vlolev avg v(vlo) from=61u to=116u
.meas tran iddw avg i(Vdw) from=2u to=118u
"""


# ---- outbuf: 1 GHz square wave (50 ps edges) into 200 fF; cycles 5..12
def outbuf_deck(vdd):
    lo, mid, hi = 0.1 * vdd, 0.5 * vdd, 0.9 * vdd
    meas = []
    for k in range(5, 13):
        meas += [f".meas tran r1_{k} when v(out)={lo} rise={k}",
                 f".meas tran r2_{k} when v(out)={hi} rise={k}",
                 f".meas tran f1_{k} when v(out)={hi} fall={k}",
                 f".meas tran f2_{k} when v(out)={lo} fall={k}",
                 f".meas tran u_{k} when v(out)={mid} rise={k}",
                 f".meas tran d_{k} when v(out)={mid} fall={k}"]
    meas.append(f".meas tran u_13 when v(out)={mid} rise=13")
    body = f"""
Vdd vdd 0 {{vdd}}
Vin in 0 pulse(0 {{vdd}} 0.2n 50p 50p 450p 1n)
X1 in out vdd 0 outbuf
CL out 0 200f
.options method=trap
.tran 2p 14n 0 2p
"""
    # eight whole input periods (the input starts at 0.2 ns, period 1 ns)
    return body + "\n".join(meas) + "\n.meas tran ib avg i(Vdd) from=4.2n to=12.2n\n"


# ---- refbuf: slow triangle (thresholds), then 50 MHz with 500 ps edges (delay, power)
def refbuf_deck(vdd):
    mid = vdd / 2
    return f"""
Vdd vdd 0 {{vdd}}
Vin in 0 pwl(0 0 1u {vdd} 2u 0 2.02u 0 2.0205u {vdd} 2.0305u {vdd} 2.031u 0 2.04u 0
+ 2.0405u {vdd} 2.0505u {vdd} 2.051u 0 2.06u 0)
X1 in out vdd 0 refbuf
CL out 0 20f
.options method=trap
.tran 10p 2.06u 0 20p
.meas tran vtr find v(in) when v(out)={mid} rise=1
.meas tran vtf find v(in) when v(out)={mid} fall=1
.meas tran dr trig v(in) val={mid} rise=2 targ v(out) val={mid} rise=2
.meas tran df trig v(in) val={mid} fall=2 targ v(out) val={mid} fall=2
.meas tran ib avg i(Vdd) from=2.02u to=2.06u
"""


# ---- lpf: AC current into vctrl at 1 kHz, 1 MHz, 100 MHz
def lpf_deck():
    return """
Vdd vdd 0 {vdd}
Iin 0 vctrl dc 0 ac 1
Rdc vctrl vdd 1e12
X1 vctrl vdd 0 lpf
.control
ac lin 1 1e3 1e3
let zr_lo = vr(vctrl)
let zi_lo = vi(vctrl)
print zr_lo zi_lo
ac lin 1 1e6 1e6
let zr_mid = vr(vctrl)
let zi_mid = vi(vctrl)
print zr_mid zi_mid
ac lin 1 1e8 1e8
let zr_hi = vr(vctrl)
let zi_hi = vi(vctrl)
print zr_hi zi_hi
.endc
"""


def solve_lpf(z):
    """R, C1, C2 from Z at 1 kHz, 1 MHz and 100 MHz (model R + 1/sC1, in parallel with 1/sC2)."""
    w = {k: 2 * math.pi * f for k, f in (("lo", 1e3), ("mid", 1e6), ("hi", 1e8))}
    y = {k: 1 / complex(z[f"zr_{k}"], z[f"zi_{k}"]) for k in w}
    c2, r, c1 = y["hi"].imag / w["hi"], 0.0, 0.0
    for _ in range(200):
        z1_lo = 1 / (y["lo"] - 1j * w["lo"] * c2)      # R + 1/(j w C1) at 1 kHz
        c1 = -1 / (w["lo"] * z1_lo.imag)
        z1_mid = 1 / (y["mid"] - 1j * w["mid"] * c2)
        r = z1_mid.real
        g_hi = 1 / (r + 1 / (1j * w["hi"] * c1))
        c2 = (y["hi"] - g_hi).imag / w["hi"]
    return r, c1, c2


# ---- bench
def main():
    corner = spice.Corner()
    vdd = corner.vdd
    ob_want = [f"{p}_{k}" for k in range(5, 13) for p in ("r1", "r2", "f1", "f2", "u", "d")]
    res = spice.run_many(corner, [
        ("vwin", vwin_deck(vdd), {"want": ["vhr", "vhf", "vlf", "vlr", "iddw"]}),
        ("outbuf", outbuf_deck(vdd), {"want": ob_want + ["u_13", "ib"]}),
        ("lpf", lpf_deck(), {"want": ["zr_lo", "zi_lo", "zr_mid", "zi_mid", "zr_hi", "zi_hi"]}),
        ("refbuf", refbuf_deck(vdd), {"want": ["vtr", "vtf", "dr", "df", "ib"]}),
    ])
    vw, ob, lp, rb = res["vwin"], res["outbuf"], res["lpf"], res["refbuf"]

    spice.figure("vwin_lo_trip_v", vw["vlf"])
    spice.figure("vwin_hi_trip_v", vw["vhr"])
    hyst_hi = (vw["vhr"] - vw["vhf"]) * 1e3
    hyst_lo = (vw["vlr"] - vw["vlf"]) * 1e3
    print(f"vwin: hysteresis hi {hyst_hi:.2f} mV, lo {hyst_lo:.2f} mV; levels vhi {vw['vhilev']:.4f}"
          f" vlo {vw['vlolev']:.4f}", file=sys.stderr)
    spice.figure("vwin_hyst_mv", min(hyst_hi, hyst_lo))
    spice.figure("vwin_power_mw", -vw["iddw"] * vdd * 1e3)

    ks = range(5, 13)
    periods = [ob[f"u_{k + 1}"] - ob[f"u_{k}"] for k in ks]
    highs = [ob[f"d_{k}"] - ob[f"u_{k}"] for k in ks]
    if min(periods) <= 0 or min(highs) <= 0:
        raise spice.SimError("outbuf: edges out of order; see the outbuf log")
    spice.figure("duty_pct", 100 * sum(highs) / sum(periods))
    spice.figure("rise_ps", 1e12 * sum(ob[f"r2_{k}"] - ob[f"r1_{k}"] for k in ks) / len(ks))
    spice.figure("fall_ps", 1e12 * sum(ob[f"f2_{k}"] - ob[f"f1_{k}"] for k in ks) / len(ks))
    spice.figure("power_mw", -ob["ib"] * vdd * 1e3)

    spice.figure("refbuf_vth_rise_v", rb["vtr"])
    spice.figure("refbuf_vth_fall_v", rb["vtf"])
    if min(rb["dr"], rb["df"]) <= 0:
        raise spice.SimError("refbuf: output edge before its input edge; see the refbuf log")
    spice.figure("refbuf_delay_ps", 1e12 * max(rb["dr"], rb["df"]))
    spice.figure("refbuf_power_mw", -rb["ib"] * vdd * 1e3)

    r, c1, c2 = solve_lpf(lp)
    spice.figure("lpf_r_kohm", r / 1e3)
    spice.figure("lpf_c1_pf", c1 * 1e12)
    spice.figure("lpf_c2_pf", c2 * 1e12)


if __name__ == "__main__":
    main()
