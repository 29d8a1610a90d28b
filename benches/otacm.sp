Hutquad OTA with common-mode feedback, open-loop gain under its integrator load

.include cells/hq_ota.spice
.include cells/hq_cmfb.spice
.include cells/hq_otacm.spice
.include cells/hq_tg.spice
.include cells/hq_nsw.spice
.include cells/hq_bias.spice

* The first integrator held in phi2, where it integrates; the operating point starts from phi1
.param phi1=1
.param lservo=1e12

* supply, references and bias
vvdd vdd 0 {vdd}
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src vcm 1k
vvcmi vcmi_src 0 {vcmi}
rvcmi vcmi_src vcmi 1k
* Stand in for the core's reference decoupling
cvcm vcm 0 4p
cvcmi vcmi 0 4p
iref 0 iref {iref}
rref iref 0 10meg
vpd pd 0 0
xbias vdd 0 iref pd vbp vbpc vbnc vbn hq_bias

* clock phases, held static
vp1 p1 0 {vdd*phi1}
vp1b p1b 0 {vdd*(1 - phi1)}
vp1e p1e 0 {vdd*phi1}
vp2 p2 0 {vdd*(1 - phi1)}
vp2b p2b 0 {vdd*phi1}
vp2e p2e 0 {vdd*(1 - phi1)}
vrst rst 0 0
vrstb rstb 0 {vdd}

* OTA, its outputs split into the drive side (drvp, drvn) and the load side (outp, outn)
xdut vdd 0 vgp vgn drvp drvn outp outn cmc vcm vbp vbpc vbnc vbn p1 p1b p2 p2b hq_otacm
vdrvp outp drvp dc 0 ac 0
vdrvn outn drvn dc 0 ac 0

* integrating capacitors, 2 pF each
xcip vgn outp cap_cmim w=36.46u l=36.46u
xcin vgp outn cap_cmim w=36.46u l=36.46u

* input branch CR1 from the filter input, 1 kohm a side from VCM
xcr1p t1p s1p cap_cmim w=17.085u l=17.085u
xcr1n t1n s1n cap_cmim w=17.085u l=17.085u
xs1p_in s1p inp p2 p2b vdd 0 hq_tg
xs1n_in s1n inn p2 p2b vdd 0 hq_tg
xs1_join s1p s1n p1 p1b vdd 0 hq_tg
xt1p_vg t1p vgn p2e 0 hq_nsw
xt1n_vg t1n vgp p2e 0 hq_nsw
xt1p_cm t1p vcmi p1e 0 hq_nsw
xt1n_cm t1n vcmi p1e 0 hq_nsw
rinp vcm inp 1k
rinn vcm inn 1k

* feedback branch CR4, its far side on VCM in place of the second integrator's output
xcr4p t4p s4p cap_cmim w=17.085u l=17.085u
xcr4n t4n s4n cap_cmim w=17.085u l=17.085u
xs4p_fb s4p vcm p2 p2b vdd 0 hq_tg
xs4n_fb s4n vcm p2 p2b vdd 0 hq_tg
xs4p_cm s4p vcm p1 p1b vdd 0 hq_tg
xs4n_cm s4n vcm p1 p1b vdd 0 hq_tg
xt4p_vg t4p vgn p2e 0 hq_nsw
xt4n_vg t4n vgp p2e 0 hq_nsw
xt4p_cm t4p vcmi p1e 0 hq_nsw
xt4n_cm t4n vcmi p1e 0 hq_nsw

* reset switches, open
xr_s1p s1p vcm rst rstb vdd 0 hq_tg
xr_s1n s1n vcm rst rstb vdd 0 hq_tg
xr_vgp vgp vcmi rst 0 hq_nsw
xr_vgn vgn vcmi rst 0 hq_nsw
xr_outp outp vcm rst rstb vdd 0 hq_tg
xr_outn outn vcm rst rstb vdd 0 hq_tg
xr_cmc cmc vbn rst 0 hq_nsw

* estimated wire loads of the integrator, outside the OTA
xw_vgp vgp 0 cparasitic c=15f
xw_vgn vgn 0 cparasitic c=15f
xw_outp outp 0 cparasitic c=30f
xw_outn outn 0 cparasitic c=30f
xw_s1p s1p 0 cparasitic c=5f
xw_s1n s1n 0 cparasitic c=5f
xw_t1p t1p 0 cparasitic c=5f
xw_t1n t1n 0 cparasitic c=5f
xw_s4p s4p 0 cparasitic c=5f
xw_s4n s4n 0 cparasitic c=5f
xw_t4p t4p 0 cparasitic c=5f
xw_t4n t4n 0 cparasitic c=5f

* Bench-only servos through 1e12 H hold the outputs at VCM, and set CMC and the input DM until the
* holding currents vanish; they are open at AC. The tanh limit keeps CMC within 0.4 V of VBN.
lhp outp holdp {lservo}
lhn outn holdn {lservo}
vhp holdp vcm 0
vhn holdn vcm 0
bc sc 0 v = v(vbn) + 0.4*tanh(2.5e4*(i(vhp) + i(vhn)))
lc sc cmc {lservo}
bgp sgp 0 v = v(vcmi) - 0.05*tanh(1e5*(i(vhp) - i(vhn)))
bgn sgn 0 v = v(vcmi) + 0.05*tanh(1e5*(i(vhp) - i(vhn)))
lgp sgp vgp {lservo}
lgn sgn vgn {lservo}
* Give the joined CR1 input plates a DC path in phi1
ls1 vcm s1p {lservo}

* Start CMC and the virtual grounds near their targets
.nodeset v(cmc)=0.45 v(vgp)={vcmi} v(vgn)={vcmi}

.control
set num_threads=1
* The project's options skip the first direct Newton step (noopiter), which this operating point needs. A reset
* brings back the netlist's options, so the option follows it again.
option noopiter=0

* The phi1 operating point is the starting guess for phi2
op
alterparam phi1=0
reset
option noopiter=0

* check that the servo balanced the OTA
set before = $curplot
op
strcmp same $curplot $before
if $same = 0
 echo "Error: no operating point"
 quit 1
end
let hold = 1e6*(i(vhp) + i(vhn))
let cmc = 1000*(v(cmc) - v(vbn))
echo "hold_ua = $&hold"
echo "cmc_mv = $&cmc"
if abs(hold) > 5
 echo "Error: the OTA needs $&hold uA to hold its output CM"
 quit 1
end
if abs(cmc) > 200
 echo "Error: CMC is $&cmc mV from VBN"
 quit 1
end

* gain from the OTA's own pins at 100 Hz, where the servo inductors are open
alter vdrvp acmag = 0.5
alter vdrvn acmag = -0.5
set before = $curplot
ac lin 1 100 100
strcmp same $curplot $before
if $same = 0
 echo "Error: no AC solution"
 quit 1
end
let gain = (v(drvp) - v(drvn))/(v(vgp) - v(vgn))
let gdb = db(gain)
let gdeg = 180/pi*ph(gain)
echo "gain_db = $&gdb"
echo "gain_phase_deg = $&gdeg"
.endc

.end
