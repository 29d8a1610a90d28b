Crossings of the ranges
=======================

The sign-off corners pair slow transistors with low supply and worst-case passives, and fast transistors with high supply and best-case passives. The specification's ranges also allow the crossings below, and each block's shortest bench is run once at each of them, outside CI. Every figure in this page comes from ``signoff sim`` of the configuration ``runs/crossings.toml``, which includes the sign-off configuration and adds the crossing corners. The table of netlists below says which blocks each bench simulated from their schematics, with junction areas and estimated wire loads, and the rest come from their extracted layout. The runs below were made by ``runs/crossings.py``, which ``make crossings`` calls, on commit 68c9319 with local changes.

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
     - Schematic of hq_bias, hq_tg, hq_nsw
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

Each figure is the worst of its run. A row that the configuration restricts to named corners is judged here as well and is marked in the source column. The step runs once for each crossing, at 10 MHz with the input common mode at VCM, so its 20 MHz and input common-mode rows are not run. Mismatch rows are left out (``--samples 0``). The run that made a figure is the one of its bench and crossing in the list of runs below.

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
     - 0.137152
     - 0.379298
     - 0.106086
     - 0.444293
     - 0.0764076
     - 0.208686
   * - step
     - step_err
     - specification
     - at most 1 %
     - 0.137152
     - 0.379298
     - 0.106086
     - 0.444293
     - 0.0764076
     - 0.208686
   * - step
     - f0
     - specification
     - at least 485, at most 515 kHz
     - 499.138
     - 499.996
     - 499.434
     - 499.959
     - 499.582
     - 499.829
   * - step
     - power
     - specification, holds at tt only
     - at most 2.5 mW
     - 1.29156
     - 1.44007
     - 1.32383
     - 1.40101
     - 1.72837
     - 1.77273
   * - startup
     - startup
     - specification
     - at most 20 mV
     - 1.84766
     - 23.2728 (missed on the schematic)
     - 5.29213
     - 36.1783 (missed on the schematic)
     - 1.80221
     - 1.23798
   * - loop
     - ota_pm
     - specification
     - at least 60 deg
     - 92.9252
     - 87.6057
     - 90.5762
     - 88.1679
     - 86.757
     - 86.4515
   * - loop
     - boost_pm
     - project
     - at least 60 deg
     - 65.9379
     - 71.0842
     - 66.4748
     - 71.559
     - 64.8233
     - 68.1376
   * - ota
     - ota_gain
     - specification, holds at ss_hot only
     - at least 55 dB
     - 69.8648
     - 58.8687
     - 67.7095
     - 57.9676
     - 72.8727
     - 64.5405
   * - clk
     - clk_nonoverlap_min
     - project
     - at least 1 ns
     - 2.164
     - 1.637
     - 2.034
     - 2.078
     - 1.4497
     - 1.533
   * - clk
     - clk_nonoverlap_max
     - project
     - at most 3 ns
     - 2.433
     - 1.9701
     - 2.244
     - 2.346
     - 1.6926
     - 1.814
   * - clk
     - clk_early_min
     - project
     - at least 0.3 ns
     - 0.594
     - 0.568
     - 0.511
     - 0.563
     - 0.6216
     - 0.641
   * - clk
     - clk_early_max
     - project
     - at most 1 ns
     - 0.615
     - 0.571
     - 0.526
     - 0.571
     - 0.6432
     - 0.656
   * - clk
     - smp_lead
     - project
     - at least 3 ns
     - 5.193
     - 4.588
     - 4.608
     - 4.6295
     - 4.497
     - 4.993
   * - clk
     - smp_after_p1
     - project
     - at least 0 ns
     - 0.605
     - 0.434
     - 0.6054
     - 0.631
     - 0.2695
     - 0.312
   * - clk
     - clk_early_rise
     - project
     - at least 0 ns
     - 1.568
     - 1.0508
     - 1.523
     - 1.516
     - 0.8105
     - 0.865
   * - clk
     - clk_usable
     - project
     - at least 41 ns
     - 43.854
     - 45.157
     - 44.3344
     - 44.314
     - 44.855
     - 45.0296
   * - clk
     - clk_edge
     - project
     - at most 0.6 ns
     - 0.482797
     - 0.420538
     - 0.482527
     - 0.546016
     - 0.260245
     - 0.331896
   * - clk
     - clk_skew
     - project
     - at most 0.2 ns
     - 0.139
     - 0.097
     - 0.1392
     - 0.121
     - 0.0566
     - 0.0794
   * - clk
     - clk_idle
     - project
     - at most 1 uA
     - 0.000705588
     - 0.728599
     - 0.000703509
     - 0.0727357
     - 0.0209237
     - 0.792281
   * - clk
     - clk_idle_ff_hot
     - project, holds at ff_cold only
     - at most 1 uA
     - 0.0830339
     - 0.728599
     - 0.0830321
     - 0.0830321
     - 0.792281
     - 0.792281
   * - clk
     - clk_usable_20mhz
     - project, stretch
     - at least 18 ns
     - 19.8564
     - 21.1592
     - 20.3355
     - 20.3153
     - 20.8634
     - 21.0435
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
     - 0.200444
     - 0.178031
     - 0.165718
     - 0.172931
     - 0.214617
     - 0.222605
   * - bias
     - bias_n_vds
     - project
     - at least 0.15 V
     - 0.218294
     - 0.229967
     - 0.19105
     - 0.226554
     - 0.241608
     - 0.261345
   * - bias
     - bias_idle
     - project
     - at most 1 uA
     - 2.97065e-05
     - 0.360594
     - 2.97061e-05
     - 0.0430869
     - 0.000898329
     - 0.388247
   * - bias
     - bias_p_vds_max
     - project
     - at most 0.3 V
     - 0.200444
     - 0.178031
     - 0.165718
     - 0.172931
     - 0.214617
     - 0.222605
   * - bias
     - bias_n_vds_max
     - project
     - at most 0.3 V
     - 0.218294
     - 0.229967
     - 0.19105
     - 0.226554
     - 0.241608
     - 0.261345

