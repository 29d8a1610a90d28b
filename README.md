# Hutquad

Hutquad is a fully differential switched-capacitor biquad low-pass filter IP on IHP SG13G2 (sg13_lv devices and
cap_cmim). It has f0 = 500 kHz, Q = 0.707 and 0 dB DC gain (inverting) at a 10 MHz clock, and filters a multiphase
buck controller's current-sense signal ahead of the controller's ADC. Its two OTAs are single-stage, gain-boosted,
fully differential folded cascodes with PMOS input pairs, compensated only by their load (the integrating,
sampling and common-mode feedback capacitors), with no Miller capacitor anywhere, so each half phase settles at
10 MHz. The OTA with its common-mode feedback, hq_otacm, is drawn by a klayout.db script, and its C-only
extraction is what every filter bench simulates.

```
             phi2, delay-free         phi1 sample / phi2 dump (delayed)
 INP/INN --[CR1]--+--> INT1 ------ VO1 --[CR2]--+--> INT2 --+------ VO2 = OUTP/OUTN --> ADC (samples on SMP)
                  |    OTA1, CI1               |    OTA2,  |[CR3] damping, across CI2 in phi2
                  +----------------[CR4]<-------------------+  (phi2, delay-free, inverting)
 CLK --> hq_clkgen --> P1 P1B P1E P2 P2B P2E (switches), SMP (to the ADC)
 IREF --> hq_bias --> OTA and CMFB biases;  PD --> hq_bias and hq_clkgen off;  RST --> integrators cleared
 VCM (mid-supply), VCMI (OTA input common mode, 0.25 V) --> branch reset levels and CMFB
```

CI1 = CI2 = 2 pF, CR1 = CR4 = 0.4406 pF (a1 = a4 = 0.2203), CR2 = CR3 = 1.119 pF (a2 = a3 = 0.5594). Both
integrators integrate in phi2 and hold in phi1; every branch is bottom-plate switched on the early phases P1E and
P2E; the two CR1 input plates are joined to each other in phi1, so the filter passes no input common mode to OTA1.

## Results

Three cells are drawn: the OTA core hq_otacm and the integrators' switched-capacitor networks hq_sc1 and hq_sc2.
Every filter bench simulates their C-only extraction, each device's parallel fingers merged into one instance
(`make pex`). The other blocks (the bias and clock generators, the ADC sampler in the benches, the wiring between
blocks) stay schematic, with junction areas and estimated wire loads. The whole-filter benches run the top cell
hutquad, in which the controller acts through ngspice's d_cosim (Icarus). signoff labels a row "met on the
schematic" while any block of its bench is schematic, so every figure below marked "extracted cells" comes from
the three extracted cells inside otherwise schematic benches. Every figure was made by CI's `signoff run`
(`.ci/run` on a clean clone of commit 00a81bf, 39.1 minutes of wall time and 237.3 CPU-minutes on eight cores),
which ended SIGNOFF PASS for hq_otacm and SIGNOFF OPEN for hq_sc1, hq_sc2 and hutquad, each with only its open
items missed, stretch rows met. The corners are tt (1.2 V, 25 C), ss_hot (1.08 V, 125 C), ss_cold (1.08 V, -40 C)
and ff_cold (1.32 V, -40 C). The [datasheet](doc/datasheet.rst) tables each figure's minimum, typical and maximum.

