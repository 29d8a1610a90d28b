Hutquad datasheet
=================

Hutquad is a fully differential switched-capacitor biquad low-pass filter for IHP SG13G2. It has f0 = 500 kHz,
Q = 0.707 and a DC gain of -1 (0 dB, inverting) at a 10 MHz clock, and it is meant to filter the inductor-current
sense signal of a multiphase buck controller ahead of the controller's ADC. Both integrators use single-stage,
gain-boosted, fully differential folded-cascode OTAs that are compensated by their load alone, so each half phase
settles within the 10 MHz clock. A small controller sequences power-up and power-down from one enable pin.

.. code-block:: text

                phi2, delay-free          phi1 sample / phi2 dump (delayed)
    INP/INN --[CR1]--+--> INT1 ------ VO1 --[CR2]--+--> INT2 --+------ OUTP/OUTN --> your ADC (samples on SMP)
                     |    OTA1, CI1               |    OTA2,  |[CR3] damping, across CI2 in phi2
                     +----------------[CR4]<-------------------+  (phi2, delay-free, inverting)
    CLK --> hq_clkgen --> P1 P1B P1E P2 P2B P2E (switches), SMP
    IREF --> hq_bias --> OTA and CMFB biases
    EN, RSTN, CLK --> hq_ctrl --> PD (bias and clock drivers off), RST (integrators cleared), READY

The filter's transfer function is H(z) = -a1 a2 z^-1 / (z^-2 - (2 + a3 - a2 a4) z^-1 + 1 + a3), with
a1 = a4 = 0.2203 and a2 = a3 = 0.5594 set by capacitor ratios (CI1 = CI2 = 2 pF, CR1 = CR4 = 0.44 pF,
CR2 = CR3 = 1.12 pF). The output is held through phi1, and your ADC samples it when SMP falls, so one output
sample is produced for each clock cycle. At a 20 MHz clock the same ratios give f0 = 1 MHz.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - INP, INN
     - analog input
     - differential input, common mode VCM +- 0.1 V, full scale 0.7 Vppd
   * - OUTP, OUTN
     - analog output
     - differential output, common mode VCM, held through phi1, loaded by your sampler (1 pF each side)
   * - VCM
     - analog input
     - mid-supply reference, VDD/2, decoupled on chip
   * - VCMI
     - analog input
     - OTA input common mode, 0.25 V, decoupled on chip
   * - IREF
     - analog input
     - 10 uA reference current into the IP
   * - CLK
     - digital input
     - filter clock, 10 MHz, 48 to 52% duty, CMOS levels; high is phi1
   * - EN
     - digital input
     - enable; low powers the filter down at once, without a clock
   * - RSTN
     - digital input
     - controller reset, active low; acts as EN low
   * - READY
     - digital output
     - high once the output has settled after EN rises
   * - SMP
     - digital output
     - your ADC's sampling clock, high in phi1; the output is valid when SMP falls

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - minimum
     - typical
     - maximum
     - unit
   * - supply VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - junction temperature
     - -40
     - 25
     - 125
     - C
   * - CLK frequency
     -
     - 10
     -
     - MHz
   * - CLK duty cycle
     - 48
     - 50
     - 52
     - %
   * - input common mode against VCM
     - -0.1
     - 0
     - 0.1
     - V
   * - input full scale, differential
     -
     -
     - 0.7
     - Vpp
   * - IREF
     -
     - 10
     -
     - uA
   * - ADC sampling capacitance, each side
     -
     - 1
     -
     - pF
   * - ADC sampling switch opening after SMP falls
     -
     -
     - 2
     - ns

The clock must run whenever EN is high. Drive CLK from a divider, so that its duty cycle stays within 48 to 52%,
because the usable half phase is budgeted on the shorter half. Your ADC must open its sampling switch at most
2 ns after SMP falls, because the early phase P1E falls at least 3 ns after SMP (4.9 ns at the fast corner,
cold), and the output starts to move in the phase that follows. The full scale of 0.7 Vppd keeps both integrator outputs within VCM +- 0.19 V for each side. The
switches and the OTA are budgeted for VCM +- 0.2 V. At ss, 125 C and 1.08 V the OTA's cascodes then lack up to 39 mV of their
saturation voltage (see Limits not met), and the 0.7 V step about VCM still settles to within 0.10% there.

Power-up and power-down
-----------------------

The controller hq_ctrl is clocked by CLK. While EN or RSTN is low, PD and RST are high and READY is low, and the
bias generator and the clock drivers are off. When EN rises, a two-stage synchroniser passes it at the second
rising CLK edge, and PD falls. Eight cycles later, which covers the bias start-up, RST falls on a rising CLK
edge, so the integrators leave reset at the start of phi1. READY rises exactly 64 cycles after RST falls. The
filter has then settled on its input to within 0.05% of its final value, which it reaches about 35 cycles after
RST falls. When EN falls, PD and RST are asserted at once and READY falls, whether CLK runs or not.

Hold EN or RSTN low until VDD is within its range and CLK runs, because the controller has no power-on reset.

