Crossings of the ranges
=======================

The sign-off corners pair slow transistors with low supply and worst-case passives, and fast transistors with high supply and best-case passives. The specification's ranges also allow the crossings below, and each block's shortest bench is run once at each of them, outside CI. Every figure in this page comes from ``signoff sim`` of the configuration ``runs/crossings.toml``, which includes the sign-off configuration and adds the crossing corners. The table of netlists below says which blocks each bench simulated from their schematics, with junction areas and estimated wire loads, and the rest come from their extracted layout. The runs below were made by ``runs/crossings.py``, which ``make crossings`` calls, on commit c8255b4.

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
     - Schematic of hq_tg, hq_bias, hq_clkgen
   * - startup
     - whole filter
     - Schematic of hq_tg, hq_bias, hq_clkgen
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
     - 0.0329207
     - 0.139361
     - 0.03706
     - 0.0837115
     - 0.0172414
     - 0.094984
   * - step
     - step_err
     - specification
     - at most 1 %
     - 0.0329207
     - 0.139361
     - 0.03706
     - 0.0837115
     - 0.0172414
     - 0.094984
   * - step
     - f0
     - specification
     - at least 485, at most 515 kHz
     - 499.762
     - 499.881
     - 499.685
     - 499.837
     - 499.818
     - 499.916
   * - step
     - power
     - specification, holds at tt only
     - at most 2.5 mW
     - 1.20237
     - 1.2702
     - 1.21423
     - 1.22639
     - 1.61109
     - 1.62063
   * - startup
     - startup
     - specification
     - at most 20 mV
     - 3.81178
     - 8.41575
     - 4.06986
     - 6.55244
     - 2.61235
     - 10.027
   * - loop
     - ota_pm
     - specification
     - at least 60 deg
     - 87.1916
     - 83.0989
     - 87.3284
     - 85.9628
     - 80.7178
     - 81.2557
   * - loop
     - boost_pm
     - project
     - at least 60 deg
     - 69.7928
     - 74.9687
     - 70.2692
     - 73.1163
     - 66.6514
     - 71.9147
   * - loop
     - bias_pm
     - project
     - at least 60 deg
     - 79.0798
     - 78.9209
     - 80.5408
     - 77.7139
     - 82.4834
     - 87.0186
   * - ota
     - ota_gain
     - specification, holds at ss_hot only
     - at least 55 dB
     - 77.229
     - 68.1804
     - 77.2972
     - 72.0481
     - 82.325
     - 71.774
   * - ota
     - ota_headroom_vcm
     - project
     - at least 50 mV
     - 105.2
     - 25.01 (missed on the schematic)
     - 68.84
     - 16.67 (missed on the schematic)
     - 124.3
     - 74.33
   * - ota
     - ota_headroom_swing
     - project
     - at least 20 mV
     - 25.59
     - -12.56 (missed on the schematic)
     - 56.52
     - -5.467 (missed on the schematic)
     - 121.7
     - 58.92
   * - clk
     - clk_nonoverlap_min
     - project
     - at least 1 ns
     - 2.161
     - 1.636
     - 2.0318
     - 2.076
     - 1.4497
     - 1.5332
   * - clk
     - clk_nonoverlap_max
     - project
     - at most 3 ns
     - 2.434
     - 1.9692
     - 2.2441
     - 2.346
     - 1.6925
     - 1.814
   * - clk
     - clk_early_min
     - project
     - at least 0.3 ns
     - 0.558
     - 0.5419
     - 0.48
     - 0.5318
     - 0.595
     - 0.617
   * - clk
     - clk_early_max
     - project
     - at most 1 ns
     - 0.615
     - 0.569
     - 0.526
     - 0.5632
     - 0.6433
     - 0.6556
   * - clk
     - smp_lead
     - project
     - at least 3 ns
     - 5.226
     - 4.615
     - 4.636
     - 4.6647
     - 4.523
     - 5.015
   * - clk
     - smp_after_p1
     - project
     - at least 0 ns
     - 0.605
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
     - 43.89
     - 45.184
     - 44.365
     - 44.351
     - 44.8816
     - 45.0519
   * - clk
     - clk_edge
     - project
     - at most 0.6 ns
     - 0.482942
     - 0.420517
     - 0.482572
     - 0.546029
     - 0.260239
     - 0.331923
   * - clk
     - clk_skew
     - project
     - at most 0.2 ns
     - 0.1392
     - 0.097
     - 0.14
     - 0.1211
     - 0.0565
     - 0.08
   * - clk
     - clk_idle
     - project
     - at most 1 uA
     - 0.000787931
     - 0.754292
     - 0.000785852
     - 0.0744373
     - 0.0217888
     - 0.820024
   * - clk
     - clk_idle_ff_hot
     - project, holds at ff_cold only
     - at most 1 uA
     - 0.0850183
     - 0.754292
     - 0.0850165
     - 0.0850165
     - 0.820024
     - 0.820024
   * - clk
     - clk_usable_20mhz
     - project, stretch
     - at least 18 ns
     - 19.8932
     - 21.1864
     - 20.3661
     - 20.3529
     - 20.8878
     - 21.065
   * - sw
     - sw_ron
     - project
     - at most 2000 ohm
     - 1091.88
     - 330.666
     - 1091.88
     - 612.975
     - 198.852
     - 226.345
   * - sw
     - sw_nsw_ron
     - project
     - at most 1000 ohm
     - 311.822
     - 310.987
     - 311.822
     - 404.746
     - 136.387
     - 215.489
   * - bias
     - bias_p_vds
     - project
     - at least 0.15 V
     - 0.214019
     - 0.188813
     - 0.176715
     - 0.182804
     - 0.230095
     - 0.237573
   * - bias
     - bias_n_vds
     - project
     - at least 0.15 V
     - 0.201704
     - 0.185071
     - 0.170248
     - 0.177026
     - 0.223699
     - 0.230032
   * - bias
     - bias_idle
     - project
     - at most 1 uA
     - 6.8325e-05
     - 0.449788
     - 6.83257e-05
     - 0.0616682
     - 0.00123261
     - 0.483809
   * - bias
     - bias_p_vds_max
     - project
     - at most 0.3 V
     - 0.214019
     - 0.188813
     - 0.176715
     - 0.182804
     - 0.230095
     - 0.237573
   * - bias
     - bias_n_vds_max
     - project
     - at most 0.3 V
     - 0.201704
     - 0.185071
     - 0.170248
     - 0.177026
     - 0.223699
     - 0.230032

