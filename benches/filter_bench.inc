* Hutquad filter bench: supplies, clock, controls, core and ADC sampler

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

* power-down and reset release
vpd pd_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd+1n} 0)
rpd pd_src pd 50
vrst rst_src 0 pwl(0 {vdd} {trst} {vdd} {trst+1n} 0)
rrst rst_src rst 50

xdut vdd vss inp inn outp outn vcm vcmi iref clk pd rst smp hq_core

* ADC sampler, 1 pF a side
* It opens 2 ns after SMP falls, the latest the datasheet allows, holds for 10 ns and then resets to VCM until SMP
* rises. Delay lines and controlled sources stand for the ADC's clock path, because XSPICE devices would cut
* ngspice's truncation-error tolerance (trtol) to 1 and slow the whole run several times.
esmp smp_copy 0 smp 0 1
rsmp_2n_src smp_copy smp_2n_line 50
tsmp_2n smp_2n_line 0 smp_2n 0 z0=50 td=2n
rsmp_2n smp_2n 0 50
rsmp_12n_src smp_copy smp_12n_line 50
tsmp_12n smp_12n_line 0 smp_12n 0 z0=50 td=12n
rsmp_12n smp_12n 0 50
etrack track 0 smp_2n 0 2
etrackb trackb 0 vdd track 1
breset reset 0 v=v(vdd)*(1-min(max(v(smp)/v(vdd),0),1))*(1-min(max(2*v(smp_12n)/v(vdd),0),1))
eresetb resetb 0 vdd reset 1
vadc_ref adc_ref 0 {vdd/2}
xsmp_p outp sampp track trackb vdd vss hq_tg
xsmp_n outn sampn track trackb vdd vss hq_tg
xrst_p sampp adc_ref reset resetb vdd vss hq_tg
xrst_n sampn adc_ref reset resetb vdd vss hq_tg
csmp_p sampp 0 1p
csmp_n sampn 0 1p
