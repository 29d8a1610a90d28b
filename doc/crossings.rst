Crossings of the ranges
=======================

The sign-off corners pair slow transistors with low supply and worst-case passives, and fast transistors with high supply and best-case passives. The specification's ranges also allow the crossings below, and each block's shortest bench is run once at each of them, outside CI. Every figure in this page comes from ``signoff sim`` of the configuration ``runs/crossings.toml``, which includes the sign-off configuration and adds the crossing corners. The table of netlists below says which blocks each bench simulated from their schematics, with junction areas and estimated wire loads, and the rest come from their extracted layout. The runs below were made by ``runs/crossings.py``, which ``make crossings`` calls, on commit 7b280d6 with local changes.

.. list-table::
   :header-rows: 1

   * - crossing
     - process, supply, temperature, passives
     - corner and settings
   * - slow_cold
     - ss, 1.08 V, -40 C, wcs passives (the sign-off corner)
     - ``ss_cold``
   * - fast_hot_low
     - ff, 1.08 V, 125 C, bcs passives
     - ``ff_cold`` ``--at vdd=1.08`` ``--at temp=125``
   * - ss_bcs_cold
     - ss, 1.08 V, -40 C, bcs passives
     - ``ss_bcs_cold``
   * - ss_bcs_hot
     - ss, 1.08 V, 125 C, bcs passives
     - ``ss_bcs_hot``
   * - ff_wcs_cold
     - ff, 1.32 V, -40 C, wcs passives
     - ``ff_wcs_cold``
   * - ff_wcs_hot
     - ff, 1.32 V, 125 C, wcs passives
     - ``ff_wcs_hot``

.. list-table::
   :header-rows: 1

   * - bench
     - block
     - netlists
   * - step
     - whole filter
     - Schematic of hq_tg, hq_bias, hq_clkgen, hq_nsw
   * - startup
     - whole filter
     - Schematic of hq_bias, hq_clkgen, hq_tg, hq_nsw
   * - loop
     - OTA core
     - Schematic of hq_tg, hq_nsw, hq_bias
   * - ota
     - OTA core
     - Schematic of hq_tg, hq_nsw, hq_bias
   * - clk
     - clock generator
     - Schematic of hq_clkgen
   * - sw
     - switches
     - Schematic of hq_tg, hq_nsw
   * - bias
     - bias generator
     - Schematic of hq_bias

Results
-------

Each figure is the worst of its run. A row that the configuration restricts to named corners is judged here as well and is marked in the source column. The step runs once for each crossing, the 0.3 V step at 10 MHz with the input common mode at VCM, so its 20 MHz, input common-mode and full-scale rows are not run. Mismatch rows are left out (``--samples 0``). The run that made a figure is the one of its bench and crossing in the list of runs below.