.. code-block:: text

    CLK    _/~\_/~\_/~\_/~\_/~\_/~\_  ...  _/~\_/~\_  ...  _/~\_/~\_/~\_/~\_
    EN     ___/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_______
    PD     ~~~~~~~~~~\______________________________________________/~~~~~~~
    RST    ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_________________________/~~~~~~~
    READY  ____________________________________________/~~~~~~~~~~~~\_______
              | 2nd edge  | 8 cycles       | 64 cycles  |           | at once

.. list-table::
   :header-rows: 1

   * - interval
     - cycles of CLK
     - at 10 MHz
   * - EN rising to PD falling
     - 1 to 2 (the second rising edge)
     - 0.1 to 0.2 us
   * - PD falling to RST falling
     - 8
     - 0.8 us
   * - RST falling to READY rising
     - 64
     - 6.4 us
   * - EN falling to PD and RST rising, READY falling
     - none
     - the logic's own delay

Electrical characteristics
--------------------------

Every figure below is taken at the ADC's sampling instant, 2 ns after SMP falls, with the bench sources
of the sign-off: inputs through 1 kohm for each side, CLK from 50 ohm with 0.5 ns edges at 48% duty, VCM and VCMI
through 1 kohm, and IREF from a current source. The corners are tt (1.2 V, 25 C), ss_hot (1.08 V, 125 C), ss_cold
(1.08 V, -40 C) and ff_cold (1.32 V, -40 C). "Extracted cells" means that the drawn cells, the OTA core
hq_otacm and the integrators' networks hq_sc1 and hq_sc2 (capacitors, switches and reset switches), are simulated
from their capacitance extraction, with each device's fingers merged into one instance, and the bias and clock
generators, the ADC sampler and the wiring between blocks from their schematics with estimated wire loads. The controller acts in every
whole-filter run through ngspice's d_cosim with Icarus, which leaves the logic's own supply current out.

.. characteristics: begin

.. Typed out by measure/characteristics.py from CI's run of commit 00a81bf (.ci/run on a clean clone).

The figures below come from CI's run of commit 00a81bf (.ci/run on a clean clone).

.. list-table::
   :header-rows: 1

   * - parameter
     - condition
     - minimum
     - typical (tt)
     - maximum
     - unit
     - source
   * - f0, second-order fit to the step
     - every corner
     - 499.76
     - 499.83
     - 499.86
     - kHz
     - extracted cells
   * - step error against the difference equation
     - 0.3 V step, every corner
     - 0.015948
     - 0.025823
     - 0.075099
     - %
     - extracted cells
   * - step error, six mismatch samples
     - tt
     - 0.055058
     -
     - 0.18805
     - %
     - extracted cells
   * - step error, input common mode VCM +- 0.1 V
     - ss_cold
     - 0.033206
     -
     - 0.038651
     - %
     - extracted cells
   * - step error, 0.7 V step about VCM
     - ss_hot, ss_cold
     - 0.070493
     -
     - 0.10223
     - %
     - extracted cells
   * - SFDR, 0.6 Vppd at fclk/64
     - every corner
     - at least 60, see below
     - 99.945
     - 99.967
     - dB
     - extracted cells
   * - SFDR, six mismatch samples
     - tt
     - 92.589
     -
     - 104.1
     - dB
     - extracted cells
   * - supply power while filtering
     - tt
     - 1.4071
     - 1.4071
     - 1.4071
     - mW
     - extracted cells
   * - supply current with EN low, CLK running and stopped
     - tt and ss_hot; with fast transistors at 125 C it exceeds 1 uA
     - 0.047993
     - 0.047993 to 0.056098
     - 0.71483
     - uA
     - extracted cells
   * - output common mode error after power-up, worst held sample of the last eight cycles
     - every corner
     - 1.3195
     - 2.0474 to 2.8641
     - 6.5542
     - mV
     - extracted cells
   * - passband output noise, an estimate from .noise
     - every corner
     - 160.73
     - 198.82
     - 215.39
     - uV
     - extracted cells
   * - differential output offset, sigma of six samples
     - tt
     - 8.0803
     -
     - 8.0803
     - mV
     - extracted cells
   * - model f0 against the transistor-level f0
     - every corner
     - 0.019182
     - 0.026358
     - 0.038261
     - %
     - model and extracted cells
   * - model step error against the transistor-level step error
     - every corner
     - 0.003972
     - 0.0064373
     - 0.010408
     - %
     - model and extracted cells
   * - OTA DC gain under its load
     - ss_hot
     - 73.006
     -
     - 73.006
     - dB
     - extracted cells
   * - OTA's worst VDS - VDSAT, outputs at VCM
     - every corner
     - 54.59
     - 75.79
     - 105.2
     - mV
     - extracted cells
   * - OTA's worst VDS - VDSAT, outputs at VCM +- 0.2 V
     - every corner
     - -38.8
     - 64.68
     - 83.35
     - mV
     - extracted cells
   * - OTA phase margin, eight loops
     - every corner
     - 80.888
     - 83.082 to 98.217
     - 101.8
     - deg
     - extracted cells
   * - gain-boost loop phase margin, sixteen loops
     - every corner
     - 67.163
     - 70.883 to 72.335
     - 76.993
     - deg
     - extracted cells
   * - bias generator's VBN loop phase margin, both phases
     - every corner
     - 79.08
     - 83.403 to 83.899
     - 85.01
     - deg
     - extracted cells
   * - transmission gate on-resistance, VCM +- 0.2 V
     - every corner
     - 198.85
     - 347.64
     - 1091.9
     - ohm
     - schematic
   * - SMP falling ahead of P1E
     - every corner
     - 3.8739
     - 4.366
     - 5.2404
     - ns
     - schematic
   * - usable phase at 48% duty
     - every corner
     - 43.875
     - 44.684
     - 45.281
     - ns
     - schematic
   * - step error at a 20 MHz clock (stretch)
     - every corner
     - 0.016719
     - 0.01946
     - 0.24708
     - %
     - extracted cells
   * - controller's worst setup or hold slack, 5% derate
     - slow and fast Liberty
     - 0.0861
     - 0.0861
     - 0.0861
     - ns
     - routed block
   * - controller's routing and DRC violations
     - stock OpenROAD flow
     - 0
     - 0
     - 0
     -
     - routed block

