* Hutquad clock generator

.subckt hq_clkgen VDD VSS CLK PD P1 P1B P1E P2 P2B P2E SMP

* power-down inverter
xpd_n pdb PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xpd_p pdb PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum

* CLK gate: clk_n = NOR(CLK, PD). The PD device sits on the VDD side, so a running
* CLK draws no supply current in power-down, and the clamp keeps clk_stack defined.
xgate_pd_p clk_stack PD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, 2x
xgate_clk_p clk_n CLK clk_stack VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, 2x
xgate_clk_n clk_n CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, light CLK load
xgate_pd_n clk_n PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xclamp_gate clk_stack PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, no current

* short path to SMP
xfast_n clk_fast clk_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fast edge into the SMP gate
xfast_p clk_fast clk_n VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast edge into the SMP gate

* Delay both phases behind SMP. Twelve long-channel stages give at least 3 ns
* at ff, -40 C, 1.32 V, and a delay common to both phases costs no phase time.
xdly1_n dly1 clk_n VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel for delay
xdly1_p dly1 clk_n VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel for delay
xdly2_n dly2 dly1 VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel for delay
xdly2_p dly2 dly1 VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel for delay
xdly3_n dly3 dly2 VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel for delay
xdly3_p dly3 dly2 VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel for delay
xdly4_n dly4 dly3 VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel for delay
xdly4_p dly4 dly3 VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel for delay
xdly5_n dly5 dly4 VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel for delay
xdly5_p dly5 dly4 VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel for delay
xdly6_n dly6 dly5 VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel for delay
xdly6_p dly6 dly5 VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel for delay
xdly7_n dly7 dly6 VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel for delay
xdly7_p dly7 dly6 VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel for delay
xdly8_n dly8 dly7 VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel for delay
xdly8_p dly8 dly7 VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel for delay
xdly9_n dly9 dly8 VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel for delay
xdly9_p dly9 dly8 VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel for delay
xdly10_n dly10 dly9 VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel for delay
xdly10_p dly10 dly9 VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel for delay
xdly11_n dly11 dly10 VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel for delay
xdly11_p dly11 dly10 VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel for delay
xdly12_n dly12 dly11 VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel for delay
xdly12_p dly12 dly11 VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel for delay

* restore the delayed edges
xrestore_n dly_out dly12 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xrestore_p dly_out dly12 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xlate_n_n clk_late_n dly_out VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xlate_n_p clk_late_n dly_out VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xlate_n clk_late clk_late_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xlate_p clk_late clk_late_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum

* Cross-coupled NAND latch. Each phase starts only once the other one's output is
* off (p1_off, p2_off), so the loop delay below sets the non-overlap gap.
xlatch1_clk phase1_n clk_late phase1_stack VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2x for the series pair
xlatch1_off phase1_stack p2_off VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2x for the series pair
xlatch1_clk_p phase1_n clk_late VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the gap resistor
xlatch1_off_p phase1_n p2_off VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the gap resistor
xlatch2_clk phase2_n clk_late_n phase2_stack VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2x for the series pair
xlatch2_off phase2_stack p1_off VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2x for the series pair
xlatch2_clk_p phase2_n clk_late_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the gap resistor
xlatch2_off_p phase2_n p1_off VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the gap resistor

* Set the gap and the early lead with rppd and MOS capacitance, because gap and lead must
* each hold within 3:1 over the corners and gate delay alone spreads more. MOS capacitance
* is used instead of cap_cmim, which the kit's corners move together with rppd.

* phase 1 gap delay
xgap1_res phase1_n gap1_rc VSS rppd w=0.5u l=36u $ about 19 kohm, sets the gap
xgap1_cap_n VSS gap1_rc VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 30 fF, sets the gap
xgap1_cap_p VDD gap1_rc VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 30 fF, sets the gap
xgap1_n gap1 gap1_rc VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, light RC load
xgap1_p gap1 gap1_rc VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, light RC load
xgap1_b_n gap1_b gap1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives resistor and P1E chain
xgap1_b_p gap1_b gap1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives resistor and P1E chain

* P1E driver, 1 pF
xp1e_pre_n p1e_pre gap1_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xp1e_pre_p p1e_pre gap1_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xp1e_drive_n p1e_drive p1e_pre VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ fan-out about 6
xp1e_drive_p p1e_drive p1e_pre VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ fan-out about 6
xp1e_out_n P1E p1e_drive VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ 0.6 ns edge at ss, 125 C
xp1e_out_p P1E p1e_drive VDD VDD sg13_lv_pmos w=26u l=0.13u ng=4 as=6.89p ad=4.94p ps=41.12u pd=27.52u $ 0.6 ns edge at ss, 125 C