.. list-table::
   :header-rows: 1

   * - bench
     - row
     - source
     - limit
     - slow_cold
     - fast_hot_low
     - ss_bcs_cold
     - ss_bcs_hot
     - ff_wcs_cold
     - ff_wcs_hot
   * - step
     - step_err_tt
     - specification, holds at tt only
     - at most 0.5 %
     - 0.0615637
     - 0.0840005
     - 0.04989
     - 0.0618866
     - 0.0446594
     - 0.0835344
   * - step
     - step_err
     - specification
     - at most 1 %
     - 0.0615637
     - 0.0840005
     - 0.04989
     - 0.0618866
     - 0.0446594
     - 0.0835344
   * - step
     - f0
     - specification
     - at least 485, at most 515 kHz
     - 499.43
     - 500.016
     - 499.463
     - 499.866
     - 499.594
     - 499.865
   * - step
     - power
     - specification, holds at tt only
     - at most 2.5 mW
     - 1.23236
     - 1.32343
     - 1.25011
     - 1.27016
     - 1.6569
     - 1.68971
   * - startup
     - startup
     - specification
     - at most 20 mV
     - 2.35829
     - 10.8104
     - 1.8663
     - 4.71138
     - not run
     - 14.4357
   * - loop
     - ota_pm
     - specification
     - at least 60 deg
     - 88.8568
     - 81.9901
     - 87.3093
     - 85.4071
     - 78.8869
     - 79.6969
   * - loop
     - boost_pm
     - project
     - at least 60 deg
     - 64.2133
     - 73.3398
     - 64.7202
     - 68.3933
     - 62.7334
     - 69.8136
   * - ota
     - ota_gain
     - specification, holds at ss_hot only
     - at least 55 dB
     - 76.3796
     - 69.8395
     - 76.5718
     - 71.6701
     - 81.7313
     - 73.4289
   * - ota
     - ota_headroom_vcm
     - project
     - at least 50 mV
     - 106.9
     - 25.28 (missed on the schematic)
     - 69.15
     - 17.01 (missed on the schematic)
     - 124.6
     - 71.54
   * - ota
     - ota_headroom_swing
     - project
     - at least 20 mV
     - 22.21
     - -9.431 (missed on the schematic)
     - 56.82
     - -5.622 (missed on the schematic)
     - 122.1
     - 64.99
   * - clk
     - clk_nonoverlap_min
     - project
     - at least 1 ns
     - 2.161
     - 1.636
     - 2.0318
     - 2.0759
     - 1.4497
     - 1.5332
   * - clk
     - clk_nonoverlap_max
     - project
     - at most 3 ns
     - 2.4335
     - 1.9692
     - 2.2441
     - 2.346
     - 1.6925
     - 1.814
   * - clk
     - clk_early_min
     - project
     - at least 0.3 ns
     - 0.5579
     - 0.5419
     - 0.48
     - 0.5318
     - 0.595
     - 0.617
   * - clk
     - clk_early_max
     - project
     - at most 1 ns
     - 0.616
     - 0.569
     - 0.526
     - 0.5633
     - 0.6433
     - 0.6556
   * - clk
     - smp_lead
     - project
     - at least 3 ns
     - 5.225
     - 4.615
     - 4.636
     - 4.6647
     - 4.523
     - 5.015
   * - clk
     - smp_after_p1
     - project
     - at least 0 ns
     - 0.6049
     - 0.434
     - 0.605
     - 0.631
     - 0.269
     - 0.312
   * - clk
     - clk_early_rise
     - project
     - at least 0 ns
     - 1.605
     - 1.087
     - 1.553
     - 1.549
     - 0.845
     - 0.8959
   * - clk
     - clk_usable
     - project
     - at least 41 ns
     - 43.889
     - 45.184
     - 44.365
     - 44.351
     - 44.8816
     - 45.0519
   * - clk
     - clk_edge
     - project
     - at most 0.6 ns
     - 0.483031
     - 0.420517
     - 0.482572
     - 0.546029
     - 0.260239
     - 0.331923
   * - clk
     - clk_skew
     - project
     - at most 0.2 ns
     - 0.1393
     - 0.097
     - 0.14
     - 0.1211
     - 0.0565
     - 0.08
   * - clk
     - clk_idle
     - project
     - at most 1 uA
     - 0.000737074
     - 0.75424
     - 0.000734995
     - 0.074388
     - 0.0216891
     - 0.819962
   * - clk
     - clk_idle_ff_hot
     - project, holds at ff_cold only
     - at most 1 uA
     - 0.084956
     - 0.75424
     - 0.0849542
     - 0.0849542
     - 0.819962
     - 0.819962
   * - clk
     - clk_usable_20mhz
     - project, stretch
     - at least 18 ns
     - 19.8905
     - 21.1864
     - 20.3661
     - 20.3529
     - 20.888
     - 21.0646
   * - sw
     - sw_ron
     - project
     - at most 2000 ohm
     - 1091.89
     - 330.666
     - 1091.89
     - 612.976
     - 198.852
     - 226.345
   * - sw
     - sw_nsw_ron
     - project
     - at most 1000 ohm
     - 311.822
     - 310.987
     - 311.822
     - 404.747
     - 136.387
     - 215.489
   * - bias
     - bias_p_vds
     - project
     - at least 0.15 V
     - 0.213995
     - 0.188737
     - 0.176691
     - 0.182764
     - 0.230078
     - 0.237508
   * - bias
     - bias_n_vds
     - project
     - at least 0.15 V
     - 0.201292
     - 0.18225
     - 0.169895
     - 0.176299
     - 0.223443
     - 0.226191
   * - bias
     - bias_idle
     - project
     - at most 1 uA
     - 9.35691e-05
     - 1.79522 (missed on the schematic)
     - 9.3567e-05
     - 0.247185
     - 0.00313631
     - 1.95322 (missed on the schematic)
   * - bias
     - bias_p_vds_max
     - project
     - at most 0.3 V
     - 0.213995
     - 0.188737
     - 0.176691
     - 0.182764
     - 0.230078
     - 0.237508
   * - bias
     - bias_n_vds_max
     - project
     - at most 0.3 V
     - 0.201292
     - 0.18225
     - 0.169895
     - 0.176299
     - 0.223443
     - 0.226191

