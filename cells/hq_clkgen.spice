* Hutquad clock generator

.subckt hq_clkgen VDD VSS CLK PD P1 P1B P1E P2 P2B P2E SMP

* invert PD
xpd_n pdb PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xpd_p pdb PD VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, long channel, off in power-down

* CLK gate: clk_n = NOR(CLK, PD). The PD device sits on the VDD side, so a running
* CLK draws no supply current in power-down, and the clamp keeps clk_stack defined.
xgate_pd_p clk_stack PD VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ in series with the delay resistor, off in power-down
xgate_clk_p clk_n CLK clk_stack VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ in series with the delay resistor
xgate_clk_n clk_n CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, light CLK load
xgate_pd_n clk_n PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xclamp_gate clk_stack PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, no current

* Delay both phases behind SMP by one RC stage. Latch 2 takes the RC node itself, because
* p1_off, not the clock, decides when phase 2 starts.
xdelay_res clk_n delay_rc VSS rppd w=0.5u l=92u $ about 47 kohm, sets the SMP lead
xdelay_cap_low VDD delay_rc VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 45 fF when on, sets the SMP lead
xdelay_cap_high delay_rc VSS delay_rc VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 45 fF when on, sets the SMP lead
xlate_n clk_late delay_rc VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, light RC load
xlate_p clk_late delay_rc VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, light RC load

* Cross-coupled NAND latch. Each phase starts only once the other one's output is
* off (p1_off, p2_off), so the loop delay below sets the non-overlap gap.
xlatch1_clk phase1_n clk_late phase1_stack VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2x for the series pair
xlatch1_off phase1_stack p2_off VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2x for the series pair
xlatch1_clk_p phase1_n clk_late VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the ladder, off in power-down
xlatch1_off_p phase1_n p2_off VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the ladder, off in power-down
xlatch2_clk phase2_n delay_rc phase2_stack VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2x for the series pair
xlatch2_off phase2_stack p1_off VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2x for the series pair
xlatch2_clk_p phase2_n delay_rc VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the ladder
xlatch2_off_p phase2_n p1_off VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the ladder

* Set the gap and the early lead with a two-node RC ladder of rppd and MOS capacitance, because
* gap and lead must each hold within 3:1 over the corners and gate delay alone spreads more. The
* first node times the early phase and the second the phase. MOS capacitance is used instead of
* cap_cmim, which the kit's corners move together with rppd. Each node has one PMOS capacitor on
* below mid-supply and one above, because an NMOS gate leaks about ten times more at ff, 125 C.

* phase 1 ladder
xladder1_res1 phase1_n p1e_rc VSS rppd w=0.5u l=8u $ about 4 kohm, sets the gap
xladder1_cap1_low VDD p1e_rc VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 25 fF when on, sets the gap
xladder1_cap1_high p1e_rc VSS p1e_rc VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 25 fF when on, sets the gap
xladder1_res2 p1e_rc p1_rc VSS rppd w=0.5u l=14u $ about 7 kohm, sets the early lead
xladder1_cap2_low VDD p1_rc VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 25 fF when on, sets the early lead
xladder1_cap2_high p1_rc VSS p1_rc VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 25 fF when on, sets the early lead

* Power-down holds phi1, and leakage at ff, 125 C sizes each device that is off then. An NMOS
* sits on a footer that PD turns off, because two off NMOS in series leak less than half as much
* for the same drive, and a PMOS gets a longer channel instead, because PMOS stacks gain little.

