# ---------------------------------------------------------------------------------------------
# bias.py: bias block currents, levels and power
# ---------------------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import spice  # noqa: E402

LOADS = """
* consumers' diode-connected PMOS loads, about 1 uA per square
Vmcp   lcp   pcp   0
Vmvco  lvco  pvco  0
Vmrep  lrep  prep  0
Vmldo  lldo  pldo  0
XLcp   lcp  lcp  vddl vddl sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLvco  lvco lvco vddl vddl sky130_fd_pr__pfet_01v8 w=10 l=1 m=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLrep  lrep lrep vddl vddl sky130_fd_pr__pfet_01v8 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLldo  lldo lldo vddl vddl sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Cmid vmid 0 0.2p
Cfast vfast 0 0.2p
Cslow vslow 0 0.2p
Clo vlo 0 0.2p
Chi vhi 0 0.2p
"""


def deck(en):
    return f"""
Vdd  vdd  0 pwl(0 0 1u {{vdd}})
Vddl vddl 0 pwl(0 0 1u {{vdd}})
Ven  en   0 pwl(0 0 1u {{vdd*{en}}})
XB en pcp pvco prep pldo vmid vfast vslow vlo vhi vdd 0 bias
{LOADS}
.options method=trap
.tran 10n 20u 0 10n
.meas tran icp avg i(Vmcp) from=17u to=19u
.meas tran ivco avg i(Vmvco) from=17u to=19u
.meas tran irep avg i(Vmrep) from=17u to=19u
.meas tran ildo avg i(Vmldo) from=17u to=19u
.meas tran lmid avg v(vmid) from=17u to=19u
.meas tran lfast avg v(vfast) from=17u to=19u
.meas tran lslow avg v(vslow) from=17u to=19u
.meas tran llo avg v(vlo) from=17u to=19u
.meas tran lhi avg v(vhi) from=17u to=19u
.meas tran idd avg i(Vdd) from=17u to=19u
.meas tran iddl avg i(Vddl) from=17u to=19u
"""


def main():
    corner = spice.Corner()
    want = ["icp", "ivco", "irep", "ildo", "lmid", "lfast", "lslow", "llo", "lhi", "idd", "iddl"]
    res = spice.run_many(corner, [("bias_on", deck(1), {"want": want}),
                                  ("bias_off", deck(0), {"want": want})])
    on, off = res["bias_on"], res["bias_off"]
    spice.figure("irefcp_ua", on["icp"] * 1e6)
    spice.figure("ivco_ua", on["ivco"] * 1e6)
    spice.figure("irefrep_ua", on["irep"] * 1e6)
    spice.figure("irefldo_ua", on["ildo"] * 1e6)
    spice.figure("vmid_v", on["lmid"])
    spice.figure("vfast_v", on["lfast"])
    spice.figure("vslow_v", on["lslow"])
    spice.figure("vlo_v", on["llo"])
    spice.figure("vhi_v", on["lhi"])
    # the block's own supply current (the port currents come from the consumers' supply)
    spice.figure("power_mw", -on["idd"] * corner.vdd * 1e3)
    spice.figure("off_ua", -(off["idd"] + off["iddl"]) * 1e6)


if __name__ == "__main__":
    main()
