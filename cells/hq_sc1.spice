* First integrator's switched-capacitor network: CI1, CR1, CR4, their switches and the reset switches
*
* Every capacitor is built of one unit cap_cmim, 12.065 x 12.065 um (220.28 fF: 1.5 fF/um2 of area and 0.04 fF/um
* of edge), so a ratio of unit counts holds to the edge as well as to the area. CR1 and CR4 are 2 units each
* (440.55 fF). CI1 is 8 units and one fractional unit of 1.0782 units, 9.5 x 16.52 um, whose area and edge are
* both 1.0782 times a unit's (to 0.02%, on the 5 nm grid), so a1 = a4 = 2/9.0782 = 0.22031, the ratio of the
* single capacitors that this network replaces. The top plate (PLUS, first pin) of every capacitor faces the
* virtual ground, where its smaller parasitic to the substrate lands.

.subckt hq_sc1 VDD VSS INP INN FBP FBN VGP VGN OUTP OUTN CMC VCM VCMI VBN P1 P1B P1E P2 P2B P2E RST RSTB

* integrating capacitors CI1, 2.000 pF each: vgn carries the capacitor to OUTP, so charge into vgn moves OUTP
xcip_1 VGN OUTP cap_cmim w=12.065u l=12.065u $ unit: 2 of them make CR1, so a1 is a count ratio
xcip_2 VGN OUTP cap_cmim w=12.065u l=12.065u $ unit
xcip_3 VGN OUTP cap_cmim w=12.065u l=12.065u $ unit
xcip_4 VGN OUTP cap_cmim w=12.065u l=12.065u $ unit
xcip_5 VGN OUTP cap_cmim w=12.065u l=12.065u $ unit
xcip_6 VGN OUTP cap_cmim w=12.065u l=12.065u $ unit
xcip_7 VGN OUTP cap_cmim w=12.065u l=12.065u $ unit
xcip_8 VGN OUTP cap_cmim w=12.065u l=12.065u $ unit
xcip_f VGN OUTP cap_cmim w=9.5u l=16.52u $ 1.0782 units, area and edge in proportion, sets a1 = 0.22031
xcin_1 VGP OUTN cap_cmim w=12.065u l=12.065u $ unit, as xcip
xcin_2 VGP OUTN cap_cmim w=12.065u l=12.065u $ unit
xcin_3 VGP OUTN cap_cmim w=12.065u l=12.065u $ unit
xcin_4 VGP OUTN cap_cmim w=12.065u l=12.065u $ unit
xcin_5 VGP OUTN cap_cmim w=12.065u l=12.065u $ unit
xcin_6 VGP OUTN cap_cmim w=12.065u l=12.065u $ unit
xcin_7 VGP OUTN cap_cmim w=12.065u l=12.065u $ unit
xcin_8 VGP OUTN cap_cmim w=12.065u l=12.065u $ unit
xcin_f VGP OUTN cap_cmim w=9.5u l=16.52u $ fractional unit, as xcip_f

* input branch CR1, 2 units = a1 * CI1, delay-free inverting
xcr1p_1 t1p s1p cap_cmim w=12.065u l=12.065u $ unit
xcr1p_2 t1p s1p cap_cmim w=12.065u l=12.065u $ unit
xcr1n_1 t1n s1n cap_cmim w=12.065u l=12.065u $ unit
xcr1n_2 t1n s1n cap_cmim w=12.065u l=12.065u $ unit
xs1p_in s1p INP P2 P2B VDD VSS hq_tg
xs1n_in s1n INN P2 P2B VDD VSS hq_tg
* Join the two input plates in phi1 rather than tie them to VCM, so CR1 carries no input common mode
xs1_join s1p s1n P1 P1B VDD VSS hq_tg
xt1p_vg t1p VGN P2E VSS hq_nsw
xt1n_vg t1n VGP P2E VSS hq_nsw
xt1p_cm t1p VCMI P1E VSS hq_nsw
xt1n_cm t1n VCMI P1E VSS hq_nsw

* feedback branch CR4 from the second integrator, 2 units = a4 * CI1
xcr4p_1 t4p s4p cap_cmim w=12.065u l=12.065u $ unit
xcr4p_2 t4p s4p cap_cmim w=12.065u l=12.065u $ unit
xcr4n_1 t4n s4n cap_cmim w=12.065u l=12.065u $ unit
xcr4n_2 t4n s4n cap_cmim w=12.065u l=12.065u $ unit
xs4p_fb s4p FBP P2 P2B VDD VSS hq_tg
xs4n_fb s4n FBN P2 P2B VDD VSS hq_tg
xs4p_cm s4p VCM P1 P1B VDD VSS hq_tg
xs4n_cm s4n VCM P1 P1B VDD VSS hq_tg
xt4p_vg t4p VGN P2E VSS hq_nsw
xt4n_vg t4n VGP P2E VSS hq_nsw
xt4p_cm t4p VCMI P1E VSS hq_nsw
xt4n_cm t4n VCMI P1E VSS hq_nsw

* reset
* The joined CR1 plates float in phi1, so reset ties them to VCM for the operating point.
xr_s1p s1p VCM RST RSTB VDD VSS hq_tg
xr_s1n s1n VCM RST RSTB VDD VSS hq_tg
xr_vgp VGP VCMI RST VSS hq_nsw
xr_vgn VGN VCMI RST VSS hq_nsw
xr_outp OUTP VCM RST RSTB VDD VSS hq_tg
xr_outn OUTN VCM RST RSTB VDD VSS hq_tg
xr_cmc CMC VBN RST VSS hq_nsw
.ends hq_sc1
