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

Load sources below saturation, and no room for the full scale at ss_hot
   The first OTA's units ran in strong inversion: a P_u of 4/1 um read VDSAT 0.235 V at tt against the 0.209 V
   that the cascode bias left it, and at ss_hot the sources were 55 mV short and the sinks 1 mV clear. With the
   outputs at VCM +- 0.2 V the cascodes left saturation at ss_hot. Cause: each half stack has VDD/2 - 0.2 V, which
   is 0.34 V at 1.08 V, for two saturation voltages and their margins, and the units took 0.25 to 0.28 V of it
   alone. Fix: every unit in weak inversion (P_u 32/1 um, N_u 24/1 um, VDSAT 0.167 and 0.155 V at ss_hot), the
   cascodes at 160/0.25 um (NMOS) and 192/0.25 um (PMOS), and the bias resistors at 9.2 and 10.8 kohm, so that
   the sinks and sources clear VDSAT by about 55 mV at ss_hot. The boosters' own offsets, 20 to 50 mV once their
   tails and loads sat at different drain voltages, were nulled by trimming the load widths (28 and 42 um).

   The ``ota`` bench on commit b73f2a9 (extracted core) reads:

   .. list-table::
      :header-rows: 1

      * - corner
        - worst margin at VCM
        - worst margin at VCM +- 0.2 V
        - gain at VCM
        - gain at VCM +- 0.2 V
        - OTA current
      * - tt
        - 76.1 mV (xprefs)
        - 64.8 mV (PMOS cascode)
        - 78.0 dB
        - 77.2 dB
        - 533 uA
      * - ss_hot
        - 54.9 mV (xprefs)
        - -39.0 mV (PMOS cascode)
        - 72.5 dB
        - 68.8 dB
        - 514 uA
      * - ss_cold
        - 106.9 mV (xnrefs)
        - 22.2 mV (PMOS cascode)
        - 76.4 dB
        - 75.2 dB
        - 504 uA
      * - ff_cold
        - 83.7 mV (xprefs)
        - 83.7 mV (xprefs)
        - 81.7 dB
        - 81.0 dB
        - 559 uA

   The swing row stays unmet at ss_hot. There the PMOS cascode reads VSD 0.118 V against VDSAT 0.157 V and the
   NMOS cascode VDS 0.122 V against 0.149 V, with the sources and sinks 56 and 63 mV clear. In weak inversion at
   125 C the kit's VDSAT does not fall below about 0.14 V for either type (a single device swept at ss_hot), so
   the two devices of a half stack need at least 0.28 V plus the 50 and 20 mV margins, 0.35 V against the 0.34 V
   available. Three attempts are recorded. The first two come from an exploration deck that takes the ota bench's
   phi2 operating point on the schematic, and only the third from the bench itself.

   .. list-table::
      :header-rows: 1

      * - attempt
        - change
        - worst margin at VCM, ss_hot
        - worst margin at VCM +- 0.2 V, ss_hot
      * - 1
        - units at L = 0.5 um (P_u 16/0.5, N_u 12/0.5 um), cascodes 120 and 144 um
        - 22.9 mV (xnrefc)
        - -77.8 mV (PMOS cascode)
      * - 2
        - units at L = 1 um (P_u 32/1, N_u 24/1 um), booster offsets nulled
        - 50.6 mV (xprefs)
        - -37.1 mV (PMOS cascode)
      * - 3
        - PMOS cascodes at 192 um, bias resistors trimmed, the VBN reference lifted (below)
        - 54.9 mV (xprefs)
        - -39.0 mV (PMOS cascode)

Booster gain near 19
   With the headroom re-budget alone the OTA read 67.4 dB at tt and 62.3 dB at ss_hot. The NMOS booster's gain
   (loop gain 23.5 dB at 1 kHz, ``loop`` bench) set the folding side's output resistance, and the sinks, in weak
   inversion at 180 uA, give the folding node only about 4 kohm. Fix: an Nc_u-type cascode (4/0.5 um, gate VBNC)
   on each NMOS booster's mirror output, with the mirror at 1/0.5 and 2/0.5 um so that it stays saturated under
   it. The booster loop gain rose to 36 dB, the OTA to 78.0 dB at tt and 72.5 dB at ss_hot (table above), and the
   step error at tt fell from 0.110% to 0.029% (``step`` bench at tt, schematic, before and after the cascode).
   The four boosters take 145 uA of the OTA's 533 uA at tt, against 180 uA of 575 uA before the re-budget.

Step error budget after the re-budget
   At tt the step bench reads 0.028% and the model bench's shorter step 0.021% on the transistors (CI's run of
   commit 2f217cd, extracted cells). The real-number model on that corner's block figures (OTA gain 78.7 dB,
   78.2 dB at 0.3 V of swing, unity-gain frequencies of 62 to 100 MHz, the slew rates and the usable phase)
   reads 0.035% on the same step. Rerun by hand on those recorded parameters, it reads 0.035% with the settling
   made instant and no slew limit, and 0.0000% with the gain made 1e9 as well, so in the model the whole error
   is the OTA's finite gain and nothing is left to settling at 10 MHz. The transistors' remaining difference from
   the model, 0.015% (model_step_err), holds what the model leaves out: charge injection, which the bottom-plate
   switching and the differential structure cancel to first order, and the capacitor ratios with their parasitics,
   which the networks' extraction moved the step by +0.004% at tt (What the networks' extraction moved). Against
   the 0.5% limit at tt the budget therefore stands at about 0.03% for gain, nil for settling and under 0.02% for
   injection, ratios and parasitics together.

Common-mode loop crossing over with the NMOS booster
   On the extracted core the gain-boost margin read 57.0 deg at tt and 59.95 deg at ff_cold, and OTA1's phi2
   common-mode loop 64.6 deg at tt (``loop`` bench on commit 953bd69). Cause: the weak-inversion CMC sinks load CMC
   with about twelve times the old gate capacitance, and the phi2 common-mode loop crossed over at 50 to 59 MHz,
   where the NMOS booster crosses over too. A narrower NMOS cascode (120 um) moved the booster onto the loop and
   read 47.2 deg at ff_cold. Fix: the CMFB capacitors halved (Cc 125 fF, Cs 50 fF), which moves the common-mode
   crossover to 17 to 35 MHz. The gain-boost margin now reads 63.7 deg at worst (tt) and the main loops 79.1 deg
   (``loop`` bench at tt, ss_hot, ss_cold and ff_cold, the same cells on a branch). The NMOS boosters cross over at
   48 to 58 MHz, below the main differential loops' 100 to 130 MHz, and the step shows no slow settling from it.

Power-down current of the weak-inversion OTA
   With the re-budgeted OTA the idle row read 3.11 uA at ss_hot against 1 uA (``idle`` bench on commit c8baff9's
   parent, extracted core). Cause: a weak-inversion device leaks about exp(-VGS/(n kT/q)) of its on-current at
   VGS = 0, near 1% at ss 125 C where VBN is 0.21 V, and the PMOS boosters' tails and loads, 90 um of N_u between
   diode-fed nodes and VSS, took 1.3 uA of each OTA's 1.47 uA (an operating point of one OTA in power-down). The
   VBN follower of the bias generator added 1.5 uA at ff 125 C. Fix: an NMOS switch of 20/0.5 um under each PMOS
   booster's tail and load, gated by VBNC, which is zero in power-down, and a PMOS switch on the follower's drain
   gated by PD. The switch drops 5 to 11 mV in operation and the booster current falls from about 24 to 20 uA at
   ss_cold. The idle row reads 0.66 uA at ss_hot and 0.053 uA at tt (``idle`` bench on commit c8baff9), and the
   gain-boost margin 64.9 deg at worst (``loop`` bench at every corner on the same commit). The ota bench's phi2
   operating point then failed at ss_cold on the extracted core, and a 1 Tohm shunt on every node (rshunt) in that
   bench mends it, with the gain moving by 0.0002 dB.

Minimum-length cascodes no longer cut the gain
   The planted fault that draws xncp, xncn and xnrefc at 0.13 um read 53.8 dB on the first OTA, below the 55 dB of
   ota_gain. With the cascoded booster mirror the OTA keeps 70.6 dB at ss_hot with it, so ota_gain passes, while
   ota_headroom_vcm reads -5.4 mV there, because xnrefc no longer copies the cascode reference (``ota`` bench at
   ss_hot on a copy with the patch). The fault now targets ota_headroom_vcm.

One extracted device a finger doubled the run cost
   CI's run of commit a65ee41 (clean clone, empty HOME) took 59 minutes for the hutquad spec check alone, against
   27 before the re-budget, and its step run at tt 7.3 minutes of wall time. Cause: the extraction gives one
   device for each finger, and the weak-inversion units at 8 um fingers put about 480 devices in each OTA against
   about 190 before, so each whole-filter time point cost about twice as much. Fix: 16 um fingers for P_u, 12 um
   for N_u and 20 to 24 um for the cascodes, with every mirror and its reference at the same finger width, because
   the kit's model moves a unit's current with its finger count (an 8-finger bias reference against 4-finger OTA
   units put CMC 83 mV below VBN). The boosters' load trims were set again (47.5 and 27 um). The step run at tt
   now takes 11,665 points and 273 s of CPU time with seven other runs on the machine (257 s before the re-budget),
   the core is 179 x 162 um, and ``signoff run signoff/hq_otacm.toml`` ends SIGNOFF PASS on it. The same run of
   a65ee41 failed model_f0 and model_step_err at ss_cold: the model bench's loop deck lost its phi2 operating
   point there, as the ota bench had, and loop.sp now takes the same 1 Tohm node shunt. On the finer fingers
   ``signoff sim`` reads ota_headroom_vcm 54.6 mV and ota_headroom_swing -38.5 mV at ss_hot, ota_gain 73.0 dB
   there, boost_pm 61.1 deg at worst (ss_cold), ota_pm 80.1 deg, model_step_err 0.013% at ss_cold, idle
   0.71 uA at ss_hot and the step error 0.024% at tt (extracted core, ``signoff sim`` of each bench on the working tree that became the commit after a65ee41,
   before its last reordering of the sink and source arrays, which ``signoff run signoff/hq_otacm.toml`` then passed
   with a 0.98% worst imbalance).

