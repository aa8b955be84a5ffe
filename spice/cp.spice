* ---------------------------------------------------------------------------------------------
* cp: charge pump, fast vctrl clamp and hold driver
* ---------------------------------------------------------------------------------------------
* polarity: UP sinks from vctrl, DN sources; Icp = code x 5 uA
* units: PMOS w=6 l=4, NMOS w=4 l=4, 5 uA each
.subckt cp up upb dn dnb icp0 icp1 icp2 icp3 hold0 hold1 vmid vfast vslow ibias vctrl vdd vss

* ---- reference: 10 uA into ibias ----
Xpd   ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=4 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ diode; l=4 for matching
Xpc   vn    ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=4 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ 10 uA to the NMOS side
Xnd   vn    vn    vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ NMOS diode, 2 units

* code inverters
Xi0p icp0b icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi0n icp0b icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi1p icp1b icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi1n icp1b icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi2p icp2b icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi2n icp2b icp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi3p icp3b icp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi3n icp3b icp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DN segments: gate to ibias when on, to vdd when off
Xsp0 np gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=4 m=1 ad=1.74 as=1.74 pd=12.58 ps=12.58     $ 5 uA
Xsp1 np gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=4 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58     $ 10 uA
Xsp2 np gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=4 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58     $ 20 uA
Xsp3 np gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=4 m=8 ad=1.74 as=1.74 pd=12.58 ps=12.58     $ 40 uA
Xgp0 ibias icp0 gp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgp1 ibias icp1 gp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgp2 ibias icp2 gp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgp3 ibias icp3 gp3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgu0 gp0 icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgu1 gp1 icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgu2 gp2 icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgu3 gp3 icp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* UP segments: gate to vn when on, to vss when off
Xsn0 nn gn0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsn1 nn gn1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsn2 nn gn2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsn3 nn gn3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgn0 vn icp0 gn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgn1 vn icp1 gn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgn2 vn icp2 gn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgn3 vn icp3 gn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgd0 gn0 icp0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgd1 gn1 icp1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgd2 gn2 icp2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgd3 gn3 icp3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- steering: to vctrl or to vbuf ----
Xswdn vctrl dnb np vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ DN: 60 mV at 75 uA
Xswdd vbuf  dn  np vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ DN idle
Xswup vctrl up  nn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ UP
Xswud vbuf  upb nn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ UP idle

Xdmup vctrl upb vctrl vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58    $ half Xswup, upb: kick
Xdmdn vctrl dn vctrl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ half Xswdn, dn: kick

* ---- vbuf follows vctrl: NMOS pair high, PMOS pair low ----
Xa1n1 a1   vctrl ta1n vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xa1n2 vbuf vbuf  ta1n vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xa1tn ta1n vn    vss  vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 10 uA tail
Xa1l1 a1   a1    vdd  vdd sky130_fd_pr__pfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ long: gain, 3x less offset
Xa1l2 vbuf a1    vdd  vdd sky130_fd_pr__pfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xa1p1 b1   vctrl ta1p vdd sky130_fd_pr__pfet_01v8 w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ long: gain, low Vsg
Xa1p2 vbuf vbuf  ta1p vdd sky130_fd_pr__pfet_01v8 w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xa1tp ta1p ibias vdd  vdd sky130_fd_pr__pfet_01v8 w=6 l=4 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ 10 uA tail
Xa1m1 b1   b1    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa1m2 vbuf b1    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcbuf vbuf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32              $ 2 pF: holds vbuf

* ---- clamp: slow level, fast catch ----
* reference: vfast through an RC
XRcf vfast vfr vss sky130_fd_pr__res_high_po w=1 l=200                                         $ about 70 kOhm
XCcf vfr vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                              $ 0.8 pF: kickback filter
* level: OTA, Miller-compensated
Xo1  o1 vfr ot vdd sky130_fd_pr__pfet_01v8 w=11.2 l=0.15 ad=3.248 as=3.248 pd=23.06 ps=23.06   $ 1.4 x Xo2: off at 0.40 V
Xo2  o2 vctrl ot vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xot  ot ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=4 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58         $ 10 uA tail
Xo3  o1 o1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xo4  o2 o2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xo5  o5 o1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ current gain 2
Xo6  og o2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xo7  o5 o5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xo8  og o5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xol  vctrl og vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58          $ up to 0.2 mA
Xocc og vctrl sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                  $ 0.2 pF Miller
* catch: three stages steer a standing current
* stage 1: vctrl against vfr
Xct  tc ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=4 m=12 ad=1.74 as=1.74 pd=12.58 ps=12.58     $ 60 uA tail
Xc1  c1 vfr tc vdd sky130_fd_pr__pfet_01v8 w=19 l=0.15 m=6 ad=5.51 as=5.51 pd=38.58 ps=38.58   $ 3.8 x Xc2: onset 30 mV under
Xc2  c2 vctrl tc vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ short: small load
XRc1 c1 vss vss sky130_fd_pr__res_high_po w=1 l=20                                             $ 7 kOhm: no slewing
XRc2 c2 vss vss sky130_fd_pr__res_high_po w=1 l=20
* stage 2
Xdt  td ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=4 m=12 ad=1.74 as=1.74 pd=12.58 ps=12.58     $ 60 uA tail
Xd1  d1 c2 td vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xd2  d2 c1 td vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRd1 d1 vss vss sky130_fd_pr__res_high_po w=1 l=20
XRd2 d2 vss vss sky130_fd_pr__res_high_po w=1 l=20
* stage 3
Xet  te ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=4 m=12 ad=1.74 as=1.74 pd=12.58 ps=12.58     $ 60 uA tail
Xe1  e1 d2 te vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xe2  e2 d1 te vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRe1 e1 ecm vss sky130_fd_pr__res_high_po w=1 l=20
XRe2 e2 ecm vss sky130_fd_pr__res_high_po w=1 l=20
XRem ecm vss vss sky130_fd_pr__res_high_po w=1 l=22                                             $ lifts e1, e2 0.3 V
* steering: always flowing
Xcs  sp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=4 m=20 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ 100 uA standing
Xk1  vctrl e1 sp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58       $ into vctrl
Xk2  vss e2 sp vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58         $ dump

