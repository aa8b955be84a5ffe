* divider: the replica-biased divider parent (included by decks, not a listed cell).
* After "Replica Bias Scheme for Efficient Power Utilization in High-Frequency CMOS Digital Circuits"
* (Kathiah and Aniruddhan, 2014), section "Proposed Implementation": replica ring -> vrep -> regulator
* -> vdiv, on which the four Vaucher 2/3 TSPC cells run; the level shifter brings cell 1's mod output
* back to 1.8 V as fb.  N = 16 + p (p3..p0).
.subckt divider clk p0 p1 p2 p3 en irep ibias fb vdiv vrep vdd vss
xrep irep vrep vdd vss replica
xldo vrep en ibias vdiv vdd vss ldo
xhead clk p0 p1 mod2 ck2 out vdiv vss div_head
xtail ck2 p2 p3 mod2 vdiv vss div_tail
xlvl out fb vdiv vdd vss lvlup
.ends divider