Differential routes unbalanced by construction
   The drawn core's track packer put every P net below the shared nets and every N net above them, the sinks'
   right half was a translated copy of the left, the tail's fingers put its source on one side and its drain on
   the other, and the shared trunks stood on one side only. The C-only extraction gave FOLDP 58.6 fF against
   FOLDN 48.7 fF, GPP 14.4 against GPN 12.0 and SRCP 46.7 against SRCN 43.9 (worst imbalance 18.9%, ``balance``
   bench on the old extraction). Fix: the layout script draws the N half of every row as the mirror of the P half,
   builds each matched array from mirrored halves with P and N exchanged and dummies at both ends, twists the
   three pairs whose halves overlap (INP/INN, FOLDP/FOLDN, SRCP/SRCN) with the crossover on the axis, and mirrors
   the tail's units, the capacitor pins and every trunk. Mirrored halves need at least 3 units a side. The worst
   imbalance of the redrawn core with today's OTA is 0.79% (INP/INN), every other pair within 0.13%
   (``signoff run signoff/hq_otacm.toml`` on commit 953bd69, before the CMFB capacitors were halved).

Output common mode 26 mV above mid-supply where the ADC samples it
   The start-up row read the output common mode at its run's last time point, a rising CLK edge at the end of
   phi2 before the P2 switches open, with fixed 1 pF loads. Read as the ADC holds it, 2 ns after SMP falls with
   the bench sampler as the load, it gave 23.9 mV (VO1) and 26.3 mV (VO2) at ff_cold against 20 mV (``signoff sim
   signoff/hutquad.toml startup`` on commit e548f91, extracted cells), and 33.4 and 38.6 mV with the schematic
   core. VO2 sat 6.2 mV above VDD/2 at the end of phi2 and 26.2 mV in the hold. Cause: the channels of the P2
   switches on CMC (xtbpn, xtbnn) empty almost wholly into CMC when P2 opens, and through the hold phase the
   common-mode loop carries that charge on Cc as an output step (20 mV on 250 fF is 5 fC). The bias generator's
   VBN loop rang on top of it (Bias generator, VBN follower loop with 5 degrees of phase margin). Fix: a dummy
   NMOS on CMC (xtdn), two fingers of the switches' size with its gate on P2B, drawn on the axis of the switch
   row. The attempts on the schematic core at ff_cold, with the same startup bench:

   .. list-table::
      :header-rows: 1

      * - change
        - VO1, VO2 held
      * - none
        - 33.4, 38.6 mV
      * - dummy of half the switches' size
        - 21.7, 26.3 mV
      * - dummy of the switches' size
        - 10.2, 14.6 mV
      * - dummy of the switches' size and the VBN loop compensated (kept)
        - 8.1, 13.2 mV
      * - the kept change, with dummies of half or whole size on the Cs bottom plates (gate P1B)
        - -26.8, -23.1 mV and -58.0, -54.7 mV

   The plates of Cs are 50 fF, so a bottom-plate dummy moves the common mode by tens of mV and was dropped. On the
   extracted cells the kept dummy overshoots the charge by 1.3 to 3.1 mV of hold step at the four corners (commit
   d191bdf). At the crossings with fast transistors at 125 C it then uncovered a CMC offset that the switches' charge
   had cancelled: the row read 21.1 mV at ff, 1.08 V, 125 C and 25.5 mV at ff, 1.32 V, 125 C with wcs passives, where
   the circuit without the dummy read 2.1 and 3.4 mV (``make crossings`` on commit d191bdf and ``signoff sim
   runs/crossings.toml startup`` on commit e548f91, extracted cells). That offset is mended in the bias generator
   (Bias generator, CMC 12 to 16 mV below VBN at ff 125 C). The row now reads 6.6 mV at worst at the four corners
   (ss_hot) and 10.0 mV at worst at the crossings (ff, 1.32 V, 125 C, wcs passives), ``signoff sim
   runs/crossings.toml startup`` on commit c8255b4, extracted cells.

Switched-capacitor networks
---------------------------

Each integrator's capacitors, their switches and the reset switches form one drawn leaf cell, hq_sc1 and hq_sc2,
and hq_int1 and hq_int2 hold the OTA core and their network. Every capacitor is built of one unit cap_cmim. The
kit's model gives a capacitor 1.5 fF/um2 of area and 0.04 fF/um of edge, so a ratio of unit counts holds to the
edge as well as to the area. hq_sc1 takes a 12.065 um unit (220.28 fF), two for CR1 and two for CR4, and CI1 is
8 units and one fractional unit of 9.5 x 16.52 um, whose area and edge are both 1.0782 units to 0.02%.
hq_sc2 takes a 13.6 um unit (279.62 fF), four for CR2 and four for CR3, and CI2 is 6 units and one fractional unit
of 9.975 x 21.345 um (1.1512 units to 0.03%). A fractional unit with both area and edge in proportion exists only
between one and two units, which sets the counts. The ratios are those of the single capacitors before them to
0.0006% (a1 = a4 = 0.22031, a2 = a3 = 0.55935), and the real-number model takes the new values.

Network cells read the same as the single capacitors
   ``signoff sim signoff/hutquad.toml step --corner tt --samples 0 --schematic`` read a step error of 0.0197%
   and f0 of 499.745 kHz with the single capacitors (commit fd242b9) and 0.0234% and 499.716 kHz with the unit
   arrays in hq_sc1 and hq_sc2 (commit 8acce3b, its post rerun once measure.biquad read the units), with 11,881
   and 11,901 points. The input common-mode and full-scale steps at tt moved by 0.003 to 0.02%, some up and some
   down. The 5 fF wire loads estimated on the branch plates were left out, because a drawn cell holds devices
   only.

Drawing the networks
   Each P/N pair of capacitors is mirrored about the array's vertical axis with P and N exchanged, so every
   device's centroid sits on the array centre in both axes, the fractional units are a mirrored pair at the ends
   of the middle row, and a ring of VSS dummy units surrounds the array (layout/sc_arrays.py, tested by
   tests/test_layout_sc.py). Columns alternate their orientation, so each gap between columns holds only top
   plates or only bottom plates. Top plates and virtual grounds rise to a band above the array with the NMOS
   switches beyond it, bottom plates and outputs fall to a band below with the transmission gates, and no
   virtual-ground track crosses an input, output or bottom-plate track. hq_sc1 is 173.8 x 163.3 um and hq_sc2
   187.6 x 208.8 um, and both pass DRC, LVS and the own rules script (``signoff run`` on their configurations).

Shield vias and fractional tabs failed DRC
   The first build failed V4.c1 in 16 places, because the VSS shields of the top-plate gaps ended at the ring rows
   with their Via4 half outside the Metal4, and TM1.b in 4 places, because the fractional units sit between two
   rows and their TopMetal1 tabs came within 1.3 um of the next column's. The shields now run 0.5 um past the ring
   rows, and each fractional unit's tabs take the heights that a unit's would in its nearest row.

Neighbouring units coupled plate to plate
   The first extraction read 0.1 to 0.4 fF from each unit's top plate to the bottom plate of the unit above or
   below it. The rows were spread from 2.4 to 3.6 um, and a VSS strip on Metal5 runs between them. The C-only
   extraction (``signoff extract``) then read VGN to s1p 0.096 fF against 0.145, VGN to OUTN 0.537 fF against
   0.819 in hq_sc1, and s3p to t3n 0.326 fF against 0.420 in hq_sc2, for 1.2 um more height a row.

Virtual-ground load above its estimate
   The extraction puts 37.6 fF from VGN to the supplies in hq_sc1 and 29.3 fF in hq_sc2, against the 15 fF that
   hq_int1 and hq_int2 estimated for the whole integrator, and the t nodes add 7.7 to 25.6 fF in phi2. The
   integrators now estimate only the links between the OTA core and its network, 5 fF on each virtual ground and
   10 fF on each output, and the static benches' loads follow (5 fF and 70 fF with the core's lines).

What the networks' extraction moved
   The table compares CI's run of commit fd242b9 (the networks as schematic with their estimated wire loads, the
   core extracted one device a finger) with CI's run of commit 2f217cd (both networks and the core extracted,
   fingers merged). The merging alone reads the same figures (see Parallel fingers merged in the simulated
   extraction), so the differences are the networks' extraction and the wire loads that it replaced, together
   with each run's own integration steps.

   .. list-table::
      :header-rows: 1

      * - row
        - tt
        - ss_hot
        - ss_cold
        - ff_cold
      * - f0, kHz, schematic networks
        - 499.71
        - 499.71
        - 499.46
        - 499.80
      * - f0, kHz, extracted networks
        - 499.83
        - 499.86
        - 499.87
        - 499.81
      * - step error, %, schematic networks
        - 0.024
        - 0.093
        - 0.056
        - 0.051
      * - step error, %, extracted networks
        - 0.028
        - 0.071
        - 0.037
        - 0.019
      * - SFDR, dB, schematic networks
        - 91.5
        - 100.3
        - 76.0
        - 86.4
      * - SFDR, dB, extracted networks
        - 97.6
        - 95.0
        - 86.4
        - 95.2

   f0 rose by 0.01 to 0.4 kHz, in line with the phi2 moves of a1 and a4 (+0.015 to +0.02%) that the ratio bench
   reads on hq_sc1. The step error stays below 0.1% at every corner. In the error budget the virtual-ground and
   plate parasitics sit with the ratios: the step at tt moved by 0.004%. The SFDR at ss_cold rose by 10.4 dB. The
   deck's reading there had been 8.7 dB below its tight reference (Run cost, Integration settings), and no run
   separated the extraction's share from the integration's, so that rise is not credited to the layout. The
   20 MHz step at ss_hot (stretch) went from 0.113% to 0.263%, and the noise estimate rose by about 10% (194 to
   215 uVrms at ss_hot). Neither was traced to one capacitance.

