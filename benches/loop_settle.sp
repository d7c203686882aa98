* loop settling, oscillator and divider behavioural

.include benches/drivers.spice

Vdd vdd 0 {vdd}
Xen en vdd 0 bit level=1
Xreset rst_n vdd 0 pulse_low start=0.5n stop={treset}
Xcode code3 code2 code1 code0 vdd 0 code4 value={code}
Xpresel1 presel1 vdd 0 bit level=0
Xpresel0 presel0 vdd 0 bit level=0
Xref ref vdd 0 clock delay={tref} period={1/fref}

* bias, reference receiver, detector, pump, filter and lock detector on transistors; the
* oscillator's frequency falls as vctrl rises, so the detector's up drives the pump's down inputs
Xbias en presel1 presel0 iref_cp vtail ibuf idiv vtemp vpre vth vdd 0 bias
Xrefbuf ref vth nbias en ref_pfd ref_copy vdd 0 refbuf
Xpfd ref_pfd div pfd_en up upb dn dnb vdd 0 pfd
Xcp dn dnb up upb code2 code1 code0 iref_cp pump mid vdd 0 cp
Xlf pump vctrl mid preset vpre vdd 0 lf
Xlockdet ref_copy div up dn sample vdd 0 lockdet

* divbuf for refbuf's nbias only; its inputs rest at the tank's common mode, since the oscillator
* here is behavioural, and its coupling capacitors leave the bias alone
Vtank tank 0 {vdd/2}
Xdivbuf tank tank vin_div ckp ckn nbias idiv en vdd 0 divbuf

* logic clocked from a kit buffer on the ref pin, as at the top level; it releases preset and
* enables the detector
Xrefclk ref_clk ref vdd 0 sg13g2_buf_4
Ain [rst_n sample div ref_clk] [d_rst_n d_sample d_div d_ref] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
Alogic [d_rst_n d_sample d_div d_ref] [d_locked d_pfd_en d_preset_n] logic
.model logic d_cosim simulation="ivlng" sim_args=["logic"] delay=1e-11
Aout [d_locked d_pfd_en d_preset_n] [locked_src pfd_en_src preset_src] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=50e-12 t_fall=50e-12)
Xpfd_en1 pfd_en_n pfd_en_src vdd 0 sg13g2_inv_1
Xpfd_en2 pfd_en pfd_en_n vdd 0 sg13g2_inv_1
Xpreset preset preset_src vdd 0 sg13g2_inv_1
Xlocked1 locked_n locked_src vdd 0 sg13g2_inv_1
Xlocked2 locked locked_n vdd 0 sg13g2_inv_1

* oscillator fitted at this corner: excess phase in divider cycles, and the varactors' charge
* at vctrl. The divider's phase, time * fref + excess, stands still while preset holds the
* divider, so its first edge after the release falls where the bench set it whenever the logic
* releases. The gate hides the half cycle of the held divider that would rise before that edge.
* The divider edge is kept soft so that the time step resolves it; kit inverters square it.
Xoscillator vctrl excess preset fitted_oscillator
Cphase excess 0 1
Bdivider div_src 0 v={vdd/4}*(1 + tanh(3*sin(2*pi*(time*fref + v(excess)))))*(1 + tanh(40*(time*fref + v(excess) - {gate})))
Xdiv1 div_n div_src vdd 0 sg13g2_inv_1
Xdiv2 div div_n vdd 0 sg13g2_inv_4

.ic v(excess)={excess0}

.control
set wr_singlescale
set wr_vecnames
option method=trap
save v(ref) v(ref_pfd) v(div) v(vctrl) v(excess) v(preset) v(locked)
option klu
tran 50p $&tstop_settle 0 100p
wrdata settle.txt v(ref) v(ref_pfd) v(div) v(vctrl) v(excess) v(preset) v(locked)
.endc
.end
