* OTA with common-mode feedback

.subckt hq_otacm VDD VSS INP INN OUTP OUTN SENP SENN CMC VCM VBP VBPC VBNC VBN P1 P1B P2 P2B

* amplifier
xota VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBNC VBN hq_ota

* common-mode feedback, referred to VBN
xcmfb SENP SENN CMC VCM VBN P1 P1B P2 P2B VDD VSS hq_cmfb

.ends hq_otacm
