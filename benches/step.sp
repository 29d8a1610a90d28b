Hutquad step response against the difference equation

.param ctrl_running=1
.include ../cells/hutquad.spice

* timing in clock cycles
* The controller releases RST on the second rising CLK edge (trst, printed as rst_fall_cycles). The step comes 16
* cycles later, when an offset's own settling has fallen below 0.05% of the step, and the run ends 26 samples after
* it, past the error's peak about 11 samples after the step and six of the response's time constants.
* A step from a start level other than zero (vstart, differential) comes 36 cycles after the release instead,
* because the outputs leave reset at VCM and must first settle at the start's level. For the full scale's -0.35 V
* start the difference equation leaves 2.1% of the 0.7 V step in the step error after 16 cycles, 0.06% after 34 and
* 0.03% after 36.
.param fclk=10e6
.param tper={1/fclk}
.param trst={2*tper}
.param vstart=0
.param tstep={trst+(vstart == 0 ? 16.24 : 36.24)*tper}
.param tstop={tstep+26.76*tper}
.param vstep=0.3
.param vicm=0

* differential input step in the middle of phi1, from vstart to vstart + vstep
vinp inp_src 0 pwl(0 {vdd/2+vicm+vstart/2} {tstep} {vdd/2+vicm+vstart/2} {tstep+1n} {vdd/2+vicm+vstart/2+vstep/2})
vinn inn_src 0 pwl(0 {vdd/2+vicm-vstart/2} {tstep} {vdd/2+vicm-vstart/2} {tstep+1n} {vdd/2+vicm-vstart/2-vstep/2})
rinp inp_src inp 1k
rinn inn_src inn 1k

.include filter_bench.inc

* supply power over 10 cycles before the step
.meas tran ivdd_avg avg i(vvdd) from={tstep-12*tper} to={tstep-2*tper}
.meas tran power_mw param='-ivdd_avg*vdd*1e3'

* OTA1 input common mode before and after the step, printed for the input common-mode row
.meas tran vg1p_pre avg v(xdut.xcore.xint1.vgp) from={tstep-12*tper} to={tstep-2*tper}
.meas tran vg1n_pre avg v(xdut.xcore.xint1.vgn) from={tstep-12*tper} to={tstep-2*tper}
.meas tran vg1p_post avg v(xdut.xcore.xint1.vgp) from={tstop-12*tper} to={tstop-2*tper}
.meas tran vg1n_post avg v(xdut.xcore.xint1.vgn) from={tstop-12*tper} to={tstop-2*tper}
.meas tran ota1_icm_pre_mv param='500*(vg1p_pre+vg1n_pre)'
.meas tran ota1_icm_post_mv param='500*(vg1p_post+vg1n_post)'

* controller's reset release, in clock cycles
.meas tran rst_fall when v(xdut.rst)={vdd/2} fall=1
.meas tran rst_fall_cycles param='rst_fall/tper'

* output extremes after the step, each side against mid-supply, for the full-scale row
.meas tran vo1p_hi max v(xdut.xcore.vo1p) from={tstep} to={tstop}
.meas tran vo1p_lo min v(xdut.xcore.vo1p) from={tstep} to={tstop}
.meas tran vo1n_hi max v(xdut.xcore.vo1n) from={tstep} to={tstop}
.meas tran vo1n_lo min v(xdut.xcore.vo1n) from={tstep} to={tstop}
.meas tran vo2p_hi max v(outp) from={tstep} to={tstop}
.meas tran vo2p_lo min v(outp) from={tstep} to={tstop}
.meas tran vo2n_hi max v(outn) from={tstep} to={tstop}
.meas tran vo2n_lo min v(outn) from={tstep} to={tstop}
.meas tran vo1_swing_mv param='1e3*max(max(vo1p_hi-vdd/2, vdd/2-vo1p_lo), max(vo1n_hi-vdd/2, vdd/2-vo1n_lo))'
.meas tran vo2_swing_mv param='1e3*max(max(vo2p_hi-vdd/2, vdd/2-vo2p_lo), max(vo2n_hi-vdd/2, vdd/2-vo2n_lo))'

* The step measurement reads the applied input (inp_src, inn_src) when P2E falls and CR1's charge is set.
.save v(smp) v(heldp) v(heldn) v(inp) v(inn) v(outp) v(outn) v(xdut.xcore.vo1p) v(xdut.xcore.vo1n) i(vvdd)
+ v(xdut.xcore.xint1.vgp) v(xdut.xcore.xint1.vgn) v(xdut.rst) v(inp_src) v(inn_src) v(xdut.xcore.p2e)
.tran 1n {tstop} 0 5n

.control
* Loosen the relative tolerance for this deck alone, because the time points set its run time. Against a
* reference at reltol 1e-5 with a 1 ns largest step the step at tt moves err_pct by 0.004% and f0 by 0.01 kHz,
* with 11,701 points instead of 61,518.
option reltol=1e-3
* Keep ngspice's default trtol of 7. The controller's XSPICE devices would otherwise cut it to 1 for the whole
* circuit and multiply the time points, and a trtol of 10 moves err_pct by 0.026%.
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata step.txt v(smp) v(heldp) v(heldn) v(inp) v(inn) v(outp) v(outn) v(xdut.xcore.vo1p) v(xdut.xcore.vo1n) v(inp_src) v(inn_src) v(xdut.xcore.p2e)
quit
.endc
