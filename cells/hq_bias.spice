* Hutquad bias generator

.subckt hq_bias VDD VSS IREF PD VBP VBPC VBNC VBN

* reference input, self-cascoded diode of the 2u/1u reference unit
xref_top IREF IREF ref_mid VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 8x the reference unit's strength, holds ref_mid near 0.13 V
xref ref_mid IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ reference unit, 10 uA

* VBPC: 20 uA into two Pc_u diodes on 10.8 kohm, so a cascode source sits I*R below VDD
xvbpc_sink_top1 VBPC IREF vbpc_tail VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ same stack as the reference
xvbpc_sink1 vbpc_tail IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ reference unit, 10 uA
xvbpc_sink_top2 VBPC IREF vbpc_tail VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ same stack as the reference
xvbpc_sink2 vbpc_tail IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ reference unit, 10 uA
xvbpc_diode1 VBPC VBPC vbpc_source VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ Pc_u, 10 uA
xvbpc_diode2 VBPC VBPC vbpc_source VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ Pc_u, 10 uA
xvbpc_res VDD vbpc_source VSS rppd w=1u l=41u $ 10.8 kohm, 0.22 V at 20 uA: the sources clear VDSAT by 50 mV at ss 125 C, where the swing is tightest

* VBP: two P_u under Pc_u cascodes, diode taken at the cascode drain
xvbp_sink_top1 VBP IREF vbp_tail VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ same stack as the reference
xvbp_sink1 vbp_tail IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ reference unit, 10 uA
xvbp_sink_top2 VBP IREF vbp_tail VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ same stack as the reference
xvbp_sink2 vbp_tail IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ reference unit, 10 uA
xvbp_cascode1 VBP VBPC vbp_cascode VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ Pc_u, 10 uA
xvbp_cascode2 VBP VBPC vbp_cascode VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ Pc_u, 10 uA
xvbp_source1 vbp_cascode VBP VDD VDD sg13_lv_pmos w=32u l=1u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u $ P_u, 10 uA
xvbp_source2 vbp_cascode VBP VDD VDD sg13_lv_pmos w=32u l=1u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u $ P_u, 10 uA

* VBNC: 20 uA into two Nc_u diodes on 9.2 kohm, so a cascode source sits I*R above VSS
xvbnc_source1 VBNC VBP VDD VDD sg13_lv_pmos w=32u l=1u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u $ P_u, 10 uA
xvbnc_source2 VBNC VBP VDD VDD sg13_lv_pmos w=32u l=1u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u $ P_u, 10 uA
xvbnc_diode1 VBNC VBNC vbnc_source VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ Nc_u, 10 uA
xvbnc_diode2 VBNC VBNC vbnc_source VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ Nc_u, 10 uA
xvbnc_res vbnc_source VSS VSS rppd w=1u l=35u $ 9.2 kohm, 0.18 V at 20 uA: the sinks clear VDSAT by 50 mV at ss 125 C, where the swing is tightest

* VBN: cascoded P_u feed into two N_u under Nc_u cascodes, the diode taken at the cascode drain through a follower
* The weak-inversion N_u needs as little as 0.12 V of VGS at ff 125 C, too little to hold the cascode in saturation,
* so the follower, narrower than N_u, lifts the diode node about 0.24 V above VBN there. The N_u then sit at VBNC's
* I*R, as the folding sinks do.
xvbn_source1 vbn_feed VBP VDD VDD sg13_lv_pmos w=32u l=1u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u $ P_u, 10 uA
xvbn_source2 vbn_feed VBP VDD VDD sg13_lv_pmos w=32u l=1u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u $ P_u, 10 uA
xvbn_feed1 vbn_diode VBPC vbn_feed VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ Pc_u, 10 uA
xvbn_feed2 vbn_diode VBPC vbn_feed VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ Pc_u, 10 uA
xvbn_cascode1 vbn_diode VBNC vbn_cascode VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ Nc_u, 10 uA
xvbn_cascode2 vbn_diode VBNC vbn_cascode VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ Nc_u, 10 uA
xvbn_sink1 vbn_cascode VBN VSS VSS sg13_lv_nmos w=24u l=1u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u $ N_u, 10 uA
xvbn_sink2 vbn_cascode VBN VSS VSS sg13_lv_nmos w=24u l=1u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u $ N_u, 10 uA
xvbn_follow vbn_follow_top vbn_diode VBN VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ a sixth of N_u's width: at 24u the lift was one N_u VGS, 0.09 V short of the cascode's saturation at ff 125 C
xvbn_follow_on vbn_follow_top PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ off in power-down, where the follower alone leaked 1.5 uA at ff 125 C
xvbn_load VBN IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ reference unit, 10 uA, the follower's bias
* The follower loop has two poles of a few MHz, the diode node's and VBN's with every sink gate of both OTAs on it,
* and 52 dB of gain, so it crossed over near 60 MHz with 5 deg. The series RC on the diode node makes that pole
* dominant and its zero takes back the phase of VBN's pole.
xvbn_comp_res vbn_diode vbn_comp VSS rppd w=1u l=57.5u $ 15 kohm, the zero near 3.5 MHz: 10 kohm left 66 deg at ss 125 C with bcs passives
xvbn_comp_cap vbn_comp VSS cap_cmim w=44.6u l=44.6u $ 3 pF: about 80 deg at 7 to 30 MHz

* power-down inverter
xpd_n pdb PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xpd_p pdb PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum

* power-down switches, IREF is sunk to VSS
xoff_iref IREF PD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ a few mV at 10 uA
xoff_vbp VBP pdb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ carries only leakage
xoff_vbpc VBPC pdb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ carries only leakage
xoff_vbnc VBNC PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ carries only leakage
xoff_vbn VBN PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ carries only leakage

* Clamp the stack midpoints in power-down, because a node set by leakage alone can stall
* the operating point at ss and -40 C. Each is clamped to the side that leaves the wider
* device of its stack without drain voltage, to keep the leakage low.
xclamp_ref ref_mid PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, no current
xclamp_vbpc vbpc_tail pdb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, no current
xclamp_vbp vbp_tail pdb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, no current
xclamp_vbp_cascode vbp_cascode pdb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, no current
xclamp_vbn_feed vbn_feed PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, no current
xclamp_vbn_diode vbn_diode PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, no current
xclamp_vbn_cascode vbn_cascode PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, no current
.ends hq_bias
