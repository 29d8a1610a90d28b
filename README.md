# Hutquad

Hutquad is a fully differential switched-capacitor biquad low-pass filter IP on IHP SG13G2 (sg13_lv devices and
cap_cmim). It has f0 = 500 kHz, Q = 0.707 and 0 dB DC gain (inverting) at a 10 MHz clock, and filters a multiphase
buck controller's current-sense signal ahead of the controller's ADC. Its two OTAs are single-stage, gain-boosted,
fully differential folded cascodes with PMOS input pairs, compensated only by their load (the integrating,
sampling and common-mode feedback capacitors), with no Miller capacitor anywhere, so each half phase settles at
10 MHz.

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

This is the first cut at schematic level. Every figure comes from the schematic, with junction areas and
estimated wire loads, and none yet from an extracted layout or from the model, which are not built. Every figure
below was made by CI's `signoff run signoff/hutquad.toml` (`.ci/run` on a clean clone of commit 91e1b49, 59
minutes on eight cores), which ended SIGNOFF OPEN with every row met but the five that have no bench yet. The
corners are tt (1.2 V, 25 C), ss_hot (1.08 V, 125 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C).

| row | limit | value | corner | source |
|---|---|---|---|---|
| step_err_tt, step error against the difference equation | at most 0.5% | 0.075% | tt | schematic |
| step_err, step error at every corner | at most 1% | 0.197% worst (0.028% at ff_cold) | ss_hot | schematic |
| step_err_mm, six mismatch samples | at most 0.5% | 0.146% worst | tt | schematic |
| f0 from a second-order fit | 485 to 515 kHz | 499.45 to 499.89 kHz | all four | schematic |
| power while filtering | at most 2.5 mW | 1.31 mW | tt | schematic |
| ota_gain, OTA DC gain under its load | at least 55 dB | 63.3 dB | ss_hot | schematic |
| ota_pm, all eight loops | at least 60 deg | 78.3 deg worst | ff_cold | schematic |
| sfdr, 0.6 Vppd at fclk/64 | at least 60 dB | 84.3 dB worst (96.3 dB at best) | ff_cold | schematic |
| sfdr_mm, six mismatch samples | at least 60 dB | 94.5 dB worst | tt | schematic |
| startup, output common mode after power-up | at most 20 mV | 10.6 mV worst | ss_hot | schematic |
| noise (stretch), passband output noise, an estimate from .noise | at most 300 uVrms | 206 uVrms worst (171 at tt), see below | ss_hot | schematic |
| step_err_20mhz (stretch) | at most 1% | missed: 1.47% at tt, 1.10% at ss_hot, 7.57% at ss_cold, 0.21% at ff_cold | ss_cold | schematic |
| offset (stretch), untrimmed | no limit | 2.0 mV sigma of six samples | tt | schematic |
| step_err_icm (project row), input common mode at VCM +- 0.1 V | at most 1% | 0.090% | ss_cold | schematic |
| sw_ron (project row), transmission gate over VCM +- 0.2 V | at most 2 kohm | 1092 ohm | ss_cold | schematic |

The noise figures come from `signoff sim signoff/hutquad.toml noise --corner CORNER` after CI's run, once a bench
fault was mended (see the design notes); CI's run read 212 uVrms worst. The model row and the controller's four
rows have no bench yet and are open. The project's rows on the clock
generator and the bias generator are all met, and their figures are in CI's report.

You can find the open items in [signoff/pending](signoff/pending), which `make check` prints, the design record
in [doc/design_notes.rst](doc/design_notes.rst) and the review of the plan in
[doc/design_review.rst](doc/design_review.rst).

![Step response at tt](doc/step_tt.png)

## Interface

| pin | meaning |
|---|---|
| VDD, VSS | 1.08 to 1.32 V, -40 to 125 C |
| INP, INN | differential input, common mode VCM +- 0.1 V, full scale 0.7 Vppd |
| OUTP, OUTN | differential output VO2, held through phi1; common mode VCM |
| VCM, VCMI | mid-supply reference and the OTA input common mode (0.25 V), decoupled on chip |
| IREF | 10 uA into the IP |
| CLK | 10 MHz (20 MHz as a stretch), 48 to 52% duty, CMOS levels, running whenever the filter is on |
| PD | high: bias and clock drivers off, supply current below 1 uA |
| RST | high: integrators and every switched node cleared |
| SMP | the ADC's sampling clock: high in phi1, falling at least 3 ns before the branch switches open |

Your ADC must open its sampling switch within 2 ns after SMP falls. The benches sample the output exactly 2 ns
after SMP falls and take every figure from that held value.

## Commands

```
make run      # the whole filter's step response at tt, doc/step_tt.png and the result table
make check    # Python environment, measurement tests, then signoff run on each configuration in signoff/
```

Both set up what they need on a fresh machine (a Python venv with numpy, scipy, pytest and matplotlib). You need
ngspice, the IHP SG13G2 kit under $PDK_ROOT and `signoff`, the sign-off tool that the project needs, installed
(`signoff help`). Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that all
that failed is on the pending list. `.ci/run` installs what CI uses and calls `make check`.

## Layout of the project

- `cells/`: one block a file, hand-written SPICE. Leaf cells hq_tg, hq_nsw, hq_ota, hq_cmfb, hq_otacm (OTA with
  CMFB, the core to be drawn), hq_bias, hq_clkgen; the levels above, hq_int1, hq_int2 and hq_core.
- `benches/`: plain ngspice decks, one for each row of the specification and for the block budgets.
- `measure/`: the Python measurements (step error and f0 fit against the difference equation, SFDR, noise
  estimate), tested in `tests/`.
- `signoff/`: hutquad.limits.toml, an unchanged copy of the locked limits; hutquad.toml, the project's cells,
  benches and block-budget rows; pending, the open items.
