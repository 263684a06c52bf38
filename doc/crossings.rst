Crossings
=========

Each block's shortest bench was run once at the crossings that the specification's supply and
temperature ranges allow, outside CI, by ``make crossings`` (tools/crossings.py), on commit
6f41643, with the converter's configuration at that commit.

.. list-table:: Crossings
   :header-rows: 1

   * - crossing
     - conditions
   * - ss_1v98_m40c
     - slow transistors, cold, highest supply (ss, 1.98 V, -40 C, high R and C)
   * - ff_1v62_85c
     - fast transistors, hot, lowest supply (ff, 1.62 V, 85 C, low R and C)
   * - ss_1v62_m40c_low_rc
     - slow transistors with low resistors and capacitors (ss, 1.62 V, -40 C, low R and C)
   * - ff_1v98_85c_high_rc
     - fast transistors with high resistors and capacitors (ff, 1.98 V, 85 C, high R and C)

.. list-table:: Results
   :header-rows: 1

   * - crossing
     - bench
     - figure
     - value
   * - ss_1v98_m40c
     - gm_dc
     - ictl_p_m400_ua
     - 19.11
   * - ss_1v98_m40c
     - gm_dc
     - ictl_n_m400_ua
     - 122.47
   * - ss_1v98_m40c
     - gm_dc
     - ictl_p_m300_ua
     - 31.668
   * - ss_1v98_m40c
     - gm_dc
     - ictl_n_m300_ua
     - 110.82
   * - ss_1v98_m40c
     - gm_dc
     - ictl_p_m200_ua
     - 44.893
   * - ss_1v98_m40c
     - gm_dc
     - ictl_n_m200_ua
     - 98.225
   * - ss_1v98_m40c
     - gm_dc
     - ictl_p_m100_ua
     - 58.332
   * - ss_1v98_m40c
     - gm_dc
     - ictl_n_m100_ua
     - 85.138
   * - ss_1v98_m40c
     - gm_dc
     - ictl_p_p0_ua
     - 71.791
   * - ss_1v98_m40c
     - gm_dc
     - ictl_n_p0_ua
     - 71.791
   * - ss_1v98_m40c
     - gm_dc
     - ictl_p_p100_ua
     - 85.138
   * - ss_1v98_m40c
     - gm_dc
     - ictl_n_p100_ua
     - 58.332
   * - ss_1v98_m40c
     - gm_dc
     - ictl_p_p200_ua
     - 98.225
   * - ss_1v98_m40c
     - gm_dc
     - ictl_n_p200_ua
     - 44.893
   * - ss_1v98_m40c
     - gm_dc
     - ictl_p_p300_ua
     - 110.82
   * - ss_1v98_m40c
     - gm_dc
     - ictl_n_p300_ua
     - 31.668
   * - ss_1v98_m40c
     - gm_dc
     - ictl_p_p400_ua
     - 122.47
   * - ss_1v98_m40c
     - gm_dc
     - ictl_n_p400_ua
     - 19.11
   * - ss_1v98_m40c
     - gm_dc
     - ictl_min_ua
     - 19.11
   * - ss_1v98_m40c
     - gm_dc
     - supply_ua
     - 225.86
   * - ss_1v98_m40c
     - gm_dc
     - tail_margin_mv
     - 69.41
   * - ss_1v98_m40c
     - gm_dc
     - mirror_margin_mv
     - 829.02
   * - ss_1v98_m40c
     - span
     - in_least
     - 1.911e-05
   * - ss_1v98_m40c
     - span
     - ictl_least_n_ua
     - 19.11
   * - ss_1v98_m40c
     - span
     - ip_least
     - 1.911e-05
   * - ss_1v98_m40c
     - span
     - ictl_least_p_ua
     - 19.11
   * - ss_1v98_m40c
     - span
     - span_p_mhz
     - 280.42
   * - ss_1v98_m40c
     - span
     - span_n_mhz
     - 280.42
   * - ss_1v98_m40c
     - span
     - fmin_p_mhz
     - 70.645
   * - ss_1v98_m40c
     - span
     - fmin_n_mhz
     - 70.645
   * - ss_1v98_m40c
     - span
     - fmax_p_mhz
     - 351.07
   * - ss_1v98_m40c
     - span
     - fmax_n_mhz
     - 351.07
   * - ss_1v98_m40c
     - span
     - f0_p_mhz
     - 241.86
   * - ss_1v98_m40c
     - span
     - f0_n_mhz
     - 241.86
   * - ss_1v98_m40c
     - startup
     - start_ns
     - 53.385
   * - ss_1v98_m40c
     - startup
     - mode_p
     - 0.97022
   * - ss_1v98_m40c
     - startup
     - mode
     - 0.97022
   * - ss_1v98_m40c
     - startup
     - mode_n
     - 0.97022
   * - ss_1v98_m40c
     - counter
     - gray_delay_ns
     - 0.58527
   * - ss_1v98_m40c
     - counter
     - flag_delay_ns
     - 0.50519
   * - ss_1v98_m40c
     - counter
     - clkd_delay_ns
     - 0.63487
   * - ss_1v98_m40c
     - counter
     - clkl_delay_ns
     - 0.1695
   * - ss_1v98_m40c
     - counter
     - sample_settle_ns
     - 0.91536
   * - ss_1v98_m40c
     - counter
     - tens1
     - 1.1437e-08
   * - ss_1v98_m40c
     - counter
     - tens0
     - 1.0033e-07
   * - ss_1v98_m40c
     - counter
     - ten
     - 8.0796e-09
   * - ss_1v98_m40c
     - counter
     - ens_delay_cycles
     - 1.5106
   * - ss_1v98_m40c
     - counter
     - count_expected
     - 40
   * - ss_1v98_m40c
     - counter
     - count_read
     - 40
   * - ss_1v98_m40c
     - counter
     - count_error
     - 0
   * - ss_1v98_m40c
     - counter
     - hold_error
     - 0
   * - ss_1v98_m40c
     - counter
     - ones_cleared
     - 0
   * - ff_1v62_85c
     - gm_dc
     - ictl_p_m400_ua
     - 17.396
   * - ff_1v62_85c
     - gm_dc
     - ictl_n_m400_ua
     - 126.76
   * - ff_1v62_85c
     - gm_dc
     - ictl_p_m300_ua
     - 29.858
   * - ff_1v62_85c
     - gm_dc
     - ictl_n_m300_ua
     - 114.91
   * - ff_1v62_85c
     - gm_dc
     - ictl_p_m200_ua
     - 43.704
   * - ff_1v62_85c
     - gm_dc
     - ictl_n_m200_ua
     - 101.54
   * - ff_1v62_85c
     - gm_dc
     - ictl_p_m100_ua
     - 58.163
   * - ff_1v62_85c
     - gm_dc
     - ictl_n_m100_ua
     - 87.371
   * - ff_1v62_85c
     - gm_dc
     - ictl_p_p0_ua
     - 72.816
   * - ff_1v62_85c
     - gm_dc
     - ictl_n_p0_ua
     - 72.816
   * - ff_1v62_85c
     - gm_dc
     - ictl_p_p100_ua
     - 87.371
   * - ff_1v62_85c
     - gm_dc
     - ictl_n_p100_ua
     - 58.163
   * - ff_1v62_85c
     - gm_dc
     - ictl_p_p200_ua
     - 101.54
   * - ff_1v62_85c
     - gm_dc
     - ictl_n_p200_ua
     - 43.704
   * - ff_1v62_85c
     - gm_dc
     - ictl_p_p300_ua
     - 114.91
   * - ff_1v62_85c
     - gm_dc
     - ictl_n_p300_ua
     - 29.858
   * - ff_1v62_85c
     - gm_dc
     - ictl_p_p400_ua
     - 126.76
   * - ff_1v62_85c
     - gm_dc
     - ictl_n_p400_ua
     - 17.396
   * - ff_1v62_85c
     - gm_dc
     - ictl_min_ua
     - 17.396
   * - ff_1v62_85c
     - gm_dc
     - supply_ua
     - 229.25
   * - ff_1v62_85c
     - gm_dc
     - tail_margin_mv
     - 161.34
   * - ff_1v62_85c
     - gm_dc
     - mirror_margin_mv
     - 386.27
   * - ff_1v62_85c
     - span
     - in_least
     - 1.7397e-05
   * - ff_1v62_85c
     - span
     - ictl_least_n_ua
     - 17.397
   * - ff_1v62_85c
     - span
     - ip_least
     - 1.7397e-05
   * - ff_1v62_85c
     - span
     - ictl_least_p_ua
     - 17.397
   * - ff_1v62_85c
     - span
     - span_p_mhz
     - 350.13
   * - ff_1v62_85c
     - span
     - span_n_mhz
     - 350.13
   * - ff_1v62_85c
     - span
     - fmin_p_mhz
     - 61.242
   * - ff_1v62_85c
     - span
     - fmin_n_mhz
     - 61.242
   * - ff_1v62_85c
     - span
     - fmax_p_mhz
     - 411.37
   * - ff_1v62_85c
     - span
     - fmax_n_mhz
     - 411.37
   * - ff_1v62_85c
     - span
     - f0_p_mhz
     - 293.73
   * - ff_1v62_85c
     - span
     - f0_n_mhz
     - 293.73
   * - ff_1v62_85c
     - startup
     - start_ns
     - 50.734
   * - ff_1v62_85c
     - startup
     - mode_p
     - 0.97749
   * - ff_1v62_85c
     - startup
     - mode
     - 0.97749
   * - ff_1v62_85c
     - startup
     - mode_n
     - 0.97749
   * - ff_1v62_85c
     - counter
     - gray_delay_ns
     - 0.57606
   * - ff_1v62_85c
     - counter
     - flag_delay_ns
     - 0.47586
   * - ff_1v62_85c
     - counter
     - clkd_delay_ns
     - 0.60326
   * - ff_1v62_85c
     - counter
     - clkl_delay_ns
     - 0.16622
   * - ff_1v62_85c
     - counter
     - sample_settle_ns
     - 0.88576
   * - ff_1v62_85c
     - counter
     - tens1
     - 1.3968e-08
   * - ff_1v62_85c
     - counter
     - tens0
     - 1.2824e-07
   * - ff_1v62_85c
     - counter
     - ten
     - 8.0792e-09
   * - ff_1v62_85c
     - counter
     - ens_delay_cycles
     - 2.0611
   * - ff_1v62_85c
     - counter
     - count_expected
     - 40
   * - ff_1v62_85c
     - counter
     - count_read
     - 40
   * - ff_1v62_85c
     - counter
     - count_error
     - 0
   * - ff_1v62_85c
     - counter
     - hold_error
     - 0
   * - ff_1v62_85c
     - counter
     - ones_cleared
     - 0
   * - ss_1v62_m40c_low_rc
     - gm_dc
     - ictl_p_m400_ua
     - 7.4928
   * - ss_1v62_m40c_low_rc
     - gm_dc
     - ictl_n_m400_ua
     - 124.8
   * - ss_1v62_m40c_low_rc
     - gm_dc
     - ictl_p_m300_ua
     - 19.778
   * - ss_1v62_m40c_low_rc
     - gm_dc
     - ictl_n_m300_ua
     - 112.94
   * - ss_1v62_m40c_low_rc
     - gm_dc
     - ictl_p_m200_ua
     - 34.694
   * - ss_1v62_m40c_low_rc
     - gm_dc
     - ictl_n_m200_ua
     - 98.482
   * - ss_1v62_m40c_low_rc
     - gm_dc
     - ictl_p_m100_ua
     - 50.592
   * - ss_1v62_m40c_low_rc
     - gm_dc
     - ictl_n_m100_ua
     - 82.884
   * - ss_1v62_m40c_low_rc
     - gm_dc
     - ictl_p_p0_ua
     - 66.788
   * - ss_1v62_m40c_low_rc
     - gm_dc
     - ictl_n_p0_ua
     - 66.788
   * - ss_1v62_m40c_low_rc
     - gm_dc
     - ictl_p_p100_ua
     - 82.884
   * - ss_1v62_m40c_low_rc
     - gm_dc
     - ictl_n_p100_ua
     - 50.592
   * - ss_1v62_m40c_low_rc
     - gm_dc
     - ictl_p_p200_ua
     - 98.482
   * - ss_1v62_m40c_low_rc
     - gm_dc
     - ictl_n_p200_ua
     - 34.694
   * - ss_1v62_m40c_low_rc
     - gm_dc
     - ictl_p_p300_ua
     - 112.94
   * - ss_1v62_m40c_low_rc
     - gm_dc
     - ictl_n_p300_ua
     - 19.778
   * - ss_1v62_m40c_low_rc
     - gm_dc
     - ictl_p_p400_ua
     - 124.8
   * - ss_1v62_m40c_low_rc
     - gm_dc
     - ictl_n_p400_ua
     - 7.4928
   * - ss_1v62_m40c_low_rc
     - gm_dc
     - ictl_min_ua
     - 7.4928
   * - ss_1v62_m40c_low_rc
     - gm_dc
     - supply_ua
     - 210.98
   * - ss_1v62_m40c_low_rc
     - gm_dc
     - tail_margin_mv
     - 90.55
   * - ss_1v62_m40c_low_rc
     - gm_dc
     - mirror_margin_mv
     - 458.89
   * - ss_1v62_m40c_low_rc
     - span
     - in_least
     - 7.4937e-06
   * - ss_1v62_m40c_low_rc
     - span
     - ictl_least_n_ua
     - 7.4937
   * - ss_1v62_m40c_low_rc
     - span
     - ip_least
     - 7.4937e-06
   * - ss_1v62_m40c_low_rc
     - span
     - ictl_least_p_ua
     - 7.4937
   * - ss_1v62_m40c_low_rc
     - span
     - span_p_mhz
     - 251.57
   * - ss_1v62_m40c_low_rc
     - span
     - span_n_mhz
     - 251.57
   * - ss_1v62_m40c_low_rc
     - span
     - fmin_p_mhz
     - 33.42
   * - ss_1v62_m40c_low_rc
     - span
     - fmin_n_mhz
     - 33.42
   * - ss_1v62_m40c_low_rc
     - span
     - fmax_p_mhz
     - 285
   * - ss_1v62_m40c_low_rc
     - span
     - fmax_n_mhz
     - 285
   * - ss_1v62_m40c_low_rc
     - span
     - f0_p_mhz
     - 199.7
   * - ss_1v62_m40c_low_rc
     - span
     - f0_n_mhz
     - 199.7
   * - ss_1v62_m40c_low_rc
     - startup
     - start_ns
     - 56.55
   * - ss_1v62_m40c_low_rc
     - startup
     - mode_p
     - 0.96957
   * - ss_1v62_m40c_low_rc
     - startup
     - mode
     - 0.96957
   * - ss_1v62_m40c_low_rc
     - startup
     - mode_n
     - 0.96957
   * - ss_1v62_m40c_low_rc
     - counter
     - gray_delay_ns
     - 0.99464
   * - ss_1v62_m40c_low_rc
     - counter
     - flag_delay_ns
     - 0.82537
   * - ss_1v62_m40c_low_rc
     - counter
     - clkd_delay_ns
     - 1.0474
   * - ss_1v62_m40c_low_rc
     - counter
     - clkl_delay_ns
     - 0.27082
   * - ss_1v62_m40c_low_rc
     - counter
     - sample_settle_ns
     - 1.5895
   * - ss_1v62_m40c_low_rc
     - counter
     - tens1
     - 1.145e-08
   * - ss_1v62_m40c_low_rc
     - counter
     - tens0
     - 1.2859e-07
   * - ss_1v62_m40c_low_rc
     - counter
     - ten
     - 8.1012e-09
   * - ss_1v62_m40c_low_rc
     - counter
     - g0
     - 1.62
   * - ss_1v62_m40c_low_rc
     - counter
     - ens_delay_cycles
     - 1.1722
   * - ss_1v62_m40c_low_rc
     - counter
     - count_expected
     - 41
   * - ss_1v62_m40c_low_rc
     - counter
     - count_read
     - 41
   * - ss_1v62_m40c_low_rc
     - counter
     - count_error
     - 0
   * - ss_1v62_m40c_low_rc
     - counter
     - hold_error
     - 0
   * - ss_1v62_m40c_low_rc
     - counter
     - ones_cleared
     - 0
   * - ff_1v98_85c_high_rc
     - gm_dc
     - ictl_p_m400_ua
     - 76.269
   * - ff_1v98_85c_high_rc
     - gm_dc
     - ictl_n_m400_ua
     - 134.23
   * - ff_1v98_85c_high_rc
     - gm_dc
     - ictl_p_m300_ua
     - 83.871
   * - ff_1v98_85c_high_rc
     - gm_dc
     - ictl_n_m300_ua
     - 126.75
   * - ff_1v98_85c_high_rc
     - gm_dc
     - ictl_p_m200_ua
     - 91.253
   * - ff_1v98_85c_high_rc
     - gm_dc
     - ictl_n_m200_ua
     - 119.47
   * - ff_1v98_85c_high_rc
     - gm_dc
     - ictl_p_m100_ua
     - 98.4
   * - ff_1v98_85c_high_rc
     - gm_dc
     - ictl_n_m100_ua
     - 112.39
   * - ff_1v98_85c_high_rc
     - gm_dc
     - ictl_p_p0_ua
     - 105.41
   * - ff_1v98_85c_high_rc
     - gm_dc
     - ictl_n_p0_ua
     - 105.41
   * - ff_1v98_85c_high_rc
     - gm_dc
     - ictl_p_p100_ua
     - 112.39
   * - ff_1v98_85c_high_rc
     - gm_dc
     - ictl_n_p100_ua
     - 98.4
   * - ff_1v98_85c_high_rc
     - gm_dc
     - ictl_p_p200_ua
     - 119.47
   * - ff_1v98_85c_high_rc
     - gm_dc
     - ictl_n_p200_ua
     - 91.253
   * - ff_1v98_85c_high_rc
     - gm_dc
     - ictl_p_p300_ua
     - 126.75
   * - ff_1v98_85c_high_rc
     - gm_dc
     - ictl_n_p300_ua
     - 83.871
   * - ff_1v98_85c_high_rc
     - gm_dc
     - ictl_p_p400_ua
     - 134.23
   * - ff_1v98_85c_high_rc
     - gm_dc
     - ictl_n_p400_ua
     - 76.269
   * - ff_1v98_85c_high_rc
     - gm_dc
     - ictl_min_ua
     - 76.269
   * - ff_1v98_85c_high_rc
     - gm_dc
     - supply_ua
     - 335.64
   * - ff_1v98_85c_high_rc
     - gm_dc
     - tail_margin_mv
     - 142.89
   * - ff_1v98_85c_high_rc
     - gm_dc
     - mirror_margin_mv
     - 737.95
   * - ff_1v98_85c_high_rc
     - span
     - in_least
     - 7.6269e-05
   * - ff_1v98_85c_high_rc
     - span
     - ictl_least_n_ua
     - 76.269
   * - ff_1v98_85c_high_rc
     - span
     - ip_least
     - 7.6269e-05
   * - ff_1v98_85c_high_rc
     - span
     - ictl_least_p_ua
     - 76.269
   * - ff_1v98_85c_high_rc
     - span
     - span_p_mhz
     - 186.88
   * - ff_1v98_85c_high_rc
     - span
     - span_n_mhz
     - 186.88
   * - ff_1v98_85c_high_rc
     - span
     - fmin_p_mhz
     - 232.48
   * - ff_1v98_85c_high_rc
     - span
     - fmin_n_mhz
     - 232.48
   * - ff_1v98_85c_high_rc
     - span
     - fmax_p_mhz
     - 419.36
   * - ff_1v98_85c_high_rc
     - span
     - fmax_n_mhz
     - 419.36
   * - ff_1v98_85c_high_rc
     - span
     - f0_p_mhz
     - 334.37
   * - ff_1v98_85c_high_rc
     - span
     - f0_n_mhz
     - 334.37
   * - ff_1v98_85c_high_rc
     - startup
     - start_ns
     - 45.914
   * - ff_1v98_85c_high_rc
     - startup
     - mode_p
     - 0.98439
   * - ff_1v98_85c_high_rc
     - startup
     - mode
     - 0.98439
   * - ff_1v98_85c_high_rc
     - startup
     - mode_n
     - 0.98439
   * - ff_1v98_85c_high_rc
     - counter
     - gray_delay_ns
     - 0.43042
   * - ff_1v98_85c_high_rc
     - counter
     - flag_delay_ns
     - 0.35934
   * - ff_1v98_85c_high_rc
     - counter
     - clkd_delay_ns
     - 0.45689
   * - ff_1v98_85c_high_rc
     - counter
     - clkl_delay_ns
     - 0.12963
   * - ff_1v98_85c_high_rc
     - counter
     - sample_settle_ns
     - 0.63185
   * - ff_1v98_85c_high_rc
     - counter
     - tens1
     - 1.1308e-08
   * - ff_1v98_85c_high_rc
     - counter
     - tens0
     - 1.0019e-07
   * - ff_1v98_85c_high_rc
     - counter
     - ten
     - 8.0677e-09
   * - ff_1v98_85c_high_rc
     - counter
     - ens_delay_cycles
     - 1.4581
   * - ff_1v98_85c_high_rc
     - counter
     - count_expected
     - 40
   * - ff_1v98_85c_high_rc
     - counter
     - count_read
     - 40
   * - ff_1v98_85c_high_rc
     - counter
     - count_error
     - 0
   * - ff_1v98_85c_high_rc
     - counter
     - hold_error
     - 0
   * - ff_1v98_85c_high_rc
     - counter
     - ones_cleared
     - 0

