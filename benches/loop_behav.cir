* ---------------------------------------------------------------------------------------------
* loop_behav.cir: behavioural loop around the kit filter
* ---------------------------------------------------------------------------------------------
* plan values: Icp 40 uA, Kvco -0.35 GHz/V, N = 20
* f0 1.5% slow at vmid: pull tests polarity
.param icp=40u kvco=-0.35e9 vmid=0.75 n=20 f0=0.985e9
vdd vdd 0 {vdd}
* reference: 0 to 1.8 V, 50 MHz, 500 ps edges
vref ref 0 pulse(0 1.8 5n 0.5n 0.5n 9.5n 20n)
* loop filter: the kit cell (res_high_po, cap_mim_m3_1), returned to vdd
xlpf vctrl vdd 0 lpf
* behavioural oscillator: f = f0 + kvco * (vctrl - vmid), digital output
aosc vctrl vco_d osc1
.model osc1 d_osc(cntl_array=[-1 3] freq_array=[{f0+kvco*(-1-vmid)} {f0+kvco*(3-vmid)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
* ideal divider by N
adiv vco_d fb_d div1
.model div1 d_fdiv(div_factor={n} high_cycles={n/2} i_count=0 rise_delay=1e-12 fall_delay=1e-12)
* ideal tristate PFD, 200 ps reset delay (no dead zone)
aadc [ref] [ref_d] adc1
.model adc1 adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
aone one_d one1
.model one1 d_pullup(load=0)
anul nul zero1
.model zero1 d_pulldown(load=0)
aff1 one_d ref_d nul rst up_d upb_d dff1
aff2 one_d fb_d nul rst dn_d dnb_d dff1
.model dff1 d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
aand [up_d dn_d] rst_nd and1
.model and1 d_and(rise_delay=200e-12 fall_delay=1e-12)
abuf rst_nd rst buf1
.model buf1 d_buffer(rise_delay=1e-12 fall_delay=1e-12)
adac [up_d dn_d fb_d vco_d] [up dn fb vco] dac1
.model dac1 dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
* ideal pump: UP sinks Icp from vctrl (ref leading pulls vctrl down: faster), DN sources it
Bcp vctrl 0 I = {icp}*(v(up)-v(dn))/1.8
* start at vmid: both filter nodes
.ic v(vctrl)={vmid} v(xlpf.nz)={vmid}
.options method=trap
.tran 5p 5u 0 20p
.control
run
wrdata behav.dat v(ref) v(fb) v(vctrl) v(vco)
quit
.endc
.end
