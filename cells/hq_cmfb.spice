* Switched-capacitor common-mode feedback

.subckt hq_cmfb OUTP OUTN CMC VCM VREF P1 P1B P2 P2B VDD VSS

* sense capacitors
xccp OUTP CMC cap_cmim w=9.09u l=9.09u $ 125 fF: at 250 fF the phi2 CM loop crossed over with the NMOS booster near 50 MHz, and the booster's margin fell below 60 deg
xccn OUTN CMC cap_cmim w=9.09u l=9.09u $ 125 fF

* refreshed capacitors
xcsp TOPP BOTP cap_cmim w=5.73u l=5.73u $ 50 fF, 0.4 of Cc, a small DM load
xcsn TOPN BOTN cap_cmim w=5.73u l=5.73u $ 50 fF

* refresh to VCM and VREF in phi1
* VREF and CMC sit near 0.45 V, where an NMOS alone conducts, so the bottom plates have no PMOS.
xrtpn TOPP P1 VCM VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.5u for a lower Vth at ss -40 C, small for little injection
xrtpp TOPP P1B VCM VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS width
xrbpn BOTP P1 VREF VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 20 kohm at ss -40 C, 2 ns on Cs
xrtnn TOPN P1 VCM VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xrtpn
xrtnp TOPN P1B VCM VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xrtpp
xrbnn BOTN P1 VREF VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xrbpn

* across the sense capacitors in phi2
xttpn TOPP P2 OUTP VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xrtpn
xttpp TOPP P2B OUTP VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xrtpp
xtbpn BOTP P2 CMC VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xrbpn
xttnn TOPN P2 OUTN VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xrtpn
xttnp TOPN P2B OUTN VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xrtpp
xtbnn BOTN P2 CMC VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xrbpn

* dummy on CMC, on in phi1
* The channels of xtbpn and xtbnn empty almost wholly into CMC when P2 opens, and the hold phase then carries the
* charge on Cc as an output common-mode step of up to 20 mV (fast, cold). A dummy of both switches' size takes it
* back as P2B rises.
xtdn CMC P2B CMC VSS sg13_lv_nmos w=1u l=0.5u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u $ two fingers of xtbpn's size, source and drain on CMC

.ends hq_cmfb