The SFDR is at least 60 dB at every corner. Its reading at ss_cold is not resolved by the deck's integration settings and reads high, so the table gives no minimum for it.

.. characteristics: end

Curves
------

.. figure:: step_tt.png

   Step response at tt against the filter's difference equation, from the schematic (``signoff sim
   runs/schematic.toml step``, 0.0248% step error, f0 499.73 kHz) and from the extracted cells (``signoff sim
   signoff/hutquad.toml step``, 0.0258%, 499.83 kHz, as CI's run of commit 00a81bf read it), both by ``make
   datasheet-step`` on commit 00a81bf.

.. figure:: model_response.png

   Magnitude and phase response of the real-number model from 10 kHz to 5 MHz, with the block figures of the
   model bench at tt (``make model-response``, recorded in runs/model_response.txt).

.. figure:: model_spectrum.png

   Spectrum of a 0.6 Vppd tone at fclk/64 over 4096 samples, from the real-number model (``make
   model-spectrum``, recorded in runs/model_spectrum.txt). The model's third harmonic (99.1 dB of SFDR) comes from
   the OTA gain falling over the swing, the only distortion that it carries. The transistor-level SFDR is in the
   table above.

.. figure:: hq_otacm_layout.png

   Layout of the OTA core hq_otacm, 179 x 161.4 um, from layout/hq_otacm.py.

.. figure:: hq_sc1_layout.png

   Layout of the first integrator's network hq_sc1, 173.8 x 163.3 um, from layout/hq_sc1.py: CI1, CR1 and CR4 as
   one common-centroid array of 12.065 um units in a ring of dummies, the NMOS switches above it and the
   transmission gates below.

.. figure:: hq_sc2_layout.png

   Layout of the second integrator's network hq_sc2, 187.6 x 208.8 um, from layout/hq_sc2.py, built the same way
   of 13.6 um units.

.. figure:: hq_ctrl_layout.png

   The controller hq_ctrl routed by the kit's stock OpenROAD flow (92 cells).

Area
----

The drawn cells take 125,338 um2: two OTA cores hq_otacm of 179 x 161.4 um, hq_sc1 of 173.8 x 163.3 um and hq_sc2
of 187.6 x 208.8 um. Their capacitors hold 9,874 um2 of MIM, 27,006 um2 with the dummy units. The bias and clock
generators and the assembly of the core are not drawn yet, so the filter's whole area is not stated; the bias
generator's 3 pF compensation capacitor adds 1,989 um2 of MIM.

Limits not met
--------------

Every row of the specification is met at the four corners. The project's own rows below are not, and are stated
with their figures (CI's run of commit 00a81bf unless named).

* With both outputs held at VCM +- 0.2 V, the OTA's PMOS cascode lacks 38.8 mV of its saturation voltage at ss,
  125 C and 1.08 V, against a margin of 20 mV (ota_headroom_swing, extracted cells). The full-scale step settles
  to within 0.102% there all the same.
* The drawn networks' charge ratios move from their schematics' by up to 0.108% (hq_sc1, read at the end of
  phi1, ss_cold) and 0.082% (hq_sc2, read at the end of phi2, ss_cold), against 0.05%. The filter's own rows carry
  both extracted networks and are met.
* At the crossings of the ranges outside the sign-off corners (``make crossings`` on commit c8255b4, extracted
  cells), the OTA's headroom at VCM reads 16.7 mV at ss, 125 C with the passives at bcs and 25.0 mV at ff, 125 C
  and 1.08 V, against 50 mV. The output common mode after power-up stays within its 20 mV at every crossing, at
  10.0 mV at worst (ff, 1.32 V, 125 C, wcs passives).
