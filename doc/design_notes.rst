Design notes
============

Each design failure met while building Hutquad is kept here with its cause and its fix. Figures are schematic
level unless a note says otherwise, and each names the bench and corner that gave it.

Switches
--------

Minimum-length transmission gate off at ss, -40 C
   A TG of 10/20 um at L = 0.13 um read 86.6 kohm worst case over VCM +- 0.2 V at ss_cold (``sw`` bench).
   Cause: the short-channel threshold of both devices, which leaves neither on near mid-supply at 1.08 V.
   Fix: the length was scanned at fixed gate area. NMOS 12/0.4 um (two fingers) with PMOS 20/0.2 um (four
   fingers) reads 1092 ohm at ss_cold against the 2 kohm budget, and 348 ohm at tt.

Narrow fingers raise the NMOS threshold
   The same 12 um NMOS read 1193 ohm as three fingers and 1092 ohm as two. Fix: two fingers of 6 um, each within
   the model's 10 um finger limit.

Charge injection balance
   A 10/20 um gate injected +1.5 fC into 0.44 pF at VCM and tt, because the wider PMOS couples more gate charge.
   Fix: the NMOS was widened to 12 um, which gives -0.36 fC and lower on-resistance. The single-ended figure at
   VCM +- 0.2 V still reaches about 6 fC, so the filter relies on bottom-plate switching and the differential
   structure for the rest.

OTA and common-mode feedback
----------------------------

Output common mode 15 to 20 mV above VCM
   The first OTA needed CMC 13.3 mV above VBN at tt and 20.1 mV at ss_hot to balance its folding nodes (``ota``
   bench, ``cmc_mv``), and the switched-capacitor CMFB turns that into the same output common-mode error: the first
   whole-filter step run at tt held 0.6145 V in phi2 and 0.6196 V in phi1, and the start-up row read 14.7 mV
   against 20 mV. Cause: the PMOS tail sits at about 0.45 V drain-source voltage against the 0.19 V of the bias
   reference, so with L = 1 um it carries more than its 18 units. Fix: 17 units in the tail, which removed most
   of the offset but not all of it. CMC now sits 5.3 mV above VBN at tt, 9.5 mV at ss_hot and 4.8 mV at ff_cold,
   the gain is 70.7 dB at tt and 63.3 dB at ss_hot, and the start-up row reads 10.6 mV at worst (ss_hot).

Gain-boost loops with 24 degrees of phase margin
   With every booster loop broken at its booster's input gate (``loop`` bench), the first NMOS boosters read
   23.6 to 23.9 deg at 131 MHz at tt and the PMOS boosters 64.1 to 64.5 deg at 74 MHz. Cause: the NMOS booster's
   2/2 um and 4/2 um mirror put a pole near 100 MHz at BNPM, right at the crossover, and the PMOS booster's
   16/0.5 um and 32/0.5 um mirror one near 90 MHz. Fix: both mirrors shortened (NMOS 0.5/0.5 and 1/0.5 um, PMOS
   8/0.25 and 16/0.25 um, the same VSG), the NMOS booster's input pair at 4/0.25 um, which takes about 40 fF off
   each folding node, the PMOS booster's input pair at 1/0.5 um, and 30 uA instead of 10 uA in the PMOS boosters,
   which lifts their crossover to the main loops'. The table gives the schematic's figures (``signoff sim
   signoff/hutquad.toml loop ota --corner tt,ss_hot,ss_cold,ff_cold --samples 0``).

   .. list-table::
      :header-rows: 1

      * - corner
        - NMOS boosters
        - PMOS boosters
        - main loops' crossover
        - OTA gain
      * - tt
        - 72.1 deg, 201 MHz
        - 84.6 deg, 171 MHz
        - 84 to 144 MHz
        - 67.3 dB
      * - ss_hot
        - 75.0 deg, 149 MHz
        - 90.9 deg, 115 MHz
        - 66 to 110 MHz
        - 60.3 dB
      * - ss_cold
        - 70.7 deg, 231 MHz
        - 84.5 deg, 198 MHz
        - 108 to 208 MHz
        - 69.9 dB
      * - ff_cold
        - 70.4 deg, 243 MHz
        - 81.9 deg, 215 MHz
        - 103 to 177 MHz
        - 71.1 dB

   Every booster now crosses over above the main loops, except the PMOS boosters at ss_cold, whose 198 MHz lies
   just under the 208 MHz of OTA1's differential loop in phi1. The gain fell by 3.4 dB at tt and 3.0 dB at
   ss_hot, because the shorter mirrors and the larger PMOS booster current lower the boosters' own gain. The main
   loops' phase margin rose from 78.3 to 87.7 deg at worst (ff_cold), as the ringing boosters had taken phase from
   them.

