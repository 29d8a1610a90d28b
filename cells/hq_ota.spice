* Gain-boosted folded-cascode OTA

.subckt hq_ota VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBNC VBN

* tail and input pair
xtail TAIL VBP VDD VDD sg13_lv_pmos w=68u l=1u ng=17 as=13.52p ad=13.52p ps=78.76u pd=78.76u $ 17 P_u, not 18: its drain sits 0.3 V above the reference's, and the unit it lacks offsets that excess so CMC rests near VBN
xinp FOLDN INP TAIL TAIL sg13_lv_pmos w=96u l=0.25u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u $ gm/ID near 17 for 1.7 mS, 0.25u keeps Cgg near 0.1 pF
xinn FOLDP INN TAIL TAIL sg13_lv_pmos w=96u l=0.25u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u $ matches xinp

* folding sinks, fixed part and CMC part
xsinkp FOLDP VBN VSS VSS sg13_lv_nmos w=24u l=1u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u $ 12 N_u, 120 uA
xsinkn FOLDN VBN VSS VSS sg13_lv_nmos w=24u l=1u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u $ 12 N_u, 120 uA
xcmp FOLDP CMC VSS VSS sg13_lv_nmos w=12u l=1u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u $ 6 N_u, a third of the sink, sets the CM loop gain
xcmn FOLDN CMC VSS VSS sg13_lv_nmos w=12u l=1u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u $ 6 N_u

* NMOS cascodes, gates from the boosters
xncp OUTP GNP FOLDP VSS sg13_lv_nmos w=60u l=0.25u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u $ Vdsat near 0.1 V at 90 uA for the low output swing
xncn OUTN GNN FOLDN VSS sg13_lv_nmos w=60u l=0.25u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u $ matches xncp

* PMOS loads and cascodes
xsrcp SRCP VBP VDD VDD sg13_lv_pmos w=36u l=1u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u $ 9 P_u, 90 uA
xsrcn SRCN VBP VDD VDD sg13_lv_pmos w=36u l=1u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u $ 9 P_u, 90 uA
xpcp OUTP GPP SRCP VDD sg13_lv_pmos w=72u l=0.25u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u $ Vdsat near 0.12 V at 90 uA for the high output swing
xpcn OUTN GPN SRCN VDD sg13_lv_pmos w=72u l=0.25u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u $ matches xpcp

* booster references
* NREF and PREF copy the drain voltages that VBNC and VBPC give unit sinks and sources, and the
* boosters hold the folding nodes and the PMOS source nodes there.
xnrefd NRT NRT VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ diode load, takes whatever N_u sinks
xnrefc NRT VBNC NREF VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ Nc_u
xnrefs NREF VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ N_u
xprefs PREF VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ P_u
xprefc PRB VBPC PREF VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ Pc_u
xprefd PRB PRB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ diode load, takes whatever P_u gives

* NMOS cascode booster, OUTP side
* The folding node drives the input whose drain goes to VSS, so the mirrored side pulls GNP down
* when the node rises. At balance the doubled mirror sinks exactly the P_u load.
xbnpt BNPT VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ P_u, 10 uA
xbnpr BNPM NREF BNPT BNPT sg13_lv_pmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion at 5 uA, short and narrow to keep the folding node light
xbnpf VSS FOLDP BNPT BNPT sg13_lv_pmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xbnpr
xbnpd BNPM BNPM VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, so the mirror pole sits near 1 GHz, far above the booster crossover
xbnpm GNP BNPM VSS VSS sg13_lv_nmos w=1u l=0.5u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u $ twice the diode
xbnpl GNP VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ P_u, 10 uA

* NMOS cascode booster, OUTN side
xbnnt BNNT VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ P_u, 10 uA
xbnnr BNNM NREF BNNT BNNT sg13_lv_pmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xbnpr
xbnnf VSS FOLDN BNNT BNNT sg13_lv_pmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xbnpr
xbnnd BNNM BNNM VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xbnpd
xbnnm GNN BNNM VSS VSS sg13_lv_nmos w=1u l=0.5u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u $ twice the diode
xbnnl GNN VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ P_u, 10 uA

* PMOS cascode booster, OUTP side
* The input pair runs in strong inversion and the PMOS diode in weak inversion, so the pair's
* sources stay a saturation voltage below the diode with inputs 0.2 V under VDD.
xbppt BPPT VBN VSS VSS sg13_lv_nmos w=6u l=1u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u $ 3 N_u, 30 uA, puts the crossover above the main loops
xbppr BPPM PREF BPPT VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ narrow and long for a large VGS, small on the source node
xbppf VDD SRCP BPPT VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xbppr
xbppd BPPM BPPM VDD VDD sg13_lv_pmos w=8u l=0.25u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ wide for a small VSG, short so the mirror pole stays far above the crossover
xbppm GPP BPPM VDD VDD sg13_lv_pmos w=16u l=0.25u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ twice the diode
xbppl GPP VBN VSS VSS sg13_lv_nmos w=6u l=1u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u $ 3 N_u, 30 uA

* PMOS cascode booster, OUTN side
xbpnt BPNT VBN VSS VSS sg13_lv_nmos w=6u l=1u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u $ as xbppt
xbpnr BPNM PREF BPNT VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xbppr
xbpnf VDD SRCN BPNT VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xbppr
xbpnd BPNM BPNM VDD VDD sg13_lv_pmos w=8u l=0.25u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ as xbppd
xbpnm GPN BPNM VDD VDD sg13_lv_pmos w=16u l=0.25u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ twice the diode
xbpnl GPN VBN VSS VSS sg13_lv_nmos w=6u l=1u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u $ as xbppl

.ends hq_ota
