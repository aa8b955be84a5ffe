* ---------------------------------------------------------------------------------------------
* bias: reference currents and window levels
* ---------------------------------------------------------------------------------------------
* core: I1 = Vgs(MN1) / R1, about 9.8 uA; MN1 near its zero-TC density
* currents: copies of I1, so each goes as 1/R of res_high_po
* levels: 3/4 I1 through 22 units of R1's kind, 0.05 V a unit; drive gates only
* unit resistor: res_high_po w=1 l=20 (6.9 kOhm typical); R1 = 14 units
* outputs: cascoded NMOS sinks, within 1% from 0.35 to 1.5 V
* en = 0: no current
.subckt bias en irefcp ivco irefrep irefldo vmid vfast vslow vlo vhi vdd vss

* ---- enable inverter
XIen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- PMOS mirror, I1/4 a finger
XMPD  vr    ng vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; I1 into R1
XMPM1 vg1   ng vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; I1 into MN1
XMPO  vgo   ng vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; I1 into the output master
XMPL  vslow ng vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 3/4 I1 into the ladder

* ---- reference diode MN1
XMN1 vg1 vg1 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=4 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; sets 50 mV ladder steps

* ---- R1, 14 units
XR1a vr  r1a vss sky130_fd_pr__res_high_po w=1 l=20
XR1b r1a r1b vss sky130_fd_pr__res_high_po w=1 l=20
XR1c r1b r1c vss sky130_fd_pr__res_high_po w=1 l=20
XR1d r1c r1d vss sky130_fd_pr__res_high_po w=1 l=20
XR1e r1d r1e vss sky130_fd_pr__res_high_po w=1 l=20
XR1f r1e r1f vss sky130_fd_pr__res_high_po w=1 l=20
XR1g r1f r1g vss sky130_fd_pr__res_high_po w=1 l=20
XR1h r1g r1h vss sky130_fd_pr__res_high_po w=1 l=20
XR1i r1h r1i vss sky130_fd_pr__res_high_po w=1 l=20
XR1j r1i r1j vss sky130_fd_pr__res_high_po w=1 l=20
XR1k r1j r1k vss sky130_fd_pr__res_high_po w=1 l=20
XR1l r1k r1l vss sky130_fd_pr__res_high_po w=1 l=20
XR1m r1l r1m vss sky130_fd_pr__res_high_po w=1 l=20
XR1n r1m vss vss sky130_fd_pr__res_high_po w=1 l=20

* ---- OTA: vr against vg1
*      tail I1/4: fast start-up
*      degenerated: crossing under 10 MHz
*      60 degrees of margin
XNA oa vr  sa vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; wide pair: tail headroom
XRsa sa ot vss sky130_fd_pr__res_high_po w=1 l=140        ; 45 kOhm degeneration
XNB ng vg1 sb vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRsb sb ot vss sky130_fd_pr__res_high_po w=1 l=140
XPA oa oa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPB ng oa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNT ot vgo vss vss sky130_fd_pr__nfet_01v8 w=4.84 l=2 ad=1.404 as=1.404 pd=10.26 ps=10.26 ; I1/4 from the master
XCc ng vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40           ; 3.2 pF: dominant pole

* ---- output master: I1, w 9.8
*      outputs w 10: 10 uA
*      cascoded alike: 0.2 %/V
XMNO nmo vgo vss vss sky130_fd_pr__nfet_01v8 w=9.8 l=2 m=2 ad=2.842 as=2.842 pd=20.18 ps=20.18
XKO  vgo vcb nmo vss sky130_fd_pr__nfet_01v8 w=9.8 l=0.5 m=2 ad=2.842 as=2.842 pd=20.18 ps=20.18
XOcp  ncp  vgo vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 10 uA
XKcp  irefcp vcb ncp vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XOvco nvco vgo vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 50 uA
XKvco ivco vcb nvco vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XOldo nldo vgo vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 2.5 uA: the regulator's diode
XKldo irefldo vcb nldo vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* irefrep: 1/R copy
*      spreads -15% to +19%
*      a MOS-set current spreads more
*      flat in temperature and supply
XOrep nrep vgo vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 2.5 uA: the replica's diode
XKrep irefrep vcb nrep vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPB  vcb ng vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; I1/4 into the cascode bias
XNCB  vcb vcb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; vcb 0.95 V: Vds 0.3 V

* ---- level ladder, 22 units
*      taps 8, 10, 15, 20, 22
XL01 vslow l21 vss sky130_fd_pr__res_high_po w=1 l=20
XL02 l21 vhi vss sky130_fd_pr__res_high_po w=1 l=20
XL03 vhi l19 vss sky130_fd_pr__res_high_po w=1 l=20
XL04 l19 l18 vss sky130_fd_pr__res_high_po w=1 l=20
XL05 l18 l17 vss sky130_fd_pr__res_high_po w=1 l=20
XL06 l17 l16 vss sky130_fd_pr__res_high_po w=1 l=20
XL07 l16 vmid vss sky130_fd_pr__res_high_po w=1 l=20
XL08 vmid l14 vss sky130_fd_pr__res_high_po w=1 l=20
XL09 l14 l13 vss sky130_fd_pr__res_high_po w=1 l=20
XL10 l13 l12 vss sky130_fd_pr__res_high_po w=1 l=20
XL11 l12 l11 vss sky130_fd_pr__res_high_po w=1 l=20
XL12 l11 vlo vss sky130_fd_pr__res_high_po w=1 l=20
XL13 vlo l09 vss sky130_fd_pr__res_high_po w=1 l=20
XL14 l09 vfast vss sky130_fd_pr__res_high_po w=1 l=20
XL15 vfast l07 vss sky130_fd_pr__res_high_po w=1 l=20
XL16 l07 l06 vss sky130_fd_pr__res_high_po w=1 l=20
XL17 l06 l05 vss sky130_fd_pr__res_high_po w=1 l=20
XL18 l05 l04 vss sky130_fd_pr__res_high_po w=1 l=20
XL19 l04 l03 vss sky130_fd_pr__res_high_po w=1 l=20
XL20 l03 l02 vss sky130_fd_pr__res_high_po w=1 l=20
XL21 l02 l01 vss sky130_fd_pr__res_high_po w=1 l=20
XL22 l01 vss vss sky130_fd_pr__res_high_po w=1 l=20

* ---- start-up kick
XPsu su enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up
XMS2 su vr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; R1 conducts: su low
XMS1 ng su vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strong kick: 0.15 us
XMS3 su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; en low: no kick

* ---- en low: all off
XEp  ng en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEn1 vg1 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEn2 vgo enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEn3 vcb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- wire loads until drawn
Cw_ng ng vss 2f
Cw_vr vr vss 2f
Cw_vg1 vg1 vss 2f
Cw_vgo vgo vss 2f
Cw_oa oa vss 2f
Cw_ot ot vss 2f
Cw_su su vss 2f
Cw_vcb vcb vss 2f
Cw_nmo nmo vss 2f
Cw_ncp ncp vss 2f
Cw_nvco nvco vss 2f
Cw_nldo nldo vss 2f
Cw_nrep nrep vss 2f
Cw_sa sa vss 2f
Cw_sb sb vss 2f
Cw_enb enb vss 2f
.ends bias
