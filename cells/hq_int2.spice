* Second integrator

.subckt hq_int2 VDD VSS INP INN OUTP OUTN VCM VCMI VBP VBPC VBNC VBN P1 P1B P1E P2 P2B P2E RST RSTB

* OTA and common-mode feedback
* vgn carries the integrating capacitor to OUTP, so charge into vgn moves OUTP
xota VDD VSS vgp vgn OUTP OUTN OUTP OUTN cmc VCM VBP VBPC VBNC VBN P1 P1B P2 P2B hq_otacm

* integrating capacitors, 2 pF each, top plate on the virtual ground
xcip vgn OUTP cap_cmim w=36.46u l=36.46u
xcin vgp OUTN cap_cmim w=36.46u l=36.46u

* coupling branch CR2, 1.1187 pF = a2 * CI2, samples the first integrator in phi1 and dumps it in phi2
xcr2p t2p s2p cap_cmim w=27.255u l=27.255u
xcr2n t2n s2n cap_cmim w=27.255u l=27.255u
xs2p_in s2p INP P1 P1B VDD VSS hq_tg
xs2n_in s2n INN P1 P1B VDD VSS hq_tg
xs2p_cm s2p VCM P2 P2B VDD VSS hq_tg
xs2n_cm s2n VCM P2 P2B VDD VSS hq_tg
xt2p_cm t2p VCMI P1E VSS hq_nsw
xt2n_cm t2n VCMI P1E VSS hq_nsw
xt2p_vg t2p vgn P2E VSS hq_nsw
xt2n_vg t2n vgp P2E VSS hq_nsw

* damping branch CR3, 1.1187 pF = a3 * CI2, across CI2 in phi2
xcr3p t3p s3p cap_cmim w=27.255u l=27.255u
xcr3n t3n s3n cap_cmim w=27.255u l=27.255u
xs3p_out s3p OUTP P2 P2B VDD VSS hq_tg
xs3n_out s3n OUTN P2 P2B VDD VSS hq_tg
xs3p_cm s3p VCM P1 P1B VDD VSS hq_tg
xs3n_cm s3n VCM P1 P1B VDD VSS hq_tg
xt3p_vg t3p vgn P2E VSS hq_nsw
xt3n_vg t3n vgp P2E VSS hq_nsw
xt3p_cm t3p VCMI P1E VSS hq_nsw
xt3n_cm t3n VCMI P1E VSS hq_nsw

* reset
xr_vgp vgp VCMI RST VSS hq_nsw
xr_vgn vgn VCMI RST VSS hq_nsw
xr_outp OUTP VCM RST RSTB VDD VSS hq_tg
xr_outn OUTN VCM RST RSTB VDD VSS hq_tg
xr_cmc cmc VBN RST VSS hq_nsw

* estimated wire loads
xw_vgp vgp VSS cparasitic c=15f
xw_vgn vgn VSS cparasitic c=15f
xw_outp OUTP VSS cparasitic c=40f
xw_outn OUTN VSS cparasitic c=40f
xw_s2p s2p VSS cparasitic c=5f
xw_s2n s2n VSS cparasitic c=5f
xw_t2p t2p VSS cparasitic c=5f
xw_t2n t2n VSS cparasitic c=5f
xw_s3p s3p VSS cparasitic c=5f
xw_s3n s3n VSS cparasitic c=5f
xw_t3p t3p VSS cparasitic c=5f
xw_t3n t3n VSS cparasitic c=5f
.ends hq_int2
