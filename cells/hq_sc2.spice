* Second integrator's switched-capacitor network: CI2, CR2, CR3, their switches and the reset switches
*
* Every capacitor is built of one unit cap_cmim, 13.6 x 13.6 um (279.62 fF: 1.5 fF/um2 of area and 0.04 fF/um of
* edge), so a ratio of unit counts holds to the edge as well as to the area. CR2 and CR3 are 4 units each (1.1185
* pF). CI2 is 6 units and one fractional unit of 1.1512 units, 9.975 x 21.345 um, whose area and edge are both
* 1.1512 times a unit's (to 0.03%, on the 5 nm grid), so a2 = a3 = 4/7.1512 = 0.55935, the ratio of the single
* capacitors that this network replaces. The top plate (PLUS, first pin) of every capacitor faces the virtual
* ground, where its smaller parasitic to the substrate lands.

.subckt hq_sc2 VDD VSS INP INN VGP VGN OUTP OUTN CMC VCM VCMI VBN P1 P1B P1E P2 P2B P2E RST RSTB

* integrating capacitors CI2, 2.000 pF each: vgn carries the capacitor to OUTP, so charge into vgn moves OUTP
xcip_1 VGN OUTP cap_cmim w=13.6u l=13.6u $ unit: 4 of them make CR2, so a2 is a count ratio
xcip_2 VGN OUTP cap_cmim w=13.6u l=13.6u $ unit
xcip_3 VGN OUTP cap_cmim w=13.6u l=13.6u $ unit
xcip_4 VGN OUTP cap_cmim w=13.6u l=13.6u $ unit
xcip_5 VGN OUTP cap_cmim w=13.6u l=13.6u $ unit
xcip_6 VGN OUTP cap_cmim w=13.6u l=13.6u $ unit
xcip_f VGN OUTP cap_cmim w=9.975u l=21.345u $ 1.1512 units, area and edge in proportion, sets a2 = a3 = 0.55935
xcin_1 VGP OUTN cap_cmim w=13.6u l=13.6u $ unit, as xcip
xcin_2 VGP OUTN cap_cmim w=13.6u l=13.6u $ unit
xcin_3 VGP OUTN cap_cmim w=13.6u l=13.6u $ unit
xcin_4 VGP OUTN cap_cmim w=13.6u l=13.6u $ unit
xcin_5 VGP OUTN cap_cmim w=13.6u l=13.6u $ unit
xcin_6 VGP OUTN cap_cmim w=13.6u l=13.6u $ unit
xcin_f VGP OUTN cap_cmim w=9.975u l=21.345u $ fractional unit, as xcip_f

* coupling branch CR2, 4 units = a2 * CI2, samples the first integrator in phi1 and dumps it in phi2
xcr2p_1 t2p s2p cap_cmim w=13.6u l=13.6u $ unit
xcr2p_2 t2p s2p cap_cmim w=13.6u l=13.6u $ unit
xcr2p_3 t2p s2p cap_cmim w=13.6u l=13.6u $ unit
xcr2p_4 t2p s2p cap_cmim w=13.6u l=13.6u $ unit
xcr2n_1 t2n s2n cap_cmim w=13.6u l=13.6u $ unit
xcr2n_2 t2n s2n cap_cmim w=13.6u l=13.6u $ unit
xcr2n_3 t2n s2n cap_cmim w=13.6u l=13.6u $ unit
xcr2n_4 t2n s2n cap_cmim w=13.6u l=13.6u $ unit
xs2p_in s2p INP P1 P1B VDD VSS hq_tg
xs2n_in s2n INN P1 P1B VDD VSS hq_tg
xs2p_cm s2p VCM P2 P2B VDD VSS hq_tg
xs2n_cm s2n VCM P2 P2B VDD VSS hq_tg
xt2p_cm t2p VCMI P1E VSS hq_nsw
xt2n_cm t2n VCMI P1E VSS hq_nsw
xt2p_vg t2p VGN P2E VSS hq_nsw
xt2n_vg t2n VGP P2E VSS hq_nsw

* damping branch CR3, 4 units = a3 * CI2, across CI2 in phi2
xcr3p_1 t3p s3p cap_cmim w=13.6u l=13.6u $ unit
xcr3p_2 t3p s3p cap_cmim w=13.6u l=13.6u $ unit
xcr3p_3 t3p s3p cap_cmim w=13.6u l=13.6u $ unit
xcr3p_4 t3p s3p cap_cmim w=13.6u l=13.6u $ unit
xcr3n_1 t3n s3n cap_cmim w=13.6u l=13.6u $ unit
xcr3n_2 t3n s3n cap_cmim w=13.6u l=13.6u $ unit
xcr3n_3 t3n s3n cap_cmim w=13.6u l=13.6u $ unit
xcr3n_4 t3n s3n cap_cmim w=13.6u l=13.6u $ unit
xs3p_out s3p OUTP P2 P2B VDD VSS hq_tg
xs3n_out s3n OUTN P2 P2B VDD VSS hq_tg
xs3p_cm s3p VCM P1 P1B VDD VSS hq_tg
xs3n_cm s3n VCM P1 P1B VDD VSS hq_tg
xt3p_vg t3p VGN P2E VSS hq_nsw
xt3n_vg t3n VGP P2E VSS hq_nsw
xt3p_cm t3p VCMI P1E VSS hq_nsw
xt3n_cm t3n VCMI P1E VSS hq_nsw

* reset
xr_vgp VGP VCMI RST VSS hq_nsw
xr_vgn VGN VCMI RST VSS hq_nsw
xr_outp OUTP VCM RST RSTB VDD VSS hq_tg
xr_outn OUTN VCM RST RSTB VDD VSS hq_tg
xr_cmc CMC VBN RST VSS hq_nsw
.ends hq_sc2
