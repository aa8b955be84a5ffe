* -------------------------------------------------------------------------------------------------
* divider: replica-biased divider parent, included by decks
* -------------------------------------------------------------------------------------------------
* After "Replica Bias Scheme for Efficient Power Utilization in High-Frequency CMOS Digital Circuits"
* (Kathiah and Aniruddhan, 2014), section "Proposed Implementation".
.subckt divider clk p0 p1 p2 p3 en irep ibias fb vdiv vrep vdd vss
* ring sets vrep; regulator copies it to vdiv
xrep irep vrep vdd vss replica
xldo vrep en ibias vdiv vdd vss ldo
* four 2/3 cells: cell 1 on vdd, the rest on vdiv; fb at 1.8 V
xhead clk p0 p1 mod2 ck2 out vdiv vdd vss div_head
xtail ck2 p2 p3 mod2 vdiv vss div_tail
xlvl out fb vdiv vdd vss lvlup
.ends divider