* ---- hold driver ----
* decode: 01 mid, 10 fast, 11 slow
Xh0p h0b hold0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xh0n h0b hold0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xh1p h1b hold1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xh1n h1b hold1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NOR(h0b, hold1) -> smid
Xm1p mx1 h0b   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xm2p smid hold1 mx1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xm1n smid h0b  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xm2n smid hold1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NOR(hold0, h1b) -> sfast
Xf1p fx1 hold0 vdd  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xf2p sfast h1b fx1  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xf1n sfast hold0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xf2n sfast h1b vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NOR(h0b, h1b) -> sslow
Xs1p sx1 h0b vdd  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xs2p sslow h1b sx1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xs1n sslow h0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs2n sslow h1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NOR(hold0, hold1) -> henb, hen
Xe1p ex1 hold0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xe2p henb hold1 ex1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xe1n henb hold0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe2n henb hold1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe3p hen henb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xe3n hen henb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* select complements
Xb1p smidb smid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb1n smidb smid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb2p sfastb sfast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb2n sfastb sfast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb3p sslowb sslow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb3n sslowb sslow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* level mux: transmission gates
Xt1n lvl smid  vmid  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt1p lvl smidb vmid  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt2n lvl sfast vfast vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt2p lvl sfastb vfast vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt3n lvl sslow vslow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt3p lvl sslowb vslow vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* driver bias: on with hen
Xhb1 vn hen hbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhb2 hbn henb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhb3 ibias hen hbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhb4 hbp hen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* first stage, NMOS half
Xhn1 ha1 vctrl htn vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xhn2 hx  lvl   htn vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xhtn htn hbn   vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 10 uA
Xhl1 ha1 ha1   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ diode near vdd - 1 V
Xhl2 hx  ha1   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* first stage, PMOS half
Xhp1 hb1 vctrl htp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xhp2 hx  lvl   htp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xhtp htp hbp   vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=4 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ 10 uA
Xhm1 hb1 hb1   vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.3 ad=0.1943 as=0.1943 pd=1.92 ps=1.92   $ Xho's density
Xhm2 hx  hb1   vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.3 ad=0.1943 as=0.1943 pd=1.92 ps=1.92
Xhxd hx  henb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ Xho off when idle
* second stage: class A
Xhqn hq  hbn   vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 10 uA
Xhqd hq  hq    vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xhqu hq  hen   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off: gate to vdd
Xhq  vctrl hq  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=70 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.7 mA source
Xho  vctrl hx  vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 m=5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ sink, mA
Xhcc hx vctrl sky130_fd_pr__cap_mim_m3_1 w=16 l=16              $ 0.5 pF Miller

* wire loads until drawn
Cw_np np vss 5f
Cw_nn nn vss 5f
Cw_vbuf vbuf vss 3f
Cw_a1 a1 vss 2f
Cw_b1 b1 vss 2f
Cw_c1 c1 vss 2f
Cw_c2 c2 vss 2f
Cw_sp sp vss 3f
Cw_tc tc vss 2f
Cw_td td vss 2f
Cw_d1 d1 vss 2f
Cw_d2 d2 vss 2f
Cw_te te vss 2f
Cw_e1 e1 vss 2f
Cw_e2 e2 vss 2f
Cw_ecm ecm vss 2f
Cw_vfr vfr vss 2f
Cw_og og vss 3f
Cw_o1 o1 vss 2f
Cw_o2 o2 vss 2f
Cw_o5 o5 vss 2f
Cw_ot ot vss 2f
Cw_lvl lvl vss 3f
Cw_hx hx vss 3f
Cw_ha1 ha1 vss 2f
Cw_hb1 hb1 vss 2f
Cw_hq hq vss 5f
Cw_vn vn vss 3f
.ends cp