Bias generator
--------------

Unit currents off by -15% and +7% over the corners
   Plain diode references sit at Vds = Vgs, while the OTA's current sources sit at about 0.2 V under their
   cascodes. Fix: cascoded reference diodes and a self-cascoded IREF input. The unit currents now stay within 3%
   (``bias`` bench, every corner).

Power-down current after the clamps were added
   Clamping the stack midpoints in power-down raised the bias current to 0.25 uA at ss_hot, because the wide
   stacked devices then saw the whole supply. Fix: each midpoint is clamped toward the side that leaves the wider
   device without drain voltage, which gives 0.043 uA.

Clock generator
---------------

Operating point fell back to a transient one
   Stack midpoints were set by leakage alone in power-down. Fix: the device that is on in power-down sits next to
   VSS in each stack, and PD clamps the rest, so the latch has one operating point. At ss, -40 C the direct Newton
   step still failed and left gmin and source stepping stuck. Fix: ``noopiter`` in the simulator options, after
   which gmin stepping converges at every corner tried, the whole filter included.

SMP lead too short
   Eight delay stages gave 2.88 ns of SMP lead at ff_cold against 3 ns. Fix: twelve long-channel stages, 4.88 ns
   at ff_cold (``clk`` bench).

Gap and early lead spread too widely
   Gate delays spread 2.4:1 between ff_cold and ss_hot, which nearly filled the 1 to 3 ns non-overlap window. A
   cap_cmim RC still spread 1.9:1, because the corners move rppd and cap_cmim together. Fix: rppd with MOS
   capacitance, which spreads 1.5:1 (1.49 to 2.55 ns of non-overlap over the corners).

Slow phase edges
   The first drivers gave 0.66 ns edges at tt. Fix: wider final stages, 0.475 ns at ss_hot into 1.5 pF.

Idle current at ff, 125 C
   With PD high and CLK running the clock generator draws 2.18 uA at ff, 125 C and 1.08 V (``clk`` bench,
   ``idle_ua``, a crossing of the ranges), and 2.61 uA at 1.32 V, against 1 uA. The operating point alone gives the
   same current, so it is the subthreshold leakage of the devices that are off in power-down, 1.50 uA of it in the
   six phase output stages sized for 0.6 ns edges into 1.5 pF. Three attempts gated the drivers' supply rails with
   PD: an 80 um header with a 40 um footer read 0.66 uA but 0.83 ns edges at ss_hot, a 160 um header with a 64 um
   footer 0.89 uA and 0.62 ns, and the same with 15 pF of decoupling on each gated rail 0.84 uA and 0.68 ns.
   None met both rows, so the cell is unchanged and the project row ``clk_idle_ff_hot`` stays open at 2.18 uA.

Benches
-------

Filter transient ran twice
   A deck with a ``.tran`` card and a ``.control`` block that calls ``run`` is simulated twice by ngspice in batch
   mode, once for the block and once for the card. Fix: the filter benches end their control block with
   ``quit``.

ADC sampler captured the phi2 disturbance
   With the first clock generator, the bench sampler, opening 2 ns after SMP falls, held -0.311 V where VO2 had
   settled at -0.300 V, because P2 already connected CR3 and CR4 to VO2. This is the case that the datasheet's
   SMP timing now covers (``smp_lead`` row).

Whole-filter run time
   One step run of 67 cycles takes about 8 minutes of one core at tt (``signoff sim signoff/hutquad.toml step
   --corner tt --samples 0``: 8 min 20 s of wall time with four runs in parallel), against the 5-minute aim. An
   SFDR run of 135 cycles took 21 to 24 minutes of wall time at each corner with ten runs sharing eight cores. The
   PSP model evaluation of about 350 transistors takes nearly all of it, and the settling after each phase edge
   sets the time step. In earlier runs neither KLU, a looser trtol nor trapezoidal integration shortened it, and
   a looser reltol did not change the number of time points while the bench's delay lines were in (see below).
   None of these was tried again after the delay lines went. The first whole CI run (``.ci/run`` on a clean
   clone) took 59 minutes of wall time and 414 minutes of CPU time on eight cores, against the 30 minutes that CI
   aims at.

