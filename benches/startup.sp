Hutquad start-up from zero state

.include ../cells/hq_core.spice

* timing in clock cycles
.param fclk=10e6
.param tper={1/fclk}
.param tramp=1u
.param tpd={12*tper}
.param trst={20.24*tper}
.param tcheck={40*tper}

* supply ramp from zero
vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vvss vss 0 0
vvcm vcm_src 0 pwl(0 0 {tramp} {vdd/2})
rvcm vcm_src vcm 1k
vvcmi vcmi_src 0 pwl(0 0 {tramp} {vcmi})
rvcmi vcmi_src vcmi 1k
iref 0 iref {iref}
rref iref 0 10meg

* clock, controls and inputs follow the supply
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n {0.48*tper-0.5n} {tper})
rclk clk_src clk 50
vpd pd_src 0 pwl(0 0 {tramp} {vdd} {tpd} {vdd} {tpd+1n} 0)
rpd pd_src pd 50
vrst rst_src 0 pwl(0 0 {tramp} {vdd} {trst} {vdd} {trst+1n} 0)
rrst rst_src rst 50
rinp vcm_src inp 1k
rinn vcm_src inn 1k

xdut vdd vss inp inn outp outn vcm vcmi iref clk pd rst smp hq_core
cload_p outp 0 1p
cload_n outn 0 1p

* output common mode of both integrators against mid-supply, at the end of the run (tcheck)
.save v(xdut.vo1p) v(xdut.vo1n) v(outp) v(outn) v(vdd)
.tran 1n {tcheck} uic

.control
run
let last = length(time) - 1
let cm1_err = 1e3*abs((v(xdut.vo1p)[last] + v(xdut.vo1n)[last])/2 - v(vdd)[last]/2)
let cm2_err = 1e3*abs((v(outp)[last] + v(outn)[last])/2 - v(vdd)[last]/2)
echo "cm_err_mv = $&cm1_err"
echo "cm_err_mv = $&cm2_err"
quit
.endc
