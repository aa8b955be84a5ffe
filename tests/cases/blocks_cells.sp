* blocks deck case: ideal stand-ins with known trips, edges, delays and R, C1, C2
* vwin: above on at vhi + 2 hhi, off at vhi; below on at vlo - 2 hlo, off at vlo; 10 uA
*       (outputs from a source of their own)
* outbuf: 70 ps rise, 50 ps fall, 475 ps high in 1 ns (47.5%), or inverted; 1 mA
* refbuf: Schmitt at 1.2 and 0.7 V, then drise and dfall; 1 uA (Schmitt from its own source)
* lpf: 10 kOhm, 50 pF, 2 pF
.subckt bias en irefcp ivco irefrep irefldo vmid vfast vslow vlo vhi vdd vss
Vmid vmid vss 0.75
Vfast vfast vss 0.40
Vslow vslow vss 1.10
Vlo vlo vss 0.50
Vhi vhi vss 1.00
.ends bias
.subckt vwin vctrl vlo vhi below above vdd vss
Vo hsup vss {vdd}
Sa hsup above vctrl vhi swa
Ra above vss 1meg
.model swa sw vt={hhi} vh={hhi} ron=1 roff=1e12
Sb hsup below vlo vctrl swb
Rb below vss 1meg
.model swb sw vt={hlo} vh={hlo} ron=1 roff=1e12
Rq vdd vss 180k
.ends vwin
.subckt outbuf in out vdd vss
Vo out vss pulse({vdd*obinv} {vdd*(1-obinv)} 0.3n 87.5p 62.5p 400p 1n 14)
Rq vdd vss 1.8k
.ends outbuf
.subckt refbuf in out vdd vss
Vs hsup vss {vdd}
Ss hsup s in vss sws
Rs s vss 1meg
.model sws sw vt=0.95 vh=0.25 ron=1 roff=1e12
As [s] [sd] adc1
.model adc1 adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
Ad sd qd buf1
.model buf1 d_buffer(rise_delay={drise} fall_delay={dfall})
Ao [qd] [out] dac1
.model dac1 dac_bridge(out_low=0 out_high=1.8 t_rise=10p t_fall=10p)
Rq vdd vss 1.8meg
.ends refbuf
.subckt lpf vctrl vdd vss
R1 vctrl nz 10k
C1 vdd nz 50p
C2 vdd vctrl 2p
.ends lpf