Misses and failed runs
----------------------

- fast_hot_low, row startup (startup bench): 23.2728 mV against at most 20 mV, missed on the schematic, at ff_cold temp=125.0 vdd=1.08; 2 values from 23.234 to 23.273, 2 outside.
- ss_bcs_hot, row startup (startup bench): 36.1783 mV against at most 20 mV, missed on the schematic, at ss_bcs_hot; 2 values from 35.231 to 36.178, 2 outside.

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
     - ``signoff sim runs/crossings.toml step --corner ss_cold --samples 0 -j 1 --out build/crossings/slow_cold/step --at fclk=10e6 --at vicm=0``
     - 0
     - 6.3
   * - fast_hot_low
     - step
     - ``signoff sim runs/crossings.toml step --corner ff_cold --samples 0 -j 1 --out build/crossings/fast_hot_low/step --at vdd=1.08 --at temp=125 --at fclk=10e6 --at vicm=0``
     - 0
     - 6.5
   * - ss_bcs_cold
     - step
     - ``signoff sim runs/crossings.toml step --corner ss_bcs_cold --samples 0 -j 1 --out build/crossings/ss_bcs_cold/step --at fclk=10e6 --at vicm=0``
     - 0
     - 6.2
   * - ss_bcs_hot
     - step
     - ``signoff sim runs/crossings.toml step --corner ss_bcs_hot --samples 0 -j 1 --out build/crossings/ss_bcs_hot/step --at fclk=10e6 --at vicm=0``
     - 0
     - 6.3
   * - ff_wcs_cold
     - step
     - ``signoff sim runs/crossings.toml step --corner ff_wcs_cold --samples 0 -j 1 --out build/crossings/ff_wcs_cold/step --at fclk=10e6 --at vicm=0``
     - 0
     - 5.2
   * - ff_wcs_hot
     - step
     - ``signoff sim runs/crossings.toml step --corner ff_wcs_hot --samples 0 -j 1 --out build/crossings/ff_wcs_hot/step --at fclk=10e6 --at vicm=0``
     - 0
     - 4.9
   * - slow_cold
     - startup
     - ``signoff sim runs/crossings.toml startup --corner ss_cold --samples 0 -j 1 --out build/crossings/slow_cold/startup``
     - 0
     - 2.9
   * - fast_hot_low
     - startup
     - ``signoff sim runs/crossings.toml startup --corner ff_cold --samples 0 -j 1 --out build/crossings/fast_hot_low/startup --at vdd=1.08 --at temp=125``
     - 1
     - 2.8
   * - ss_bcs_cold
     - startup
     - ``signoff sim runs/crossings.toml startup --corner ss_bcs_cold --samples 0 -j 1 --out build/crossings/ss_bcs_cold/startup``
     - 0
     - 2.7
   * - ss_bcs_hot
     - startup
     - ``signoff sim runs/crossings.toml startup --corner ss_bcs_hot --samples 0 -j 1 --out build/crossings/ss_bcs_hot/startup``
     - 1
     - 2.5
   * - ff_wcs_cold
     - startup
     - ``signoff sim runs/crossings.toml startup --corner ff_wcs_cold --samples 0 -j 1 --out build/crossings/ff_wcs_cold/startup``
     - 0
     - 2.9
   * - ff_wcs_hot
     - startup
     - ``signoff sim runs/crossings.toml startup --corner ff_wcs_hot --samples 0 -j 1 --out build/crossings/ff_wcs_hot/startup``
     - 0
     - 2.7
   * - slow_cold
     - loop
     - ``signoff sim runs/crossings.toml loop --corner ss_cold --samples 0 -j 1 --out build/crossings/slow_cold/loop``
     - 0
     - 5.1
   * - fast_hot_low
     - loop
     - ``signoff sim runs/crossings.toml loop --corner ff_cold --samples 0 -j 1 --out build/crossings/fast_hot_low/loop --at vdd=1.08 --at temp=125``
     - 0
     - 2.2
   * - ss_bcs_cold
     - loop
     - ``signoff sim runs/crossings.toml loop --corner ss_bcs_cold --samples 0 -j 1 --out build/crossings/ss_bcs_cold/loop``
     - 0
     - 5.3
   * - ss_bcs_hot
     - loop
     - ``signoff sim runs/crossings.toml loop --corner ss_bcs_hot --samples 0 -j 1 --out build/crossings/ss_bcs_hot/loop``
     - 0
     - 5.3
   * - ff_wcs_cold
     - loop
     - ``signoff sim runs/crossings.toml loop --corner ff_wcs_cold --samples 0 -j 1 --out build/crossings/ff_wcs_cold/loop``
     - 0
     - 4.4
   * - ff_wcs_hot
     - loop
     - ``signoff sim runs/crossings.toml loop --corner ff_wcs_hot --samples 0 -j 1 --out build/crossings/ff_wcs_hot/loop``
     - 0
     - 2.3
   * - slow_cold
     - ota
     - ``signoff sim runs/crossings.toml ota --corner ss_cold --samples 0 -j 1 --out build/crossings/slow_cold/ota``
     - 0
     - 0.3
   * - fast_hot_low
     - ota
     - ``signoff sim runs/crossings.toml ota --corner ff_cold --samples 0 -j 1 --out build/crossings/fast_hot_low/ota --at vdd=1.08 --at temp=125``
     - 0
     - 0.2
   * - ss_bcs_cold
     - ota
     - ``signoff sim runs/crossings.toml ota --corner ss_bcs_cold --samples 0 -j 1 --out build/crossings/ss_bcs_cold/ota``
     - 0
     - 0.2
   * - ss_bcs_hot
     - ota
     - ``signoff sim runs/crossings.toml ota --corner ss_bcs_hot --samples 0 -j 1 --out build/crossings/ss_bcs_hot/ota``
     - 0
     - 0.2
   * - ff_wcs_cold
     - ota
     - ``signoff sim runs/crossings.toml ota --corner ff_wcs_cold --samples 0 -j 1 --out build/crossings/ff_wcs_cold/ota``
     - 0
     - 0.4
   * - ff_wcs_hot
     - ota
     - ``signoff sim runs/crossings.toml ota --corner ff_wcs_hot --samples 0 -j 1 --out build/crossings/ff_wcs_hot/ota``
     - 0
     - 0.2
   * - slow_cold
     - clk
     - ``signoff sim runs/crossings.toml clk --corner ss_cold --samples 0 -j 1 --out build/crossings/slow_cold/clk``
     - 0
     - 1.5
   * - fast_hot_low
     - clk
     - ``signoff sim runs/crossings.toml clk --corner ff_cold --samples 0 -j 1 --out build/crossings/fast_hot_low/clk --at vdd=1.08 --at temp=125``
     - 0
     - 0.7
   * - ss_bcs_cold
     - clk
     - ``signoff sim runs/crossings.toml clk --corner ss_bcs_cold --samples 0 -j 1 --out build/crossings/ss_bcs_cold/clk``
     - 0
     - 1.5
   * - ss_bcs_hot
     - clk
     - ``signoff sim runs/crossings.toml clk --corner ss_bcs_hot --samples 0 -j 1 --out build/crossings/ss_bcs_hot/clk``
     - 0
     - 1.4
   * - ff_wcs_cold
     - clk
     - ``signoff sim runs/crossings.toml clk --corner ff_wcs_cold --samples 0 -j 1 --out build/crossings/ff_wcs_cold/clk``
     - 0
     - 1.6
   * - ff_wcs_hot
     - clk
     - ``signoff sim runs/crossings.toml clk --corner ff_wcs_hot --samples 0 -j 1 --out build/crossings/ff_wcs_hot/clk``
     - 0
     - 1.4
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
     - 0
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
     - 0
     - 0.0