| row | limit | value | corner | source |
|---|---|---|---|---|
| step_err_tt, step error against the difference equation | at most 0.5% | 0.026% | tt | extracted cells |
| step_err, step error at every corner | at most 1% | 0.075% worst (0.016% at best) | ss_hot | extracted cells |
| step_err_mm, six mismatch samples | at most 0.5% | 0.188% worst | tt | extracted cells |
| f0 from a second-order fit | 485 to 515 kHz | 499.76 to 499.86 kHz | all four | extracted cells |
| power while filtering | at most 2.5 mW | 1.41 mW | tt | extracted cells |
| ota_gain, OTA DC gain under its load | at least 55 dB | 73.0 dB | ss_hot | extracted cells |
| ota_pm, all eight loops | at least 60 deg | 80.9 deg worst | ff_cold | extracted cells |
| boost_pm (project row), all 16 gain-boost loops | at least 60 deg | 67.2 deg worst | ff_cold | extracted cells |
| bias_pm (project row), the bias generator's VBN loop, both phases | at least 60 deg | 79.1 deg worst | ss_cold | extracted cells |
| ota_headroom_vcm (project row), worst VDS - VDSAT at VCM | at least 50 mV | 54.6 mV worst | ss_hot | extracted cells |
| ota_headroom_swing (project row), worst VDS - VDSAT at VCM +- 0.2 V | at least 20 mV | -38.8 mV, open | ss_hot | extracted cells |
| sfdr, 0.6 Vppd at fclk/64 | at least 60 dB | at least 60 dB at every corner (99.9 dB at tt); the ss_cold reading is not resolved by the deck's integration settings and reads high | every corner | extracted cells |
| sfdr_mm, six mismatch samples | at least 60 dB | 92.6 dB worst | tt | extracted cells |
| startup, output common mode of both OTAs after power-up through the controller, held for the ADC, worst of the last eight cycles | at most 20 mV | 6.55 mV worst | ss_hot | extracted cells |
| model_f0, model f0 against the transistors at the same corner | at most 2% | 0.038% worst | ss_cold | model and extracted cells |
| model_step_err (project row), model step error against the transistors' | at most 0.05% of step | 0.010% worst | ss_cold | model and extracted cells |
| idle (project row), supply current with EN low, CLK running and stopped | at most 1 uA | 0.715 uA worst at tt and ss_hot; with fast transistors at 125 C it exceeds 1 uA | ss_hot | extracted cells |
| ctrl_bench, controller testbench around the model | 0 failures | 0 | | RTL, Icarus |
| ctrl_reset, unknown outputs after reset | 0 | 0 | | RTL and routed netlist, Icarus |
| ctrl_bench_routed (project row), controller testbench on the routed netlist | 0 failures | 0 | | routed netlist, Icarus |
| ctrl_route, routing and DRC violations | 0 | 0 | | routed block |
| ctrl_slack, worst setup or hold slack, 5% derate | at least 0 ns | 0.086 ns (hold) | fast Liberty | routed block |
| noise (stretch), passband output noise, an estimate from .noise | at most 300 uVrms | 215 uVrms worst | ss_hot | extracted cells |
| step_err_20mhz (stretch) | at most 1% | 0.247% worst (0.017% at best) | ss_hot | extracted cells |
| offset (stretch), untrimmed | no limit | 8.08 mV sigma of six samples | tt | extracted cells |
| step_err_icm (project row), input common mode at VCM +- 0.1 V | at most 1% | 0.039% | ss_cold | extracted cells |
| step_err_full_scale (project row), 0.7 V step about VCM | at most 1% | 0.102% worst | ss_hot | extracted cells |
| sw_ron (project row), transmission gate over VCM +- 0.2 V | at most 2 kohm | 1092 ohm | ss_cold | schematic |
| clk_idle_ff_hot (project row), clock generator with PD high | at most 1 uA | 0.820 uA at 1.32 V, 0.754 uA at 1.08 V | ff, 125 C | schematic |
| otacm_gain (hq_otacm), one OTA under its integrator load | at least 55 dB | 73.0 dB worst | ss_hot | extracted core |
| otacm_balance (hq_otacm), worst P/N capacitance imbalance | at most 3% | 0.98% | drawn | layout |
| sc1_ratio (hq_sc1), a1 and a4 against the schematic network | at most 0.05% | 0.108% worst, open | ss_cold | extracted network |
| sc2_ratio (hq_sc2), a2 and a3 against the schematic network | at most 0.05% | 0.082% worst, open | ss_cold | extracted network |
| layout_rules (each drawn cell), own LU.b and wide-metal rules | 0 violations | 0 | drawn | layout |

