* Hutquad bench ADC sampler and held output

* ADC sampler, 1 pF a side
* Its gates track the output from 0.5 ns after SMP rises and open 2.5 ns after SMP falls; from 12 ns after SMP
* falls until SMP rises they reset the capacitors to VCM, as a converter does, so the output sees the sampler's
* kick and load as it will in use. The ADC's clock path is made of RC delays, each squared up by a smooth
* controlled source, and every delay is taken from SMP itself, because each squared edge costs the filter's
* transient time points. Transmission lines made ngspice set breakpoints at every small wiggle of SMP and took
* four times as many time points; XSPICE gates would cut its truncation-error tolerance (trtol) to 1.
* The reset's start is delayed on the falling edge alone. The threshold sits where a 4 ns RC discharging from the
* supply crosses after the delay, so the RC settles within every phase at 20 MHz. The rising edge follows SMP
* within 0.2 ns, where SMP itself already ends the reset.
.subckt bench_fall_delay in out vdd delay=12n
rdel in rc 1e3
cdel rc 0 4p
bsquare out 0 v=v(vdd)*(0.5+0.5*tanh((v(rc)-{exp(-delay/4e-9)}*v(vdd))/0.01))
.ends bench_fall_delay
* Tracking starts on SMP's own rise, among the phase edges' time points, so the falling delay and the short rising
* one come from a single RC whose time constant (tau) and threshold (thr, a fraction of VDD) solve
* exp(-fall/tau) = 1 - exp(-rise/tau) = thr.
.subckt bench_edge_delay in out vdd tau=1n thr=0.5
rdel in rc 1e3
cdel rc 0 {tau/1e3}
bsquare out 0 v=v(vdd)*(0.5+0.5*tanh((v(rc)-thr*v(vdd))/0.01))
.ends bench_edge_delay
bd0 d0 0 v=v(vdd)*(0.5+0.5*tanh((v(smp)-0.5*v(vdd))/0.01))
* held output frozen 2 ns after SMP falls, following again 0.3 ns after it rises
xdel_2n d0 d2 vdd bench_edge_delay tau=1.2783n thr=0.20918
xdel_12n d0 d12 vdd bench_fall_delay
* the gates open 0.5 ns after the held output has frozen, as a bottom-plate converter's top plates do, and
* track again 0.5 ns after SMP rises, once the reset has ended
xdel_2n5 d0 d2n5 vdd bench_edge_delay tau=1.7781n thr=0.24512
etrack track 0 d2n5 0 1
etrackb trackb 0 vdd track 1
* never reset while the gates track, which a short SMP at 20 MHz and ss_hot would otherwise allow
breset reset 0 v=(v(vdd)-v(d0))*(1-v(d12)/v(vdd))*(1-v(track)/v(vdd))
eresetb resetb 0 vdd reset 1
vadc_ref adc_ref 0 {vdd/2}
xsmp_p outp sampp track trackb vdd vss hq_tg
xsmp_n outn sampn track trackb vdd vss hq_tg
xrst_p sampp adc_ref reset resetb vdd vss hq_tg
xrst_n sampn adc_ref reset resetb vdd vss hq_tg
csmp_p sampp 0 1p
csmp_n sampn 0 1p

* Held output, an ideal sample of OUTP and OUTN 2 ns after SMP falls, the latest sampling instant that the
* datasheet allows, as a converter samples on its bottom plates
* A probe of 10 fF that follows through a controlled conductance and keeps its charge after, so the figures read
* what the converter holds, without the bench switches' own charge injection.
* The 1e12 ohm leak defines it for the operating point and moves it by less than 1 uV in a hold.
bheld_p 0 heldp i=1e-3*v(d2)/v(vdd)*(v(outp)-v(heldp))
rheld_p heldp outp 1e12
cheld_p heldp 0 10f
bheld_n 0 heldn i=1e-3*v(d2)/v(vdd)*(v(outn)-v(heldn))
rheld_n heldn outn 1e12
cheld_n heldn 0 10f
