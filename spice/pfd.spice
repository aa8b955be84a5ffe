* pfd: tristate phase-frequency detector of static transistor flip-flops (helper C)
* Each side is a positive-edge master-slave flip-flop with D tied high and an asynchronous reset:
*   master (transparent while clk = 0): PMOS pulls ma to vdd; NAND(ma, rstb) -> mb; loop closed by
*   a transmission gate while clk = 1;  slave (transparent while clk = 1): mb -> sa; NOR(sa, rst) -> q.
* Reset: NAND(qu, qd) and one inverter give rst (rstb one inverter later), so the
* UP/DN overlap at zero phase error (clk-to-q + reset path + reset-to-q) sits in 150..300 ps: no dead zone.
* Outputs: up = q through two inverters, upb = q through a transmission gate and one inverter, so the
* pair crosses together at the pump switches (same for dn, dnb).
* Keepers (the feedback inverters) are weak (l=0.6) so the forward gates win at each clock edge
* (design failure met: with equal keepers the slave keeper flipped the master at the edge).
* Reset also pulls each slave node high directly (design failure met: a reset while the clock was
* low cleared q only through the NOR; the weak keeper could not flip the slave within the pulse,
* q came back and the reset loop rang, leaving DN stuck high for phase errors over half a period).
* Static nodes only (no dynamic storage).
* OPEN: at ss_hot and ff_hot, in the pump bench's pol decks, a flip-flop still mis-sets at a clock edge
* (charge sharing from the slave node into the master output flips the master); see the report.
.subckt pfd ref fb up upb dn dnb vdd vss

* ---------------- UP flip-flop (clock ref) ----------------
Xuk1p uckb ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xuk1n uckb ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* master: pull-up while ref = 0
Xum1 uma ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* NAND(uma, rstb) -> umb
Xum2p umb uma vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xum3p umb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xum2n umb uma umx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xum3n umx rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* feedback inverter umb -> umf, TG (on while ref = 1) umf -> uma
Xum4p umf umb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6
Xum4n umf umb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6
Xum5n uma ref  umf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xum5p uma uckb umf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave: TG (on while ref = 1) umb -> usa
Xus1n usa ref  umb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xus1p usa uckb umb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* NOR(usa, rst) -> uq
Xus2p usx usa vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
Xus3p uq  rst usx vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
Xus2n uq usa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xus3n uq rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* feedback inverter uq -> uqb, TG (on while ref = 0) uqb -> usa
Xus4p uqb uq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6
Xus4n uqb uq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6
Xus5n usa uckb uqb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xus5p usa ref  uqb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xus6p usa rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15   $ reset sets the slave node too (clock low at reset)

* ---------------- DN flip-flop (clock fb) ----------------
Xdk1p dckb fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xdk1n dckb fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdm1 dma fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xdm2p dmb dma vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xdm3p dmb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xdm2n dmb dma dmx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xdm3n dmx rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xdm4p dmf dmb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6
Xdm4n dmf dmb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6
Xdm5n dma fb   dmf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdm5p dma dckb dmf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xds1n dsa fb   dmb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xds1p dsa dckb dmb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xds2p dsx dsa vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
Xds3p dq  rst dsx vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
Xds2n dq dsa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xds3n dq rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xds4p dqb dq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6
Xds4n dqb dq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6
Xds5n dsa dckb dqb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xds5p dsa fb   dqb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xds6p dsa rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15   $ reset sets the slave node too

* ---------------- reset: NAND(uq, dq) and a delay chain ----------------
Xr1p ra uq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xr2p ra dq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xr1n ra uq rx vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
Xr2n rx dq vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
* rst = NAND -> inverter: the flip-flops' own clk-to-q and reset-to-q make up the rest of the width
Xr5p rst ra vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15      $ rst drives two NORs
Xr5n rst ra vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xr6p rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15    $ rstb drives two NANDs
Xr6n rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

* ---------------- outputs ----------------
Xou1p uo1 uq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xou1n uo1 uq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xou2p up uo1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xou2n up uo1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xou3n uo2 vdd uq vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15     $ always-on TG: matches one inverter delay
Xou3p uo2 vss uq vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xou4p upb uo2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xou4n upb uo2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xod1p do1 dq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xod1n do1 dq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xod2p dn do1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xod2n dn do1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xod3n do2 vdd dq vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xod3p do2 vss dq vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xod4p dnb do2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xod4n dnb do2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15

* wire loads until drawn
Cw_uma uma vss 1f
Cw_umb umb vss 1f
Cw_usa usa vss 1f
Cw_uq uq vss 2f
Cw_dma dma vss 1f
Cw_dmb dmb vss 1f
Cw_dsa dsa vss 1f
Cw_dq dq vss 2f
Cw_ra ra vss 1f
Cw_rst rst vss 2f
Cw_rstb rstb vss 2f
.ends pfd