The planted faults are caught: the minimum-length NMOS cascodes fail ota_headroom_vcm at ss_hot (the boosted OTA
keeps its gain with them), CR3's switches on swapped phases fail model_f0 (the transistors read about 625 kHz and
the model 500 kHz), READY one cycle early fails the controller's testbench, the input pair wired to the wrong
diagonal fails LVS, and one folding track drawn beside the VSS line fails otacm_balance. The sixth, a CR2 bottom
plate brought up over a unit of CI2, cannot be judged while sc2_ratio fails without it, and is listed as open. The
capacitor Monte Carlo (`make montecarlo`) puts every one of 10,000 draws within 0.5%, and the crossings of the
ranges are in [doc/crossings.rst](doc/crossings.rst), made on commit c8255b4 with the three extracted cells. The
model's frequency response and long spectrum are make targets with their records in runs/.

You can find the open items in [signoff/pending](signoff/pending), which `make check` prints, the design record
in [doc/design_notes.rst](doc/design_notes.rst) and the review of the plan in
[doc/design_review.rst](doc/design_review.rst).

![Step response at tt from the schematic and from the extracted cells, `make datasheet-step` on commit 00a81bf](doc/step_tt.png)

![Drawn core hq_otacm, 179 x 161.4 um](doc/hq_otacm_layout.png)

![Drawn network hq_sc1, 173.8 x 163.3 um](doc/hq_sc1_layout.png)

![Drawn network hq_sc2, 187.6 x 208.8 um](doc/hq_sc2_layout.png)

## Interface

| pin | meaning |
|---|---|
| VDD, VSS | 1.08 to 1.32 V, -40 to 125 C |
| INP, INN | differential input, common mode VCM +- 0.1 V, full scale 0.7 Vppd |
| OUTP, OUTN | differential output VO2, held through phi1; common mode VCM |
| VCM, VCMI | mid-supply reference and the OTA input common mode (0.25 V), decoupled on chip |
| IREF | 10 uA into the IP |
| CLK | 10 MHz (20 MHz as a stretch), 48 to 52% duty, CMOS levels, running whenever EN is high |
| EN | low: PD and RST asserted at once (bias and clock drivers off, integrators cleared), supply current below 1 uA at tt and ss_hot; with fast transistors at 125 C it exceeds 1 uA. Hold EN or RSTN low at power-up (datasheet, Power-up and power-down) |
| RSTN | low: the controller's reset, as EN low |
| READY | high 64 cycles after the integrators leave reset, once the output has settled |
| SMP | the ADC's sampling clock: high in phi1, falling at least 3 ns before the branch switches open |

Your ADC must open its sampling switch within 2 ns after SMP falls. The benches sample the output exactly 2 ns
after SMP falls and take every figure from that held value. The power-up sequence and its timing are in the
[datasheet](doc/datasheet.rst).

## Commands

```
make gds         # the drawn cells hq_otacm, hq_sc1 and hq_sc2 into build/gds/, from their scripts in layout/
make pex         # their C-only extraction (signoff extract), each device's fingers merged, into build/pex/
make logic       # the controller compiled for ngspice's d_cosim, into build/logic/
make run         # the GDS, the netlists, the logic and the whole filter's step runs at tt, build/step_tt.png and their table
make check       # Python environment, tests, the GDS and netlists, then signoff run on each configuration in signoff/
make montecarlo  # capacitor mismatch of the difference equation, 10,000 draws, into runs/montecarlo.txt
make crossings   # each block's shortest bench at the crossings of the ranges, into doc/crossings.rst
make model-corners model-response model-spectrum  # the model bench at each corner, the model's response and spectrum
make ctrl-tb ctrl-flow ctrl-layout  # the controller's testbench, its flow with the reset test, and its picture by hand
make datasheet-step  # the step at tt from the schematic and the extracted core, into doc/step_tt.png
```

