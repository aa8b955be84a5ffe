* cp: current-steering charge pump with dummy buffer, vfast clamp and hold driver (helper C)
* Polarity: UP sinks current from vctrl (pulls it down), DN sources it. Icp = code x 5 uA, code = icp3..icp0.
* Sections: (1) reference mirrors and binary source/sink segments, (2) steering switches,
* (3) unity-gain dummy buffer (rail-to-rail: NMOS and PMOS pairs with tied outputs),
* (4) vfast clamp (symmetric OTA driving a PMOS from vdd), (5) hold driver (level mux, rail-to-rail
* first stage, class-A second stage of about 0.7 mA, off when hold = 00).
* Why complementary pairs: at ss_cold a long pfet needs Vsg 1.1 to 1.3 V and an nfet Vgs 0.64 V, so
* neither pair alone spans the 0.40..1.10 V window at 1.71 V.
* Units: PMOS source unit W=6 L=2 and NMOS sink unit W=4 L=2 carry 5 uA each (long L for output
* resistance over the window, low overdrive for headroom at 1.10 V and 0.40 V).
.subckt cp up upb dn dnb icp0 icp1 icp2 icp3 hold0 hold1 vmid vfast vslow ibias vctrl vdd vss

* ---- (1) reference: bias block sinks 10 uA from ibias ----
Xpd   ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 m=2   $ diode, 2 units = 10 uA
Xpc   vn    ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 m=2   $ copy 10 uA down to the NMOS side
Xnd   vn    vn    vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2   $ NMOS diode, 2 units

* code inverters (icpNb for the NMOS gate pull-downs)
Xi0p icp0b icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xi0n icp0b icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xi1p icp1b icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xi1n icp1b icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xi2p icp2b icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xi2n icp2b icp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xi3p icp3b icp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xi3n icp3b icp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* PMOS (DN) segments: gate to ibias through an NMOS pass when enabled (vp ~0.5 V passes easily),
* pulled to vdd when disabled
Xsp0 np gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 m=1     $ 5 uA
Xsp1 np gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 m=2     $ 10 uA
Xsp2 np gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 m=4     $ 20 uA
Xsp3 np gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 m=8     $ 40 uA
Xgp0 ibias icp0 gp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xgp1 ibias icp1 gp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xgp2 ibias icp2 gp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xgp3 ibias icp3 gp3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xgu0 gp0 icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xgu1 gp1 icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xgu2 gp2 icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xgu3 gp3 icp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* NMOS (UP) segments: gate to vn through an NMOS pass, pulled to vss when disabled
Xsn0 nn gn0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=1
Xsn1 nn gn1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2
Xsn2 nn gn2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4
Xsn3 nn gn3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=8
Xgn0 vn icp0 gn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xgn1 vn icp1 gn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xgn2 vn icp2 gn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xgn3 vn icp3 gn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xgd0 gn0 icp0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xgd1 gn1 icp1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xgd2 gn2 icp2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xgd3 gn3 icp3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* ---- (2) steering: each current always flows, to vctrl or to the dummy node vbuf ----
Xswdn vctrl dnb np vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15    $ DN: source into vctrl; ~60 mV at 75 uA
Xswdd vbuf  dn  np vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15    $ idle: into the dummy node
Xswup vctrl up  nn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15    $ UP: sink from vctrl
Xswud vbuf  upb nn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15    $ idle: from the dummy node

* ---- (3) dummy buffer: vbuf follows vctrl (NMOS pair for the top, PMOS pair for the bottom) ----
Xa1n1 a1   vctrl ta1n vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
Xa1n2 vbuf vbuf  ta1n vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
Xa1tn ta1n vn    vss  vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2   $ 10 uA tail
Xa1l1 a1   a1    vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3     $ short L: Vsg ~0.85 V leaves the pair room
Xa1l2 vbuf a1    vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3
Xa1p1 b1   vctrl ta1p vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15   $ short L: lowest Vsg for the pair
Xa1p2 vbuf vbuf  ta1p vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15
Xa1tp ta1p ibias vdd  vdd sky130_fd_pr__pfet_01v8 w=6 l=2 m=2   $ 10 uA tail
Xa1m1 b1   b1    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1
Xa1m2 vbuf b1    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=1
Xcbuf vbuf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32              $ 2 pF: holds vbuf through short one-sided pulses

