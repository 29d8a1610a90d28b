* First integrator: the OTA core and its switched-capacitor network

.subckt hq_int1 VDD VSS INP INN OUTP OUTN FBP FBN VCM VCMI VBP VBPC VBNC VBN P1 P1B P1E P2 P2B P2E RST RSTB

* OTA and common-mode feedback
* vgn carries the integrating capacitor to OUTP, so charge into vgn moves OUTP
xota VDD VSS vgp vgn OUTP OUTN OUTP OUTN cmc VCM VBP VBPC VBNC VBN P1 P1B P2 P2B hq_otacm

* capacitors, switches and reset switches
xsc VDD VSS INP INN FBP FBN vgp vgn OUTP OUTN cmc VCM VCMI VBN P1 P1B P1E P2 P2B P2E RST RSTB hq_sc1

* estimated wire loads of the links between the OTA core and its network (about 50 um each), which neither
* drawn cell holds
xw_vgp vgp VSS cparasitic c=5f
xw_vgn vgn VSS cparasitic c=5f
xw_outp OUTP VSS cparasitic c=10f
xw_outn OUTN VSS cparasitic c=10f
.ends hq_int1