Charge ratios of the drawn hq_sc1 move with the branch plates' load
   The ratio bench compares each drawn network with its schematic, both loaded by the OTA core's schematic, and
   reads each ratio at the end of phi1 (what the next stage samples) and at the end of phi2. On hq_sc1 (layout of
   commit d9809cc, ``signoff sim signoff/hq_sc1.toml ratio``) the phi2 reads move a1 by 0.015 to 0.020% and a4 by
   0.003 to 0.006%, but the phi1 reads move 0.046 to 0.104% (worst a4 at ss_cold), against 0.05%. The phi1
   difference is the output's move in the hold phase after each transfer: after an 88 mV step the schematic
   network's output moves back 0.162 mV at tt and the extraction's 0.087 mV (0.127 and 0.056 mV at ss_cold).
   No single capacitance causes it. On edited copies of the extraction at tt the phi1 reads of a1 and a4 were
   0.102 and 0.090% with every capacitance, 0.025 and 0.029% with none, 0.077 and 0.065% without the couplings
   between P and N nets, 0.079 and 0.067% without the top plates' loads and 0.102 and 0.091% without the clock
   lines. Plain capacitors on the schematic's plates move it the same way (20 fF to VSS on each top plate
   +0.022%, 30 fF on each bottom plate +0.024%), though an ideal charge transfer puts no charge through them, so
   the move is the OTA core's settling, which any load on the branches changes. Band trunks at twice the routing
   pitch cut the coupling across each twisted pair (t1p to t1n 15.1 to 5.0 fF) and brought the worst to 0.095%,
   but the hq_sc2 bench then stopped on a time step too small, and the change was reverted. The row stays open.
   The same study found that the bench took hq_sc1's drift from a cycle that still carried the feedback pulse's
   settling, which read the phi2 moves as +0.06% and -0.04%. The drift now comes from the two cycles before the
   pulses.

Ratio bench stopped at ss_cold on the drawn hq_sc2
   At reltol 1e-5 and a charge tolerance of 1e-18 the bench stopped on a time step too small at 498 ns at
   ss_cold on the drawn hq_sc2. At reltol 2e-5 with the default tolerances it runs, and a reordered copy of
   hq_sc1 reads 0.0003% at tt and 0.0013% at ss_cold (0.0011% and 0.0048% at the project's 1e-4). hq_sc2 then
   reads 0.031 to 0.036% at tt, ss_hot and ff_cold and 0.094% at ss_cold (a3 at the end of phi2), which is open.
   With every wire capacitance of the extraction removed the bench reads 0.009% at ss_cold (by hand, on the
   netlist of that run), and ss_hot, with the same capacitor corner, reads 0.036%, which points at the OTA
   core's settling, as on hq_sc1. No layout attempt was made on hq_sc2.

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

VBN reference out of saturation at ff 125 C
   With the weak-inversion N_u the VBN reference needs as little as 0.13 V of VGS at ff, 125 C, and its cascode,
   whose drain is the diode node, sat in triode there (N_u VDS 0.083 V against the folding sinks' 0.175 V). The
   sinks then ran 27% above their units, and CMC sat 42 mV below VBN to balance them. Even at tt the reference's
   N_u sat at 0.165 V against the sinks' 0.208 V. Fix: the diode is taken at the cascode drain through an N_u
   follower biased by a reference unit, so the diode node stands one VGS above VBN. CMC now sits within 5 mV of
   VBN at the sign-off corners and 10 mV at ff, 125 C, and the start-up row reads 10.8 mV at ff, 1.08 V, 125 C
   (23.3 mV before the re-budget) and 4.7 mV at ss, 125 C with bcs passives (36.2 mV before), ``startup`` bench at
   those crossings on a branch with today's cells, extracted core.

VBN follower loop with 5 degrees of phase margin
   Broken at the follower's gate under the load of both OTAs and their common-mode feedback, the VBN loop read 52 dB
   at 1 kHz with two poles near 3 MHz, one at the diode node and one at VBN, which carries every sink gate of both
   OTAs. It crossed over at 38 to 67 MHz with 3.5 to 8.8 deg (a copy of the loop bench's deck with the follower's
   gate split, at the four corners on commit d5fe0e5, extracted core), and the output common mode rang by 2 to 4 mV
   through each phase. Fix: a resistor and 3 pF in series from the diode node to VSS, which makes that node's pole
   dominant and puts a zero a few MHz up. With 10 kohm the loop read 77.7 to 84.8 deg at the four corners (commit
   d191bdf), and 15 kohm took its place when the follower was narrowed (next note), because 10 kohm then left 66 deg
   at ss, 125 C with bcs passives. The loop bench now breaks this loop too, and the project row bias_pm reads 79.1 to
   85.0 deg at the four corners (``signoff sim signoff/hutquad.toml loop`` on commit c8255b4, extracted cells).
   The copy of the deck with an ideal 2 pF in place of 3 pF read 71 deg at ss_hot. A 5 kohm resistor between the
   follower and VBN with 1 pF on the diode node gave 78 deg too, but then VBN settled through 5 kohm on its gate load
   for the whole phase, and the output common mode drifted by 4 to 8 mV through the hold (startup bench, schematic
   core, four corners).

CMC 12 to 16 mV below VBN at ff 125 C
   With fast transistors at 125 C, CMC sat 12.4 mV (1.08 V) and 15.6 mV (1.32 V, wcs passives) below VBN in the loop
   bench's operating point, against 1.4 to 5.2 mV at the other corners and crossings (``make crossings`` on commit
   d191bdf). Cause: VBN is only 0.12 V there, and the follower, an N_u, lifted the diode node by one N_u VGS to 0.21
   V, which left the reference's Nc_u cascode 0.065 V of drain voltage. The reference N_u then sat at 0.145 V against
   the folding sinks' 0.228 V, and the sinks ran 9% above it (11.4 against 10.5 uA a unit). Fix: the follower at 4/1
   um in place of 24/1 um, which lifts the diode node by about 0.24 V at ff, 125 C and 0.46 V at ss_cold, where the
   feed's PMOS cascode keeps 0.107 V. The widths tried, each in a copy of the loop deck at its operating point
   (commit d191bdf):

   .. list-table::
      :header-rows: 1

      * - follower
        - CMC - VBN, ff, 1.32 V, 125 C, wcs
        - CMC - VBN, ss_cold
        - feed cascode VSD, ss_cold
      * - 24/1 um (N_u)
        - -15.6 mV
        - -3.0 mV
        - 0.207 V
      * - 6/1 um
        - -6.3 mV
        - -2.4 mV
        - 0.134 V
      * - 4/1 um (kept)
        - -4.7 mV
        - -2.0 mV
        - 0.107 V
      * - 3/1 um
        - -4.0 mV
        - -1.6 mV
        - 0.090 V
      * - 2/1 um
        - -3.3 mV
        - -0.6 mV
        - 0.070 V
      * - 1/1 um
        - -2.5 mV
        - +3.1 mV
        - 0.044 V

   CMC now sits within 5 mV of VBN at every corner and crossing (ota bench, -3.5 mV at ss_hot and -4.7 mV at ff, 1.32
   V, 125 C, ``signoff sim runs/crossings.toml ota`` on commit c8255b4), and ota_headroom_vcm and the gain are
   unchanged at the four corners.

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
   With PD high and CLK running the first clock generator drew 2.18 uA at ff, 125 C and 1.08 V (``clk`` bench,
   ``idle_ua``, a crossing of the ranges), and 2.61 uA at 1.32 V, against 1 uA. The operating point alone gave the
   same current, so it was the subthreshold leakage of the devices that are off in power-down, 1.50 uA of it in
   the six phase output stages sized for 0.6 ns edges into 1.5 pF. Three attempts gated the drivers' supply rails
   with PD: an 80 um header with a 40 um footer read 0.66 uA but 0.83 ns edges at ss_hot, a 160 um header with a
   64 um footer 0.89 uA and 0.62 ns, and the same with 15 pF of decoupling on each gated rail 0.84 uA and 0.68 ns.
   None met both rows. Fix, in the redesign below: power-down holds phi1, and each device that is off then is
   sized for its leakage. An NMOS that is off in power-down sits on a footer of its own width that PD turns off,
   because two off NMOS in series leak less than half as much for the same drive, and a PMOS that is off gets a
   0.2 to 0.5 um channel instead, because a PMOS stack gains little. The RC nodes' NMOS gate capacitors became
   PMOS pairs, because an NMOS gate leaks about ten times more at ff, 125 C. The cell now draws 0.729 uA at ff,
   125 C, 1.08 V and 0.792 uA at 1.32 V.

Delay line cost a fifth of the filter runs' time points
   The twelve long-channel inverters that held SMP's lead over P1E toggled one after another for 6 ns after each
   CLK edge, about 5 time points a nanosecond, some 60 of the 369 points of each cycle of the step run at tt.
   Fix: the delay common to both phases is one RC stage, 92 um of rppd (about 47 kohm) into two 2 um by 2 um PMOS
   capacitors, read by one inverter; latch 2 takes the RC node itself. The gap and the early lead of each phase
   come from a two-node ladder of rppd and PMOS capacitance driven by the latch, the first node timing the early
   phase and the second the phase, where the first design had two separate RC stages with two inverters between
   them. SMP's gate takes CLK itself. The cell has 77 MOS devices and 5 resistors instead of 112 and 4.

   ``signoff sim`` of the ``clk`` bench on commit 89cab93 (schematic) read, over tt, ss_hot, ss_cold and ff_cold at
   10 and 20 MHz and at ff, 125 C at 1.08 and 1.32 V: non-overlap 1.31 to 2.54 ns, early lead 0.53 to 0.66 ns, SMP
   lead at least 3.85 ns (ff_cold), SMP rising 0.27 to 0.63 ns after P1, usable phase at least 43.8 ns at 10 MHz
   and 19.8 ns at 20 MHz, edges at most 0.545 ns (ss_hot), skew at most 0.139 ns (ss_cold) and idle current at
   most 0.792 uA. The crossings ss_bcs_cold, ss_bcs_hot, ff_wcs_cold and ff_wcs_hot (``signoff sim
   runs/crossings.toml clk``) stayed inside the same ranges: non-overlap 1.45 to 2.35 ns, early lead 0.51 to
   0.67 ns, SMP lead at least 4.07 ns, edges at most 0.544 ns, skew at most 0.139 ns.

Third harmonic at ss_cold after the redesign
   With this clock generator the SFDR deck (reltol 1e-3, trtol 7, extracted core) read 71.7 dB at ss_cold, its
   third harmonic of 77.8 uV, where the earlier generator read 76.8 dB. A longer early lead on a copy (20 um of
   rppd in each ladder's second resistor instead of 14 um, 0.69 to 0.84 ns of lead) met every clk row and read
   74.1 dB, and a trtol of 8 or 9 alone moved the reading between 71.7 and 73.6 dB, so the deck alone could not
   tell the circuit's third harmonic from its integration error. Against a reference of the same circuit (gear,
   reltol 1e-4, 1 ns largest step, ``signoff sim runs/sfdr/sfdr.toml reference --corner ss_cold``) the circuit
   reads 80.3 dB with 86,343 points, and trapezoidal integration 80.1 dB with 64,873, so about 8.7 dB of the
   deck's reading at ss_cold is its own integration error. The earlier generator reads 84.7 dB in the same
   reference, so the redesign cost the circuit 4.3 dB.

   Cause: the phase edges' rate. With every phase driver's last two stages 1.5 times wider (edges at most
   0.41 ns at ss_cold instead of 0.48 ns) the reference reads 84.7 dB. A 0.97 ns early lead reads 80.6 dB, and
   the bench sampler without its reset 80.3 dB, so neither acts on the circuit, though a longer lead moves the deck by
   3.2 dB. The integrators' charge balance, cycle by cycle against the difference equation
   (``runs/sfdr/charge_balance.py``), puts the third harmonic in the second integrator, 16.4 uV in the step from
   phi1 to phi2, where P1E opens CR2's VCMI switch while CR2 samples VO1 through its transmission gate, and
   6.0 uV where P2E opens the virtual-ground switches. The virtual grounds settle to under 1 uV of third harmonic
   in every phase, so neither the OTA's gain nor its settling sets it. At 1.08 V and -40 C both devices of each
   transmission gate sit near threshold at mid-supply, so their resistance and charge depend steeply on the
   signal, and the slower P1E opens its switch, the more of that reaches the sample. The location and the
   dependence on the edge rate come from the runs; that the gate's signal-dependent resistance and charge split
   are the mechanism is inferred and was not isolated by a run. Every run is tabled in ``runs/sfdr/record.txt``.

   Fix: P1E's last two driver stages 1.5 times wider, a 0.33 ns fall instead of 0.48 ns at ss_cold, with no
   device added. The reference at ss_cold reads 82.2 dB, and the deck 94.2, 78.0, 74.6 and 83.3 dB at tt,
   ss_hot, ss_cold and ff_cold with 34,378 points at tt (34,096 before). Every clk row holds at every corner and
   at 20 MHz, and the idle current at ff, 125 C is 0.754 uA at 1.08 V and 0.820 uA at 1.32 V (0.729 and 0.792
   before). The step at tt reads 0.117% and 499.71 kHz with 11,757 points (0.124%, 499.68 kHz and 11,701 before).
   Widening P2E alone, the next share, was not run.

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

   With the redesigned clock generator CI's run of commit b2598b5 reads 0.87% at ss_cold, 1.39% at ss_hot, 0.17%
   at tt and 0.22% at ff_cold. The step bench at 20 MHz on commit f4fc565, the new clock generator before the
   bench sampler's edges and the shorter runs (``signoff sim signoff/hutquad.toml step --corner ss_cold,ss_hot
   --samples 0 --at fclk=20e6 --at vicm=0``), read 0.88% at ss_cold and 1.38% at ss_hot, so the clock
   generator's redesign, not the bench's changes, moved the row. The review of the design (BD1) found that the
   step measurement reads the input at the pin 0.74 of a period before SMP falls, which at 20 MHz lies on the
   input branch's kick; the new generator moves the phases against that instant, which fits the change, but no
   run has checked it. The measurement is mended with BD1, and until then the row stays missed at ss_hot, on the
   pending list.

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

