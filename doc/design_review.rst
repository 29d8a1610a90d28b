Design review
=============

The plan was reviewed before design work by reading the specification and the plan only, with hand
calculations and short recursions of the charge-balance equations. No circuit was simulated for it. A second
reading of the plan later added case SR1. Each fault below is open until the test or run that covers it exists.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26 10

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - DR1
     - At 60 dB of OTA gain the step error peaks 11 samples after the step at 0.30% of step, not at the 0.20% that
       the DC error suggests (0.53% at 55 dB), so the typical budget summed to 0.60% against 0.5%.
     - high
     - OTA gain of at least 66 dB at tt and 60 dB at every corner, step budget rebuilt to 0.45% at tt
     - ``test_finite_gain_of_1000_reads_0p30_percent`` on the measurement and on the model in Icarus; step bench at
       tt (0.074% with 70.7 dB from the ota bench)
     - covered (schematic)
   * - DR2
     - With CI = 1 pF and 60 dB, all six mismatch samples meet 0.5% with a probability of only about 0.015.
     - high
     - CI1 = CI2 = 2 pF and at least 66 dB at tt
     - the step_err_mm row (six samples at tt); a Monte Carlo of the difference equation with the kit's capacitor
       sigma as a make target
     - covered: ``make montecarlo``, 10,000 draws, every one within 0.5% (0.237% worst), f0 sigma 0.14 kHz
   * - DR3
     - Planting CR2 on swapped phases only scales and advances the sampled output, so the fit still reads 500 kHz,
       and the fit cannot see a one-sample lead.
     - high
     - plant CR3 on swapped phases (about 480 kHz, Q about 1.04); the fit gives no f0 when its residual exceeds 1%
       of the step
     - ``test_sample_lead_or_lag_gives_no_f0``; the planted CR3 fault on the model row
     - covered (extracted core): the patched filter reads 625.2 kHz and Q 0.884 on the transistors at tt, not the
       plan's 480 kHz, while the model stays at 499.9 kHz, so model_f0 reads 20.0% against 2%
   * - DR4
     - A CMFB sized for 60 degrees in the hold phase gives about 44 degrees in phi2, where Cs lies across Cc.
     - medium
     - size for the phi2 common-mode loops and OTA1's differential loop, and measure all eight loops
     - loop bench at every corner, all eight loops (78.3 deg at least, ff_cold)
     - covered (schematic)
   * - DR5
     - 36 long runs at 5 minutes fill 25 of the 30 minutes that CI aims at.
     - medium
     - transients end about 40 cycles after the step; the 20 MHz run keeps the cycle count
     - wall time of one step run at tt and of the first whole CI, in the design notes
     - covered: a step run at tt takes 24,321 time points with the drawn core (68,338 at first); the whole CI's
       wall time is in the design notes
   * - DR6
     - A minimum-length transmission gate is off from about 0.40 to 0.67 V at ss, -40 C and 1.08 V.
     - high
     - switch length and width chosen from the sw bench at ss_cold first
     - sw bench at every corner (project row sw_ron)
     - covered
   * - DR7
     - With CR1's input plates reset to VCM, OTA1's input common mode follows half the input common-mode offset and
       the PMOS tail loses headroom at ss, -40 C and 1.08 V.
     - high
     - CR1's two input plates are joined to each other in phi1
     - step bench at ss_cold with the input common mode at VCM +- 0.1 V (project row step_err_icm), printing
       OTA1's input common mode; 0.090% step error at worst
     - covered (schematic)
   * - DR8
     - PD reached only the bias, and EN falling with CLK stopped never passed the synchroniser.
     - medium
     - PD also stops the clock drivers; the controller asserts PD and RST at once when EN falls
     - controller testbench cases (CLK stopped and then EN low, short EN pulses, EN at every phase of CLK); the
       idle row, supply current with EN low at tt and ss_hot with the controller in the run
     - covered: the testbench reads 0 failures; the idle row reads 0.049 uA at tt and 0.43 uA at ss_hot
       (extracted core, CLK running and stopped)
   * - DR9
     - A 0.8 Vppd step takes VO1 beyond the +-0.2 V for which the cascodes are sized at ss, -40 C and 1.08 V.
     - medium
     - input full scale 0.7 Vppd
     - the step bench's full-scale row (step_err_full_scale, the 0.7 V step about VCM at ss_hot and ss_cold)
     - covered: the row reads 0.123% at ss_hot and 0.103% at ss_cold (``step`` bench on commit b73f2a9,
       extracted core); ``make full-scale`` is retired
   * - DR10
     - Holding CMC with a source in the static benches sets the output common mode only to about +-50 mV and
       shorts the loop being measured.
     - high
     - bench-only DC servos through large inductors, open at AC; the servos hold each output common mode at VCM,
       and each bench prints the holding current and CMC and fails when the current exceeds 5 uA
     - ota and loop benches
     - covered (schematic)
   * - DR11
     - At 45% duty the usable phase is 41 ns, and no bench exercised the duty cycle.
     - medium
     - interface narrowed to 48 to 52% duty; benches run at 48%
     - step rows at ss_hot (0.197%); the 20 MHz stretch row
     - covered (schematic); the 20 MHz stretch row is missed (1.47% at tt)
   * - SR1
     - SMP fell with P1, and P2 may rise 1 ns later at ff_cold, so an ADC that opens its switch 1.5 ns after SMP
       captures the dip that CR3 and CR4 cause on VO2. The step bench read the output before P1 fell, not what
       the sampler holds.
     - high
     - SMP falls at least 3 ns before P1E; the datasheet allows the ADC at most 2 ns from SMP falling to its
       switch opening; the bench sampler opens exactly 2 ns after SMP and the step and SFDR figures come from its
       held voltage
     - clk bench (project row smp_lead, 4.88 ns at ff_cold); step and sfdr benches, which read an ideal sample of
       the output taken 2 ns after SMP falls, with the 1 pF sampler still loading it
     - covered (schematic); the datasheet states the 2 ns