Misses and failed runs
----------------------

- fast_hot_low, row ota_headroom_vcm (ota bench): 25.28 mV against at least 50 mV, missed on the schematic, at ff_cold temp=125.0 vdd=1.08.
- ss_bcs_hot, row ota_headroom_vcm (ota bench): 17.01 mV against at least 50 mV, missed on the schematic, at ss_bcs_hot.
- fast_hot_low, row ota_headroom_swing (ota bench): -9.431 mV against at least 20 mV, missed on the schematic, at ff_cold temp=125.0 vdd=1.08.
- ss_bcs_hot, row ota_headroom_swing (ota bench): -5.622 mV against at least 20 mV, missed on the schematic, at ss_bcs_hot.
- fast_hot_low, row bias_idle (bias bench): 1.79522 uA against at most 1 uA, missed on the schematic, at ff_cold temp=125.0 vdd=1.08.
- ff_wcs_hot, row bias_idle (bias bench): 1.95322 uA against at most 1 uA, missed on the schematic, at ff_wcs_hot.
- ff_wcs_cold, startup: row startup, not measured: cm_err_mv is 0.57053 against at most 20 mV, so it seems not to be printed in mV; if it is right, give the [[bench]] as_printed = ["cm_err_mv"]
- ff_wcs_cold, startup: signoff sim exited with 1: startup ff_wcs_cold: pd_fall=1.201e-06, pd_fall_cycles=12.01, rst_fall=2.0008e-06, rst_fall_cycles=20.008, cm_err_mv=0.1957..0.57053 | row startup, not measured: cm_err_mv is 0.57053 against at most 20 mV, so it seems not to be printed in mV; if it is right, give the [[bench]] as_printed = ["cm_err_mv"] | Not a sign-off. Schematic of hq_bias, hq_clkgen, hq_tg, hq_nsw; runs in build/crossings/ff_wcs_cold/startup/spec
- ff_wcs_cold, startup: no row was judged

Runs
----

Each run wrote its deck, log and figures under ``build/crossings/CROSSING/BENCH/``.

