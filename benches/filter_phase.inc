* Hutquad static bench: both integrators with their switches held in one phase
* Included by the ota, loop and noise decks, which set .param phi1 (1 holds phi1, 0 holds phi2) and add
* their own sources between the drv and out nets. The virtual grounds come out as vg1p vg1n vg2p vg2n.

* The wiring follows the integrator cells, except that each OTA output comes out on two nets,
* the OTA side (drv) and the load side (out), with a drive source between them. Bench-only
* servos through 1e12 H set the operating point and are open at AC.

.subckt filter_phase vdd vss vcm vcmi vbp vbpc vbnc vbn p1 p1b p1e p2 p2b p2e
+ drv1p drv1n out1p out1n drv2p drv2n out2p out2n vg1p vg1n vg2p vg2n
.param lservo=1e12

* first integrator
vsupply1 vdd vdd1 0
xota1 vdd1 vss vg1p vg1n drv1p drv1n out1p out1n cmc1 vcm vbp vbpc vbnc vbn p1 p1b p2 p2b hq_otacm
* its network, reset held off
xsc1 vdd vss inp inn out2p out2n vg1p vg1n out1p out1n cmc1 vcm vcmi vbn p1 p1b p1e p2 p2b p2e vss vdd hq_sc1

* second integrator
vsupply2 vdd vdd2 0
xota2 vdd2 vss vg2p vg2n drv2p drv2n out2p out2n cmc2 vcm vbp vbpc vbnc vbn p1 p1b p2 p2b hq_otacm
* its network, reset held off
xsc2 vdd vss out1p out1n vg2p vg2n out2p out2n cmc2 vcm vcmi vbn p1 p1b p1e p2 p2b p2e vss vdd hq_sc2

* ADC sampler, tracks in phi1 and resets to VCM in phi2
xsmp_p out2p sampp p1 p1b vdd vss hq_tg
xsmp_n out2n sampn p1 p1b vdd vss hq_tg
xsrst_p sampp vcm p2 p2b vdd vss hq_tg
xsrst_n sampn vcm p2 p2b vdd vss hq_tg
csmp_p sampp vss 1p
csmp_n sampn vss 1p

* filter input, 1 kohm a side from VCM
rinp vcm inp 1k
rinn vcm inn 1k

* estimated wire loads, as in the integrator and core cells (the networks' own nets are inside hq_sc1 and hq_sc2)
xw1_vgp vg1p vss cparasitic c=5f
xw1_vgn vg1n vss cparasitic c=5f
xw1_outp out1p vss cparasitic c=70f
xw1_outn out1n vss cparasitic c=70f
xw2_vgp vg2p vss cparasitic c=5f
xw2_vgn vg2n vss cparasitic c=5f
xw2_outp out2p vss cparasitic c=70f
xw2_outn out2n vss cparasitic c=70f

* Hold each output at VCM and servo CMC and the input DM until the holding currents vanish, so
* the operating point is the one the CMFB sets. Held outputs converge where free ones did not,
* and the tanh limits keep CMC within 0.4 V of VBN, which rules out a false point far below VSS.
lh1p out1p hold1p {lservo}
lh1n out1n hold1n {lservo}
vh1p hold1p vcm 0
vh1n hold1n vcm 0
bc1 sc1 vss v = v(vbn) + 0.4*tanh(2.5e4*(i(vh1p) + i(vh1n)))
lc1 sc1 cmc1 {lservo}
bg1p sg1p vss v = v(vcmi) - 0.05*tanh(1e5*(i(vh1p) - i(vh1n)))
bg1n sg1n vss v = v(vcmi) + 0.05*tanh(1e5*(i(vh1p) - i(vh1n)))
lg1p sg1p vg1p {lservo}
lg1n sg1n vg1n {lservo}
lh2p out2p hold2p {lservo}
lh2n out2n hold2n {lservo}
vh2p hold2p vcm 0
vh2n hold2n vcm 0
bc2 sc2 vss v = v(vbn) + 0.4*tanh(2.5e4*(i(vh2p) + i(vh2n)))
lc2 sc2 cmc2 {lservo}
bg2p sg2p vss v = v(vcmi) - 0.05*tanh(1e5*(i(vh2p) - i(vh2n)))
bg2n sg2n vss v = v(vcmi) + 0.05*tanh(1e5*(i(vh2p) - i(vh2n)))
lg2p sg2p vg2p {lservo}
lg2n sg2n vg2n {lservo}

* Give the joined CR1 input plates a DC path in phi1
ls1 vcm s1p {lservo}
.ends filter_phase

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

* clock phases, held static: phi1 with phi1=1, phi2 with phi1=0
vp1 p1 0 {vdd*phi1}
vp1b p1b 0 {vdd*(1 - phi1)}
vp1e p1e 0 {vdd*phi1}
vp2 p2 0 {vdd*(1 - phi1)}
vp2b p2b 0 {vdd*phi1}
vp2e p2e 0 {vdd*(1 - phi1)}

xfilter vdd 0 vcm vcmi vbp vbpc vbnc vbn p1 p1b p1e p2 p2b p2e
+ drv1p drv1n out1p out1n drv2p drv2n out2p out2n vg1p vg1n vg2p vg2n filter_phase

* Start CMC and the virtual grounds near their targets, which the operating point needs at ss -40 C
.nodeset v(xfilter.cmc1)=0.45 v(xfilter.cmc2)=0.45
.nodeset v(vg1p)={vcmi} v(vg1n)={vcmi} v(vg2p)={vcmi} v(vg2n)={vcmi}