Step input read on the input branch's kick
   The step measurement took each input sample at the input pins 0.74 of a period before SMP fell, meant as the
   middle of phi2. At 20 MHz that instant lies 37.8 ns into the cycle, while P2 and P2E switch CR1 onto the pins
   through the 1 kohm source resistors, and the pins read 0.278 V for the 0.3 V step at ss_cold. The 20 MHz row
   then read 7.69% at ss_cold on the first clock generator and 1.39% at ss_hot on the present one (CI's run of
   commit b2598b5), a fault of the measurement, not of the filter. Fix: the step deck writes the applied input
   ahead of the source resistors (``inp_src``, ``inn_src``) and P2E, and the measurement reads the applied input
   when P2E falls, where CR1's phi2 charge is set. ``test_kick_at_the_old_read_instant_changes_nothing`` gives
   the same figures for a record with a 30 mV kick on the pins at the old instant as for one without. The SFDR
   measurement reads only the held output. The 20 MHz step then reads, with ``signoff sim signoff/hutquad.toml
   step --corner CORNER --samples 0 --at fclk=20e6 --at vicm=0`` (tt from the plain ``--corner tt`` run, which
   runs the 20 MHz variant beside it), extracted core:

   .. list-table::
      :header-rows: 1

      * - corner
        - err_pct
        - f0
        - time points
      * - tt
        - 0.128%
        - 999.33 kHz
        - 11,154
      * - ss_hot
        - 0.305%
        - 998.86 kHz
        - 10,402
      * - ss_cold
        - 0.159%
        - 997.89 kHz
        - 10,612
      * - ff_cold
        - 0.054%
        - 999.50 kHz
        - 11,851

   The 20 MHz stretch row is met at every corner. At 10 MHz the old instant missed the kick by about 6 ns, and
   the step at tt reads 0.1237% against 0.1239% before, with the same 11,701 time points.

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
   first rising CLK edge (then at 52 ns). Cause: a clear that is already low at time zero gives the registers'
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

Testbench clock off its grid
   The test clock rose at 52, 152 ns and so on, while the testbench placed its EN offsets and kept its random
   actions 1 ns clear of multiples of the period, so the real rising edge was unguarded (the closest random EN or
   RSTN change came 2.0 ns from it by chance). Fix: ``tests/ctrl/grid_clock.svh`` rises at multiples of the
   period from one period on and falls 48 ns later, and the closest random change now sits 1.0 ns from an edge,
   the guard's bound. New cases release EN and RSTN at -0.45, -0.25, -0.05, +0.05, +0.25 and +0.45 ns from a
   rising edge and drop them at the same offsets around the edges where PD falls, RST falls, the count runs and
   READY rises. A release within 0.5 ns of an edge may be taken at that edge or the next, so the reference holds
   both counts until the outputs first differ and keeps the one that matched. A fall is an asynchronous clear
   with one outcome. On scratch copies of the RTL the reference reads 0 failures when the release is taken at
   the edge just before it or misses the edge just after it, 407 when it misses two edges and 521 when it takes
   an edge 1 ns before the release.

Routed controller under the testbench
   The ``ctrl_flow`` bench runs the self-checking testbench on its own routed netlist after the reset test, with
   the kit's zero-delay cell models, and prints ``gate_failures`` (row ``ctrl_bench_routed``). ``signoff sim
   signoff/hutquad.toml ctrl_flow --corner tt`` of commit 9f8659f read 0 failures in 1,129,630 checks and took
   144.6 s of wall time, of which the testbench took 4.5 s. The gate-level run has no delays, so the timing rests
   on the flow's static timing. ``ctrl_tb`` read 0 failures on the RTL in 5.4 s. The planted fault that raises
   READY one cycle early read 2233 failures on the RTL and 2233 on its routed netlist, in a flow run of a patched
   copy of commit 1134a47.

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
   controller releases PD at 12.01 cycles and RST at 20.01 cycles. The first bench read the output common mode at
   40 cycles (``signoff sim signoff/hutquad.toml startup --corner tt,ss_cold --samples 0``, extracted core), and
   the table holds its figures. The bench now reads the held output (OTA and common-mode feedback, Output common
   mode 26 mV above mid-supply where the ADC samples it).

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

