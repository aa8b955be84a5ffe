* ----------------------------------------------------------------------------------------------
* vco: current-fed three-stage ring, 5-bit MIM bands
* ----------------------------------------------------------------------------------------------
.subckt vco vctrl ivco b0 b1 b2 b3 b4 en out vdd vss

* ---- enable inverter
XIen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- fixed current, ivco x 26
*      L 0.5: flicker, output resistance
XMPD  ivco ivco vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; diode, 12.5 uA a finger
XMPO  vr   pg   vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=104 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; x26: about 1.3 mA
XMPoff ivco en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; en low: mirror off

* ---- x26 copy's gate filter
*      corner about 8 kHz
XRG   ivco pg vss sky130_fd_pr__res_high_po w=0.35 l=1000              ; about 1 MOhm
XCG   vdd pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 m=24 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 20 pF MOS cap
*      start-up bypass, 0.8 us
XRD   en dl vss sky130_fd_pr__res_high_po w=0.35 l=800                 ; about 0.8 MOhm
XCD   dl vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32                      ; about 2.1 pF: 1.6 us
XMDr  dl enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; en low: timer reset
XI1p  s1 dl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long: slow input
XI1n  s1 dl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2p  s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2n  s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSB   ivco s1 pg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small: little injection
XSBp  ivco s2 pg vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; en low: pg to vdd
*      no other load on pg

* ---- tuning current, folded, x10
*      RT res_high_po: Kvco tracks
XMPen rtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; en switch, 50 Ohm
XRT   rtop st vss sky130_fd_pr__res_high_po w=1 l=16                 ; about 5.6 kOhm: sets Kvco
XMT   td vctrl st vdd sky130_fd_pr__pfet_01v8_lvt w=13 l=0.35 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16 ; lvt: conducts at vhi
*     w 13: flattest Kvco
XMND  td td vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=24 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; L 1: less flicker
XMNM  pt td vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=24 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1:1 copy
XMPTD pt pt vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; L 0.5: copy holds
XMPTO vr pt vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; x10, pt pole 1 ns
XMPtoff pt en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; en low: copy off

* ---- three-stage ring
*      NMOS L 0.3: flicker
*      PMOS L 0.15: Vsg headroom
*      wide: vr under 1.45 V
XRN1 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XRP1 n2 n1 vr  vr  sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
XRN2 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XRP2 n3 n2 vr  vr  sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
XRN3 n1 n3 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XRP3 n1 n3 vr  vr  sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86

* ---- fixed MIM, 88 fF
*      code 0 above 1.08 GHz
XCF1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XCF2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XCF3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5

* ---- bands b0..b4, code 0 fastest
*      MIM 23 fF x 2^k
*      switch Ron C 25 ps
*      two fingers: half junction
XC1_0 n1 c1_0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25 m=1
XS1_0 c1_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XC1_1 n1 c1_1 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25 m=2
XS1_1 c1_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XC1_2 n1 c1_2 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25 m=4
XS1_2 c1_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XC1_3 n1 c1_3 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25 m=8
XS1_3 c1_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XC1_4 n1 c1_4 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25 m=16
XS1_4 c1_4 b4 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
XC2_0 n2 c2_0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25 m=1
XS2_0 c2_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XC2_1 n2 c2_1 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25 m=2
XS2_1 c2_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XC2_2 n2 c2_2 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25 m=4
XS2_2 c2_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XC2_3 n2 c2_3 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25 m=8
XS2_3 c2_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XC2_4 n2 c2_4 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25 m=16
XS2_4 c2_4 b4 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
XC3_0 n3 c3_0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25 m=1
XS3_0 c3_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XC3_1 n3 c3_1 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25 m=2
XS3_1 c3_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XC3_2 n3 c3_2 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25 m=4
XS3_2 c3_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XC3_3 n3 c3_3 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25 m=8
XS3_3 c3_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XC3_4 n3 c3_4 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25 m=16
XS3_4 c3_4 b4 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16

* ---- en low: ring off
XMNoff vr enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNst  n1 enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- level restorer, self-biased (duty 50%)
*      coupling corner 30 MHz
XCC   n1 ra sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRF   ra rb vss sky130_fd_pr__res_high_po w=0.35 l=100
XA_n  rb ra vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA_p  rb ra vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB_n  rc rb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB_p  rc rb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XO_n  out rc vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives 30 fF
XO_p  out rc vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; outbuf and divider
XMNra ra enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; en low: no crowbar

* ---- wire loads until drawn
Cw_vr vr vss 3f
Cw_pg pg vss 3f
Cw_dl dl vss 3f
Cw_s1 s1 vss 2f
Cw_s2 s2 vss 2f
Cw_ivco ivco vss 3f
Cw_n1 n1 vss 3f
Cw_n2 n2 vss 3f
Cw_n3 n3 vss 3f
Cw_st st vss 3f
Cw_td td vss 3f
Cw_pt pt vss 3f
Cw_rtop rtop vss 3f
Cw_ra ra vss 3f
Cw_rb rb vss 3f
Cw_rc rc vss 3f
Cw_enb enb vss 2f
Cw_c1_0 c1_0 vss 1f
Cw_c1_1 c1_1 vss 1f
Cw_c1_2 c1_2 vss 1f
Cw_c1_3 c1_3 vss 1f
Cw_c1_4 c1_4 vss 1f
Cw_c2_0 c2_0 vss 1f
Cw_c2_1 c2_1 vss 1f
Cw_c2_2 c2_2 vss 1f
Cw_c2_3 c2_3 vss 1f
Cw_c2_4 c2_4 vss 1f
Cw_c3_0 c3_0 vss 1f
Cw_c3_1 c3_1 vss 1f
Cw_c3_2 c3_2 vss 1f
Cw_c3_3 c3_3 vss 1f
Cw_c3_4 c3_4 vss 1f
.ends vco