They set up what they need on a fresh machine (a Python venv with numpy, scipy, pytest, matplotlib and the
klayout module). You need ngspice (with its d_cosim library for Icarus), Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts in $FLOW_HOME, KLayout, the IHP SG13G2 kit under $PDK_ROOT and `signoff`, the sign-off tool
that the project needs, installed (`signoff help`). The targets after `make check` are longer than CI allows or
write the documents' records and pictures; they are run by hand, and their results are committed. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that all
that failed is on the pending list. `.ci/run` installs what CI uses and calls `make check`, then `make run`.

`make run` runs the step bench at tt once for each of its rows: the 10 MHz step at VCM, the 20 MHz step, the
input common mode 0.1 V either side of VCM and the 0.7 V step about VCM, five runs side by side. The Where column
of its table names the run behind each row. The input common-mode row belongs to ss_cold and the full-scale row to
ss_hot and ss_cold, where `make check` runs them, so the main job's readings of them at tt are not those rows'
sign-off.

## Layout of the project

- `cells/`: one block a file, hand-written SPICE. Leaf cells hq_tg, hq_nsw, hq_ota, hq_cmfb, hq_otacm (OTA with
  CMFB, the drawn core), hq_sc1 and hq_sc2 (each integrator's unit capacitor arrays with their switches, drawn),
  hq_bias, hq_clkgen; the levels above, hq_int1, hq_int2 and hq_core.
- `rtl/`: hq_ctrl.sv, the controller. cells/hutquad.spice is the top cell, which runs it through d_cosim behind
  bridges timed from the kit's standard-cell Liberty.
- `model/`: hq_model.sv, the real-number model of hq_core, and its stimulus testbench.
- `flow/`: the controller's configuration and constraints for the kit's stock OpenROAD flow.
- `layout/`: hq_otacm.py draws the core with the kit's PCells, reading every size from the schematic, its
  matched arrays from mirrored halves with dummies at both ends and its differential routes mirrored about the
  axis (arrays.py holds the unit sequences, tested in `tests/`); hq_sc1.py and hq_sc2.py draw the networks
  through scnet.py, with their capacitor arrays common-centroid in a ring of dummies (sc_arrays.py); rules.py
  measures LU.b and the wide-metal spacing rules on each drawn cell, because the kit's LU.b check passes an N+
  area when any part of it lies near a tie; drawing.py holds the drawing steps that the scripts share; fingers.py
  merges the extraction's parallel fingers for `make pex`.
- `benches/`: plain ngspice decks, one for each row of the specification and for the block budgets, with the
  filter's sources and its ADC sampler in two includes, and the command benches that build their decks from the
  netlist that signoff hands them: ota.py (gain and the headroom of every signal-path device), loop.py (every
  OTA loop, every gain-boost loop and the bias generator's VBN loop), model.py, ctrl.py, balance.py (the drawn
  core's P/N capacitance balance) and ratio.py (a drawn network's charge ratios against its schematic).
- `measure/`: the Python measurements (step error and f0 fit against the difference equation, SFDR, noise
  estimate), tested in `tests/`.
- `signoff/`: hutquad.limits.toml, an unchanged copy of the locked limits; hutquad.toml, the project's cells,
  benches, block-budget rows and planted circuit fault; hq_otacm.toml, the drawn core's own sign-off (DRC, LVS,
  extraction, its gain, the own rules, its P/N capacitance balance and the two planted layout faults);
  hq_sc1.toml and hq_sc2.toml, the networks' own (DRC, LVS, extraction, the own rules, the charge ratios, and in
  hq_sc2 a planted layout fault); pending, the open items.
- `runs/`: the crossings and Monte Carlo scripts and their recorded results.
- `tests/faults/`: the planted faults, each a patch that signoff applies to a copy: NMOS cascodes at minimum
  length, CR3's switches on swapped phases, the input pair on the wrong diagonal, one folding track drawn beside
  the VSS line, a CR2 bottom plate brought up over a unit of CI2 with no shield, and READY one cycle early.
- `tests/ctrl/`: the controller's self-checking testbench around the model and its reset test.
