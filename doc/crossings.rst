Block benches at the range crossings
====================================

This page is written by ``make crossings`` (``python3 -m lorimp.crossings``) and is not edited by hand.

The named corners of the limits file move process, supply, temperature and the passives together. The runs below take each block design bench in ``benches/design/`` once to the crossings that the specification's ranges also allow, on the schematic. They run outside CI, so a failure here gates nothing, and you must read the table to see where a block stops working.

You can repeat the runs with ``make crossings``, which writes this page. Each run has its own folder in ``build/crossings/CROSSING/BENCH/``, and the whole set took 15.6 minutes on 3 cores.

Crossings
---------

+----------------------+---------+------------+-----------------+---------+
| Crossing             | Devices | Supply (V) | Temperature (C) | R and C |
+======================+=========+============+=================+=========+
| slow_cold            | ss      | 1.62       | -40             | high    |
+----------------------+---------+------------+-----------------+---------+
| fast_hot_low_supply  | ff      | 1.62       | 85              | low     |
+----------------------+---------+------------+-----------------+---------+
| slow_devices_low_rc  | ss      | 1.80       | 27              | low     |
+----------------------+---------+------------+-----------------+---------+
| fast_devices_high_rc | ff      | 1.80       | 27              | high    |
+----------------------+---------+------------+-----------------+---------+

Results
-------

Each table gives the figures that a bench prints, in the units of their names. A bench that failed at a crossing is marked as failed with the first error line of its run.