Misses and failed runs
----------------------

- fast_hot_low, row ota_headroom_vcm (ota bench): 25.01 mV against at least 50 mV, missed on the schematic, at ff_cold temp=125.0 vdd=1.08.
- ss_bcs_hot, row ota_headroom_vcm (ota bench): 16.67 mV against at least 50 mV, missed on the schematic, at ss_bcs_hot.
- fast_hot_low, row ota_headroom_swing (ota bench): -12.56 mV against at least 20 mV, missed on the schematic, at ff_cold temp=125.0 vdd=1.08.
- ss_bcs_hot, row ota_headroom_swing (ota bench): -5.467 mV against at least 20 mV, missed on the schematic, at ss_bcs_hot.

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
     - 3.7
   * - fast_hot_low
     - step
     - ``signoff sim runs/crossings.toml step --corner ff_cold --samples 0 -j 1 --out build/crossings/fast_hot_low/step --at vdd=1.08 --at temp=125 --at fclk=10e6 --at vicm=0 --at vstart=0 --at vstep=0.3``
     - 0
     - 3.7
   * - ss_bcs_cold
     - step
     - ``signoff sim runs/crossings.toml step --corner ss_bcs_cold --samples 0 -j 1 --out build/crossings/ss_bcs_cold/step --at fclk=10e6 --at vicm=0 --at vstart=0 --at vstep=0.3``
     - 0
     - 3.3
   * - ss_bcs_hot
     - step
     - ``signoff sim runs/crossings.toml step --corner ss_bcs_hot --samples 0 -j 1 --out build/crossings/ss_bcs_hot/step --at fclk=10e6 --at vicm=0 --at vstart=0 --at vstep=0.3``
     - 0
     - 3.2
   * - ff_wcs_cold
     - step
     - ``signoff sim runs/crossings.toml step --corner ff_wcs_cold --samples 0 -j 1 --out build/crossings/ff_wcs_cold/step --at fclk=10e6 --at vicm=0 --at vstart=0 --at vstep=0.3``
     - 0
     - 4.0
   * - ff_wcs_hot
     - step
     - ``signoff sim runs/crossings.toml step --corner ff_wcs_hot --samples 0 -j 1 --out build/crossings/ff_wcs_hot/step --at fclk=10e6 --at vicm=0 --at vstart=0 --at vstep=0.3``
     - 0
     - 3.8
   * - slow_cold
     - startup
     - ``signoff sim runs/crossings.toml startup --corner ss_cold --samples 0 -j 1 --out build/crossings/slow_cold/startup``
     - 0
     - 2.5
   * - fast_hot_low
     - startup
     - ``signoff sim runs/crossings.toml startup --corner ff_cold --samples 0 -j 1 --out build/crossings/fast_hot_low/startup --at vdd=1.08 --at temp=125``
     - 0
     - 2.3
   * - ss_bcs_cold
     - startup
     - ``signoff sim runs/crossings.toml startup --corner ss_bcs_cold --samples 0 -j 1 --out build/crossings/ss_bcs_cold/startup``
     - 0
     - 2.2
   * - ss_bcs_hot
     - startup
     - ``signoff sim runs/crossings.toml startup --corner ss_bcs_hot --samples 0 -j 1 --out build/crossings/ss_bcs_hot/startup``
     - 0
     - 2.2
   * - ff_wcs_cold
     - startup
     - ``signoff sim runs/crossings.toml startup --corner ff_wcs_cold --samples 0 -j 1 --out build/crossings/ff_wcs_cold/startup``
     - 0
     - 2.4
   * - ff_wcs_hot
     - startup
     - ``signoff sim runs/crossings.toml startup --corner ff_wcs_hot --samples 0 -j 1 --out build/crossings/ff_wcs_hot/startup``
     - 0
     - 2.2
   * - slow_cold
     - loop
     - ``signoff sim runs/crossings.toml loop --corner ss_cold --samples 0 -j 1 --out build/crossings/slow_cold/loop``
     - 0
     - 4.1
   * - fast_hot_low
     - loop
     - ``signoff sim runs/crossings.toml loop --corner ff_cold --samples 0 -j 1 --out build/crossings/fast_hot_low/loop --at vdd=1.08 --at temp=125``
     - 0
     - 1.7
   * - ss_bcs_cold
     - loop
     - ``signoff sim runs/crossings.toml loop --corner ss_bcs_cold --samples 0 -j 1 --out build/crossings/ss_bcs_cold/loop``
     - 0
     - 4.6
   * - ss_bcs_hot
     - loop
     - ``signoff sim runs/crossings.toml loop --corner ss_bcs_hot --samples 0 -j 1 --out build/crossings/ss_bcs_hot/loop``
     - 0
     - 1.7
   * - ff_wcs_cold
     - loop
     - ``signoff sim runs/crossings.toml loop --corner ff_wcs_cold --samples 0 -j 1 --out build/crossings/ff_wcs_cold/loop``
     - 0
     - 1.8
   * - ff_wcs_hot
     - loop
     - ``signoff sim runs/crossings.toml loop --corner ff_wcs_hot --samples 0 -j 1 --out build/crossings/ff_wcs_hot/loop``
     - 0
     - 1.8
   * - slow_cold
     - ota
     - ``signoff sim runs/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/slow_cold/ota``
     - 0
     - 0.9
   * - fast_hot_low
     - ota
     - ``signoff sim runs/crossings.toml ota --corner ff_cold --samples 0 -j 1 --out build/crossings/fast_hot_low/ota --at vdd=1.08 --at temp=125``
     - 1
     - 0.4
   * - ss_bcs_cold
     - ota
     - ``signoff sim runs/crossings.toml ota --corner ss_bcs_cold --samples 0 -j 1 --out build/crossings/ss_bcs_cold/ota``
     - 0
     - 0.8
   * - ss_bcs_hot
     - ota
     - ``signoff sim runs/crossings.toml ota --corner ss_bcs_hot --samples 0 -j 1 --out build/crossings/ss_bcs_hot/ota``
     - 1
     - 0.4
   * - ff_wcs_cold
     - ota
     - ``signoff sim runs/crossings.toml ota --corner ff_wcs_cold --samples 0 -j 1 --out build/crossings/ff_wcs_cold/ota``
     - 0
     - 0.6
   * - ff_wcs_hot
     - ota
     - ``signoff sim runs/crossings.toml ota --corner ff_wcs_hot --samples 0 -j 1 --out build/crossings/ff_wcs_hot/ota``
     - 0
     - 0.4
   * - slow_cold
     - clk
     - ``signoff sim runs/crossings.toml clk --corner ss_cold --samples 0 -j 1 --out build/crossings/slow_cold/clk``
     - 0
     - 1.9
   * - fast_hot_low
     - clk
     - ``signoff sim runs/crossings.toml clk --corner ff_cold --samples 0 -j 1 --out build/crossings/fast_hot_low/clk --at vdd=1.08 --at temp=125``
     - 0
     - 0.8
   * - ss_bcs_cold
     - clk
     - ``signoff sim runs/crossings.toml clk --corner ss_bcs_cold --samples 0 -j 1 --out build/crossings/ss_bcs_cold/clk``
     - 0
     - 1.9
   * - ss_bcs_hot
     - clk
     - ``signoff sim runs/crossings.toml clk --corner ss_bcs_hot --samples 0 -j 1 --out build/crossings/ss_bcs_hot/clk``
     - 0
     - 1.7
   * - ff_wcs_cold
     - clk
     - ``signoff sim runs/crossings.toml clk --corner ff_wcs_cold --samples 0 -j 1 --out build/crossings/ff_wcs_cold/clk``
     - 0
     - 2.0
   * - ff_wcs_hot
     - clk
     - ``signoff sim runs/crossings.toml clk --corner ff_wcs_hot --samples 0 -j 1 --out build/crossings/ff_wcs_hot/clk``
     - 0
     - 1.8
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
     - 0.1
   * - fast_hot_low
     - bias
     - ``signoff sim runs/crossings.toml bias --corner ff_cold --samples 0 -j 1 --out build/crossings/fast_hot_low/bias --at vdd=1.08 --at temp=125``
     - 0
     - 0.1
   * - ss_bcs_cold
     - bias
     - ``signoff sim runs/crossings.toml bias --corner ss_bcs_cold --samples 0 -j 1 --out build/crossings/ss_bcs_cold/bias``
     - 0
     - 0.1
   * - ss_bcs_hot
     - bias
     - ``signoff sim runs/crossings.toml bias --corner ss_bcs_hot --samples 0 -j 1 --out build/crossings/ss_bcs_hot/bias``
     - 0
     - 0.1
   * - ff_wcs_cold
     - bias
     - ``signoff sim runs/crossings.toml bias --corner ff_wcs_cold --samples 0 -j 1 --out build/crossings/ff_wcs_cold/bias``
     - 0
     - 0.1
   * - ff_wcs_hot
     - bias
     - ``signoff sim runs/crossings.toml bias --corner ff_wcs_hot --samples 0 -j 1 --out build/crossings/ff_wcs_hot/bias``
     - 0
     - 0.1
