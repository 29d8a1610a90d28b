* Test case of the ratio bench, written for it, not extracted: hq_sc1 with 4.4 fF (1% of CR1) from s1p to VGN
* It stands in for a drawn network whose input line couples into the virtual ground.

.subckt hq_sc1 VDD VSS INP INN FBP FBN VGP VGN OUTP OUTN CMC VCM VCMI VBN P1 P1B P1E P2 P2B P2E RST RSTB
xcip_1 VGN OUTP cap_cmim w=12.065u l=12.065u
xcip_2 VGN OUTP cap_cmim w=12.065u l=12.065u
xcip_3 VGN OUTP cap_cmim w=12.065u l=12.065u
xcip_4 VGN OUTP cap_cmim w=12.065u l=12.065u
xcip_5 VGN OUTP cap_cmim w=12.065u l=12.065u
xcip_6 VGN OUTP cap_cmim w=12.065u l=12.065u
xcip_7 VGN OUTP cap_cmim w=12.065u l=12.065u
xcip_8 VGN OUTP cap_cmim w=12.065u l=12.065u
xcip_f VGN OUTP cap_cmim w=9.5u l=16.52u
xcin_1 VGP OUTN cap_cmim w=12.065u l=12.065u
xcin_2 VGP OUTN cap_cmim w=12.065u l=12.065u
xcin_3 VGP OUTN cap_cmim w=12.065u l=12.065u
xcin_4 VGP OUTN cap_cmim w=12.065u l=12.065u
xcin_5 VGP OUTN cap_cmim w=12.065u l=12.065u
xcin_6 VGP OUTN cap_cmim w=12.065u l=12.065u
xcin_7 VGP OUTN cap_cmim w=12.065u l=12.065u
xcin_8 VGP OUTN cap_cmim w=12.065u l=12.065u
xcin_f VGP OUTN cap_cmim w=9.5u l=16.52u
xcr1p_1 t1p s1p cap_cmim w=12.065u l=12.065u
xcr1p_2 t1p s1p cap_cmim w=12.065u l=12.065u
xcr1n_1 t1n s1n cap_cmim w=12.065u l=12.065u
xcr1n_2 t1n s1n cap_cmim w=12.065u l=12.065u
xs1p_in s1p INP P2 P2B VDD VSS hq_tg
xs1n_in s1n INN P2 P2B VDD VSS hq_tg
xs1_join s1p s1n P1 P1B VDD VSS hq_tg
ccouple s1p VGN 4.4f
xt1p_vg t1p VGN P2E VSS hq_nsw
xt1n_vg t1n VGP P2E VSS hq_nsw
xt1p_cm t1p VCMI P1E VSS hq_nsw
xt1n_cm t1n VCMI P1E VSS hq_nsw
xcr4p_1 t4p s4p cap_cmim w=12.065u l=12.065u
xcr4p_2 t4p s4p cap_cmim w=12.065u l=12.065u
xcr4n_1 t4n s4n cap_cmim w=12.065u l=12.065u
xcr4n_2 t4n s4n cap_cmim w=12.065u l=12.065u
xs4p_fb s4p FBP P2 P2B VDD VSS hq_tg
xs4n_fb s4n FBN P2 P2B VDD VSS hq_tg
xs4p_cm s4p VCM P1 P1B VDD VSS hq_tg
xs4n_cm s4n VCM P1 P1B VDD VSS hq_tg
xt4p_vg t4p VGN P2E VSS hq_nsw
xt4n_vg t4n VGP P2E VSS hq_nsw
xt4p_cm t4p VCMI P1E VSS hq_nsw
xt4n_cm t4n VCMI P1E VSS hq_nsw
xr_s1p s1p VCM RST RSTB VDD VSS hq_tg
xr_s1n s1n VCM RST RSTB VDD VSS hq_tg
xr_vgp VGP VCMI RST VSS hq_nsw
xr_vgn VGN VCMI RST VSS hq_nsw
xr_outp OUTP VCM RST RSTB VDD VSS hq_tg
xr_outn OUTN VCM RST RSTB VDD VSS hq_tg
xr_cmc CMC VBN RST VSS hq_nsw
.ends hq_sc1