bpsk_modulator (``benches/design/bpsk_modulator.sp``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

+-----------------------+-----------+---------------------+---------------------+----------------------+
| Figure                | slow_cold | fast_hot_low_supply | slow_devices_low_rc | fast_devices_high_rc |
+=======================+===========+=====================+=====================+======================+
| delay_xp_ps           | 127.8     | 97.21               | 102.9               | 76.33                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| delay_xn_ps           | 154.1     | 104.9               | 119.6               | 88                   |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| delay_yp_ps           | 108.9     | 78.94               | 85.8                | 62.67                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| delay_yn_ps           | 133.2     | 98                  | 103.2               | 74.6                 |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| skew_x_ps             | -26.31    | -7.69               | -16.69              | -11.67               |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| skew_y_ps             | -24.31    | -19.06              | -17.41              | -11.93               |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| skew_max_ps           | 26.31     | 19.06               | 17.41               | 11.93                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| out_data_fall_high_mv | 4.607     | 5.07                | 6.89                | 6.301                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| out_data_rise_low_mv  | 4.943     | 4.111               | 4.991               | 6.599                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| out_en_fall_high_mv   | 1.052     | 2.023               | 1.904               | 2.877                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| out_en_rise_low_mv    | 1.598     | 1.412               | 1.563               | 1.861                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| out_data_fall_low_mv  | 3.159     | 3.176               | 3.53                | 4.813                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| out_data_rise_high_mv | 8.253     | 6.167               | 9.256               | 8.933                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| out_en_fall_low_mv    | 0.7207    | 1.133               | 1.082               | 1.607                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| out_en_rise_high_mv   | 7.972     | 6.069               | 9.082               | 8.639                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| out_movement_max_mv   | 8.253     | 6.167               | 9.256               | 8.933                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| pp_first_p_mv         | 236.8     | 241                 | 266.9               | 357.6                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| pp_disabled_mv        | 7.239e-05 | 0.0001125           | 0.0001133           | 0.0001095            |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| measure_failures      | 0         | 0                   | 0                   | 0                    |
+-----------------------+-----------+---------------------+---------------------+----------------------+

delay_cell (``benches/design/delay_cell.sp``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

+-------------------+-----------+---------------------+---------------------+----------------------+
| Figure            | slow_cold | fast_hot_low_supply | slow_devices_low_rc | fast_devices_high_rc |
+===================+===========+=====================+=====================+======================+
| vctrl_s0_mv       | 0         | 0                   | 0                   | 0                    |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s0_ps       | -1.621    | 0.282               | -0.397              | 0.601                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s0_mv    | 0.9658    | 1.515               | 1.41                | 1.19                 |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s1_mv       | 135       | 135                 | 150                 | 150                  |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s1_ps       | 8.177     | 8.595               | 6.155               | 7.801                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s1_mv    | 1.104     | 1.705               | 1.611               | 1.354                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s2_mv       | 270       | 270                 | 300                 | 300                  |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s2_ps       | 28.58     | 18.84               | 15.77               | 16.87                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s2_mv    | 1.266     | 1.918               | 1.835               | 1.534                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s3_mv       | 405       | 405                 | 450                 | 450                  |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s3_ps       | 61.25     | 31.69               | 28.36               | 28.37                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s3_mv    | 1.443     | 2.152               | 2.08                | 1.728                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s4_mv       | 540       | 540                 | 600                 | 600                  |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s4_ps       | 114.2     | 48.87               | 46.06               | 43.76                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s4_mv    | 1.636     | 2.403               | 2.345               | 1.937                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s5_mv       | 675       | 675                 | 750                 | 750                  |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s5_ps       | 188.5     | 72.16               | 72.02               | 65.12                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s5_mv    | 1.859     | 2.676               | 2.634               | 2.164                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s6_mv       | 810       | 810                 | 900                 | 900                  |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s6_ps       | 265.6     | 102.9               | 109                 | 94.42                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s6_mv    | 2.132     | 2.988               | 2.957               | 2.413                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s7_mv       | 945       | 945                 | 1050                | 1050                 |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s7_ps       | 332.7     | 138.7               | 155.9               | 130.5                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s7_mv    | 2.458     | 3.334               | 3.347               | 2.704                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s8_mv       | 1080      | 1080                | 1200                | 1200                 |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s8_ps       | 387.6     | 172.5               | 201.9               | 165.1                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s8_mv    | 2.815     | 3.668               | 3.801               | 3.036                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s9_mv       | 1215      | 1215                | 1350                | 1350                 |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s9_ps       | 428.6     | 199.3               | 238                 | 192.1                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s9_mv    | 3.171     | 3.981               | 4.277               | 3.355                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s10_mv      | 1350      | 1350                | 1500                | 1500                 |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s10_ps      | 457.4     | 220.1               | 264.6               | 212                  |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s10_mv   | 3.506     | 4.231               | 4.694               | 3.629                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s11_mv      | 1485      | 1485                | 1650                | 1650                 |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s11_ps      | 477.6     | 236.4               | 284.7               | 227                  |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s11_mv   | 3.767     | 4.404               | 5.036               | 3.835                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s12_mv      | 1620      | 1620                | 1800                | 1800                 |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s12_ps      | 492.1     | 249.5               | 300.3               | 238.8                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s12_mv   | 3.951     | 4.522               | 5.267               | 3.963                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| measure_failures  | 0         | 0                   | 0                   | 0                    |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_step_min_ps | 14.52     | 8.313               | 6.552               | 7.2                  |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_max_ps      | 492.1     | 249.5               | 300.3               | 238.8                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_mv       | 3.951     | 4.522               | 5.267               | 3.963                |
+-------------------+-----------+---------------------+---------------------+----------------------+

impulse_former (``benches/design/impulse_former.sp``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

+----------------------+-----------+---------------------+---------------------+----------------------+
| Figure               | slow_cold | fast_hot_low_supply | slow_devices_low_rc | fast_devices_high_rc |
+======================+===========+=====================+=====================+======================+
| vctrl_s0_mv          | 0         | 0                   | 0                   | 0                    |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_s0_ps              | 44.03     | 14.1                | 23.2                | 15.92                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_fall_s0_ps         | 108       | 124                 | 111.5               | 95.81                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_rise_s0_ps         | 168.9     | 133.5               | 138.4               | 113.2                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| falling_order_s0_ps  | 484.4     | 598.5               | 581.4               | 456.9                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_rise_s0_ps         | 141.2     | 122.2               | 122.9               | 100.2                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_fall_s0_ps         | 1109      | 1226                | 1236                | 931.1                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s1_mv          | 202.5     | 202.5               | 225                 | 225                  |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_s1_ps              | 75.63     | 32.6                | 39.36               | 29.99                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_fall_s1_ps         | 108.2     | 124                 | 111.5               | 95.79                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_rise_s1_ps         | 169.2     | 134.6               | 138.7               | 113.7                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| falling_order_s1_ps  | 484.8     | 598.7               | 581.5               | 457.1                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_rise_s1_ps         | 141.2     | 122.3               | 122.9               | 100.1                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_fall_s1_ps         | 1110      | 1226                | 1236                | 931.2                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s2_mv          | 405       | 405                 | 450                 | 450                  |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_s2_ps              | 138.4     | 57.46               | 63.74               | 49.18                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_fall_s2_ps         | 108.3     | 124                 | 111.5               | 95.79                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_rise_s2_ps         | 169.6     | 136.5               | 139.3               | 114.7                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| falling_order_s2_ps  | 487.6     | 599.6               | 582.2               | 457.4                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_rise_s2_ps         | 141.3     | 122.3               | 122.9               | 100.2                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_fall_s2_ps         | 1110      | 1226                | 1236                | 931.3                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s3_mv          | 607.5     | 607.5               | 675                 | 675                  |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_s3_ps              | 234.1     | 92.22               | 99.52               | 77.24                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_fall_s3_ps         | 108.3     | 124                 | 111.5               | 95.8                 |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_rise_s3_ps         | 170.2     | 139.1               | 140                 | 116.2                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| falling_order_s3_ps  | 495.1     | 601.8               | 584.7               | 458.9                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_rise_s3_ps         | 141.2     | 122.3               | 123                 | 100.1                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_fall_s3_ps         | 1110      | 1226                | 1236                | 931.5                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s4_mv          | 810       | 810                 | 900                 | 900                  |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_s4_ps              | 343.3     | 139.2               | 151.8               | 118.1                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_fall_s4_ps         | 108.3     | 124                 | 111.5               | 95.81                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_rise_s4_ps         | 170.4     | 142.9               | 141.2               | 118.8                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| falling_order_s4_ps  | 512.2     | 606.6               | 590.5               | 462.3                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_rise_s4_ps         | 141.3     | 122.3               | 123                 | 100.2                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_fall_s4_ps         | 1111      | 1227                | 1237                | 931.8                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s5_mv          | 1012      | 1012                | 1125                | 1125                 |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_s5_ps              | 446.9     | 191.5               | 215.3               | 167.6                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_fall_s5_ps         | 108.3     | 124                 | 111.5               | 95.81                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_rise_s5_ps         | 170.8     | 146.5               | 142.1               | 121.4                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| falling_order_s5_ps  | 549.7     | 615.5               | 602.8               | 468.9                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_rise_s5_ps         | 141.3     | 122.4               | 123.1               | 100.2                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_fall_s5_ps         | 1111      | 1227                | 1237                | 931.9                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s6_mv          | 1215      | 1215                | 1350                | 1350                 |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_s6_ps              | 532.4     | 236                 | 273.3               | 211.5                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_fall_s6_ps         | 108.3     | 124                 | 111.5               | 95.81                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_rise_s6_ps         | 171.8     | 149.9               | 143.2               | 124.2                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| falling_order_s6_ps  | 613.7     | 629.1               | 623.6               | 479.6                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_rise_s6_ps         | 141.5     | 122.5               | 123                 | 100.2                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_fall_s6_ps         | 1111      | 1227                | 1237                | 932.1                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s7_mv          | 1418      | 1418                | 1575                | 1575                 |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_s7_ps              | 586.4     | 268.2               | 314.6               | 241.9                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_fall_s7_ps         | 108.3     | 124                 | 111.5               | 95.81                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_rise_s7_ps         | 172.9     | 152.2               | 144.3               | 126.7                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| falling_order_s7_ps  | 665.6     | 643.4               | 652.4               | 493.9                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_rise_s7_ps         | 141.5     | 122.3               | 123                 | 100.2                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_fall_s7_ps         | 1111      | 1227                | 1238                | 932.4                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s8_mv          | 1620      | 1620                | 1800                | 1800                 |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_s8_ps              | 616.3     | 291.3               | 342.3               | 262.4                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_fall_s8_ps         | 108.3     | 124                 | 111.5               | 95.81                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_rise_s8_ps         | 173.3     | 153.5               | 145                 | 128.1                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| falling_order_s8_ps  | 693.9     | 654.6               | 676.9               | 505.7                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_rise_s8_ps         | 141.4     | 122.3               | 123                 | 100.4                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_fall_s8_ps         | 1111      | 1227                | 1238                | 932.5                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| measure_failures     | 0         | 0                   | 0                   | 0                    |
+----------------------+-----------+---------------------+---------------------+----------------------+
| edge_max_ps          | 173.3     | 153.5               | 145                 | 128.1                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_min_ps             | 44.03     | 14.1                | 23.2                | 15.92                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_max_ps             | 616.3     | 291.3               | 342.3               | 262.4                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_step_min_ps        | 29.93     | 18.5                | 16.16               | 14.08                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| falling_order_min_ps | 484.4     | 598.5               | 581.4               | 456.9                |
+----------------------+-----------+---------------------+---------------------+----------------------+

output_driver (``benches/design/output_driver.sp``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

+------------------------+-----------+---------------------+---------------------+----------------------+
| Figure                 | slow_cold | fast_hot_low_supply | slow_devices_low_rc | fast_devices_high_rc |
+========================+===========+=====================+=====================+======================+
| vctrl_s0_mv            | 0         | 0                   | 0                   | 0                    |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_swing_s0_pct      | 25.32     | 24.51               | 29.14               | 26.55                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_swing_s0_pct      | 26.65     | 15.49               | 17.82               | 13.22                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_p_s0_ps          | 853.9     | 716.4               | 791                 | 572.8                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_n_s0_ps          | 907.1     | 716.8               | 831.3               | 588                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_p_s0_ps       | 167.7     | 113.1               | 112.9               | 104.9                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_n_s0_ps       | 204.5     | 157.9               | 158.3               | 139.7                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_p_s0_mv             | 118       | 102.5               | 136.9               | 152.6                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_n_s0_mv             | 117.6     | 67.75               | 85.33               | 80.2                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_p_s0_pj         | 2.732     | 4.038               | 3.698               | 3.922                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_n_s0_pj         | 2.674     | 3.551               | 3.496               | 3.638                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s1_mv            | 202.5     | 202.5               | 225                 | 225                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_swing_s1_pct      | 40.63     | 40.64               | 41.49               | 39.98                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_swing_s1_pct      | 53.38     | 32.55               | 32.16               | 27.91                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_p_s1_ps          | 856.8     | 718.1               | 792.7               | 573.9                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_n_s1_ps          | 905.8     | 715.8               | 830.3               | 587.3                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_p_s1_ps       | 199.3     | 129.9               | 130.4               | 121.3                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_n_s1_ps       | 227       | 165.9               | 167.2               | 146.3                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_p_s1_mv             | 167.7     | 159.1               | 181.3               | 218.7                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_n_s1_mv             | 200.9     | 123.2               | 136.3               | 150.6                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_p_s1_pj         | 3.026     | 4.272               | 4.003               | 4.238                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_n_s1_pj         | 3.043     | 3.813               | 3.823               | 3.976                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s2_mv            | 405       | 405                 | 450                 | 450                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_swing_s2_pct      | 74.14     | 61.74               | 60.97               | 58.03                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_swing_s2_pct      | 96.51     | 59.76               | 58.15               | 52.27                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_n_s2_ps              | 127.2     | failed              | failed              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_s2_ps        | 79.2      | failed              | failed              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_s2_ps        | 84.1      | failed              | failed              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_to_w_s2_pct  | 62.26     | failed              | failed              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_to_w_s2_pct  | 66.12     | failed              | failed              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_p_s2_ps          | 861.5     | 720.3               | 794.9               | 575.2                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_n_s2_ps          | 907.8     | 715.8               | 830.3               | 587.3                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_p_s2_ps       | 247.8     | 159.7               | 158.8               | 147.3                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_n_s2_ps       | 286.4     | 165.6               | 162.7               | 144.9                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_p_s2_mv             | 223.3     | 212.6               | 232.7               | 288.5                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_n_s2_mv             | 261.1     | 196.6               | 216.4               | 253.3                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_p_s2_pj         | 3.415     | 4.516               | 4.345               | 4.578                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_n_s2_pj         | 3.552     | 4.107               | 4.217               | 4.371                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s3_mv            | 607.5     | 607.5               | 675                 | 675                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_swing_s3_pct      | 97.15     | 82.98               | 82.19               | 78.42                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_swing_s3_pct      | 103.1     | 88.54               | 89.82               | 84.06                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_p_s3_ps              | 203.1     | failed              | failed              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_s3_ps        | 152.5     | failed              | failed              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_s3_ps        | 64.31     | failed              | failed              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_to_w_s3_pct  | 75.12     | failed              | failed              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_to_w_s3_pct  | 31.67     | failed              | failed              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_n_s3_ps              | 232.7     | failed              | failed              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_s3_ps        | 82.8      | failed              | failed              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_s3_ps        | 86.8      | failed              | failed              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_to_w_s3_pct  | 35.58     | failed              | failed              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_to_w_s3_pct  | 37.3      | failed              | failed              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| width_difference_s3_ps | -29.64    | failed              | failed              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| skew_s3_ps             | 10.68     | failed              | failed              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| rise_match_s3_pct      | 59.26     | failed              | failed              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| fall_match_s3_pct      | 29.77     | failed              | failed              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_p_s3_ps          | 870.5     | 723.6               | 798.5               | 577.4                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_n_s3_ps          | 915.6     | 718                 | 832.9               | 588.8                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_p_s3_ps       | 360.6     | 203.1               | 202.6               | 183.8                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_n_s3_ps       | 391.2     | 208.2               | 209.5               | 185.5                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_p_s3_mv             | 241.5     | 237.8               | 261.1               | 337.8                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_n_s3_mv             | 251.8     | 245.2               | 277.3               | 353.2                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_p_s3_pj         | 3.798     | 4.77                | 4.716               | 4.938                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_n_s3_pj         | 3.791     | 4.407               | 4.674               | 4.832                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s4_mv            | 810       | 810                 | 900                 | 900                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_swing_s4_pct      | 102.5     | 96.2                | 96.53               | 93.45                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_swing_s4_pct      | 103.4     | 99.58               | 101.1               | 98.63                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_p_s4_ps              | 319       | 140.3               | 146.9               | 113.6                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_s4_ps        | 157.7     | 89.53               | 97.74               | 86.47                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_s4_ps        | 63.32     | 62.92               | 58.01               | 53.8                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_to_w_s4_pct  | 49.45     | 63.79               | 66.53               | 76.15                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_to_w_s4_pct  | 19.85     | 44.83               | 39.48               | 47.38                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_n_s4_ps              | 343.2     | 132.1               | 141.3               | 106.2                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_s4_ps        | 84.7      | 75.3                | 70.7                | 62.9                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_s4_ps        | 90.9      | 60.5                | 61.7                | 55.6                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_to_w_s4_pct  | 24.68     | 57                  | 50.04               | 59.23                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_to_w_s4_pct  | 26.49     | 45.8                | 43.67               | 52.35                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| width_difference_s4_ps | -24.23    | 8.245               | 5.614               | 7.359                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| skew_s4_ps             | 11.68     | -13.08              | -9.256              | -9.754               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| rise_match_s4_pct      | 60.25     | 17.26               | 32.1                | 31.56                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| fall_match_s4_pct      | 35.76     | 3.925               | 6.167               | 3.291                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_p_s4_ps          | 888       | 729.4               | 805.2               | 581.3                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_n_s4_ps          | 934.2     | 723.5               | 839.5               | 592.7                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_p_s4_ps       | 477.1     | 259.6               | 265.6               | 232.3                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_n_s4_ps       | 503.5     | 259.6               | 268.3               | 231.8                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_p_s4_mv             | 236.8     | 241                 | 266.9               | 357.6                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_n_s4_mv             | 240.3     | 249.8               | 279.6               | 378                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_p_s4_pj         | 3.977     | 4.952               | 5.019               | 5.238                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_n_s4_pj         | 3.927     | 4.559               | 4.948               | 5.127                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s5_mv            | 1012      | 1012                | 1125                | 1125                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_swing_s5_pct      | 103.2     | 100.7               | 101.2               | 99.56                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_swing_s5_pct      | 103.3     | 101.5               | 102.3               | 101.3                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_p_s5_ps              | 423.8     | 197.6               | 216.2               | 168.4                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_s5_ps        | 159.1     | 94.3                | 102.8               | 92.69                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_s5_ps        | 64.73     | 62.76               | 57.78               | 52.34                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_to_w_s5_pct  | 37.53     | 47.72               | 47.52               | 55.06                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_to_w_s5_pct  | 15.27     | 31.76               | 26.72               | 31.09                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_n_s5_ps              | 446.7     | 186.1               | 206.8               | 157.8                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_s5_ps        | 86.5      | 76.8                | 72.2                | 64.1                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_s5_ps        | 94.2      | 61.6                | 63.5                | 56.7                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_to_w_s5_pct  | 19.36     | 41.27               | 34.91               | 40.62                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_to_w_s5_pct  | 21.09     | 33.1                | 30.71               | 35.93                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| width_difference_s5_ps | -22.91    | 11.49               | 9.408               | 10.55                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| skew_s5_ps             | 11.96     | -13.08              | -8.899              | -9.679               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| rise_match_s5_pct      | 59.09     | 20.46               | 34.93               | 36.47                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| fall_match_s5_pct      | 37.09     | 1.87                | 9.44                | 7.991                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_p_s5_ps          | 925.2     | 739.2               | 818                 | 588.5                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_n_s5_ps          | 974.2     | 733.6               | 853                 | 600.2                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_p_s5_ps       | 583.9     | 317.1               | 335.2               | 286.4                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_n_s5_ps       | 608.4     | 314.3               | 334.7               | 283                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_p_s5_mv             | 229.8     | 236.8               | 262.2               | 358.4                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_n_s5_mv             | 231.2     | 245                 | 272.2               | 377                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_p_s5_pj         | 4.041     | 5.035               | 5.163               | 5.383                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_n_s5_pj         | 3.989     | 4.612               | 5.05                | 5.226                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s6_mv            | 1215      | 1215                | 1350                | 1350                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_swing_s6_pct      | 103.2     | 101.8               | 102.3               | 101.4                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_swing_s6_pct      | 103.2     | 101.8               | 102.3               | 101.7                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_p_s6_ps              | 510.4     | 244                 | 276                 | 214.1                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_s6_ps        | 158.9     | 95.45               | 104.4               | 93.67                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_s6_ps        | 66.51     | 64.19               | 59.04               | 53.28                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_to_w_s6_pct  | 31.14     | 39.11               | 37.83               | 43.74                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_to_w_s6_pct  | 13.03     | 26.3                | 21.4                | 24.88                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_n_s6_ps              | 533       | 231.3               | 265                 | 202.2                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_s6_ps        | 88.4      | 78.4                | 73.8                | 65.5                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_s6_ps        | 95.5      | 63.2                | 65.5                | 58.1                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_to_w_s6_pct  | 16.59     | 33.9                | 27.85               | 32.39                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_to_w_s6_pct  | 17.92     | 27.32               | 24.72               | 28.73                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| width_difference_s6_ps | -22.63    | 12.74               | 10.96               | 11.94                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| skew_s6_ps             | 10.88     | -13.34              | -9                  | -9.875               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| rise_match_s6_pct      | 57.02     | 19.61               | 34.33               | 35.4                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| fall_match_s6_pct      | 35.79     | 1.559               | 10.37               | 8.648                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_p_s6_ps          | 988.8     | 753.8               | 839.5               | 599.8                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_n_s6_ps          | 1040      | 748.1               | 875.6               | 612                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_p_s6_ps       | 672.1     | 364.5               | 396                 | 332.3                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_n_s6_ps       | 696.1     | 361                 | 394.6               | 328                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_p_s6_mv             | 225       | 231.3               | 255.7               | 352.8                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_n_s6_mv             | 226.2     | 238.7               | 263.8               | 369.1                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_p_s6_pj         | 4.067     | 5.073               | 5.216               | 5.443                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_n_s6_pj         | 4.014     | 4.638               | 5.087               | 5.265                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s7_mv            | 1418      | 1418                | 1575                | 1575                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_swing_s7_pct      | 103.1     | 102.2               | 102.5               | 101.9                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_swing_s7_pct      | 103.1     | 101.8               | 102.3               | 101.7                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_p_s7_ps              | 565.8     | 277.4               | 318.2               | 245.5                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_s7_ps        | 158       | 96.43               | 105.5               | 94.59                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_s7_ps        | 68.21     | 65.79               | 60.68               | 54.51                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_to_w_s7_pct  | 27.93     | 34.76               | 33.16               | 38.53                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_to_w_s7_pct  | 12.05     | 23.72               | 19.07               | 22.2                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_n_s7_ps              | 587.2     | 263.7               | 306.7               | 233                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_s7_ps        | 90.1      | 80                  | 75.5                | 66.9                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_s7_ps        | 95.6      | 64.3                | 66.9                | 59.1                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_to_w_s7_pct  | 15.34     | 30.34               | 24.62               | 28.71                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_to_w_s7_pct  | 16.28     | 24.38               | 21.81               | 25.36                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| width_difference_s7_ps | -21.36    | 13.69               | 11.49               | 12.49                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| skew_s7_ps             | 8.861     | -13.83              | -9.349              | -10.17               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| rise_match_s7_pct      | 54.75     | 18.63               | 33.15               | 34.3                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| fall_match_s7_pct      | 33.45     | 2.289               | 9.756               | 8.088                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_p_s7_ps          | 1041      | 769.2               | 868.9               | 614.7                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_n_s7_ps          | 1092      | 762.5               | 905.7               | 627                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_p_s7_ps       | 728.5     | 398.8               | 439.6               | 364.4                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_n_s7_ps       | 752       | 394.9               | 437.9               | 360                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_p_s7_mv             | 222.9     | 226.8               | 250.3               | 347                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_n_s7_mv             | 224.9     | 233.9               | 257.1               | 361.8                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_p_s7_pj         | 4.088     | 5.088               | 5.246               | 5.474                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_n_s7_pj         | 4.035     | 4.65                | 5.113               | 5.289                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s8_mv            | 1620      | 1620                | 1800                | 1800                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_swing_s8_pct      | 103.1     | 102.3               | 102.5               | 102                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_swing_s8_pct      | 103       | 101.8               | 102.2               | 101.8                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_p_s8_ps              | 597.2     | 301.3               | 346.7               | 266.6                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_s8_ps        | 157       | 97.14               | 106                 | 95.15                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_s8_ps        | 68.8      | 67.25               | 62.33               | 55.95                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_to_w_s8_pct  | 26.29     | 32.23               | 30.58               | 35.69                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_to_w_s8_pct  | 11.52     | 22.32               | 17.98               | 20.99                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_n_s8_ps              | 617.3     | 286.9               | 334.4               | 253.6                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_s8_ps        | 90.2      | 81.5                | 77.2                | 68.2                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_s8_ps        | 95        | 65                  | 67.8                | 59.9                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_to_w_s8_pct  | 14.61     | 28.41               | 23.09               | 26.89                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_to_w_s8_pct  | 15.39     | 22.66               | 20.28               | 23.62                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| width_difference_s8_ps | -20.1     | 14.45               | 12.25               | 12.97                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| skew_s8_ps             | 7.365     | -14.28              | -9.879              | -10.39               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| rise_match_s8_pct      | 54.03     | 17.51               | 31.46               | 33                   |
+------------------------+-----------+---------------------+---------------------+----------------------+
| fall_match_s8_pct      | 31.99     | 3.404               | 8.41                | 6.823                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_p_s8_ps          | 1070      | 781.3               | 894.2               | 627.1                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_n_s8_ps          | 1120      | 773.3               | 930                 | 638.8                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_p_s8_ps       | 758.8     | 423.7               | 469.3               | 386.3                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_n_s8_ps       | 783.5     | 419.6               | 467.2               | 381.7                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_p_s8_mv             | 224.9     | 223.5               | 246.2               | 342.1                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_n_s8_mv             | 227.6     | 230.3               | 253                 | 356.4                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_p_s8_pj         | 4.103     | 5.096               | 5.26                | 5.485                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_n_s8_pj         | 4.05      | 4.656               | 5.125               | 5.297                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| measure_failures       | 5         | 8                   | 8                   | 8                    |
+------------------------+-----------+---------------------+---------------------+----------------------+
| falling_order_min_ps   | 853.9     | 715.8               | 791                 | 572.8                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_min_ps        | 167.7     | 113.1               | 112.9               | 104.9                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_max_ps        | 783.5     | 423.7               | 469.3               | 386.3                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_min_mv              | 117.6     | 67.75               | 85.33               | 80.2                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_max_pj          | 4.103     | 5.096               | 5.26                | 5.485                |
+------------------------+-----------+---------------------+---------------------+----------------------+

Failed at slow_cold: ``setting 0: DRVP window or edges not measured``

Failed at fast_hot_low_supply: ``setting 0: DRVP window or edges not measured``

Failed at slow_devices_low_rc: ``setting 0: DRVP window or edges not measured``

Failed at fast_devices_high_rc: ``setting 0: DRVP window or edges not measured``

power_header (``benches/design/power_header.sp``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

+-----------------+-----------+---------------------+---------------------+----------------------+
| Figure          | slow_cold | fast_hot_low_supply | slow_devices_low_rc | fast_devices_high_rc |
+=================+===========+=====================+=====================+======================+
| vsup            | 1.62      | 1.62                | 1.8                 | 1.8                  |
+-----------------+-----------+---------------------+---------------------+----------------------+
| rest_mv         | 1.491e-06 | 0.0007707           | 3.339e-06           | 1.176e-05            |
+-----------------+-----------+---------------------+---------------------+----------------------+
| t_en            | 2.057e-09 | 2.058e-09           | 2.058e-09           | 2.058e-09            |
+-----------------+-----------+---------------------+---------------------+----------------------+
| t_v             | 1.16e-08  | 7.79e-09            | 8.023e-09           | 8.3e-09              |
+-----------------+-----------+---------------------+---------------------+----------------------+
| t_p             | 1.208e-08 | 8.062e-09           | 8.309e-09           | 8.6e-09              |
+-----------------+-----------+---------------------+---------------------+----------------------+
| t_n             | 1.208e-08 | 8.062e-09           | 8.309e-09           | 8.6e-09              |
+-----------------+-----------+---------------------+---------------------+----------------------+
| wake_ns         | 10.02     | 6.003               | 6.251               | 6.541                |
+-----------------+-----------+---------------------+---------------------+----------------------+
| wake_energy_pj  | 141.7     | 111.9               | 138.1               | 175                  |
+-----------------+-----------+---------------------+---------------------+----------------------+
| inrush_ma       | 15.47     | 23.99               | 24.12               | 30.61                |
+-----------------+-----------+---------------------+---------------------+----------------------+
| p_before        | 1.62      | 1.62                | 1.8                 | 1.8                  |
+-----------------+-----------+---------------------+---------------------+----------------------+
| n_before        | 1.62      | 1.62                | 1.8                 | 1.8                  |
+-----------------+-----------+---------------------+---------------------+----------------------+
| v_before        | 1.62      | 1.62                | 1.8                 | 1.8                  |
+-----------------+-----------+---------------------+---------------------+----------------------+
| droop_pct       | 0.7502    | 0.9942              | 0.9605              | 0.9482               |
+-----------------+-----------+---------------------+---------------------+----------------------+
| coupled_pct     | 0.0001235 | 0.0002469           | 0.0002222           | 0.0001667            |
+-----------------+-----------+---------------------+---------------------+----------------------+
| pulse_charge_pc | 0.3459    | 0.3583              | 0.3886              | 0.4848               |
+-----------------+-----------+---------------------+---------------------+----------------------+

power_header_off (``benches/design/power_header_off.sp``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

+------------------+-----------+---------------------+---------------------+----------------------+
| Figure           | slow_cold | fast_hot_low_supply | slow_devices_low_rc | fast_devices_high_rc |
+==================+===========+=====================+=====================+======================+
| off_ua           | 1.026e-05 | 0.0007388           | 1.254e-05           | 3.63e-05             |
+------------------+-----------+---------------------+---------------------+----------------------+
| off_rails_low_ua | 4.226e-05 | 0.01662             | 7.39e-05            | 0.0003248            |
+------------------+-----------+---------------------+---------------------+----------------------+
| p_start          | 1.08      | 1.597               | 1.182               | 1.24                 |
+------------------+-----------+---------------------+---------------------+----------------------+
| p_end            | 1.08      | 1.597               | 1.182               | 1.24                 |
+------------------+-----------+---------------------+---------------------+----------------------+
| rail_drift_mv    | 0         | 0                   | 0                   | 0                    |
+------------------+-----------+---------------------+---------------------+----------------------+

pulse_shaper (``benches/design/pulse_shaper.sp``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

+---------------------+-----------+---------------------+---------------------+----------------------+
| Figure              | slow_cold | fast_hot_low_supply | slow_devices_low_rc | fast_devices_high_rc |
+=====================+===========+=====================+=====================+======================+
| vctrl_p210_mv       | 251.5     | 634.4               | 704.9               | 803.3                |
+---------------------+-----------+---------------------+---------------------+----------------------+
| duration_p210_ps    | 210       | 210.3               | 210.2               | 210.2                |
+---------------------+-----------+---------------------+---------------------+----------------------+
| third_lobe_p210_pct | 1.091     | 1.553               | 1.499               | 1.442                |
+---------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_p260_mv       | 428.7     | 811.6               | 880.7               | 1014                 |
+---------------------+-----------+---------------------+---------------------+----------------------+
| duration_p260_ps    | 259.5     | 260.1               | 259.8               | 259.9                |
+---------------------+-----------+---------------------+---------------------+----------------------+
| third_lobe_p260_pct | 1.857     | 2.259               | 2.148               | 2.07                 |
+---------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_n210_mv       | 96.5      | 609.1               | 683.8               | 792.8                |
+---------------------+-----------+---------------------+---------------------+----------------------+
| duration_n210_ps    | 210.3     | 210                 | 210                 | 210.1                |
+---------------------+-----------+---------------------+---------------------+----------------------+
| third_lobe_n210_pct | 0.6451    | 1.473               | 1.512               | 1.439                |
+---------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_n260_mv       | 359.1     | 808.4               | 873.6               | 1021                 |
+---------------------+-----------+---------------------+---------------------+----------------------+
| duration_n260_ps    | 259.2     | 260.3               | 259.7               | 259.8                |
+---------------------+-----------+---------------------+---------------------+----------------------+
| third_lobe_n260_pct | 2.074     | 2.126               | 2.191               | 2.087                |
+---------------------+-----------+---------------------+---------------------+----------------------+
| measure_failures    | 0         | 0                   | 0                   | 0                    |
+---------------------+-----------+---------------------+---------------------+----------------------+
| third_lobe_max_pct  | 2.074     | 2.259               | 2.191               | 2.087                |
+---------------------+-----------+---------------------+---------------------+----------------------+