.. list-table::
   :header-rows: 1

   * - crossing
     - bench
     - command
     - exit
     - minutes
   * - slow_cold
     - step
     - ``signoff sim runs/crossings.toml step --corner ss_cold --samples 0 -j 1 --out build/crossings/slow_cold/step --at fclk=10e6 --at vicm=0 --at vstart=0 --at vstep=0.3``
     - 0
     - 8.2
   * - fast_hot_low
     - step
     - ``signoff sim runs/crossings.toml step --corner ff_cold --samples 0 -j 1 --out build/crossings/fast_hot_low/step --at vdd=1.08 --at temp=125 --at fclk=10e6 --at vicm=0 --at vstart=0 --at vstep=0.3``
     - 0
     - 7.9
   * - ss_bcs_cold
     - step
     - ``signoff sim runs/crossings.toml step --corner ss_bcs_cold --samples 0 -j 1 --out build/crossings/ss_bcs_cold/step --at fclk=10e6 --at vicm=0 --at vstart=0 --at vstep=0.3``
     - 0
     - 8.1
   * - ss_bcs_hot
     - step
     - ``signoff sim runs/crossings.toml step --corner ss_bcs_hot --samples 0 -j 1 --out build/crossings/ss_bcs_hot/step --at fclk=10e6 --at vicm=0 --at vstart=0 --at vstep=0.3``
     - 0
     - 8.2
   * - ff_wcs_cold
     - step
     - ``signoff sim runs/crossings.toml step --corner ff_wcs_cold --samples 0 -j 1 --out build/crossings/ff_wcs_cold/step --at fclk=10e6 --at vicm=0 --at vstart=0 --at vstep=0.3``
     - 0
     - 9.2
   * - ff_wcs_hot
     - step
     - ``signoff sim runs/crossings.toml step --corner ff_wcs_hot --samples 0 -j 1 --out build/crossings/ff_wcs_hot/step --at fclk=10e6 --at vicm=0 --at vstart=0 --at vstep=0.3``
     - 0
     - 8.6
   * - slow_cold
     - startup
     - ``signoff sim runs/crossings.toml startup --corner ss_cold --samples 0 -j 1 --out build/crossings/slow_cold/startup``
     - 0
     - 5.4
   * - fast_hot_low
     - startup
     - ``signoff sim runs/crossings.toml startup --corner ff_cold --samples 0 -j 1 --out build/crossings/fast_hot_low/startup --at vdd=1.08 --at temp=125``
     - 0
     - 5.2
   * - ss_bcs_cold
     - startup
     - ``signoff sim runs/crossings.toml startup --corner ss_bcs_cold --samples 0 -j 1 --out build/crossings/ss_bcs_cold/startup``
     - 0
     - 4.9
   * - ss_bcs_hot
     - startup
     - ``signoff sim runs/crossings.toml startup --corner ss_bcs_hot --samples 0 -j 1 --out build/crossings/ss_bcs_hot/startup``
     - 0
     - 4.5
   * - ff_wcs_cold
     - startup
     - ``signoff sim runs/crossings.toml startup --corner ff_wcs_cold --samples 0 -j 1 --out build/crossings/ff_wcs_cold/startup``
     - 1
     - 5.4
   * - ff_wcs_hot
     - startup
     - ``signoff sim runs/crossings.toml startup --corner ff_wcs_hot --samples 0 -j 1 --out build/crossings/ff_wcs_hot/startup``
     - 0
     - 4.9
   * - slow_cold
     - loop
     - ``signoff sim runs/crossings.toml loop --corner ss_cold --samples 0 -j 1 --out build/crossings/slow_cold/loop``
     - 0
     - 4.1
   * - fast_hot_low
     - loop
     - ``signoff sim runs/crossings.toml loop --corner ff_cold --samples 0 -j 1 --out build/crossings/fast_hot_low/loop --at vdd=1.08 --at temp=125``
     - 0
     - 4.4
   * - ss_bcs_cold
     - loop
     - ``signoff sim runs/crossings.toml loop --corner ss_bcs_cold --samples 0 -j 1 --out build/crossings/ss_bcs_cold/loop``
     - 0
     - 4.2
   * - ss_bcs_hot
     - loop
     - ``signoff sim runs/crossings.toml loop --corner ss_bcs_hot --samples 0 -j 1 --out build/crossings/ss_bcs_hot/loop``
     - 0
     - 10.0
   * - ff_wcs_cold
     - loop
     - ``signoff sim runs/crossings.toml loop --corner ff_wcs_cold --samples 0 -j 1 --out build/crossings/ff_wcs_cold/loop``
     - 0
     - 4.7
   * - ff_wcs_hot
     - loop
     - ``signoff sim runs/crossings.toml loop --corner ff_wcs_hot --samples 0 -j 1 --out build/crossings/ff_wcs_hot/loop``
     - 0
     - 4.8
   * - slow_cold
     - ota
     - ``signoff sim runs/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/slow_cold/ota``
     - 0
     - 1.2
   * - fast_hot_low
     - ota
     - ``signoff sim runs/crossings.toml ota --corner ff_cold --samples 0 -j 1 --out build/crossings/fast_hot_low/ota --at vdd=1.08 --at temp=125``
     - 1
     - 1.1
   * - ss_bcs_cold
     - ota
     - ``signoff sim runs/crossings.toml ota --corner ss_bcs_cold --samples 0 -j 1 --out build/crossings/ss_bcs_cold/ota``
     - 0
     - 1.3
   * - ss_bcs_hot
     - ota
     - ``signoff sim runs/crossings.toml ota --corner ss_bcs_hot --samples 0 -j 1 --out build/crossings/ss_bcs_hot/ota``
     - 1
     - 1.1
   * - ff_wcs_cold
     - ota
     - ``signoff sim runs/crossings.toml ota --corner ff_wcs_cold --samples 0 -j 1 --out build/crossings/ff_wcs_cold/ota``
     - 0
     - 1.3
   * - ff_wcs_hot
     - ota
     - ``signoff sim runs/crossings.toml ota --corner ff_wcs_hot --samples 0 -j 1 --out build/crossings/ff_wcs_hot/ota``
     - 0
     - 1.6
   * - slow_cold
     - clk
     - ``signoff sim runs/crossings.toml clk --corner ss_cold --samples 0 -j 1 --out build/crossings/slow_cold/clk``
     - 0
     - 1.3
   * - fast_hot_low
     - clk
     - ``signoff sim runs/crossings.toml clk --corner ff_cold --samples 0 -j 1 --out build/crossings/fast_hot_low/clk --at vdd=1.08 --at temp=125``
     - 0
     - 0.7
   * - ss_bcs_cold
     - clk
     - ``signoff sim runs/crossings.toml clk --corner ss_bcs_cold --samples 0 -j 1 --out build/crossings/ss_bcs_cold/clk``
     - 0
     - 1.3
   * - ss_bcs_hot
     - clk
     - ``signoff sim runs/crossings.toml clk --corner ss_bcs_hot --samples 0 -j 1 --out build/crossings/ss_bcs_hot/clk``
     - 0
     - 1.4
   * - ff_wcs_cold
     - clk
     - ``signoff sim runs/crossings.toml clk --corner ff_wcs_cold --samples 0 -j 1 --out build/crossings/ff_wcs_cold/clk``
     - 0
     - 1.4
   * - ff_wcs_hot
     - clk
     - ``signoff sim runs/crossings.toml clk --corner ff_wcs_hot --samples 0 -j 1 --out build/crossings/ff_wcs_hot/clk``
     - 0
     - 1.3
   * - slow_cold
     - sw
     - ``signoff sim runs/crossings.toml sw --corner ss_cold --samples 0 -j 1 --out build/crossings/slow_cold/sw``
     - 0
     - 0.0
   * - fast_hot_low
     - sw
     - ``signoff sim runs/crossings.toml sw --corner ff_cold --samples 0 -j 1 --out build/crossings/fast_hot_low/sw --at vdd=1.08 --at temp=125``
     - 0
     - 0.0
   * - ss_bcs_cold
     - sw
     - ``signoff sim runs/crossings.toml sw --corner ss_bcs_cold --samples 0 -j 1 --out build/crossings/ss_bcs_cold/sw``
     - 0
     - 0.0
   * - ss_bcs_hot
     - sw
     - ``signoff sim runs/crossings.toml sw --corner ss_bcs_hot --samples 0 -j 1 --out build/crossings/ss_bcs_hot/sw``
     - 0
     - 0.0
   * - ff_wcs_cold
     - sw
     - ``signoff sim runs/crossings.toml sw --corner ff_wcs_cold --samples 0 -j 1 --out build/crossings/ff_wcs_cold/sw``
     - 0
     - 0.0
   * - ff_wcs_hot
     - sw
     - ``signoff sim runs/crossings.toml sw --corner ff_wcs_hot --samples 0 -j 1 --out build/crossings/ff_wcs_hot/sw``
     - 0
     - 0.0
   * - slow_cold
     - bias
     - ``signoff sim runs/crossings.toml bias --corner ss_cold --samples 0 -j 1 --out build/crossings/slow_cold/bias``
     - 0
     - 0.0
   * - fast_hot_low
     - bias
     - ``signoff sim runs/crossings.toml bias --corner ff_cold --samples 0 -j 1 --out build/crossings/fast_hot_low/bias --at vdd=1.08 --at temp=125``
     - 1
     - 0.0
   * - ss_bcs_cold
     - bias
     - ``signoff sim runs/crossings.toml bias --corner ss_bcs_cold --samples 0 -j 1 --out build/crossings/ss_bcs_cold/bias``
     - 0
     - 0.0
   * - ss_bcs_hot
     - bias
     - ``signoff sim runs/crossings.toml bias --corner ss_bcs_hot --samples 0 -j 1 --out build/crossings/ss_bcs_hot/bias``
     - 0
     - 0.0
   * - ff_wcs_cold
     - bias
     - ``signoff sim runs/crossings.toml bias --corner ff_wcs_cold --samples 0 -j 1 --out build/crossings/ff_wcs_cold/bias``
     - 0
     - 0.0
   * - ff_wcs_hot
     - bias
     - ``signoff sim runs/crossings.toml bias --corner ff_wcs_hot --samples 0 -j 1 --out build/crossings/ff_wcs_hot/bias``
     - 1
     - 0.0