* phase 1 early delay
xearly1_res gap1_b early1_rc VSS rppd w=0.5u l=20u $ about 11 kohm, sets the early lead
xearly1_cap_n VSS early1_rc VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 30 fF, sets the early lead
xearly1_cap_p VDD early1_rc VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 30 fF, sets the early lead

* P1 and P1B drivers, 1.5 pF each
xp1_pre_n p1_pre early1_rc VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light RC load
xp1_pre_p p1_pre early1_rc VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ light RC load
xp1_drive_n p1_drive p1_pre VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ fan-out about 4
xp1_drive_p p1_drive p1_pre VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ fan-out about 4
xp1_out_n P1 p1_drive VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ 0.6 ns edge at ss, 125 C
xp1_out_p P1 p1_drive VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ 0.6 ns edge at ss, 125 C
xp1b_drive_n p1b_drive p1_drive VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one fast stage keeps the skew small
xp1b_drive_p p1b_drive p1_drive VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ one fast stage keeps the skew small
xp1b_out_n P1B p1b_drive VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ as P1
xp1b_out_p P1B p1b_drive VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ as P1

* P1 off, forced high in power-down
xp1_off_pd p1_off pdb p1_off_stack VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xp1_off_n p1_off_stack P1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, on in power-down
xp1_off_pd_p p1_off pdb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xp1_off_p p1_off P1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum

* phase 2 gap delay
xgap2_res phase2_n gap2_rc VSS rppd w=0.5u l=36u $ about 19 kohm, sets the gap
xgap2_cap_n VSS gap2_rc VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 30 fF, sets the gap
xgap2_cap_p VDD gap2_rc VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 30 fF, sets the gap
xgap2_n gap2 gap2_rc VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, light RC load
xgap2_p gap2 gap2_rc VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, light RC load
xgap2_b_n gap2_b gap2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives resistor and P2E chain
xgap2_b_p gap2_b gap2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives resistor and P2E chain

* P2E driver, 1 pF
xp2e_pre_n p2e_pre gap2_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xp2e_pre_p p2e_pre gap2_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xp2e_drive_n p2e_drive p2e_pre VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ fan-out about 6
xp2e_drive_p p2e_drive p2e_pre VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ fan-out about 6
xp2e_out_n P2E p2e_drive VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ 0.6 ns edge at ss, 125 C
xp2e_out_p P2E p2e_drive VDD VDD sg13_lv_pmos w=26u l=0.13u ng=4 as=6.89p ad=4.94p ps=41.12u pd=27.52u $ 0.6 ns edge at ss, 125 C

* phase 2 early delay
xearly2_res gap2_b early2_rc VSS rppd w=0.5u l=20u $ about 11 kohm, sets the early lead
xearly2_cap_n VSS early2_rc VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 30 fF, sets the early lead
xearly2_cap_p VDD early2_rc VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 30 fF, sets the early lead

* P2 and P2B drivers, 1.5 pF each
xp2_pre_n p2_pre early2_rc VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light RC load
xp2_pre_p p2_pre early2_rc VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ light RC load
xp2_drive_n p2_drive p2_pre VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ fan-out about 4
xp2_drive_p p2_drive p2_pre VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ fan-out about 4
xp2_out_n P2 p2_drive VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ 0.6 ns edge at ss, 125 C
xp2_out_p P2 p2_drive VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ 0.6 ns edge at ss, 125 C
xp2b_drive_n p2b_drive p2_drive VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one fast stage keeps the skew small
xp2b_drive_p p2b_drive p2_drive VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ one fast stage keeps the skew small
xp2b_out_n P2B p2b_drive VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ as P2
xp2b_out_p P2B p2b_drive VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ as P2

* P2 off, forced high in power-down
xp2_off_pd p2_off pdb p2_off_stack VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xp2_off_n p2_off_stack P2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xp2_off_pd_p p2_off pdb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xp2_off_p p2_off P2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xclamp_p2_off p2_off_stack PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, no current

* SMP = CLK and P1, so it rises after P1 and falls on the short path from CLK
xsmp_pd smp_n pdb smp_stack1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 1.5x for the series triple
xsmp_clk smp_stack1 clk_fast smp_stack2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 1.5x for the series triple
xsmp_p1 smp_stack2 P1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 1.5x for the series triple
xsmp_pd_p smp_n pdb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xsmp_clk_p smp_n clk_fast VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xsmp_p1_p smp_n P1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xsmp_out_n SMP smp_n VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 0.2 pF in under 0.6 ns
xsmp_out_p SMP smp_n VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 0.2 pF in under 0.6 ns
.ends hq_clkgen