* ---- (4) clamp: vctrl below vfast turns on Xcl (PMOS from vdd) ----
* symmetric OTA, PMOS pair (input common mode 0.40 V suits it); output cg swings to vdd so Xcl is off hard
Xc1  c1 vfast tc vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15  $ 1.25 x Xc2: clamp acts a few mV below vfast
Xc2  c2 vctrl tc vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
Xct  tc ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 m=2       $ 10 uA tail: slew of cg sets the undershoot
Xc3  c1 c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
Xc4  c2 c2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
Xc5  c5 c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2          $ current gain 2 for speed
Xc6  cg c2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2
Xc7  c5 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xc8  cg c5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
Xcl  vctrl cg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5       $ sources up to ~0.2 mA (above Icp max 75 uA)
Xccl cg vctrl sky130_fd_pr__cap_mim_m3_1 w=10 l=10              $ 0.2 pF Miller: splits the OTA and vctrl poles

* ---- (5) hold driver ----
* decode: sel_mid = hold0 & !hold1, sel_fast = !hold0 & hold1, sel_slow = hold0 & hold1, hen = hold0 | hold1
Xh0p h0b hold0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xh0n h0b hold0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xh1p h1b hold1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xh1n h1b hold1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* NOR(h0b, hold1) -> smid
Xm1p mx1 h0b   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
Xm2p smid hold1 mx1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
Xm1n smid h0b  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xm2n smid hold1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* NOR(hold0, h1b) -> sfast
Xf1p fx1 hold0 vdd  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
Xf2p sfast h1b fx1  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
Xf1n sfast hold0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xf2n sfast h1b vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* NOR(h0b, h1b) -> sslow
Xs1p sx1 h0b vdd  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
Xs2p sslow h1b sx1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
Xs1n sslow h0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xs2n sslow h1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* NOR(hold0, hold1) -> henb ; inverter -> hen
Xe1p ex1 hold0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
Xe2p henb hold1 ex1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
Xe1n henb hold0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xe2n henb hold1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xe3p hen henb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xe3n hen henb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* select complements
Xb1p smidb smid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xb1n smidb smid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xb2p sfastb sfast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xb2n sfastb sfast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xb3p sslowb sslow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xb3n sslowb sslow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* level mux (transmission gates; only gate charge flows from the bias levels)
Xt1n lvl smid  vmid  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xt1p lvl smidb vmid  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xt2n lvl sfast vfast vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xt2p lvl sfastb vfast vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xt3n lvl sslow vslow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xt3p lvl sslowb vslow vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* bias gates of the driver: tails on only when hen = 1
Xhb1 vn hen hbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xhb2 hbn henb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xhb3 ibias hen hbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xhb4 hbp hen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* first stage, NMOS half (vctrl on the diode side: hx rises when vctrl rises)
Xhn1 ha1 vctrl htn vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
Xhn2 hx  lvl   htn vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
Xhtn htn hbn   vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2    $ 10 uA
Xhl1 ha1 ha1   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5     $ diode near 1 V below vdd: balance point close to hx
Xhl2 hx  ha1   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
* first stage, PMOS half
Xhp1 hb1 vctrl htp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15
Xhp2 hx  lvl   htp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15
Xhtp htp hbp   vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 m=2    $ 10 uA
Xhm1 hb1 hb1   vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.3   $ same density as Xho: balanced at hx = Vgs(Xho)
Xhm2 hx  hb1   vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.3
Xhxd hx  henb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  $ holds the output NMOS off when idle
* second stage: class A, Xhq sources ~0.7 mA, Xho sinks up to a few mA
Xhqn hq  hbn   vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2    $ 10 uA into the PMOS diode
Xhqd hq  hq    vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xhqu hq  hen   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15  $ off: gate to vdd
Xhq  vctrl hq  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=70 $ ~0.7 mA source
Xho  vctrl hx  vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 m=5  $ sink: 7.5 uA/um at ~0.75 mA, keeps hx low for the PMOS pair
Xhcc hx vctrl sky130_fd_pr__cap_mim_m3_1 w=16 l=16              $ 0.5 pF Miller compensation

* wire loads until drawn
Cw_np np vss 5f
Cw_nn nn vss 5f
Cw_vbuf vbuf vss 3f
Cw_a1 a1 vss 2f
Cw_b1 b1 vss 2f
Cw_cg cg vss 3f
Cw_c1 c1 vss 2f
Cw_c2 c2 vss 2f
Cw_c5 c5 vss 2f
Cw_lvl lvl vss 3f
Cw_hx hx vss 3f
Cw_ha1 ha1 vss 2f
Cw_hb1 hb1 vss 2f
Cw_hq hq vss 5f
Cw_vn vn vss 3f
.ends cp
