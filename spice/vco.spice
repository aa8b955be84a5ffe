* ----------------------------------------------------------------------------------------------
* vco: current-fed three-stage ring, 5-bit MIM bands
* ----------------------------------------------------------------------------------------------
.subckt vco vctrl ivco b0 b1 b2 b3 b4 en out vdd vss

* ---- enable inverter
XIen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- fixed current: ivco (1/R of res_high_po) x 26 into vr, two thirds of the ring at vmid
*      L = 0.5 for flicker and output resistance; diode at vdd - 1.0..1.3 V suits the bias sink
XMPD  ivco ivco vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; diode, 12.5 uA a finger
XMPO  vr   pg   vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=104 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; x26: about 1.3 mA
XMPoff ivco en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; en = 0: mirror off

* ---- gate filter of the x26 copy: the bias block's noise, copied x130, stops at about 8 kHz
*      (1 MOhm, 20 pF); RG's own noise into vr goes as 1/(sqrt(RG) CG), so RG large
XRG   ivco pg vss sky130_fd_pr__res_high_po w=0.35 l=1000              ; about 1 MOhm, no DC current
XCG   vdd pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 m=24 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; MOS cap to vdd, about 20 pF: gate rides vdd
*      start-up bypass: RG shorted from en until dl crosses XI1's threshold (about 0.8 us);
*      20 pF slews at the 50 uA of ivco in 0.3 us, then settles on the diode (1 mV: 1% in f)
XRD   en dl vss sky130_fd_pr__res_high_po w=0.35 l=800                 ; about 0.8 MOhm
XCD   dl vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32                      ; about 2.1 pF: 1.6 us
XMDr  dl enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; en = 0: timer reset
XI1p  s1 dl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long: slow input, little crowbar
XI1n  s1 dl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2p  s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2n  s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSB   ivco s1 pg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bypass: NMOS, Vgs 1.1 V at ivco; small: 50 uV of injection
XSBp  ivco s2 pg vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; en = 0: pg to vdd through ivco
*      nothing else on pg: a leak into RG moves the copy (a 1 um pull-up to vdd: 13 mV at ff_hot)

* ---- tuning current: I = (vdd - vctrl - Vsg) / RT, folded, x10 into vr (0.6 mA at vmid, tt)
*      RT is res_high_po like ivco's R: Kvco/f holds over corners. Tuner's small expansion at low
*      vctrl offsets the ring's compression at high current.
XMPen rtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; en switch, ~50 Ohm in RT
XRT   rtop st vss sky130_fd_pr__res_high_po w=1 l=16                 ; RT about 5.6 kOhm: sets Kvco
XMT   td vctrl st vdd sky130_fd_pr__pfet_01v8_lvt w=13 l=0.35 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16 ; lvt: conducts at vhi, ss_cold; body at vdd;
*     w = 13 balances Kvco flatness: wider lifts vhi at ss_cold, drops vlo at ff_hot
XMND  td td vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=24 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; L = 1: flicker down 1.7x; weak inversion keeps the tuner's headroom
XMNM  pt td vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=24 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1:1 copy; tuning path -3 dB above 50 MHz
XMPTD pt pt vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; L = 0.5: copy holds as vr moves
XMPTO vr pt vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; x10; pt pole about 1 ns
XMPtoff pt en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; en = 0: copy off

* ---- ring: NMOS at twice minimum length (flicker); PMOS at minimum, since L = 0.3 needs
*      Vsg 1.07 V at ss_cold and leaves the mirrors no room; wide: vr 1.1 to 1.45 V at 2 mA
XRN1 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XRP1 n2 n1 vr  vr  sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
XRN2 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XRP2 n3 n2 vr  vr  sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
XRN3 n1 n3 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XRP3 n1 n3 vr  vr  sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86

* ---- fixed MIM on each node (about 88 fF): code 0 above 1.08 GHz at vmid at ss_cold, and no
*      faster than needed at ff_hot (the divider counts 1.2x code 0 at the clamp)
XCF1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XCF2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XCF3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5

* ---- bands: b0..b4 binary, code 0 fastest; unit MIM 3.25 um (about 23 fF) x 2^k a node
*      MIM: linear over the swing, spreads with the filter's MIM; switch 2 um x 2^k to vss,
*      Ron x C 25 ps a bit; two fingers halve the off switch's drain junction on the node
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

* ---- en = 0: ring and mirrors off, restorer input low
XMNoff vr enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNst  n1 enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- level restorer: n1 AC-coupled into an inverter self-biased at its trip point (duty 50%)
*      CC 53 fF against 5 fF of gate; RF 100 kOhm: 30 MHz corner, 8x below the slowest ring
XCC   n1 ra sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRF   ra rb vss sky130_fd_pr__res_high_po w=0.35 l=100
XA_n  rb ra vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA_p  rb ra vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB_n  rc rb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB_p  rc rb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XO_n  out rc vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives 30 fF (outbuf
XO_p  out rc vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ;   and divider clock input)
XMNra ra enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; en = 0: no crowbar current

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