Output offset sigma moved with the mismatch draws
   CI's run of commit 00a81bf read the untrimmed offset at 8.08 mV sigma of six samples, where the run of commit
   2f217cd read 3.52 mV. Twelve samples of each read 7.09 mV (commit 00a81bf) and 3.29 mV (commit d5fe0e5), from
   ``signoff sim signoff/hutquad.toml step --corner tt --samples 12``. The kit's mismatch draws follow the netlist's
   order, and the devices added since (the CMFB dummy, the compensation's resistor and capacitor) shift every later
   draw. With those devices appended at the end of the netlist of commit d5fe0e5's deck and its follower narrowed in
   place, so that every older device keeps its draw, the six samples read the same offsets to 0.04 mV as without them
   (runs of the step deck by hand, each change alone and all together), so the circuit's sensitivity to mismatch is
   unchanged and the two CI runs differ in their draws. A sigma from twelve samples is known only to within about
   -30% and +70%.

Start-up common mode at the hot crossings
   ``make crossings`` read the start-up row at 31.8 mV at ss, 125 C with bcs passives and 20.002 mV at ff, 125 C
   and 1.08 V, against 20 mV, on the first cut's schematic (``doc/crossings.rst``). Rerun on the redesigned
   boosters with the drawn core, the same cases read 36.4 mV and 23.7 mV, with the OTA's CMC 30.8 and 20.3 mV from
   VBN. With the redesigned clock generator and the shorter bench sampler delays (``make crossings`` on commit
   68c9319) they read 36.2 mV and 23.3 mV. Cause: the CMC offset of the OTA, which is largest where the bias generator's resistor-set cascode voltage
   is lowest (0.173 V of drain voltage on the PMOS unit against 0.200 V at ss_cold) and the die is hot. It is not
   mended yet, because a change in hq_bias moves the balance of the 17-unit tail at every corner. The OTA's
   re-budget mended it (Bias generator, VBN reference out of saturation at ff 125 C). On the three extracted cells
   (``make crossings`` on commit 70fc435) the same cases read 5.8 and 14.9 mV, and the worst crossing is now ff,
   1.32 V, 125 C with wcs passives at 19.0 mV (14.4 mV before the networks were drawn), inside the 20 mV with
   1 mV to spare. Read since at the ADC's sampling instant, with the dummy on CMC and the narrower VBN follower,
   it reads 10.0 mV there (``make crossings`` on commit c8255b4).

Full-scale step
   ``make full-scale`` steps the input from -0.35 V to +0.35 V differential about VCM, the whole 0.7 Vppd full scale,
   at ss_cold and ss_hot (``runs/full_scale.txt``). On the redesigned boosters with the drawn core the step error
   reads 1.15% at ss_cold and 0.93% at ss_hot, and VO1 reaches 232 and 244 mV from mid-supply, VO2 260 and 263 mV,
   phase-edge kicks included. On the first cut the same step read 1.20% and 1.07%, where the 0.3 V step read 0.085%
   and 0.197%. The full-scale step shows the gain that the review found at outputs near VCM +- 0.2 V, and more:
   1.07% behaves like about 49 dB of gain in the finite-gain recursion, where 56.2 dB predicts 0.46%. The OTA is not
   mended yet, so the case stays open.

Full-scale step read its start's settling
   Run again after the step deck's shorter lead (16 cycles from the reset release to the step), ``make full-scale``
   read 1.94% at ss_cold and 1.66% at ss_hot. Cause: the full-scale case starts at -0.35 V, so the outputs leave
   reset at VCM and must settle at the start's level before the step, where the step deck's lead is sized for a
   small offset only. At ss_cold the level before the step read 363.4, 360.6 and 349.7 mV with the step 16, 18 and
   36 cycles after the release, and the step error 1.94%, 1.52% and 0.17%. The earlier deck stepped 18.2 cycles
   after the release, so its 1.15% and 0.93%, and the first cut's 1.20% and 1.07%, were most likely that settling
   too (those designs were not run again), and the 49 dB read from them above does not stand. Fix:
   ``runs/full_scale.py`` steps the full-scale case 36.24 cycles after the release. On commit 84e0218 (extracted
   core, other blocks schematic) the full-scale step reads 0.17% at ss_cold and 0.42% at ss_hot, against 0.14% and
   0.36% for the 0.3 V step, VO1 reaching 234 and 242 mV from mid-supply and VO2 262 and 257 mV
   (``runs/full_scale.txt``). The cascodes' headroom at 0.7 Vppd that the review found (BD3) is not changed by
   this; the step is not yet a row of the step bench. The same 0.7 V step from zero, which ends at twice the full
   scale's +0.35 V, reads 2.75% at ss_cold and 7.52% at ss_hot, and ``signoff sim`` exits 1 on its missed rows, so
   ``make full-scale`` ends with two failed runs in its record.

Full-scale step as a row
   The 0.7 V step about VCM is now the step bench's row step_err_full_scale at ss_hot and ss_cold, and
   ``make full-scale`` with its script and record is retired. The step deck takes a start level (vstart, zero by
   default) and steps 36.24 cycles after the release only when the start level is not zero, so the 0.3 V runs are
   unchanged (11,757 points at tt before and after, the same sampled output). By the difference equation the
   start's settling leaves 2.1% in the error after 16 cycles, 0.044% after 35 and 0.034% after 36. On the
   re-budgeted OTA the row reads 0.123% at ss_hot and 0.103% at ss_cold (``step`` bench on commit b73f2a9,
   extracted core), and 0.053% at tt, where ``signoff sim`` runs it too. A full-scale run takes 15,837 points at
   ss_hot, 16,175 at ss_cold and 17,005 at tt, against 10,901, 11,116 and 11,725 for the 0.3 V step.


Real-number model
-----------------

The model (``model/hq_model.sv``) takes one charge balance of both integrators at each rising clock edge, the
end of phi2. INT2 receives the charge of CR2's phi1 sample of VO1 and is damped by CR3 across CI2, and INT1 then
receives the input through CR1 and the new VO2 through CR4. Each OTA's inverse gain rises with the square of
its output, from 1/A at VCM to 1/A_L with the differential output at the level L, and its virtual ground sits at
minus the integral of the inverse gain over the output, so each charge balance is solved by a few Newton steps. Each new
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
   * - OTA gain at the output level
     - the ota deck as the model bench runs it, with both outputs held 0.3 V apart (the step deck's step)
   * - crossover f_c of each OTA in each phase
     - the loop deck without its gain-boost breaks, differential loops
   * - slew rate of each OTA in each phase
     - a 1.2 V differential input step of the whole filter, 3 cycles long, the largest output slope over 0.5 ns
   * - usable phase
     - the clk deck
   * - a1 to a4
     - the schematic capacitor sizes, as the step measurement reads them

The transistor step is the step deck with its step 4.24 cycles after the reset release, ending 21 cycles after
the step, and the model runs on the input samples that it recorded. Both responses are fitted by the step measurement's
second-order fit, and the row compares the two f0. Note that the slopes include the charge sharing through the switches
with which CR2 and the ADC's capacitors start, so they overstate the OTA's own slew rate, most in phi1. No step or
tone of the specification makes the model slew, so the figures below do not depend on it.

The table gives each corner's run (``signoff sim signoff/hutquad.toml model --corner CORNER --samples 0 --out
build/model/CORNER``, recorded in ``runs/model_corners.txt`` by ``make model-corners`` at commit c83b685). The
transistor figures come from the extracted core hq_otacm with the other blocks schematic, and the block figures
from the same netlist. The crossovers, slew rates and usable phase are those of the table's earlier run at commit
8f0a3c8: tt 129.9, 141.7, 127.7 and 83.4 MHz (OTA1 phi1, phi2, OTA2 phi1, phi2), 761, 305, 388 and 776 V/us,
44.6 ns; ss_hot 107.6, 107.2, 102.6 and 65.7 MHz, 533, 269, 314 and 537 V/us, 43.8 ns; ss_cold 204.6, 176.2,
173.0 and 107.7 MHz, 637, 462, 291 and 539 V/us, 43.9 ns; ff_cold 157.1, 176.0, 150.9 and 102.9 MHz, 921, 386,
441 and 908 V/us, 45.3 ns.

.. list-table::
   :header-rows: 1

   * - corner
     - OTA gain at VCM, at 0.3 V
     - time points
     - transistor step error, f0
     - model step error, f0
     - step_err_diff_pct
     - f0_err_pct
   * - tt
     - 67.30, 66.66 dB
     - 7,033
     - 0.130%, 499.67 kHz
     - 0.133%, 499.93 kHz
     - 0.0025%
     - 0.053%
   * - ss_hot
     - 60.32, 57.05 dB
     - 6,648
     - 0.365%, 499.79 kHz
     - 0.337%, 500.02 kHz
     - 0.029%
     - 0.045%
   * - ss_cold
     - 69.86, 68.95 dB
     - 6,739
     - 0.127%, 499.18 kHz
     - 0.100%, 499.95 kHz
     - 0.027%
     - 0.154%
   * - ff_cold
     - 71.08, 70.68 dB
     - 7,436
     - 0.061%, 499.76 kHz
     - 0.085%, 499.94 kHz
     - 0.024%
     - 0.036%

The model row is met at every corner, by 0.154% at worst (ss_cold) against the specification's 2%, and the
project row model_step_err, the difference of the model's and the transistors' step error, by 0.029% of the step
at worst (ss_hot) against 0.05%. Unlike model_f0, that row moves with the block figures: with tt's and ss_hot's block figures swapped it reads 0.21% and 0.23%.
It does not tell ss_cold's figures from ff_cold's (0.042% for ss_cold's transistors on ff_cold's figures). The model carries no charge injection and no settling tail, and the
capacitance at the virtual grounds (about 13 fF on each extracted input of the core, 0.05 to 0.1 of CI with the
wire estimate, the input pair's gates and the switch junctions) moves its step error by at most 0.004%, so it is
left out. A merge run after the step measurement began reading the applied input (``signoff sim
signoff/hutquad.toml model --corner tt``, commit 3304fca) read the transistors at 0.1299% and the row at 0.0026%.

``make model-response`` and ``make model-spectrum`` run the model on the tt block figures of
``runs/model_corners.txt``. The response from 10 kHz to 5 MHz stays within 0.016 dB of the difference equation
(``runs/model_response.txt``). The 4096-sample spectrum of a 0.6 Vppd tone at fclk/64 reads 99.1 dB of SFDR and
-99.1 dB of THD (``runs/model_spectrum.txt``), the third harmonic of the gain's fall over the swing. Before the
model carried that fall it read 291.7 dB, the rounding floor of the arithmetic. The transistors read 90.4 dB at tt
in the sfdr bench, which also carries the switches' on-resistance and charge injection.

.. image:: model_response.png

.. image:: model_spectrum.png

Model step error off the transistors' at ss_hot
   The model read a step error of 0.287% at ss_hot against the transistors' 0.365%, because it took the OTA
   gain at VCM (60.3 dB) for every output, while with the outputs held 0.3 V apart the gain is 57.0 dB. Fix: the
   ota deck, as the model bench runs it, takes each gain again with the outputs held 0.3 V apart (the step deck's
   step), and the model's inverse gain rises with the square of the output between the two. The model bench
   (``make model-corners``, commit c83b685) reads a difference of 0.0025, 0.029, 0.027 and 0.024% of the step at
   tt, ss_hot, ss_cold and ff_cold against the 0.05% of the project row model_step_err, where it read 0.0013,
   0.078, 0.031 and 0.023% before. With the gain taken at 0 to 0.4 V (scratch decks, offline) ss_hot reads 0.037%,
   so the quadratic helps there partly by overstating the gain's fall at 0.1 to 0.2 V (59.89 dB against 60.13 dB
   measured at 0.1 V). The rest of the gap is a slow settling tail in phi2 at ss_cold, about 1.5e-3 of each
   phase's change, which would need the boosters' slow settling measured before it goes into the model. The ota
   deck then takes 14.8 s instead of 8.1 s at tt, beside the 2-minute step, so the bench's wall time is unchanged.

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


Run cost
--------

CI runs every bench at every corner that its rows need, the mismatch samples, the ``at`` values and the planted
faults' reruns, and it must finish within 30 minutes of wall time on eight cores and 200 minutes of CPU time, so
that a machine with two cores stays inside the 120-minute limit. Nearly all of it is the whole-filter transients,
whose cost is their number of time points times 16 to 23 ms of one core a point, more when more runs share the
machine. ngspice's own count of a 12-cycle piece of the step deck at tt (``rusage all``) put 85% of the time in
loading the matrix, that is the evaluation of the kit's PSP devices, 4 Newton iterations per time point, and a
third of the time points tried rejected, so both fewer time points and fewer devices make a run cheaper.

The figures in this section come from ``signoff sim signoff/hutquad.toml BENCH --corner CORNER --samples 0`` of
commit 8f0a3c8 or of the working tree just before it (extracted core, the other blocks schematic), with one
ngspice thread a run and three to ten runs sharing the eight cores, unless a run is named.

Where the time points go
   ``runs/time_points.py`` histograms a run's time points against the clock phase. In the step run at tt before
   this work (24,330 points, 67 cycles) cycles 30 to 60 took 369 points each: 13 at the rising CLK edge, 5 a
   nanosecond for the 6 ns after each CLK edge while the 12-stage delay line toggled, about 77 in the 3 ns of each
   phase change, 14, 12 and 9 at the bench sampler's tracking, hold and reset edges, about 4 a nanosecond through
   8 ns of settling, and under one a nanosecond in the quiet rest of each phase.

   After the changes below, cycles 20 to 43 of the step run at tt take 260 points each. The phase change after
   CLK rises takes 98 of them (5 to 13 ns) and the one after CLK falls 93 (51 to 60 ns). There every edge of
   P2E, P2, P1E, P1 and SMP costs 10 to 20 points, whatever its speed, because the truncation error scales with
   the edge's duration. The rising CLK edge takes 17, the falling edge with SMP and the sampler's hold 22, and
   the quiet rest of the cycle 30.

Clock generator with one delay stage
   The clock generator's redesign (see its section) removed the delay line's twelve sequential transitions. The
   step run at tt went from 15,331 to 12,536 points (47 cycles), 268 a cycle.

Bench sampler edges taken from SMP
   The bench's ADC clock path chained six 2 ns RC delays to time the sampler's reset 12 ns after SMP falls, and
   every squared-up stage switched sharply at a time of its own. The hold and reset delays now both start from
   SMP, and the reset's delay is a single 4 ns RC whose threshold sits where its discharge crosses after 12 ns,
   so it settles within every phase at 20 MHz. The gates then still started tracking 2.5 ns after SMP rose, an
   edge of its own that cost about 16 points a cycle. They now track 0.5 ns after SMP rises, once the reset has
   ended, and the held output follows again 0.3 ns after it, each from one RC whose time constant and threshold
   give the long falling delay and the short rising one. The sampling instants are unchanged: the held output
   freezes 2 ns after SMP falls, the gates open 0.5 ns later, and the reset runs from 12 ns after SMP falls until
   SMP rises. The step run at tt went from 12,536 to 12,221 points (47 cycles).

Bias wait left out of the filter runs
   The step and SFDR benches take their operating point with the bias running, so the eight cycles for which the
   controller holds RST after the synchroniser only repeat a settled state. The bench-only top that starts the
   controller in its running state now deposits the count two edges short of the wait's end, and RST falls at
   2.01 cycles instead of 8.01. The step comes 16 cycles after the release, when an offset's own settling (a time
   constant of 4.5 cycles) has fallen below 0.05% of the step, and the run ends 26 samples after the step, past
   the error's peak about 11 samples after it: 45 cycles instead of 67, 11,701 points at tt. The SFDR run's tone
   starts right after the release, and its 64 samples follow 64 settling cycles, so it ends at 131 cycles instead
   of 135. The model bench's own step comes 4.24 cycles after the release, and its run ends 21 cycles after the
   step, because the step measurement needs 20 samples after it (27 cycles instead of 67, 7,033 points at tt).
   Its large step for the slew rates ends at 7.76 cycles instead of 13.76.

