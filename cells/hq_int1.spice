* First integrator

.subckt hq_int1 VDD VSS INP INN OUTP OUTN FBP FBN VCM VCMI VBP VBPC VBNC VBN P1 P1B P1E P2 P2B P2E RST RSTB

* OTA and common-mode feedback
* vgn carries the integrating capacitor to OUTP, so charge into vgn moves OUTP
xota VDD VSS vgp vgn OUTP OUTN OUTP OUTN cmc VCM VBP VBPC VBNC VBN P1 P1B P2 P2B hq_otacm

* integrating capacitors, 2 pF each, top plate on the virtual ground
xcip vgn OUTP cap_cmim w=36.46u l=36.46u
xcin vgp OUTN cap_cmim w=36.46u l=36.46u

* input branch CR1, 0.4406 pF = a1 * CI1, delay-free inverting
xcr1p t1p s1p cap_cmim w=17.085u l=17.085u
xcr1n t1n s1n cap_cmim w=17.085u l=17.085u
xs1p_in s1p INP P2 P2B VDD VSS hq_tg
xs1n_in s1n INN P2 P2B VDD VSS hq_tg
* Join the two input plates in phi1 rather than tie them to VCM, so CR1 carries no input common mode
xs1_join s1p s1n P1 P1B VDD VSS hq_tg
xt1p_vg t1p vgn P2E VSS hq_nsw
xt1n_vg t1n vgp P2E VSS hq_nsw
xt1p_cm t1p VCMI P1E VSS hq_nsw
xt1n_cm t1n VCMI P1E VSS hq_nsw

* feedback branch CR4 from the second integrator, 0.4406 pF = a4 * CI1
xcr4p t4p s4p cap_cmim w=17.085u l=17.085u
xcr4n t4n s4n cap_cmim w=17.085u l=17.085u
xs4p_fb s4p FBP P2 P2B VDD VSS hq_tg
xs4n_fb s4n FBN P2 P2B VDD VSS hq_tg
xs4p_cm s4p VCM P1 P1B VDD VSS hq_tg
xs4n_cm s4n VCM P1 P1B VDD VSS hq_tg
xt4p_vg t4p vgn P2E VSS hq_nsw
xt4n_vg t4n vgp P2E VSS hq_nsw
xt4p_cm t4p VCMI P1E VSS hq_nsw
xt4n_cm t4n VCMI P1E VSS hq_nsw

* reset
* The joined CR1 plates float in phi1, so reset ties them to VCM for the operating point.
xr_s1p s1p VCM RST RSTB VDD VSS hq_tg
xr_s1n s1n VCM RST RSTB VDD VSS hq_tg
xr_vgp vgp VCMI RST VSS hq_nsw
xr_vgn vgn VCMI RST VSS hq_nsw
xr_outp OUTP VCM RST RSTB VDD VSS hq_tg
xr_outn OUTN VCM RST RSTB VDD VSS hq_tg
xr_cmc cmc VBN RST VSS hq_nsw

* estimated wire loads
xw_vgp vgp VSS cparasitic c=15f
xw_vgn vgn VSS cparasitic c=15f
xw_outp OUTP VSS cparasitic c=30f
xw_outn OUTN VSS cparasitic c=30f
xw_s1p s1p VSS cparasitic c=5f
xw_s1n s1n VSS cparasitic c=5f
xw_t1p t1p VSS cparasitic c=5f
xw_t1n t1n VSS cparasitic c=5f
xw_s4p s4p VSS cparasitic c=5f
xw_s4n s4n VSS cparasitic c=5f
xw_t4p t4p VSS cparasitic c=5f
xw_t4n t4n VSS cparasitic c=5f
.ends hq_int1