* P1E driver, 1 pF
* The last two stages are 1.5 times what the 0.6 ns edge needs. P1E's fall opens the branches' VCMI
* switches at the end of phi1, and at ss, -40 C a slower fall raised the filter's third harmonic.
xp1e_pre_n p1e_pre p1e_rc VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light RC load, off in power-down
xp1e_pre_p p1e_pre p1e_rc VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ light RC load
xp1e_drive_n p1e_drive p1e_pre VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=7.02u pd=7.02u $ turns the output PMOS on
xp1e_drive_p p1e_drive p1e_pre VDD VDD sg13_lv_pmos w=12u l=0.25u ng=1 as=4.08p ad=4.08p ps=25.02u pd=25.02u $ fan-out about 5, long channel, off in power-down
xp1e_out_n P1E p1e_drive p1e_foot VSS sg13_lv_nmos w=28.5u l=0.13u ng=19 as=5.64p ad=5.64p ps=41.28u pd=41.28u $ fast fall at ss, -40 C with the footer
xp1e_out_footer p1e_foot pdb VSS VSS sg13_lv_nmos w=28.5u l=0.13u ng=19 as=5.64p ad=5.64p ps=41.28u pd=41.28u $ as the output NMOS
xp1e_out_p P1E p1e_drive VDD VDD sg13_lv_pmos w=33u l=0.13u ng=4 as=8.745p ad=6.27p ps=52.68u pd=35.28u $ 0.6 ns edge at ss, 125 C

* P1 and P1B drivers, 1.5 pF each
xp1_pre_n p1_pre p1_rc VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light RC load, off in power-down
xp1_pre_p p1_pre p1_rc VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ light RC load
xp1_drive_n p1_drive p1_pre VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ turns the output PMOS on
xp1_drive_p p1_drive p1_pre VDD VDD sg13_lv_pmos w=14u l=0.25u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u $ fan-out about 5, long channel, off in power-down
xp1_out_n P1 p1_drive p1_foot VSS sg13_lv_nmos w=30u l=0.13u ng=30 as=6p ad=5.7p ps=44u pd=41.4u $ 0.6 ns edge at ss, 125 C with the footer
xp1_out_footer p1_foot pdb VSS VSS sg13_lv_nmos w=30u l=0.13u ng=30 as=6p ad=5.7p ps=44u pd=41.4u $ as the output NMOS
xp1_out_p P1 p1_drive VDD VDD sg13_lv_pmos w=34u l=0.13u ng=4 as=9.01p ad=6.46p ps=53.12u pd=35.52u $ 0.6 ns edge at ss, 125 C, no faster for the skew
xp1b_drive_n p1b_drive p1_drive p1b_drive_foot VSS sg13_lv_nmos w=12u l=0.13u ng=12 as=2.58p ad=2.28p ps=19.16u pd=16.56u $ one fast stage keeps the skew small
xp1b_drive_footer p1b_drive_foot pdb VSS VSS sg13_lv_nmos w=12u l=0.13u ng=12 as=2.58p ad=2.28p ps=19.16u pd=16.56u $ as the driver NMOS
xp1b_drive_p p1b_drive p1_drive VDD VDD sg13_lv_pmos w=26u l=0.13u ng=3 as=6.24p ad=6.24p ps=36.1067u pd=36.1067u $ one fast stage keeps the skew small
xp1b_out_n P1B p1b_drive VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ fast fall for the skew
xp1b_out_p P1B p1b_drive VDD VDD sg13_lv_pmos w=63u l=0.25u ng=9 as=13.02p ad=13.02p ps=73.72u pd=73.72u $ 0.6 ns edge at ss, 125 C, long channel, off in power-down

* P1 off
xp1_off_n p1_off P1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xp1_off_p p1_off P1 VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, longer channel, off in power-down

* phase 2 ladder
xladder2_res1 phase2_n p2e_rc VSS rppd w=0.5u l=8u $ about 4 kohm, sets the gap
xladder2_cap1_low VDD p2e_rc VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 25 fF when on, sets the gap
xladder2_cap1_high p2e_rc VSS p2e_rc VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 25 fF when on, sets the gap
xladder2_res2 p2e_rc p2_rc VSS rppd w=0.5u l=14u $ about 7 kohm, sets the early lead
xladder2_cap2_low VDD p2_rc VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 25 fF when on, sets the early lead
xladder2_cap2_high p2_rc VSS p2_rc VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 25 fF when on, sets the early lead

