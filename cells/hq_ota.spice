* Gain-boosted folded-cascode OTA

.subckt hq_ota VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBNC VBN

* Units: P_u is 32u/1u and N_u 24u/1u, so that each runs at 10 uA in weak inversion with VDSAT near
* 0.17 and 0.155 V at ss 125 C. Both half stacks then reach VCM +- 0.2 V
* with margin at every corner but ss 125 C, where two such VDSATs and the margins need more than 0.34 V.

* tail and input pair
xtail TAIL VBP VDD VDD sg13_lv_pmos w=544u l=1u ng=34 as=108.16p ad=103.36p ps=589.52u pd=556.92u $ 17 P_u, not 18: its drain sits 0.3 V above the reference's, and the unit it lacks offsets that excess so CMC rests near VBN
xinp FOLDN INP TAIL TAIL sg13_lv_pmos w=96u l=0.25u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u $ gm/ID near 17 for 1.7 mS, 0.25u keeps Cgg near 0.1 pF
xinn FOLDP INN TAIL TAIL sg13_lv_pmos w=96u l=0.25u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u $ matches xinp

* folding sinks, fixed part and CMC part
xsinkp FOLDP VBN VSS VSS sg13_lv_nmos w=288u l=1u ng=24 as=58.32p ad=54.72p ps=321.72u pd=297.12u $ 12 N_u, 120 uA
xsinkn FOLDN VBN VSS VSS sg13_lv_nmos w=288u l=1u ng=24 as=58.32p ad=54.72p ps=321.72u pd=297.12u $ 12 N_u, 120 uA
xcmp FOLDP CMC VSS VSS sg13_lv_nmos w=144u l=1u ng=12 as=30.96p ad=27.36p ps=173.16u pd=148.56u $ 6 N_u, a third of the sink, sets the CM loop gain
xcmn FOLDN CMC VSS VSS sg13_lv_nmos w=144u l=1u ng=12 as=30.96p ad=27.36p ps=173.16u pd=148.56u $ 6 N_u

* NMOS cascodes, gates from the boosters
xncp OUTP GNP FOLDP VSS sg13_lv_nmos w=160u l=0.25u ng=8 as=36.4p ad=30.4p ps=203.64u pd=163.04u $ weak inversion at 90 uA, VDSAT near 0.15 V at ss 125 C; 0.25u keeps the gate light for the booster
xncn OUTN GNN FOLDN VSS sg13_lv_nmos w=160u l=0.25u ng=8 as=36.4p ad=30.4p ps=203.64u pd=163.04u $ matches xncp

* PMOS loads and cascodes
xsrcp SRCP VBP VDD VDD sg13_lv_pmos w=288u l=1u ng=18 as=59.52p ad=54.72p ps=327.44u pd=294.84u $ 9 P_u, 90 uA
xsrcn SRCN VBP VDD VDD sg13_lv_pmos w=288u l=1u ng=18 as=59.52p ad=54.72p ps=327.44u pd=294.84u $ 9 P_u, 90 uA
xpcp OUTP GPP SRCP VDD sg13_lv_pmos w=192u l=0.25u ng=8 as=43.68p ad=36.48p ps=243.64u pd=195.04u $ weak inversion at 90 uA, VDSAT near 0.16 V at ss 125 C for the high output swing
xpcn OUTN GPN SRCN VDD sg13_lv_pmos w=192u l=0.25u ng=8 as=43.68p ad=36.48p ps=243.64u pd=195.04u $ matches xpcp

* booster references
* NREF and PREF copy the drain voltages that VBNC and VBPC give unit sinks and sources, and the
* boosters hold the folding nodes and the PMOS source nodes there.
xnrefd NRT NRT VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ wide diode, so NRT sits high enough for xnrefc at ss 125 C
xnrefc NRT VBNC NREF VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ Nc_u
xnrefs NREF VBN VSS VSS sg13_lv_nmos w=24u l=1u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u $ N_u
xprefs PREF VBP VDD VDD sg13_lv_pmos w=32u l=1u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u $ P_u
xprefc PRB VBPC PREF VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ Pc_u
xprefd PRB PRB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ diode load, takes whatever P_u gives