Integration settings
   Each setting of the step deck was judged against a reference of the same deck at reltol 1e-5 with a 1 ns
   largest step. Only the deck's gear at reltol 1e-3 with trtol 7 stays within 0.01% of step and 0.1 kHz of the
   reference with few time points. A larger charge tolerance (chgtol) saves time points but not CPU time, because
   more of the points tried are rejected: at 3e-14 the run took 9,470 points and 255 s against 11,701 points and
   257 s, sharing the machine with it. gear's maxord of 3 gave the same run as the default.

   .. list-table::
      :header-rows: 1

      * - step deck at tt
        - time points
        - err_pct
        - f0
      * - gear, reltol 1e-5, largest step 1 ns (reference)
        - 61,518
        - 0.11991%
        - 499.69 kHz
      * - gear, reltol 1e-3, trtol 7 (the deck)
        - 11,701
        - 0.12391%
        - 499.68 kHz
      * - the deck, trtol 10
        - 9,634
        - 0.14624%
        - 499.68 kHz
      * - the deck, largest step 10 ns
        - 11,618
        - 0.12800%
        - 499.68 kHz
      * - the deck, chgtol 3e-14
        - 9,470
        - 0.11893%
        - 499.67 kHz
      * - the deck, chgtol 5e-14
        - 8,111
        - 0.14661%
        - 499.74 kHz
      * - the deck, chgtol 1e-13
        - 6,849
        - 0.13227%
        - 499.73 kHz

   On the earlier clock generator and sampler (47 cycles), trapezoidal integration at reltol 1e-3 took 7,503
   points but moved err_pct by 0.035% from its reference, at 3e-4 it took 17,527 points, and abstol changed
   nothing. A clock source made smooth by a controlled source, to spare ngspice the breakpoints of the pulse
   source, stopped at 199 ns on a time step too small, and was dropped.

   The SFDR deck was judged at ss_hot, where the largest spur is the circuit's third harmonic, against a run at
   reltol 1e-4 with a 1 ns largest step, and at tt, where the spurs are partly numerical and must stay above
   85 dB. A trtol of 10 stayed within 1 dB of the reference with 27,030 points and read 89.8 dB at tt with
   28,114, but in CI's run of commit a3e9627 it stopped at ss_cold on a time step too small (4.906 us, node
   INP). Rerun at ss_cold, trtol 7, 8 and 9 each finished, with 32,683, 30,313 and 29,330 points and 71.7, 73.6
   and 72.5 dB, and trtol 9 took 30,016 points at tt. The deck keeps trtol 7, which every corner has run, and
   the SFDR run stays above the 30,000 points aimed at. At ss_cold the deck reads 8.7 dB below its reference
   (the ss_cold rows below, on the clock generator before its P1E driver was widened), so the deck's figure there
   reads the circuit low.

   .. list-table::
      :header-rows: 1

      * - SFDR deck
        - time points
        - SFDR
      * - ss_hot, gear, reltol 1e-4, largest step 1 ns, trtol 7 (reference)
        - 81,912
        - 77.36 dB
      * - ss_hot, reltol 1e-3, trtol 7 (the deck)
        - 32,218
        - 77.82 dB
      * - ss_hot, reltol 1e-3, trtol 10
        - 27,030
        - 76.77 dB
      * - ss_hot, reltol 1e-3, trtol 7, chgtol 1e-13
        - 17,882
        - 76.05 dB
      * - tt, reltol 1e-3, trtol 7 (the deck)
        - 34,096
        - 90.41 dB
      * - tt, reltol 1e-3, trtol 10
        - 28,114
        - 89.84 dB
      * - tt, reltol 1e-3, trtol 7, chgtol 1e-13
        - 19,969
        - 82.83 dB
      * - ss_cold, reltol 1e-3, trtol 7 (the deck)
        - 32,683
        - 71.68 dB
      * - ss_cold, reltol 1e-3, trtol 10
        - stopped at 4.906 us
        - 
      * - ss_cold, gear, reltol 1e-4, largest step 1 ns, trtol 7 (reference)
        - 86,343
        - 80.35 dB
      * - ss_cold, trapezoidal, reltol 1e-4, largest step 1 ns, trtol 7 (reference)
        - 64,873
        - 80.14 dB

   The startup bench runs at a reltol of 1e-3. Reading the held output, it moves each common-mode error by at most
   1.0 mV from the project's 1e-4 (3.94 and 2.96 mV against 4.27 and 3.40 mV at tt, with 9,973 points against
   20,309, and 0.47 and 2.89 mV against 0.14 and 1.86 mV at ff_cold, runs of the deck of commit d191bdf by hand,
   extracted cells).

