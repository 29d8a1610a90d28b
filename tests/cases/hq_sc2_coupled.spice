* Test case of the ratio bench, written for it, not extracted: hq_sc2 with 11.2 fF (1% of CR3) across CR3 on the P side
* It stands in for a drawn network whose damping capacitor's plates couple beside the array.

.subckt hq_sc2 VDD VSS INP INN VGP VGN OUTP OUTN CMC VCM VCMI VBN P1 P1B P1E P2 P2B P2E RST RSTB
xcip_1 VGN OUTP cap_cmim w=13.6u l=13.6u
xcip_2 VGN OUTP cap_cmim w=13.6u l=13.6u
xcip_3 VGN OUTP cap_cmim w=13.6u l=13.6u
xcip_4 VGN OUTP cap_cmim w=13.6u l=13.6u
xcip_5 VGN OUTP cap_cmim w=13.6u l=13.6u
xcip_6 VGN OUTP cap_cmim w=13.6u l=13.6u
xcip_f VGN OUTP cap_cmim w=9.975u l=21.345u
xcin_1 VGP OUTN cap_cmim w=13.6u l=13.6u
xcin_2 VGP OUTN cap_cmim w=13.6u l=13.6u
xcin_3 VGP OUTN cap_cmim w=13.6u l=13.6u
xcin_4 VGP OUTN cap_cmim w=13.6u l=13.6u
xcin_5 VGP OUTN cap_cmim w=13.6u l=13.6u
xcin_6 VGP OUTN cap_cmim w=13.6u l=13.6u
xcin_f VGP OUTN cap_cmim w=9.975u l=21.345u
xcr2p_1 t2p s2p cap_cmim w=13.6u l=13.6u
xcr2p_2 t2p s2p cap_cmim w=13.6u l=13.6u
xcr2p_3 t2p s2p cap_cmim w=13.6u l=13.6u
xcr2p_4 t2p s2p cap_cmim w=13.6u l=13.6u
xcr2n_1 t2n s2n cap_cmim w=13.6u l=13.6u
xcr2n_2 t2n s2n cap_cmim w=13.6u l=13.6u
xcr2n_3 t2n s2n cap_cmim w=13.6u l=13.6u
xcr2n_4 t2n s2n cap_cmim w=13.6u l=13.6u
xs2p_in s2p INP P1 P1B VDD VSS hq_tg
xs2n_in s2n INN P1 P1B VDD VSS hq_tg
xs2p_cm s2p VCM P2 P2B VDD VSS hq_tg
xs2n_cm s2n VCM P2 P2B VDD VSS hq_tg
xt2p_cm t2p VCMI P1E VSS hq_nsw
xt2n_cm t2n VCMI P1E VSS hq_nsw
xt2p_vg t2p VGN P2E VSS hq_nsw
xt2n_vg t2n VGP P2E VSS hq_nsw
xcr3p_1 t3p s3p cap_cmim w=13.6u l=13.6u
xcr3p_2 t3p s3p cap_cmim w=13.6u l=13.6u
xcr3p_3 t3p s3p cap_cmim w=13.6u l=13.6u
xcr3p_4 t3p s3p cap_cmim w=13.6u l=13.6u
ccouple t3p s3p 11.2f
xcr3n_1 t3n s3n cap_cmim w=13.6u l=13.6u
xcr3n_2 t3n s3n cap_cmim w=13.6u l=13.6u
xcr3n_3 t3n s3n cap_cmim w=13.6u l=13.6u
xcr3n_4 t3n s3n cap_cmim w=13.6u l=13.6u
xs3p_out s3p OUTP P2 P2B VDD VSS hq_tg
xs3n_out s3n OUTN P2 P2B VDD VSS hq_tg
xs3p_cm s3p VCM P1 P1B VDD VSS hq_tg
xs3n_cm s3n VCM P1 P1B VDD VSS hq_tg
xt3p_vg t3p VGN P2E VSS hq_nsw
xt3n_vg t3n VGP P2E VSS hq_nsw
xt3p_cm t3p VCMI P1E VSS hq_nsw
xt3n_cm t3n VCMI P1E VSS hq_nsw
xr_vgp VGP VCMI RST VSS hq_nsw
xr_vgn VGN VCMI RST VSS hq_nsw
xr_outp OUTP VCM RST RSTB VDD VSS hq_tg
xr_outn OUTN VCM RST RSTB VDD VSS hq_tg
xr_cmc CMC VBN RST VSS hq_nsw
.ends hq_sc2
