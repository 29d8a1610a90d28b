Hutquad supply current with EN low

.param ctrl_running=0
.include ../cells/hutquad.spice

* timing in clock cycles
.param fclk=10e6
.param tper={1/fclk}
.param cycles=40
.param tstop={2*cycles*tper}

* supply and references
vvdd vdd 0 {vdd}
vvss vss 0 0
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src vcm 1k
vvcmi vcmi_src 0 {vcmi}
rvcmi vcmi_src vcmi 1k
iref 0 iref {iref}
rref iref 0 10meg

* clock for the first half, then stopped low
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n {0.48*tper-0.5n} {tper} {cycles})
rclk clk_src clk 50

* enable low, reset input high, inputs at mid-supply
ven en_src 0 0
ren en_src en 50
vrstn rstn_src 0 {vdd}
rrstn rstn_src rstn 50
rinp vcm_src inp 1k
rinn vcm_src inn 1k

xdut vdd vss inp inn outp outn vcm vcmi iref clk en rstn ready smp hutquad
cload_p outp 0 1p
cload_n outn 0 1p
cready ready 0 10f

* The operating point is taken with PD low, because d_cosim holds its outputs at zero until its first time step.
* The controller raises PD right after it.
.meas tran pd_rise when v(xdut.pd)={vdd/2} rise=1

.save i(vvdd) v(xdut.pd)
.tran 1n {tstop} 0 5n

.control
* Keep ngspice's default trtol of 7 against the controller's XSPICE devices
set xtrtol=7
run

* read the supply current over the second half of each part
* The windows follow cycles = 40, 20 cycles after the bias and OTAs have turned off.
meas tran ivdd_clk avg i(vvdd) from=2u to=4u
meas tran ivdd_stopped avg i(vvdd) from=6u to=8u
let clk_ua = -1e6*ivdd_clk
let stopped_ua = -1e6*ivdd_stopped
echo "idle_ua = $&clk_ua"
echo "idle_ua = $&stopped_ua"
quit
.endc