Clock bench's largest time step
   The clk deck ran with a 20 ps largest step, 81,962 points at tt, though the truncation error control already
   places the points on the edges. With 100 ps it takes 20,918 points, and every figure at tt, ss_hot and ff_cold
   stays within 2 ps of the 20 ps run (edge_max_ns 0.5467 against 0.5449 at ss_hot, skew_max_ns 0.0822 against
   0.0821 at tt), so the deck takes 100 ps. The model bench's own clk run shrinks with it.

Model bench's decks run at once
   The model bench ran its five decks (OTA gain, loops, slew step, clock generator and the short step) one after
   another, 434 s at tt, and the CR3 fault reruns it at four corners. The decks are independent, so the bench now
   starts all five at once, one ngspice each, and a corner takes about as long as its step: 159 s of wall time
   and 289 s of CPU time at tt.

Operating points after a reset fell back to gmin stepping
   The ota, loop and noise benches take ngspice's first Newton step (``option noopiter=0``) against the project's
   ``noopiter``, and reset the circuit before each analysis. A reset brings back the netlist's options, so every
   operating point after the first went through gmin stepping: in the loop deck at tt the operating point after a
   reset took 1,636 iterations and 6.6 s where the first took 519 and 1.5 s. Fix: the option follows every reset.
   The loop bench then read the same figures at tt and ff_cold (88.79 and 86.77 deg of loop margin, 67.15 and
   65.44 deg of booster margin). At tt it took 169 s of CPU time instead of 218 s, and at ff_cold 102 s. It still
   runs at ss_cold (92.93 and 65.94 deg). The ota and noise benches read unchanged figures at tt and ss_cold.
   Leaving out the resets before the loop deck's AC runs kept each earlier AC source on, so the later loop
   readings failed, and it saved only 12 of 216 s, because the 48 AC sweeps of 141 points, not the operating
   points, take the loop deck's time. The resets stay.

Parallel fingers merged in the simulated extraction
   CI's run of commit fd242b9 (clean clone, empty HOME) ended green, SIGNOFF OPEN with only the pending row
   ota_headroom_swing, but took 56.6 minutes of wall time and 364.2 CPU-minutes, past the ceiling of 55 minutes
   and 330 CPU-minutes. Cause: Magic extracts every finger as a device of its own, 307 devices in each OTA core
   against 62 instances in its schematic, and the kit's PSP evaluation takes nearly all of a run's time. The step
   run at tt took 263 s on the extraction and 107 s with the core's schematic. Fix: ``make pex`` takes each drawn
   cell's C-only extraction from ``signoff extract`` and merges every set of fingers that share their four nets,
   width and length into one instance with the summed width, junction areas and perimeters and the finger count
   (layout/fingers.py, tested by tests/test_fingers.py). Every parasitic capacitor is kept, and signoff/hutquad.toml
   names the merged netlists as the cells' extraction. Without wire resistance the fingers of a device are in
   parallel between the same four nodes, so only the mismatch draws change, one for the device's whole area
   instead of one a finger. The ota bench at ss_hot read the same figures on both netlists to the last digit
   printed (ota_gain 72.997 dB, ota_headroom_vcm 54.59 mV, ota_headroom_swing -38.51 mV), and the step run at tt
   took 116 s with the merged core and the schematic networks (11,841 points), and 111 s (11,720 points) once both
   networks were drawn and extracted too. The loop bench now takes 55 to 68 s a corner.

Run-cost budget
   The table gives, for each bench, the runs that CI makes of it, the time points and CPU time of one run at tt,
   the CPU time that those runs take, and the share of the 200 CPU-minutes that the bench may take. Add a row or a
   run here whenever a bench or a row is added. The times come from CI's run of commit 2f217cd (the drawn cells'
   merged extraction), each run's length from its files' times with up to eight runs sharing the machine, so they
   run a little high; the model bench starts its five decks at once, so its CPU time is about 1.7 times its length.

   .. list-table::
      :header-rows: 1

      * - bench
        - runs in CI
        - time points at tt
        - CPU s a run at tt
        - CPU min in CI
        - share, CPU min
      * - sfdr
        - 10: four corners, six mismatch samples
        - 34,131
        - 330
        - 56.7
        - 80
      * - step
        - 23: four corners, six samples, four at 20 MHz, two input common modes at ss_cold, the full-scale step
          at ss_hot and ss_cold, and ``make run``'s five at tt
        - 11,727 (about 17,000 for the full-scale step)
        - 113
        - 35.2, and about 11 in ``make run``
        - 56
      * - model
        - 8: four corners, and four for the CR3 fault
        - 7,061 in its step, 20,983 in its clk run, 2,107 in its slew step
        - about 205 (121 of wall time)
        - about 27
        - 24
      * - startup
        - 4: four corners
        - 9,164
        - 70
        - 6.4
        - 8
      * - ratio (hq_sc1, hq_sc2)
        - 12: four corners of each network, and four for the hq_sc2 layout fault, each two transients
        - 4,303 and 4,610 (hq_sc1, extraction and schematic)
        - 23
        - 4.6
        - 5
      * - loop
        - 4: four corners
        - 48 AC sweeps
        - 55
        - 4.3
        - 10
      * - clk
        - 10: four corners, four at 20 MHz, two at ff, 125 C
        - 20,983
        - 22
        - 3.2
        - 4
      * - ctrl_flow
        - 1
        - the kit's flow, two reset tests and the testbench on the routed netlist
        - 159
        - 2.6
        - 5
      * - noise, ota, idle, bias, sw, ctrl_tb
        - noise 4, ota 8 (four corners and the cascode fault's four), idle 2, bias 4, sw 4, ctrl_tb 2 (with the
          READY fault)
        -
        - 11, 16, 17, 2, 1 and 5
        - 3.5
        - 5
      * - drawn cells' sign-off
        - DRC, LVS and extraction of hq_otacm, hq_sc1 and hq_sc2, otacm at four corners, the rules and balance
          benches, the two hq_otacm layout faults
        -
        -
        - 1.5
        - 2
      * - builds and tests
        - venv, GDS and merged netlists for the run and the fault copies, logic, pytest, signoff's own work
        -
        -
        - 5
        - 6
      * - total
        -
        -
        -
        - about 160
        - 200

   CI's run of commit 2f217cd took 150.1 CPU-minutes in all, 10 fewer than the sum of the estimates above, which
   count each run's length on a shared machine. The SFDR runs take 38% of it and the step runs 31%. Against the
   run of commit fd242b9, the merged extraction brought a step run at tt from 263 to 113 s and an SFDR run from
   about 890 to 330 s, and the spec check from 2479 to 975 s, though both networks are now extracted too.