* P2E driver, 1 pF
xp2e_pre_n p2e_pre p2e_rc VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light RC load
xp2e_pre_p p2e_pre p2e_rc VDD VDD sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ light RC load, longer channel, off in power-down
xp2e_drive_n p2e_drive p2e_pre p2e_drive_foot VSS sg13_lv_nmos w=6u l=0.13u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u $ fan-out about 5 with the footer
xp2e_drive_footer p2e_drive_foot pdb VSS VSS sg13_lv_nmos w=6u l=0.13u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u $ as the driver NMOS
xp2e_drive_p p2e_drive p2e_pre VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ turns the output NMOS on
xp2e_out_n P2E p2e_drive VSS VSS sg13_lv_nmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u $ 0.6 ns edge at ss, 125 C
xp2e_out_p P2E p2e_drive VDD VDD sg13_lv_pmos w=42u l=0.25u ng=6 as=10.08p ad=7.98p ps=58.88u pd=44.28u $ 0.6 ns edge at ss, 125 C, long channel, off in power-down

* P2 and P2B drivers, 1.5 pF each
xp2_pre_n p2_pre p2_rc VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light RC load
xp2_pre_p p2_pre p2_rc VDD VDD sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ light RC load, longer channel, off in power-down
xp2_drive_n p2_drive p2_pre p2_drive_foot VSS sg13_lv_nmos w=10u l=0.13u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u $ fan-out about 5 with the footer
xp2_drive_footer p2_drive_foot pdb VSS VSS sg13_lv_nmos w=10u l=0.13u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u $ as the driver NMOS
xp2_drive_p p2_drive p2_pre VDD VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ turns the output NMOS on
xp2_out_n P2 p2_drive VSS VSS sg13_lv_nmos w=14u l=0.13u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u $ 0.6 ns edge at ss, 125 C, no faster for the skew
xp2_out_p P2 p2_drive VDD VDD sg13_lv_pmos w=63u l=0.25u ng=9 as=13.02p ad=13.02p ps=73.72u pd=73.72u $ 0.6 ns edge at ss, 125 C, long channel, off in power-down
xp2b_drive_n p2b_drive p2_drive VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ turns the output PMOS on
xp2b_drive_p p2b_drive p2_drive VDD VDD sg13_lv_pmos w=14u l=0.25u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u $ one fast stage keeps the skew small, long channel, off in power-down
xp2b_out_n P2B p2b_drive p2b_foot VSS sg13_lv_nmos w=30u l=0.13u ng=30 as=6p ad=5.7p ps=44u pd=41.4u $ 0.6 ns edge at ss, 125 C with the footer
xp2b_out_footer p2b_foot pdb VSS VSS sg13_lv_nmos w=30u l=0.13u ng=30 as=6p ad=5.7p ps=44u pd=41.4u $ as the output NMOS
xp2b_out_p P2B p2b_drive VDD VDD sg13_lv_pmos w=40u l=0.13u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u $ fast rise for the skew

* P2 off
xp2_off_n p2_off P2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, off in power-down
xp2_off_p p2_off P2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum

* SMP = CLK and P1, so it rises after P1 and falls straight from CLK
xsmp_pd smp_n pdb smp_stack1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 1.5x for the series triple
xsmp_clk smp_stack1 CLK smp_stack2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 1.5x for the series triple
xsmp_p1 smp_stack2 P1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 1.5x for the series triple
xsmp_pd_p smp_n pdb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xsmp_clk_p smp_n CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xsmp_p1_p smp_n P1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
xsmp_out_n SMP smp_n VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 0.2 pF in under 0.6 ns
xsmp_out_p SMP smp_n VDD VDD sg13_lv_pmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 0.2 pF in under 0.6 ns, long channel, off in power-down
.ends hq_clkgen
