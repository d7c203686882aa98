* loop on behavioural blocks

.param vdd=1.2 fref=62.5e6 ratio=32 kvco=60e6 fstart=1.997e9 vstart=0.6 icp=800e-6

* supply and reference
Vdd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} 2n 30p 30p {0.5/fref-30p} {1/fref})

* phase-frequency detector
Aref [ref div] [refd divd] adc_in
.model adc_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1e-12 fall_delay=1e-12)
Ahigh high hi_source
.model hi_source d_pullup(load=1e-15)
Aup high refd NULL rst up_d NULL flop
Adn high divd NULL rst dn_d NULL flop
.model flop d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 ic=0)
Arst [up_d dn_d] rst reset_gate
.model reset_gate d_and(rise_delay=150e-12 fall_delay=20e-12)
Aout [up_d dn_d] [up dn] dac_out
.model dac_out dac_bridge(out_low=0 out_high=1 t_rise=20e-12 t_fall=20e-12)

* charge pump into the filter cell
Bpump vss pump i={icp*(v(up)-v(dn))}
Vss vss 0 0
Xlf pump vctrl preset vmid vss lf
Vpreset preset 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
Vmid vmid 0 {vstart}
Cvaractor vctrl 0 1p

* oscillator and divider as excess phase, in output cycles
Bphase 0 excess i={fstart - ratio*fref + kvco*(v(vctrl)-vstart)}
Cphase excess 0 1
Bdiv div 0 v={vdd/2*(1 + tanh(20*sin(2*pi*(time*fref + v(excess)/ratio))))}
Bclk clk 0 v={vdd/2*(1 + tanh(20*sin(2*pi*(time*ratio*fref + v(excess)))))}

.ic v(excess)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
option klu
tran 10p 3u
wrdata loop.txt v(ref) v(div) v(clk) v(vctrl)
.endc
.end