Step run brought to 25,000 time points
   Of the 68,338 points of the first cut's step run at tt, 93% fall in the 20 ns after each clock edge
   (phi1 starting with the sampler's kick on VO2, phi2 starting with the charge transfer), and about 50 a cycle
   are set by the largest time step of 1 ns (the ``.tran`` step) in the quiet rest of each cycle. The truncation
   error control, not one node, sets the step: in a 24-cycle piece of the deck at reltol 1e-3 the bench sampler
   cost about 15% of the points, the 1 ns largest step about 10%, and the redesigned boosters, which no longer
   ring, changed the count by less than 0.1%. Softer edges of the sampler's delay stages changed it by 3%.
   The step deck now runs at reltol 1e-3 with a largest step of 5 ns. Its figures were judged against a reference
   of the same deck (schematic, redesigned boosters, tt) at reltol 1e-5, where gear and trapezoidal integration
   agree within 0.0001%. The wall times are for runs sharing eight cores with eight to twelve others.

   .. list-table::
      :header-rows: 1

      * - run
        - time points
        - err_pct
        - f0
        - wall time
      * - gear, reltol 1e-5, largest step 1 ns (reference)
        - 142,935
        - 0.12882%
        - 499.768 kHz
        - 2997 s
      * - trapezoidal, reltol 1e-5, largest step 1 ns (reference)
        - 105,026
        - 0.12893%
        - 499.768 kHz
        - 2664 s
      * - gear, reltol 1e-4, largest step 1 ns (the first cut's setting)
        - 68,283
        - 0.12836%
        - 499.766 kHz
        - 1501 s
      * - gear, reltol 3e-4, largest step 5 ns
        - 44,585
        - 0.12758%
        - 499.762 kHz
        - 1186 s
      * - gear, reltol 1e-3, largest step 5 ns (chosen)
        - 24,506
        - 0.12447%
        - 499.742 kHz
        - 1384 s

   The chosen setting reads err_pct 0.0044% and f0 0.026 kHz below the reference. With the drawn core's
   extraction in place the same deck took 24,321 points at tt and read 0.1216% (``signoff sim
   signoff/hutquad.toml step --corner tt --samples 0``). The err_pct of the first cut, 0.0745%, is not comparable:
   the redesigned boosters cost 3.4 dB of OTA gain at tt.

   The SFDR deck got the same setting. With the drawn core at tt it read 93.9 dB with 49,037 points and about
   27 minutes of wall time (``signoff sim signoff/hutquad.toml sfdr --corner tt --samples 0``), and the same deck at
   reltol 1e-4 and a 1 ns largest step read 96.2 dB with 136,950 points in 56 minutes. The largest spur, near
   -94 dBc, is partly numerical noise, and the looser tolerance raises it by 2.3 dB, 34 dB clear of the 60 dB row.
   No reference at reltol 1e-5 was run for this deck.

   The whole CI (``.ci/run`` on a clean clone of commit 3a5ee11, with the drawn core's extraction, the new loop
   bench and both planted faults) took 85 minutes of wall time on eight cores, while three crossings runs shared
   them. The longest benches were the SFDR runs, 28 to 30 minutes each with ten to eleven runs on eight cores.
   The aim of 30 minutes is not met yet, and on two cores the same work would approach the 120-minute limit.

Parallel fault builds broke the drawn core's PCells
   The first whole CI with the model, the controller and four planted faults (``.ci/run`` on a clean clone of
   commit 7764fc0) took 69 minutes of wall time (4167 s) on eight cores and failed at its last check: the copy
   for the CR3 fault could not build its GDS, because KLayout stopped in the kit's PCell library on a missing
   ``/tmp/ntap1_code_pre.py``. Cause: the library writes each preprocessed PCell module under one fixed name in
   the temporary folder and deletes it after loading, and signoff builds the faults' copies in parallel, so the
   two ``make gds`` runs deleted each other's files. Every row of that run met its limit or stood on the pending
   list. Fix: ``make gds`` gives KLayout a temporary folder of its own. The longest benches were again the SFDR
   runs, 17 to 25 minutes each with ten on eight cores, and the spec check took 4093 s in all.

Whole CI with the model and the controller
   ``.ci/run`` on a clean clone of commit eb5779d, with an empty HOME, exited 0 after 116 minutes of wall time
   (6955 s) on eight cores. For its last 20 minutes, three model bench runs of its own shared the cores with it.
   It ended SIGNOFF PASS for hq_otacm and SIGNOFF OPEN for hutquad: 36 of 37 rows met, with clk_idle_ff_hot on
   the pending list, and all four planted faults caught (CR3 on swapped phases read model_f0 20.0% at every
   corner, READY early 1886 testbench failures, the minimum-length cascodes 53.8 dB at ss_hot, the wrong input
   diagonal an LVS mismatch). Its figures equal those of the run of commit 7764fc0 above. The spec check took
   4788 s, with the SFDR runs the longest as before, and the faults check 2112 s, most of it the model bench
   rerun at four corners on the CR3 copy. This is within the 120-minute limit by only 4 minutes and far over the
   30-minute aim, and on two cores the same work would take about four times as long (an estimate from the core
   count, not run). The model bench's step still starts at 26.24 cycles, because the step deck no longer times
   the reset release, so moving it closer to the release is one saving to take first.

20 MHz step error at ss, -40 C
   The 20 MHz stretch row reads 7.57% at ss_cold, 1.47% at tt, 1.10% at ss_hot and 0.21% at ff_cold (CI's run).
   Its cause has not been analysed yet. The row is a stretch row, printed by CI and gating nothing.

ADC sampler's own injection read as a 3.6% gain error
   The first step run with the real OTAs read 3.71% at tt while f0 fitted 500.4 kHz. VO2 settled to -0.2999 V for
   the 0.3 V step, but the bench sampler held -0.3107 V: its transmission gates, opening with the capacitor's other
   plate grounded, injected a charge that follows the signal. A bottom-plate sampler was tried next; its floating
   bottom plate, with the parasitic capacitance of its switch, still moved the held value by 2.9 mV when the top
   plate opened (1.0% step error in one mismatch sample), and at tt the run stopped on a time step too small when
   three of its switches changed at once. Fix: the sampler stays as the output's load and kick, and the figures
   read a held output that samples OUTP and OUTN ideally at the instant the sampler's gates open, 2 ns after SMP
   falls. The converter's own injection is its designer's to budget, not the filter's.

Delay lines quadrupled the run time
   A 10-cycle piece of the step run took 27660 time points at reltol 1e-3 and 27656 at 1e-4, so the tolerance did
   not set the step. The bench's transmission-line delays set a breakpoint at every small wiggle of SMP, and the
   points crowded into the 20 ns after each clock edge. Fix: RC delays squared up by smooth controlled sources;
   the same piece took 6189 points and 52 s instead of 167 s on one core.

Static benches lost their operating point at ss, -40 C
   With ``noopiter`` in the project's options, the ota bench's phi2 operating point and the noise bench's failed
   at ss_cold and fell back to a transient one, which failed too. Fix: those benches take ngspice's first Newton
   step again (``option noopiter=0`` in the control block), solve phi1 first as the starting guess for phi2, and
   probe the integrating capacitors with linear controlled sources; behavioural sources there had broken the phi1
   operating point.

Noise estimate counted the OTA's closed-loop output noise as integrator charge
   The first noise estimate, 384 uVrms at tt, took the whole noise of VO1 at the end of phi2 as a kick into the
   first integrator. Only the noise across CI1 stays when the switches open; the rest is the OTA's own output
   noise, which CR2 samples in phi1 and which the estimate already counts there. Fix: the bench probes the voltage
   across each integrating capacitor.

Noise bench measured VO1 in the wrong phase
   The noise bench started with the switches held in phi2 and only switched to phi2 again, so the VO1 noise that
   CR2 samples in phi1 came from phi2 (7.0e-8 V^2 at tt instead of 4.4e-8). Fix: the bench starts in phi1. The
   estimate reads 171 uVrms at tt and 206 uVrms at worst, ss_hot (``signoff sim`` of the ``noise`` bench at each
   corner); CI's first run, with the fault, read 175 and 212.

Bench sampler shorted the output at 20 MHz, ss_hot
   The 20 MHz step read 42% at ss_hot. SMP was only about 10 ns high there, so the bench sampler's reset, timed
   12 ns after SMP, began while its gates still tracked and tied VO2 to VCM through two gates (110 mV dip). Fix:
   the sampler never resets while its gates track.

Whole-filter operating point failed at ss, -40 C
   The step and SFDR benches took their operating point with PD and RST high, and at ss_cold ngspice's gmin and
   source stepping both failed. Cause: in power-down the bias is off and only leakage holds the OTAs' inner nodes,
   which at -40 C leaves them nearly floating. A shunt of 1 Gohm on every node, as a test, made it converge, and
   so did the bias running. Fix: the filter benches hold PD low and take the operating point in reset, with the
   bias running; the startup bench still releases PD from zero state at every corner.

Start-up bench measured nothing
   ``.meas`` expressions with ``par()`` need vectors that the bench's ``.save`` list left out. Fix: the bench
   reads the output common mode at the last time point in its control block.

Controller
----------

Outputs unknown until the first clock edge
   The testbench first set RSTN and EN low in their declarations, and PD, RST and READY stayed unknown until the
   first rising CLK edge at 52 ns. Cause: a clear that is already low at time zero gives the registers'
   ``negedge`` no event in Icarus, so the asynchronous clear waited for a clock edge. The kit's cell models are
   level-sensitive, and the reset test passes on the routed netlist. Fix: the testbench drives RSTN and EN 1 ns
   after time zero. The RTL is unchanged.

Settling sampled after READY was cleared
   The settling check sampled the output 10 ns after READY rose. Twice EN fell within that time, so the check read
   the cleared output against the final -0.2997 V. Fix: the output is sampled 0.5 ns after READY rises, and only
   while READY is still high.

Global density rules on a block
   The flow's own KLayout deck reported 15 violations on the routed block, one for each global density rule
   (Activ, GatPoly, Metal1 to Metal5 and their fill, TopMetal1 and TopMetal2) over the 140 x 140 um die. These
   rules bind a whole chip, which meets them with its fill. Fix: the flow bench runs the kit's full DRC with its
   antenna rules and with the density rules off, on top of the router's own DRC and antenna counts.

Model output common mode at time zero
   Against the real-number model as first written, the testbench read 1 failure: the output common mode was 0 V,
   not VCM, when RST first fell. Cause: the model's output block is an ``always @*``, which runs only when one of
   its inputs changes, and neither VCM nor the held output had changed since time zero. The model must drive
   OUTP and OUTN with ``always_comb`` or a continuous assignment. Fix: model/hq_model.sv drives them from
   ``always_comb``, and the testbench reads 0 failures. The testbench was not changed.

Controller record
   The ``ctrl_flow`` bench routes the block once and runs the reset test on the RTL before the flow and on the
   routed netlist after it. ``signoff sim signoff/hutquad.toml ctrl_flow --corner tt --samples 0`` of commit
   b6699d2 took 2 min 24 s of wall time on 2 cores, of which the flow's stages took 62 s and the kit's DRC 81 s.
   Both reset tests took under a second and read 0 unknowns in 36 observed outputs. The routed block has 92
   cells: 11 flip-flops, 3 clock-tree buffers, 27 buffers from the flow (5 at the ports, 4 from placement and 18
   hold delay cells), 50 logic cells and a tie cell. The worst slack is 0.0861 ns, hold at the fast corner (hold
   0.515 ns at the slow corner, setup 78.13 ns at the slow and 79.11 ns at the fast corner, 5% derate), and the
   router, its antenna check and the kit's DRC report 0 violations. Before the reset test moved into the flow
   bench, ``ctrl_flow`` took 3 min 14 s and a separate ``ctrl_reset`` bench, with a flow run of its own, 1 min
   26 s. ``ctrl_tb`` takes 4 s and read 0 failures in 1,020,062 checks against an ideal difference equation used
   while the model was written, and 1 against the model as first written (see above). The planted fault that
   raises READY one cycle early read 1886 failures in a patched copy.

Top cell and controller
-----------------------

The top cell hutquad joins hq_core to the controller hq_ctrl, which runs in Icarus inside ngspice through a d_cosim
instance. ``make logic`` compiles it into build/logic/, and signoff links each ``$ROOT`` path of a d_cosim model
into its run folder. The bridges take their delays and edges from the kit's standard-cell Liberty at the corner's
supply and draw no current. The logic's own leakage is therefore left out of every supply figure. From the
Liberty's cell leakage, its 11 flip-flops, about 25 gates and three output buffers draw about 8 nA at tt and
39 nA at ss_hot, which is an estimate and was not simulated.

The deck chooses the logic with ``.param ctrl_running`` before it includes hutquad.spice. A value of 0 runs
hq_ctrl as it is, and 1 runs a testbench-only top that starts it in its running state. A deck that sets neither
stops with an undefined parameter.

d_cosim outputs are zero at the operating point
   d_cosim holds every output at ZERO through the operating point and until its first accepted time step,
   whatever the logic computes. With hq_ctrl's own ports the operating point would thus have RST low, which
   leaves the common-mode feedback nodes and virtual grounds without a DC path. Fix: hutquad_logic passes RST
   inverted (RST_N), and its bridge inverts it back, so the zeros read as PD low and RST high. Note also that
   one ngspice process can run its VVP simulation only once, so a deck holds a single transient and no separate
   operating point.

PD raised for two cycles after an operating point with EN high
   With EN high from time 0 the synchroniser is still clear at the first time step, so the controller would
   raise PD until two clock edges had passed. Fix: the step and SFDR decks set ``ctrl_running = 1``, whose top
   deposits the state right after the synchroniser (PD low, RST high, count 0) and holds it over the clock edge
   at time 0. RST now falls at 8.01 cycles instead of 6.24, and the step stays at 26.24 cycles.

A second model card is ignored
   ngspice keeps the first of two ``.model`` cards of one name and gives no warning, so a deck can't replace the
   logic by redefining its model. The choice is made by ``.if`` on ``ctrl_running`` in hutquad.spice instead.

XSPICE devices cut trtol to 1
   Any XSPICE device makes ngspice set trtol to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A'
   devices" in the log). The step deck then took 58,850 time points instead of 24,321. Fix: every deck that
   holds hutquad sets ``xtrtol=7``, the default trtol, before its run. The table compares the step at tt with the
   drawn core's extraction. The first two rows come from ``signoff sim signoff/hutquad.toml step --corner tt
   --samples 0``. The wall times are for runs that shared eight cores with five to seven others. The
   controller's run was made twice, once with ``--at vicm=0`` and once as above, and both read the same figures.

   .. list-table::
      :header-rows: 1

      * - run
        - time points
        - err_pct
        - f0
        - wall time
      * - bench PD and RST sources, RST at 6.24 cycles (reference)
        - 24,321
        - 0.12164%
        - 499.721 kHz
        - 553 s
      * - controller, xtrtol 7
        - 24,330
        - 0.12139%
        - 499.719 kHz
        - 585 s, 770 s
      * - controller, trtol 1 (the same deck run by ngspice without its xtrtol line)
        - 58,850
        - 0.12387%
        - 499.75 kHz
        - 1344 s

   With the controller the step reads 0.00025% and 0.002 kHz below the reference, and power is 1.5297 mW in
   both. The SFDR deck, with the same trtol setting, read 93.7 dB at tt with 49,184 points in 1478 s (``signoff
   sim signoff/hutquad.toml sfdr --corner tt --samples 0``, extracted core), against 93.9 dB and 49,037 points
   without the controller, and READY rose at 72.01 cycles. The 20 MHz step at tt read 1.42% with 23,295 points
   in 712 s. The nine extra points of the step were not traced. The RST edge, which the bridge ramps in 0.40 ns
   instead of the bench's 1 ns, is the likely source.

Start-up and power-down through the controller
   The startup bench ramps the supply from zero in 1 us with EN low and raises EN at 10.24 cycles. The
   controller releases PD at 12.01 cycles and RST at 20.01 cycles, and the output common mode is read at 40
   cycles (``signoff sim signoff/hutquad.toml startup --corner tt,ss_cold --samples 0``, extracted core).

   .. list-table::
      :header-rows: 1

      * - corner
        - VO1 common-mode error
        - VO2 common-mode error
        - time points
        - wall time
      * - tt
        - 5.86 mV
        - 5.47 mV
        - 22,419
        - 546 s
      * - ss_cold
        - 1.75 mV
        - 1.76 mV
        - 22,809
        - 481 s

   The idle bench holds EN low, runs CLK for 40 cycles and then stops it low, and reads the supply current over
   the last 20 cycles of each part (``signoff sim signoff/hutquad.toml idle --corner tt,ss_hot --samples 0``,
   extracted core). It reads 0.049 uA with CLK running and
   0.046 uA with CLK stopped at tt, and 0.424 and 0.426 uA at ss_hot, against 1 uA. Each run took about 2,900
   time points and 45 s. CLK stopped high was not run.

Corners, crossings and mismatch
-------------------------------

Capacitor mismatch of the difference equation
   ``make montecarlo`` draws every capacitor of both integrators 10,000 times with the kit's cap_cmim sigma
   (1% / sqrt(area in um2) for each instance, from the kit's mismatch library) and runs each half's own difference
   equation, with ideal OTAs. Every draw meets 0.5% of step error against the nominal equation: the mean is 0.057%,
   the sigma 0.035% and the worst 0.237%. f0 reads 499.968 kHz on average with a sigma of 0.137 kHz, from 499.45
   to 500.51 kHz (``runs/montecarlo.txt``, seed 20240).

Start-up common mode at the hot crossings
   ``make crossings`` read the start-up row at 31.8 mV at ss, 125 C with bcs passives and 20.002 mV at ff, 125 C
   and 1.08 V, against 20 mV, on the first cut's schematic (``doc/crossings.rst``). Rerun on the redesigned
   boosters with the drawn core, the same cases read 36.4 mV and 23.7 mV, with the OTA's CMC 30.8 and 20.3 mV from
   VBN. Cause: the CMC offset of the OTA, which is largest where the bias generator's resistor-set cascode voltage
   is lowest (0.173 V of drain voltage on the PMOS unit against 0.200 V at ss_cold) and the die is hot. It is not
   mended yet, because a change in hq_bias moves the balance of the 17-unit tail at every corner.

Full-scale step
   ``make full-scale`` steps the input from -0.35 V to +0.35 V differential about VCM, the whole 0.7 Vppd full scale,
   at ss_cold and ss_hot (``runs/full_scale.txt``). On the redesigned boosters with the drawn core the step error
   reads 1.15% at ss_cold and 0.93% at ss_hot, and VO1 reaches 232 and 244 mV from mid-supply, VO2 260 and 263 mV,
   phase-edge kicks included. On the first cut the same step read 1.20% and 1.07%, where the 0.3 V step read 0.085%
   and 0.197%. The full-scale step shows the gain that the review found at outputs near VCM +- 0.2 V, and more:
   1.07% behaves like about 49 dB of gain in the finite-gain recursion, where 56.2 dB predicts 0.46%. The OTA is not
   mended yet, so the case stays open.


Real-number model
-----------------

The model (``model/hq_model.sv``) takes one charge balance of both integrators at each rising clock edge, the
end of phi2. INT2 receives the charge of CR2's phi1 sample of VO1 and is damped by CR3 across CI2, and INT1 then
receives the input through CR1 and the new VO2 through CR4. Each OTA's virtual ground sits at -Vout/A. Each new
output settles from the old one with the closed-loop time constant 1/(2 pi f_c) of that OTA's differential loop
in that phase, after slewing at the OTA's slew rate for as long as the change asks for more than the slew rate
times the time constant. The same settling gives CR2's phi1 sample of VO1 and the value of VO2 that the ADC takes
when SMP falls, each starting from VCM. The settling time is the usable phase. With ideal blocks the model
reproduces the difference equation to within 1e-12 of the step, and with a gain of 1000 it reads 0.30%
(``tests/test_model.py``, in Icarus).

The ``model`` bench takes the model's parameters from block benches at its own corner and runs its own short
transistor step, so it shares no result with the other benches.

.. list-table::
   :header-rows: 1

   * - parameter
     - source
   * - OTA gain
     - the ota deck, each OTA under its integrator load
   * - crossover f_c of each OTA in each phase
     - the loop deck without its gain-boost breaks, differential loops
   * - slew rate of each OTA in each phase
     - a 1.2 V differential input step of the whole filter, 3 cycles long, the largest output slope over 0.5 ns
   * - usable phase
     - the clk deck
   * - a1 to a4
     - the schematic capacitor sizes, as the step measurement reads them

The transistor step is the step deck, ending 28 cycles after a step placed 12 cycles after the reset release, and
the model runs on the input samples that it recorded. Both responses are fitted by the step measurement's
second-order fit, and the row compares the two f0. Note that the phi1 slopes include the charge sharing through the
switches with which CR2 and the ADC's capacitors start, so they overstate the OTA's own slew rate there. No step or
tone of the specification makes the model slew, so the figures below do not depend on it.

The table gives each corner's run (``signoff sim signoff/hutquad.toml model --corner CORNER --samples 0 --out
build/model/CORNER``, recorded in ``runs/model_corners.txt``). The transistor figures come from the extracted core
hq_otacm with the other blocks schematic, and the block figures from the same netlist.

.. list-table::
   :header-rows: 1

   * - corner
     - OTA gain
     - f_c, OTA1 phi1, phi2, OTA2 phi1, phi2
     - slew, same order
     - usable phase
     - time points
     - transistor step error, f0
     - model step error, f0
     - f0_err_pct
   * - tt
     - 67.3 dB
     - 129.9, 141.7, 127.7, 83.4 MHz
     - 651, 282, 227, 574 V/us
     - 45.3 ns
     - 16,700
     - 0.122%, 499.72 kHz
     - 0.129%, 499.92 kHz
     - 0.040%
   * - ss_hot
     - 60.3 dB
     - 107.6, 107.2, 102.6, 65.7 MHz
     - 435, 255, 192, 428 V/us
     - 44.6 ns
     - 15,795
     - 0.415%, 499.98 kHz
     - 0.288%, 499.86 kHz
     - 0.024%
   * - ss_cold
     - 69.9 dB
     - 204.6, 176.2, 173.0, 107.7 MHz
     - 497, 256, 153, 404 V/us
     - 44.5 ns
     - 16,555
     - 0.111%, 499.41 kHz
     - 0.096%, 499.93 kHz
     - 0.104%
   * - ff_cold
     - 71.1 dB
     - 157.1, 176.0, 150.9, 102.9 MHz
     - 770, 315, 250, 677 V/us
     - 45.8 ns
     - 17,279
     - 0.048%, 499.79 kHz
     - 0.083%, 499.94 kHz
     - 0.030%

With the controller in the step deck, which no longer times the reset release itself, the model's step stays at
26.24 cycles and its run is longer. CI's run of commit 7764fc0 read f0_err_pct 0.040% at tt, 0.025% at ss_hot,
0.113% at ss_cold and 0.029% at ff_cold, with 19,521, 18,490, 19,316 and 20,216 time points in the model's
transistor step (transistor f0 499.72, 499.99, 499.37 and 499.79 kHz; model f0 499.92, 499.86, 499.93 and
499.94 kHz).

The model row is met at every corner, by 0.104% at worst (ss_cold) against the specification's 2%. The model
reads the step error within 0.13% of the transistors, lower at ss_hot (0.288% against 0.415%). It carries
no charge injection and no gain change over the swing, which is the likely reason.

``make model-response`` and ``make model-spectrum`` run the model on the tt block figures of
``runs/model_corners.txt``. The response from 10 kHz to 5 MHz stays within 0.016 dB of the difference equation
(``runs/model_response.txt``). The 4096-sample spectrum of a 0.6 Vppd tone at fclk/64 reads 291.6 dB of SFDR and
-301.7 dB of THD (``runs/model_spectrum.txt``), the rounding floor of the arithmetic, because the model is linear
apart from slewing and any slewing settles within the phase. These figures say nothing of the transistors'
distortion, which the sfdr bench measures.

.. image:: model_response.png

.. image:: model_spectrum.png

Static bench transient stopped at its first time point
   The first slew bench ran a transient of the static bench that the ota and loop decks use (both integrators
   with their switches held in one phase), with a charge pulse into each virtual ground. At tt ngspice stopped at
   the first time point with "Timestep too small" in both phases, and it did so without the pulses too. Servo
   inductors of 10, 1 and 0.1 H in place of 1e12 H, trapezoidal integration, itl4 = 100 and reltol = 1e-3 each
   still stopped in one phase or the other. The servos' inductors are the likely cause, but it was not isolated
   further. Fix: the slew rates come from a short transient of the whole filter, the step deck with a 1.2 V
   differential step 2 cycles after the reset release and 3 cycles after it (4,322 time points at tt).

Planted CR3 fault moves f0 up, not down
   The plan expected CR3's switches on swapped phases to move f0 to about 480 kHz with Q about 1.04. With CR3
   across CI2 in phi1 and cleared in phi2, CR3 shares CI2's charge in every hold phase, so VO2 falls to
   VO2/(1+a3) before the ADC samples it and before the next phi2 integrates onto it. The charge-balance recursion
   of the patched circuit with ideal OTAs then gives 626 kHz, Q 0.885 and a DC gain of -1/(1+a3) = -0.641. The
   model bench on a patched copy at tt agrees: the transistors read 625.22 kHz (Q 0.884, DC gain -0.641, step
   error 39.5%, fit residual 0.0013% of the step), the model, which reads the unchanged capacitor sizes, reads
   499.92 kHz, and f0_err_pct reads 20.04% against the 2% limit. The fault is planted as
   ``tests/faults/cr3_swapped_phases.patch`` against the model row.