Attempts
   The aim was a step run at tt of 12,000 time points or fewer, an SFDR run of 30,000 or fewer, and a
   whole CI within 30 minutes of wall time and 200 CPU-minutes on eight cores. Three attempts were recorded; the
   time points are those of one run at tt with the deck's settings of the time.

   .. list-table::
      :header-rows: 1

      * - attempt
        - what changed
        - step at tt
        - SFDR
        - whole CI
      * - before
        - CI's rerun of commit 981de06
        - 24,330 points, 67 cycles
        - 49,037 points, 135 cycles, tt
        - 87 min wall, 481 CPU-min
      * - 1
        - step run cut to 47 cycles, on the earlier clock generator
        - 15,331 points
        - 39,570 points, ss_hot
        - not run
      * - 2
        - clock generator with one delay stage
        - 12,536 points
        - 34,935 points at tt, 33,749 at ss_hot
        - not run
      * - 3
        - bench sampler edges from SMP, bias wait left out (45 cycles), model decks at once, the operating point
          option after every reset, the clk deck's 100 ps step, trtol 7 for the SFDR
        - 11,701 points
        - 34,096 points at tt, 32,218 at ss_hot
        - 45.6 min wall, 285.0 CPU-min (commit b2598b5)
      * - 4
        - after the OTA's re-budget, which had raised the cost to 56.6 min and 364.2 CPU-min (commit fd242b9): the
          drawn cells' parallel fingers merged in the simulated extraction, both networks drawn and extracted
        - 11,727 points, 113 s
        - 34,131 points, 330 s at tt
        - 24.9 min wall, 150.1 CPU-min (commit 2f217cd)

   The step run meets its aim, and the model bench's step, 7,033 points at tt, meets its aim of about 7,000. The
   SFDR run stays 4,096 points above its aim: it cannot be shorter than its 131 cycles (64 samples after 64
   settling cycles, the specification's own measurement), and at 260 points a cycle the step run's rate would
   already give 34,000. The looser trtol of 10 met the aim at ss_hot and tt, but it stopped at ss_cold (see
   Integration settings), and a larger charge tolerance cost 7.6 dB of the tt reading.

Whole CI
   ``/usr/bin/time -v bash .ci/run`` on a clean clone with an empty HOME, nothing else running on the eight
   cores. The CPU time is the user and system time of ``.ci/run`` with all its children.

   .. list-table::
      :header-rows: 1

      * - commit
        - wall time
        - CPU time
        - spec check
        - faults check
        - outcome
      * - 981de06 (before)
        - 87 min
        - 481 min
        - 3552 s
        - 1621 s
        - exit 0
      * - a3e9627
        - 41.3 min
        - 278.5 min (16,613 s user, 100 s system)
        - 2054 s
        - 378 s
        - failed: the SFDR run at ss_cold stopped on a time step too small at 4.906 us (trtol 10), so the
          sign-off failed and ``make run`` was not reached
      * - b2598b5
        - 45.6 min
        - 285.0 min (16,999 s user, 104 s system)
        - 2064 s
        - 373 s
        - exit 0: SIGNOFF PASS for hq_otacm and for hutquad, all four planted faults caught, ``make run``
          4.1 min
      * - 4b367fa
        - 36.5 min
        - 235.6 min (14,056 s user, 80 s system)
        - 1629 s
        - 306 s
        - exit 0: SIGNOFF PASS for hq_otacm and for hutquad with every row met, all four planted faults caught,
          ``make run`` (four step runs) 3.6 min
      * - a65ee41
        - stopped after 73 min
        - not recorded
        - about 3540 s
        - stopped
        - failed: SIGNOFF PASS for hq_otacm, then model_f0 and model_step_err gave no value at ss_cold (the model
          bench's loop deck lost its operating point), so the hutquad sign-off would end SIGNOFF FAIL; the run was
          stopped in its faults check, and four benches of the design's own ran beside it for four minutes
      * - fd242b9
        - 56.6 min
        - 364.2 min (21,745 s user, 106 s system)
        - 2479 s
        - 432 s
        - exit 0: SIGNOFF PASS for hq_otacm, SIGNOFF OPEN for hutquad with only ota_headroom_swing missed (its
          pending row), all five planted faults caught; over the 55-minute and 330-CPU-minute ceiling, because the
          extraction gives each finger a device (see Parallel fingers merged in the simulated extraction); two
          workers' first builds overlapped the last four minutes of ``make run``
      * - 2f217cd
        - 24.9 min
        - 150.1 min (8,918 s user, 86 s system)
        - 975 s
        - 169 s
        - exit 0: SIGNOFF PASS for hq_otacm; SIGNOFF OPEN for hq_sc1, hq_sc2 and hutquad, each with only its
          pending rows missed (sc1_ratio, sc2_ratio with the hq_sc2 layout fault that it cannot judge yet, and
          ota_headroom_swing); the other five planted faults caught
      * - cb1f50b
        - 24.1 min
        - 145.2 min (8,625 s user, 86 s system)
        - 940 s
        - 171 s
        - exit 0: the same verdicts, and every figure of values.csv the same as in the run of commit 2f217cd (the
          layout scripts' shared drawing steps moved into one module in between, the GDS files unchanged)
      * - b79c4ea
        - 23.9 min
        - 144.7 min (8,598 s user, 84 s system)
        - 947 s
        - 158 s
        - exit 0: the same verdicts and the same figures
      * - 6e21a03
        - 25.5 min
        - 155.8 min (9,256 s user, 91 s system)
        - 1009 s
        - 177 s
        - exit 0: the same verdicts and the same figures, after the data-row count and the noise estimate's
          capacitor reading were shared
      * - 00a81bf
        - 39.1 min
        - 237.3 min (14,103 s user, 135 s system)
        - 1562 s
        - 268 s
        - exit 0: the same verdicts, with the start-up row read at the sampling instant, the CMFB dummy, the
          compensated VBN loop and its bias_pm row; on another machine (below)
      * - 57906fb
        - 38.2 min
        - 225.4 min (13,394 s user, 132 s system)
        - 1435 s
        - 326 s
        - exit 0: the same verdicts, and the datasheet's table typed out from its values the same as from the run
          of commit 00a81bf (documents only in between)

   The run of commit 00a81bf ran on a machine that takes longer for each time point than the one that made the
   earlier records. Run side by side there, the step at tt of commit d5fe0e5 took 205.8 s of CPU time and that
   of commit 00a81bf 200.9 s (``/usr/bin/time`` of ``signoff sim signoff/hutquad.toml step --corner tt`` on
   each, 11,727 and 11,709 time points), against the 113 s a run that the budget above records, so the longer
   CI comes from the machine, not from the change. The start-up bench, with the ADC sampler as its load, now
   takes 9,978 time points at tt (9,164 before), and the loop bench 52 AC sweeps a corner (48 before). On two cores it would take about 237 / 2 = 119 minutes (an
   estimate from the CPU time, not run), at the edge of the 120-minute limit.

   In the run of commit b2598b5 the Python environment, the tests and hq_otacm's sign-off took the first
   50 s, the spec check from 0.8 to 35.2 minutes, the faults check to 41.4 minutes and ``make run`` to 45.6.
   Three looks at the load average during the spec check read 8.2, 8.0 and 9.5. Each run's length, from its files' times in
   build/signoff with up to eight running at once, summed to 132.8 minutes for the SFDR bench (10 runs), 71.2
   for the step bench (16 runs), 14.2 for the model bench (4 runs, each running its five decks at once, so its
   CPU time is nearly twice that), 13.5 for the loop bench, 13.2 for start-up, 4.1 for clk (10 runs), 3.4 for
   the controller's flow, and under 2 for each of the rest. The faults check reran the model bench at four
   corners on the CR3 copy in 160 to 200 s each (model_f0 19.95% to 20.05%), the cascode fault's ota row in 15 s
   (53.8 dB at ss_hot) and the READY fault's testbench in 3 s (1886 failures); the wrong input diagonal failed
   hq_otacm's LVS. The hutquad sign-off now ends SIGNOFF PASS, because clk_idle_ff_hot is met and the only row
   missed, step_err_20mhz, is a stretch row.

   Against the rerun of commit 981de06, the wall time fell by 48% and the CPU time by 41%, but both stay over
   the 30 minutes and 200 CPU-minutes. A machine with two cores would take about 285 / 2 = 143 minutes of wall
   time for the same work (an estimate from the CPU time, not run), over the 120-minute limit. The run of commit 2f217cd is the first within
   both aims, 24.9 minutes and 150.1 CPU-minutes, and on two cores it would take about 150 / 2 = 75 minutes (an
   estimate from the CPU time, not run).

Verification repairs
   The step measurement's applied input adds three saved vectors and no time points (11,701 at tt before and
   after). ``make run`` now runs the step bench's four variants at tt instead of one, 13.7 CPU-minutes against
   4.3 on a fresh clone (``/usr/bin/time -v make run`` on a clone of commit e717bc1), and no cut was found that
   pays for it without dropping a row or a gate: every other whole-filter run answers a row of the
   specification. The testbench on the routed controller adds 4.5 s to ``ctrl_flow``, and the model bench's ota
   deck takes 6.7 s more, beside its two-minute step. The wider P1E driver adds 0.8% of time points to the SFDR
   run at tt (34,378) and 0.5% to the step (11,757). The whole CI of commit 4b367fa (table above, run with an
   environment of PATH, PDK_ROOT, FLOW_HOME and PYTHON_EXE alone and nothing else on the machine) took 36.5
   minutes and 235.6 CPU-minutes, under the estimate, because no other run shared the cores. Its sign-off of
   hq_otacm ended 35 s in, hutquad's at 32.8 minutes and ``make run`` at 36.5. It stays over the 30 minutes and
   200 CPU-minutes aimed at, and on two cores it would take about 236 / 2 = 118 minutes (an estimate from the CPU
   time, not run), at the edge of the 120-minute limit.

Where the time still goes
   The whole-filter transients are about 306 MOS devices (the two integrators 88 and 86, bias 41, clock generator
   77, the drawn core 6 and the bench's gates 8), each point costs 16 to 23 ms of one core in the kit's PSP
   model, and the phase changes take three quarters of each cycle's points, 10 to 20 for every edge of P1E, P1,
   P2E, P2 and SMP. No smaller device count was found that keeps the circuit whole: the clock generator is a quarter
   of it, and the integrators' OTAs are what the runs measure. The SFDR bench takes 47% of CI's
   CPU time and the step bench 26%; the next levers are fewer SFDR corners or samples, which the
   specification fixes, and a cheaper point, which the kit's device model sets.

Run order
   Listing the longest benches first was meant to start the long runs first. The sign-off starts its runs in the order of the
   specification's rows, the step's rows first, whatever the order of the benches in the configuration, so the
   listing was put back in its plain order and the comment that claimed otherwise dropped. In CI's run of commit
   b2598b5 the tail was the step's two input common-mode runs, whose row is among the specification's last: they
   started 29.9 minutes into the spec check and ended at 34.4, while the last SFDR runs ended at 32.7.
