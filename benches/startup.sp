Hutquad start-up from zero state

.param ctrl_running=0
.include ../cells/hutquad.spice

* timing in clock cycles
.param fclk=10e6
.param tper={1/fclk}
.param tramp=1u
.param ten={10.24*tper}
.param tcheck={40*tper}
.csparam tlast={tcheck-8*tper}

* supply ramp from zero
vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vvss vss 0 0
vvcm vcm_src 0 pwl(0 0 {tramp} {vdd/2})
rvcm vcm_src vcm 1k
vvcmi vcmi_src 0 pwl(0 0 {tramp} {vcmi})
rvcmi vcmi_src vcmi 1k
iref 0 iref {iref}
rref iref 0 10meg

* clock, reset and inputs follow the supply
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n {0.48*tper-0.5n} {tper})
rclk clk_src clk 50
vrstn rstn_src 0 pwl(0 0 {tramp} {vdd})
rrstn rstn_src rstn 50
rinp vcm_src inp 1k
rinn vcm_src inn 1k

* enable after the ramp, in phi1
* The controller then releases PD on the second rising CLK edge (12 cycles) and RST eight edges later (20 cycles),
* which leaves 20 cycles before the check.
ven en_src 0 pwl(0 0 {ten} 0 {ten+0.5n} {vdd})
ren en_src en 50

xdut vdd vss inp inn outp outn vcm vcmi iref clk en rstn ready smp hutquad
cready ready 0 10f

.include adc_sampler.inc

* first integrator's output held at the same instant as the filter's, by the same ideal probe
bheld1_p 0 held1p i=1e-3*v(d2)/v(vdd)*(v(xdut.xcore.vo1p)-v(held1p))
rheld1_p held1p xdut.xcore.vo1p 1e12
cheld1_p held1p 0 10f
bheld1_n 0 held1n i=1e-3*v(d2)/v(vdd)*(v(xdut.xcore.vo1n)-v(held1n))
rheld1_n held1n xdut.xcore.vo1n 1e12
cheld1_n held1n 0 10f

* controller's releases, in clock cycles
.meas tran pd_fall when v(xdut.pd)={vdd/2} fall=1
.meas tran pd_fall_cycles param='pd_fall/tper'
.meas tran rst_fall when v(xdut.rst)={vdd/2} fall=1
.meas tran rst_fall_cycles param='rst_fall/tper'

* output common mode of both integrators against mid-supply where the ADC uses it, held 2 ns after SMP falls
.save v(held1p) v(held1n) v(heldp) v(heldn) v(d2) v(vdd) v(xdut.pd) v(xdut.rst)
.tran 1n {tcheck} uic

.control
* Keep ngspice's default trtol of 7. The controller's XSPICE devices would otherwise cut it to 1 for the whole
* circuit and multiply the time points.
set xtrtol=7
* Loosen the relative tolerance for this deck alone. At tt and ff_cold it moved each held common-mode error by at
* most 1.0 mV from the run at the project's 1e-4, with 9,973 time points instead of 20,309 at tt.
option reltol=1e-3
run

* worst held sample of the last eight cycles
* A time point counts while the probes hold, with their gates below 1% of their drive, so the tracking between
* samples is never read.
let window = time ge tlast
let holding = v(d2) lt 0.01*v(vdd)
if vecmax(holding*window) eq 0
  echo "Error: the probes held no sample in the last eight cycles, so no common-mode error is printed"
  quit 1
end
let cm1_err = 1e3*vecmax(abs((v(held1p) + v(held1n))/2 - v(vdd)/2)*holding*window)
let cm2_err = 1e3*vecmax(abs((v(heldp) + v(heldn))/2 - v(vdd)/2)*holding*window)
echo "cm_err_mv = $&cm1_err"
echo "cm_err_mv = $&cm2_err"
quit
.endc