* NMOS cascode booster, OUTP side
* The folding node drives the input whose drain goes to VSS, so the mirrored side pulls GNP down
* when the node rises. At balance the doubled mirror sinks the load's current.
xbnpt BNPT VBP VDD VDD sg13_lv_pmos w=32u l=1u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u $ P_u, 10 uA
xbnpr BNPM NREF BNPT BNPT sg13_lv_pmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion at 5 uA, short and narrow to keep the folding node light
xbnpf VSS FOLDP BNPT BNPT sg13_lv_pmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xbnpr
xbnpd BNPM BNPM VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1u, so the mirror output needs less than the 0.18 V that its cascode leaves it
xbnpm BNPC BNPM VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ twice the diode
xbnpc GNP VBNC BNPC VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascodes the mirror output, which set the booster gain near 19; twice Nc_u for a lower VGS
xbnpl GNP VBP VDD VDD sg13_lv_pmos w=27u l=1u ng=2 as=9.18p ad=5.13p ps=55.36u pd=27.76u $ 27u, not a whole P_u: the cascoded mirror sinks less than twice the diode current, and the trimmed width holds FOLDP within 16 mV above NREF

* NMOS cascode booster, OUTN side
xbnnt BNNT VBP VDD VDD sg13_lv_pmos w=32u l=1u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u $ P_u, 10 uA
xbnnr BNNM NREF BNNT BNNT sg13_lv_pmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xbnpr
xbnnf VSS FOLDN BNNT BNNT sg13_lv_pmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xbnpr
xbnnd BNNM BNNM VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xbnpd
xbnnm BNNC BNNM VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ twice the diode
xbnnc GNN VBNC BNNC VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xbnpc
xbnnl GNN VBP VDD VDD sg13_lv_pmos w=27u l=1u ng=2 as=9.18p ad=5.13p ps=55.36u pd=27.76u $ as xbnpl

* PMOS cascode booster, OUTP side
* The input pair runs in strong inversion and the PMOS diode in weak inversion, so the pair's
* sources stay a saturation voltage below the diode with inputs 0.2 V under VDD.
xbppt BPPT VBN BPPS VSS sg13_lv_nmos w=48u l=1u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u $ 2 N_u, 20 to 25 uA over the corners
xbppr BPPM PREF BPPT VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4u for gm, so the pair's offset stays small; 0.5u keeps the tail in saturation
xbppf VDD SRCP BPPT VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xbppr
xbppd BPPM BPPM VDD VDD sg13_lv_pmos w=8u l=0.25u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ wide for a small VSG, short so the mirror pole stays far above the crossover
xbppm GPP BPPM VDD VDD sg13_lv_pmos w=16u l=0.25u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ twice the diode
xbppl GPP VBN BPPS VSS sg13_lv_nmos w=47.5u l=1u ng=4 as=12.5875p ad=9.025p ps=73.37u pd=49.02u $ 47.5u, not 2 N_u: its drain sits higher than the tail's, and the trimmed width holds SRCP within 4 mV of PREF
xbpps BPPS VBNC VSS VSS sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ off with VBNC in power-down, where the booster's tail and load leaked 0.33 uA each at ss 125 C; 20u keeps its drop near 10 mV

* PMOS cascode booster, OUTN side
xbpnt BPNT VBN BPNS VSS sg13_lv_nmos w=48u l=1u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u $ as xbppt
xbpnr BPNM PREF BPNT VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xbppr
xbpnf VDD SRCN BPNT VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xbppr
xbpnd BPNM BPNM VDD VDD sg13_lv_pmos w=8u l=0.25u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ as xbppd
xbpnm GPN BPNM VDD VDD sg13_lv_pmos w=16u l=0.25u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ twice the diode
xbpnl GPN VBN BPNS VSS sg13_lv_nmos w=47.5u l=1u ng=4 as=12.5875p ad=9.025p ps=73.37u pd=49.02u $ as xbppl
xbpns BPNS VBNC VSS VSS sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ as xbpps

.ends hq_ota