signoff's own verdict on each row in these runs:

- startup at ss_1v98_m40c: ring_startup, met on the schematic: 53.385 ns (at most 100) at ss_1v98_m40c
- startup at ss_1v98_m40c: startup_mode, met on the schematic: 0.970222 (at least 0.7, at most 1.5) at ss_1v98_m40c
- startup at ff_1v62_85c: ring_startup, met on the schematic: 50.7342 ns (at most 100) at ff_1v62_85c
- startup at ff_1v62_85c: startup_mode, met on the schematic: 0.977489 (at least 0.7, at most 1.5) at ff_1v62_85c
- span at ff_1v62_85c: ring_span_p, met on the schematic: 350.132 MHz (at least 200) at ff_1v62_85c
- span at ff_1v62_85c: ring_span_n, met on the schematic: 350.132 MHz (at least 200) at ff_1v62_85c
- span at ff_1v62_85c: ring_fmin_p, met on the schematic: 61.2421 MHz (at least 60) at ff_1v62_85c
- span at ff_1v62_85c: ring_fmin_n, met on the schematic: 61.2421 MHz (at least 60) at ff_1v62_85c
- span at ff_1v62_85c: ring_span_p_stretch, met on the schematic: 350.132 MHz (at least 280) at ff_1v62_85c
- span at ff_1v62_85c: ring_span_n_stretch, met on the schematic: 350.132 MHz (at least 280) at ff_1v62_85c
- span at ss_1v98_m40c: ring_span_p, met on the schematic: 280.421 MHz (at least 200) at ss_1v98_m40c
- span at ss_1v98_m40c: ring_span_n, met on the schematic: 280.421 MHz (at least 200) at ss_1v98_m40c
- span at ss_1v98_m40c: ring_fmin_p, met on the schematic: 70.6452 MHz (at least 60) at ss_1v98_m40c
- span at ss_1v98_m40c: ring_fmin_n, met on the schematic: 70.6452 MHz (at least 60) at ss_1v98_m40c
- span at ss_1v98_m40c: ring_span_p_stretch, met on the schematic: 280.421 MHz (at least 280) at ss_1v98_m40c
- span at ss_1v98_m40c: ring_span_n_stretch, met on the schematic: 280.421 MHz (at least 280) at ss_1v98_m40c
- startup at ss_1v62_m40c_low_rc: ring_startup, met on the schematic: 56.5501 ns (at most 100) at ss_1v62_m40c_low_rc
- startup at ss_1v62_m40c_low_rc: startup_mode, met on the schematic: 0.969568 (at least 0.7, at most 1.5) at ss_1v62_m40c_low_rc
- counter at ss_1v98_m40c: count_window, met on the schematic: 1.029375 LSB (at least 0, at most 6) at ss_1v98_m40c; 2 values from 1.0294 to 1.7256
- counter at ss_1v98_m40c: flag_window, met on the schematic: 0.181305 LSB (at least -1, at most 6) at ss_1v98_m40c; 2 values from 0.1813 to 0.64449
- span at ss_1v62_m40c_low_rc: ring_span_p, met on the schematic: 251.575 MHz (at least 200) at ss_1v62_m40c_low_rc
- span at ss_1v62_m40c_low_rc: ring_span_n, met on the schematic: 251.575 MHz (at least 200) at ss_1v62_m40c_low_rc
- span at ss_1v62_m40c_low_rc: ring_fmin_p, missed on the schematic: 33.4201 MHz (at least 60) at ss_1v62_m40c_low_rc
- span at ss_1v62_m40c_low_rc: ring_fmin_n, missed on the schematic: 33.4201 MHz (at least 60) at ss_1v62_m40c_low_rc
- span at ss_1v62_m40c_low_rc: ring_span_p_stretch, missed on the schematic: 251.575 MHz (at least 280) at ss_1v62_m40c_low_rc
- span at ss_1v62_m40c_low_rc: ring_span_n_stretch, missed on the schematic: 251.575 MHz (at least 280) at ss_1v62_m40c_low_rc
- counter at ff_1v62_85c: count_window, met on the schematic: 0.725025 LSB (at least 0, at most 6) at ff_1v62_85c; 2 values from 0.72503 to 1.625
- counter at ff_1v62_85c: flag_window, met on the schematic: 0.233415 LSB (at least -1, at most 6) at ff_1v62_85c; 2 values from 0.23342 to 0.57288
- startup at ff_1v98_85c_high_rc: ring_startup, met on the schematic: 45.914 ns (at most 100) at ff_1v98_85c_high_rc
- startup at ff_1v98_85c_high_rc: startup_mode, met on the schematic: 0.984388 (at least 0.7, at most 1.5) at ff_1v98_85c_high_rc
- span at ff_1v98_85c_high_rc: ring_span_p, missed on the schematic: 186.878 MHz (at least 200) at ff_1v98_85c_high_rc
- span at ff_1v98_85c_high_rc: ring_span_n, missed on the schematic: 186.878 MHz (at least 200) at ff_1v98_85c_high_rc
- span at ff_1v98_85c_high_rc: ring_fmin_p, met on the schematic: 232.484 MHz (at least 60) at ff_1v98_85c_high_rc
- span at ff_1v98_85c_high_rc: ring_fmin_n, met on the schematic: 232.484 MHz (at least 60) at ff_1v98_85c_high_rc
- span at ff_1v98_85c_high_rc: ring_span_p_stretch, missed on the schematic: 186.878 MHz (at least 280) at ff_1v98_85c_high_rc
- span at ff_1v98_85c_high_rc: ring_span_n_stretch, missed on the schematic: 186.878 MHz (at least 280) at ff_1v98_85c_high_rc
- counter at ss_1v62_m40c_low_rc: count_window, met on the schematic: 1.0584 LSB (at least 0, at most 6) at ss_1v62_m40c_low_rc; 2 values from 1.0584 to 2.4982
- counter at ss_1v62_m40c_low_rc: flag_window, met on the schematic: 0.16989 LSB (at least -1, at most 6) at ss_1v62_m40c_low_rc; 2 values from 0.16989 to 0.72083
- counter at ff_1v98_85c_high_rc: count_window, met on the schematic: 0.75465 LSB (at least 0, at most 6) at ff_1v98_85c_high_rc; 2 values from 0.75465 to 1.5408
- counter at ff_1v98_85c_high_rc: flag_window, met on the schematic: 0.27837 LSB (at least -1, at most 6) at ff_1v98_85c_high_rc; 2 values from 0.27837 to 0.58117
