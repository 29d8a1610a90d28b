* Hutquad filter bench: supplies, clock, controls, top cell and ADC sampler

* supply and references
vvdd vdd 0 {vdd}
vvss vss 0 0
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src vcm 1k
vvcmi vcmi_src 0 {vcmi}
rvcmi vcmi_src vcmi 1k
iref 0 iref {iref}
rref iref 0 10meg

* clock, 48% duty, CLK high is phi1
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n {0.48*tper-0.5n} {tper})
rclk clk_src clk 50

* enable and reset inputs, held high
* The operating point is taken in reset with the bias running, the controller's state just after EN has passed its
* synchroniser (ctrl_running = 1). In power-down only leakage holds the OTAs' inner nodes, too little at -40 C for
* ngspice's operating point; the startup bench releases PD from zero state.
ven en_src 0 {vdd}
ren en_src en 50
vrstn rstn_src 0 {vdd}
rrstn rstn_src rstn 50

xdut vdd vss inp inn outp outn vcm vcmi iref clk en rstn ready smp hutquad
cready ready 0 10f

.include adc_sampler.inc