Review of the first cut
-----------------------

The first cut's cells, benches and measurements were read again with short simulations, and the step bench was
rerun at tt with its waveforms read. An independent implementation of the difference equation read 0.089% where
the bench read 0.075%, with f0 499.8 kHz, Q 0.707 and a DC gain of -0.9996.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26 10

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - FC1
     - A voltage break at the NMOS booster's input (OTA1, phi2 static bench) read 24.1 deg of phase margin at
       131 MHz at tt, 21.7 deg at ff_cold and 28.2 deg at ss_hot, with the crossover on the main loops'. The loop
       bench broke no booster loop, and extraction adds capacitance at FOLDP and GNP.
     - high
     - mirrors of both boosters shortened, smaller booster input pairs, 30 uA in the PMOS boosters
     - every booster loop broken in the loop bench (project row boost_pm, at least 60 deg at every corner)
     - covered (schematic): 70.4 deg at worst, ff_cold
   * - FC2
     - One 10 MHz step run took 68,338 time points for 67 cycles, about 8 minutes of one core, and CI 59 minutes
       on eight cores before the drawn core, the model's bench and the planted faults add runs.
     - high
     - the step and SFDR decks run at reltol 1e-3 with a 5 ns largest step, judged against a reference at reltol
       1e-5
     - the run-cost study in the design notes (24,506 points, err_pct 0.0044% and f0 0.026 kHz from the
       reference); CI's wall time in the design notes
     - covered (schematic, then 24,321 points with the drawn core)
   * - FC3
     - The OTA gain with its outputs held at VCM +- 0.2 V read 56.2 dB at ss_hot against the plan's 60 dB.
     - medium
     - the OTA re-budgeted for headroom, with a cascode on each NMOS booster's mirror output
     - the ota bench's gain with the outputs held at VCM +- 0.2 V (gain_swing_db); the full-scale step row
     - closed: the gain at VCM +- 0.2 V reads 68.8 dB at ss_hot and 77.2 dB at tt (``ota`` bench on commit
       b73f2a9, extracted core), and the full-scale row 0.123% at ss_hot

Review of the built design
--------------------------

The whole built design was read again (cells, layout script, extraction, benches, measurements, model, controller
and datasheet) with short simulations. The step bench was rerun at tt and ss_cold and the model, loop, controller
and drawn-core benches at tt, and the step waveforms were read by an independent implementation of the difference
equation (0.125% against the bench's 0.121% at tt, f0 499.73 kHz, Q 0.706). Case BD13 was found later.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26 10

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - BD1
     - The step measurement reads the input at the pin 0.74 of a period before SMP falls. At 20 MHz that instant
       lies on the input branch's kick, where the input reads 0.278 V for a 0.3 V step (ss_cold), so the 20 MHz row
       reads 7.69% where the applied step gives 0.19%.
     - high
     - take the input sample from the applied signal, ahead of the source impedance, when the input branch opens
     - a measurement test with a kick at the old read instant; the 20 MHz row at every corner
     - closed: the step measurement reads the applied input ahead of the source resistors when P2E falls, and
       ``test_kick_at_the_old_read_instant_changes_nothing`` stands; the 20 MHz row reads 0.128% at tt, 0.305% at
       ss_hot, 0.159% at ss_cold and 0.054% at ff_cold (design notes, Step input read on the input branch's kick)
   * - BD2
     - The OTA's PMOS load sources sit below saturation (VSD 0.209 V against VDSAT 0.235 V at tt, 55 mV short at
       ss_hot), and they, not the cascodes, set the gain (67 dB at tt, 60 dB at ss_hot).
     - high
     - wider PMOS units (VDSAT near 0.15 V) and the cascode bias set again
     - the ota bench's VDS - VDSAT of every signal-path device, at least 50 mV at VCM at every corner
     - closed: units in weak inversion and the cascode bias set again; ota_headroom_vcm reads 54.6 mV at worst
       (ss_hot), CI's run of commit 2f217cd, extracted cells (design notes, Load sources below saturation)
   * - BD3
     - At 0.7 Vppd the cascodes leave saturation at ss_hot (xncp 0.106 V against 0.158 V), and the full-scale step
       reads 1.15% at ss_cold.
     - high
     - headroom re-budget with BD2
     - the 0.7 V step as a row of the step bench at ss_hot and ss_cold, at most 1%
     - closed for the step: step_err_full_scale reads 0.100% at ss_hot and 0.070% at ss_cold (CI's run of
       commit 2f217cd, extracted cells). The cascodes still leave saturation at VCM +- 0.2 V at ss_hot, which
       stays open under CP3
   * - BD4
     - The boosters' gains (about 6.5 and 18) leave the OTA near 69 dB.
     - medium
     - longer or cascoded booster output devices, mirror poles kept high
     - ota bench gain; boost_pm at every corner
     - closed: an Nc_u-type cascode on each NMOS booster's mirror output lifts the OTA to 78.0 dB at tt (``ota``
       bench) and 73.0 dB at ss_hot, and boost_pm reads 66.8 deg at worst (ss_cold) once the CMFB capacitors were
       halved (CI's run of commit 2f217cd, extracted cells; design notes, Common-mode loop crossing over with the
       NMOS booster)
   * - BD5
     - The drawn core's sinks and sources are translated, not mirrored, and only the input pair has dummies.
     - medium
     - mirrored halves, common-centroid sources, dummies at both ends of each matched array
     - a test of the layout script's unit sequences
     - closed: every array is drawn from mirrored halves with dummies at both ends, and
       ``tests/test_layout_arrays.py`` checks the centroids, the dummies and the unit counts, odd and unequal
       counts included
   * - BD6
     - The extraction gives FOLDP 58.6 fF against FOLDN 48.7 fF, GPP 14.4 against GPN 12.0 and SRCP 46.7 against
       SRCN 43.9.
     - medium
     - P and N tracks at mirrored places with the same neighbours
     - a bench on the extraction printing the worst P/N capacitance imbalance, at most 3%
     - closed: otacm_balance reads 0.98% (CI's run of commit 2f217cd; 0.79% before the CMFB capacitors were
       halved), and the planted fault with one folding track beside the VSS line reads 17.69% and is caught
   * - BD7
     - model_f0 moves by 0.011% between tt's and ss_hot's block figures, so it cannot show that the model used its
       corner, and the model's step error differs from the transistors' (0.288% against 0.415% at ss_hot).
     - high
     - a row on the difference of the model's and the transistors' step error, and the model mended until it holds
     - the new row at every corner; a test of the figures handed to the model
     - closed: the project row model_step_err holds the model's step error within 0.05% of the transistors' at
       every corner (0.029% at worst, ss_hot) after the model took the gain at the output level, and
       ``tests/test_model_bench.py`` checks the figures handed to the model (design notes, Model step error off
       the transistors' at ss_hot)
   * - BD8
     - The routed controller only meets the reset test, and ctrl_reset and ctrl_flow each run their own flow.
     - medium
     - one flow run whose routed netlist is timed, reset-tested and run through the self-checking testbench
     - ctrl_flow prints the unknowns after reset on the RTL and on its own routed netlist (row ctrl_reset) and
       the self-checking testbench's failures on that netlist (row ctrl_bench_routed)
     - closed: one flow run is timed, reset-tested and run through the testbench, 0 failures on the routed
       netlist (design notes, Routed controller under the testbench)
   * - BD9
     - The testbench's clock rises at 52, 152 ns and so on, not at the multiples of the period that its EN offsets
       and random-action guard assume.
     - medium
     - edges where the cases assume them
     - cases within 0.5 ns of the rising edge
     - closed: the test clock rises at multiples of the period, and EN and RSTN move within 0.5 ns either side
       of a rising edge (design notes, Testbench clock off its grid)
   * - BD10
     - CI took 116 of its 120 minutes on eight cores, and a step run took 24,330 time points, 365 a cycle.
     - high
     - a clock generator with fewer sequential transitions, transients no longer than their rows need, the model
       bench's step cut to what its fit needs, the controller's flow run once
     - the run-cost budget in the design notes, with CI's wall and CPU time and the step's time points at tt
     - closed with best figures after three recorded attempts (design notes, Run cost): the step at tt takes
       11,701 time points in 45 cycles, the SFDR run 34,096 at tt, and the whole CI of commit b2598b5 took 45.6
       minutes of wall time and 285 CPU-minutes, over the 30 minutes and 200 CPU-minutes aimed at; the controller's
       flow runs once
   * - BD13
     - Held for the ADC, the output common mode read 26 mV at ff_cold; the start-up row read phi2's end.
     - high
     - dummy on CMC; VBN loop compensated
     - startup row at the sampling instant; bias_pm
     - covered (extracted cells)

Review of the run-cost work
---------------------------

The run-cost work was read in full for its cells, benches and settings, and its CI was rerun on a clean clone.
The step and SFDR waveforms of that run were read again by independent implementations of the step measurement
and the SFDR, which agree with the benches at every corner.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26 10

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - BD11
     - The new clock generator took the SFDR deck at ss_cold from 76.8 to 71.7 dB (HD3, the least margin of any
       corner). A trtol of 7 to 9 spreads it between 71.7 and 73.6 dB and a longer early lead gained 2.4 dB, so
       about 3 dB had no cause, and no reference run existed at ss_cold.
     - medium
     - a reference run at ss_cold (reltol 1e-4, 1 ns largest step), HD3 against the early lead, the edge rate and
       the bench sampler's kick, and the causing cell mended with every clk row held
     - the ss_cold reference run and its cause in the design notes; the sfdr row at ss_cold
     - closed: the ss_cold reference reads 80.3 dB, so about 8.7 dB of the deck's 71.7 dB was its own
       integration error; the cause of the remaining 4.3 dB against the earlier generator is the phase edges' rate,
       P1E's fall in the second integrator above all, and P1E's driver was widened 1.5 times: the reference reads
       82.2 dB at ss_cold with every clk row held (design notes, Third harmonic at ss_cold after the redesign)
   * - BD12
     - ``make run`` on a fresh clone printed the 20 MHz row and the input common-mode row as met, both read from
       its one 10 MHz run at VCM.
     - low
     - print only the rows that the run answers, or mark the others as not run
     - ``make run``'s output on a clean clone
     - closed: ``make run`` runs the step bench at tt once for each of its rows (10 MHz at VCM, 20 MHz, the input
       common mode 0.1 V either side of VCM), and its table's Where column names each run. On a fresh clone of
       commit e717bc1 with an empty HOME it took 4.3 minutes of wall time and 13.7 CPU-minutes

Review of the changed plan
--------------------------

The plan's new budgets and its sections on the work beyond the specification were read against the specification
by hand calculation only.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26 10

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - CP1
     - The CI budget did not close: the step, SFDR and model runs at their planned time points already took 175 of
       180 CPU-minutes before start-up, noise, loop and the flow, and an SFDR run needs 136 cycles.
     - high
     - a per-bench run-cost budget from measured counts that sums to the total, 200 CPU-minutes, the SFDR held
       within 1 dB of a reference at ss_hot
     - the budget table in the design notes; CI's wall and CPU time recorded
     - open: the budget table and CI's times are recorded, and CI stays over 200 CPU-minutes (design notes, Run
       cost)
   * - CP2
     - For a programmable f0, code 0, not code 3, is the stability case, and at code 0 the output is 0.11% off when
       READY rises 64 cycles after the reset.
     - high
     - phase margin and booster rule budgeted at codes 0 and 3, READY delay scaled by 500 kHz / f0
     - loop rows at codes 0 and 3; the controller's READY case at every code
     - open: the programmable f0 is not built
   * - CP3
     - The headroom row checked VCM +- 0.19 V with no margin, while the full-scale step settles 0.2 V from VCM and
       the NMOS and PMOS half stacks need 0.40 and 0.46 V of VDSAT at ss_hot against about 0.29 V.
     - high
     - rows at VCM +- 0.2 V with 20 mV of margin, both half stacks re-budgeted
     - the ota bench's headroom rows at every corner; the full-scale step rows
     - open: ota_headroom_vcm is met at every corner (54.6 mV at worst), the full-scale row too, but
       ota_headroom_swing reads -38.5 mV at ss_hot (PMOS cascode; CI's run of commit 2f217cd), pending after
       three recorded attempts. At
       125 C the kit's VDSAT stays above about 0.14 V, so each half stack needs about 0.35 V of the 0.34 V
       there (design notes, Load sources below saturation)
   * - CP4
     - The networks' ratio row held the virtual grounds with a bench source and allowed 0.1% a ratio, while a1 and
       a4 0.1% apart cost 0.2% of DC gain, and a C-only extraction cannot see a translated array.
     - medium
     - ratios measured with hq_otacm as the load against the same bench on the schematic, at most 0.05%; a unit-
       sequence test of the arrays
     - the networks' rows; the unit-sequence test
     - open: hq_sc1 and hq_sc2 are drawn and their rows built as planned (benches/ratio.py, both runs loaded by
       hq_otacm's schematic), and ``tests/test_layout_sc.py`` checks the arrays' centroids, dummy ring and unit
       counts; sc1_ratio reads 0.046 to 0.104% (a1 and a4 at the end of phi1, the OTA core's hold-phase settling)
       and sc2_ratio 0.031 to 0.094% (a3 at ss_cold), both pending (design notes, Charge ratios of the drawn
       hq_sc1 move with the branch plates' load)
   * - CP5
     - Sized for code 3 the capacitors come to 17.5 pF before dummies, over the plan's 16 pF line.
     - medium
     - the line raised to 20 pF with the area stated
     - the datasheet's area
     - open: the programmable f0 is not built

Review of the planned drawn core and modes
------------------------------------------

The plan's sections on the analog core drawn whole and on the programmable f0 were read against the
specification, the built cells, the sign-off's rules for drawn blocks and the run-cost record, by reading and
hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26 10

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - DC1
     - One switch set per unit segment and the gated drivers add about 250 MOS, which takes the whole-filter
       transients from 250 to about 400 CPU-minutes against the ceiling of 330.
     - high
     - one switch set per group sized with its capacitance, gating in the pre-drivers, the codes built only after a
       timed schematic step closes the run-cost table, the clock-tunable range first
     - the run-cost table with the timed step before anything is drawn
     - open: the programmable f0 is not built
   * - DC2
     - hq_core's LVS fails on the estimated wire loads, because the levels above the leaves hold the kit's
       cparasitic, an ideal element for the sign-off's LVS.
     - high
     - the levels above the leaves hold devices only, and the loads move to one bench include read only while
       hq_core is a schematic
     - hq_core's lvs item; the step at tt with the include, recorded before and after the move
     - open: hq_core is not drawn
   * - DC3
     - The IP's LEF cannot be checked, because the top's only schematic holds the d_cosim controller and its
       bridges.
     - medium
     - a structural top schematic (hq_core and the flow's gate netlist) for the top's own configuration
     - the top configuration's drc, lvs and lef items
     - open: the top cell is not drawn
   * - DC4
     - Gated drivers for the codes push the power-down current past 1 uA at ff, 125 C.
     - medium
     - the gated drivers in hq_clkgen under the same footer and long-channel rules, the existing drivers shrunk
     - clk_idle_ff_hot with the gated drivers in the cell
     - open: the programmable f0 is not built
   * - DC5
     - The drawn core's one row cannot see a phase-to-virtual-ground coupling, because err_pct subtracts the
       settled output before the step.
     - low
     - the same step on the extracted core judged on its output offset too (at most 1 mV at tt), couplings copied
       as couplings
     - hq_core's offset row
     - open: hq_core is not drawn
