Block benches at the range crossings
====================================

This page is written by ``make crossings`` (``python3 -m lorimp.crossings``) and is not edited by hand.

The named corners of the limits file move process, supply, temperature and the passives together. The runs below take each block design bench in ``benches/design/`` once to the crossings that the specification's ranges also allow, on the schematic. They run outside CI, so a failure here gates nothing, and you must read the table to see where a block stops working.

You can repeat the runs with ``make crossings``, which writes this page. Each run has its own folder in ``build/crossings/CROSSING/BENCH/``, and the whole set took 12.6 minutes on 3 cores.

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
| delay_xp_ps           | 98.74     | 69.16               | 77.43               | 55.27                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| delay_xn_ps           | 121.1     | 84                  | 95.4                | 69.6                 |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| delay_yp_ps           | 73.22     | 54.5                | 60                  | 44.53                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| delay_yn_ps           | 93        | 71.9                | 76.5                | 53.6                 |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| skew_x_ps             | -22.36    | -14.84              | -17.97              | -14.33               |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| skew_y_ps             | -19.77    | -17.4               | -16.5               | -9.068               |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| skew_max_ps           | 22.36     | 17.4                | 17.97               | 14.33                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| out_data_fall_high_mv | 4.027     | 3.329               | 4.801               | 5.344                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| out_data_rise_low_mv  | 7.39      | 6.979               | 7.288               | 10.94                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| out_en_fall_high_mv   | 0.7296    | 0.942               | 0.9093              | 1.369                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| out_en_rise_low_mv    | 1.308     | 0.852               | 0.8572              | 1.302                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| out_data_fall_low_mv  | 3.78      | 3.541               | 4.09                | 5.374                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| out_data_rise_high_mv | 7         | 2.627               | 6.706               | 2.859                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| out_en_fall_low_mv    | 1.184     | 1.46                | 1.458               | 2.174                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| out_en_rise_high_mv   | 6.07      | 3.559               | 6.18                | 5.926                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| out_movement_max_mv   | 7.39      | 6.979               | 7.288               | 10.94                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| pp_first_p_mv         | 259.5     | 235.8               | 271.2               | 369.9                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| pp_disabled_mv        | 0.0001265 | 0.000179            | 0.0001836           | 0.0001967            |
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
| delta_s0_ps       | 0.001     | 0.002               | 0.001               | 0.002                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s0_mv    | 1.036     | 1.888               | 1.528               | 1.493                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s1_mv       | 135       | 135                 | 150                 | 150                  |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s1_ps       | 3.487     | 3.835               | 2.467               | 2.965                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s1_mv    | 1.312     | 2.248               | 1.892               | 1.822                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s2_mv       | 270       | 270                 | 300                 | 300                  |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s2_ps       | 11.33     | 8.498               | 6.213               | 6.822                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s2_mv    | 1.626     | 2.629               | 2.293               | 2.173                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s3_mv       | 405       | 405                 | 450                 | 450                  |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s3_ps       | 24        | 14.66               | 11.05               | 11.89                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s3_mv    | 1.956     | 3.025               | 2.712               | 2.536                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s4_mv       | 540       | 540                 | 600                 | 600                  |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s4_ps       | 46.15     | 23.2                | 17.71               | 19.25                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s4_mv    | 2.318     | 3.444               | 3.144               | 2.912                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s5_mv       | 675       | 675                 | 750                 | 750                  |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s5_ps       | 82.22     | 36.08               | 27.64               | 30.75                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s5_mv    | 2.692     | 3.902               | 3.606               | 3.317                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s6_mv       | 810       | 810                 | 900                 | 900                  |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s6_ps       | 124.9     | 54.47               | 43.02               | 48.14                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s6_mv    | 3.06      | 4.371               | 4.107               | 3.752                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s7_mv       | 945       | 945                 | 1050                | 1050                 |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s7_ps       | 172.1     | 75.54               | 65.19               | 69.53                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s7_mv    | 3.436     | 4.835               | 4.621               | 4.192                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s8_mv       | 1080      | 1080                | 1200                | 1200                 |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s8_ps       | 208       | 94.81               | 90.39               | 91.45                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s8_mv    | 3.817     | 5.303               | 5.127               | 4.616                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s9_mv       | 1215      | 1215                | 1350                | 1350                 |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s9_ps       | 235       | 112.4               | 114.7               | 109.8                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s9_mv    | 4.204     | 5.757               | 5.639               | 5.059                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s10_mv      | 1350      | 1350                | 1500                | 1500                 |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s10_ps      | 257.1     | 126.8               | 135.8               | 123                  |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s10_mv   | 4.567     | 6.117               | 6.206               | 5.539                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s11_mv      | 1485      | 1485                | 1650                | 1650                 |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s11_ps      | 272.1     | 138.2               | 151.6               | 132.8                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s11_mv   | 4.924     | 6.383               | 6.69                | 5.844                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s12_mv      | 1620      | 1620                | 1800                | 1800                 |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s12_ps      | 282.4     | 147                 | 163.3               | 140.8                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s12_mv   | 5.191     | 6.543               | 6.973               | 6.038                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| measure_failures  | 0         | 0                   | 0                   | 0                    |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_step_min_ps | 3.486     | 3.833               | 2.466               | 2.963                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_max_ps      | 282.4     | 147                 | 163.3               | 140.8                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_mv       | 5.191     | 6.543               | 6.973               | 6.038                |
+-------------------+-----------+---------------------+---------------------+----------------------+

impulse_former (``benches/design/impulse_former.sp``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

+----------------------+-----------+---------------------+---------------------+----------------------+
| Figure               | slow_cold | fast_hot_low_supply | slow_devices_low_rc | fast_devices_high_rc |
+======================+===========+=====================+=====================+======================+
| vctrl_s0_mv          | 0         | 0                   | 0                   | 0                    |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_s0_ps              | 27.11     | 18.54               | 20.59               | 16.67                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_fall_s0_ps         | 45.87     | 54.47               | 49.9                | 42.57                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_rise_s0_ps         | 56.84     | 59.84               | 59                  | 50.22                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| falling_order_s0_ps  | 124.2     | 124.3               | 130                 | 99                   |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_rise_s0_ps         | 65.68     | 66.32               | 66.51               | 55.11                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_fall_s0_ps         | 229.8     | 234.5               | 243.1               | 185.1                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s1_mv          | 202.5     | 202.5               | 225                 | 225                  |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_s1_ps              | 48.91     | 34.29               | 32.71               | 27.94                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_fall_s1_ps         | 45.93     | 54.45               | 49.82               | 42.54                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_rise_s1_ps         | 56.92     | 59.85               | 59.02               | 50.23                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| falling_order_s1_ps  | 127.2     | 126.5               | 131.6               | 100.4                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_rise_s1_ps         | 65.59     | 66.27               | 66.52               | 55.15                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_fall_s1_ps         | 229.8     | 234.5               | 243.1               | 185.1                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s2_mv          | 405       | 405                 | 450                 | 450                  |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_s2_ps              | 89.74     | 56.14               | 50.47               | 43.45                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_fall_s2_ps         | 45.92     | 54.39               | 49.85               | 42.52                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_rise_s2_ps         | 56.81     | 59.88               | 59.09               | 50.17                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| falling_order_s2_ps  | 134.7     | 130.1               | 135                 | 102.9                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_rise_s2_ps         | 65.55     | 66.24               | 66.51               | 55.17                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_fall_s2_ps         | 229.8     | 234.5               | 243.1               | 185.1                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s3_mv          | 607.5     | 607.5               | 675                 | 675                  |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_s3_ps              | 152.2     | 86.6                | 76.03               | 66.22                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_fall_s3_ps         | 45.86     | 54.47               | 49.91               | 42.57                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_rise_s3_ps         | 56.89     | 59.91               | 58.89               | 50.19                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| falling_order_s3_ps  | 147.2     | 135.7               | 140.6               | 106.5                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_rise_s3_ps         | 65.78     | 66.29               | 66.48               | 55.16                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_fall_s3_ps         | 229.8     | 234.5               | 243.1               | 185.1                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s4_mv          | 810       | 810                 | 900                 | 900                  |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_s4_ps              | 223.5     | 125.1               | 112.6               | 98.37                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_fall_s4_ps         | 45.86     | 54.46               | 49.95               | 42.52                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_rise_s4_ps         | 56.97     | 60.07               | 58.95               | 50.28                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| falling_order_s4_ps  | 168.4     | 143.8               | 149.6               | 112.2                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_rise_s4_ps         | 65.76     | 66.4                | 66.52               | 55.22                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_fall_s4_ps         | 229.8     | 234.5               | 243.1               | 185.1                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s5_mv          | 1012      | 1012                | 1125                | 1125                 |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_s5_ps              | 292.7     | 164.2               | 157.2               | 134.6                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_fall_s5_ps         | 45.86     | 54.45               | 49.95               | 42.52                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_rise_s5_ps         | 56.93     | 59.95               | 59.1                | 50.25                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| falling_order_s5_ps  | 204.5     | 155.3               | 163.7               | 120.6                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_rise_s5_ps         | 65.69     | 66.27               | 66.58               | 55.17                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_fall_s5_ps         | 229.8     | 234.5               | 243.1               | 185.1                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s6_mv          | 1215      | 1215                | 1350                | 1350                 |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_s6_ps              | 356.6     | 196.8               | 200.7               | 166.2                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_fall_s6_ps         | 45.86     | 54.45               | 49.95               | 42.52                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_rise_s6_ps         | 56.86     | 60.1                | 59.2                | 50.26                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| falling_order_s6_ps  | 248.6     | 169.8               | 184.4               | 132.2                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_rise_s6_ps         | 65.57     | 66.38               | 66.62               | 55.17                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_fall_s6_ps         | 229.8     | 234.5               | 243.1               | 185.1                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s7_mv          | 1418      | 1418                | 1575                | 1575                 |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_s7_ps              | 407.8     | 220.6               | 236.3               | 189.4                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_fall_s7_ps         | 45.86     | 54.41               | 49.97               | 42.52                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_rise_s7_ps         | 56.86     | 60.13               | 58.99               | 50.23                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| falling_order_s7_ps  | 282.4     | 183.4               | 209.2               | 145.7                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_rise_s7_ps         | 65.57     | 66.5                | 66.68               | 55.26                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_fall_s7_ps         | 229.8     | 234.5               | 243.1               | 185.1                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s8_mv          | 1620      | 1620                | 1800                | 1800                 |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_s8_ps              | 438.3     | 237.4               | 261.6               | 205.2                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_fall_s8_ps         | 45.86     | 54.4                | 49.96               | 42.52                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_rise_s8_ps         | 56.82     | 60.02               | 58.97               | 50.25                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| falling_order_s8_ps  | 303.6     | 193.7               | 229.9               | 156.2                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_rise_s8_ps         | 65.72     | 66.47               | 66.58               | 55.23                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_fall_s8_ps         | 229.8     | 234.5               | 243.1               | 185.1                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| measure_failures     | 0         | 0                   | 0                   | 0                    |
+----------------------+-----------+---------------------+---------------------+----------------------+
| edge_max_ps          | 56.97     | 60.13               | 59.2                | 50.28                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_min_ps             | 27.11     | 18.54               | 20.59               | 16.67                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_max_ps             | 438.3     | 237.4               | 261.6               | 205.2                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_step_min_ps        | 21.8      | 15.75               | 12.12               | 11.26                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| falling_order_min_ps | 124.2     | 124.3               | 130                 | 99                   |
+----------------------+-----------+---------------------+---------------------+----------------------+

output_driver (``benches/design/output_driver.sp``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

+------------------------+-----------+---------------------+---------------------+----------------------+
| Figure                 | slow_cold | fast_hot_low_supply | slow_devices_low_rc | fast_devices_high_rc |
+========================+===========+=====================+=====================+======================+
| vctrl_s0_mv            | 0         | 0                   | 0                   | 0                    |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_swing_s0_pct      | 43.07     | 69.1                | 65.08               | 62.9                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_swing_s0_pct      | 59.36     | 76.84               | 76.79               | 72.04                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_p_s0_ps          | 202.2     | 159.7               | 177.5               | 127.2                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_n_s0_ps          | 202.8     | 141.2               | 169.3               | 117.8                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_p_s0_ps       | 155.1     | 138                 | 128.6               | 120.4                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_n_s0_ps       | 164       | 146.2               | 146.5               | 128.7                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_p_s0_mv             | 171       | 220.8               | 242.6               | 302.5                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_n_s0_mv             | 212       | 232.6               | 262.8               | 325.1                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_p_s0_pj         | 1.914     | 2.724               | 2.663               | 2.842                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_n_s0_pj         | 1.723     | 2.204               | 2.376               | 2.464                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s1_mv            | 202.5     | 202.5               | 225                 | 225                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_swing_s1_pct      | 61.58     | 81.26               | 75.41               | 74.69                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_swing_s1_pct      | 78.66     | 89.42               | 87.95               | 85.62                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_p_s1_ps          | 205.2     | 161.6               | 178.9               | 128.4                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_n_s1_ps          | 205.9     | 143.8               | 170.8               | 119.3                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_p_s1_ps       | 160.4     | 157.2               | 142.9               | 135.2                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_n_s1_ps       | 187.6     | 163.4               | 160.3               | 142                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_p_s1_mv             | 221.1     | 239.1               | 264.6               | 340.3                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_n_s1_mv             | 262       | 254.5               | 283.3               | 368.9                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_p_s1_pj         | 2.082     | 2.876               | 2.836               | 3.031                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_n_s1_pj         | 1.939     | 2.358               | 2.562               | 2.673                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s2_mv            | 405       | 405                 | 450                 | 450                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_swing_s2_pct      | 86.62     | 91.89               | 86.77               | 86.05                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_swing_s2_pct      | 100.1     | 97.25               | 96.66               | 95.12                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_n_s2_ps              | 115.1     | 87.1                | 80.1                | 63.8                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_s2_ps        | 53.3      | 46.9                | 45.2                | 38.4                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_s2_ps        | 59.4      | 48.1                | 47.9                | 42.8                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_to_w_s2_pct  | 46.31     | 53.85               | 56.43               | 60.19                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_to_w_s2_pct  | 51.61     | 55.22               | 59.8                | 67.08                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_p_s2_ps          | 211.4     | 164.9               | 181.9               | 130.6                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_n_s2_ps          | 215.3     | 148.1               | 175                 | 122.2                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_p_s2_ps       | 208.3     | 183.2               | 163.8               | 155.1                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_n_s2_ps       | 235       | 186.6               | 179.1               | 160.6                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_p_s2_mv             | 260.1     | 245.6               | 277.9               | 363.9                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_n_s2_mv             | 283.7     | 258.6               | 293.1               | 390.6                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_p_s2_pj         | 2.338     | 3.025               | 3.036               | 3.233                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_n_s2_pj         | 2.192     | 2.48                | 2.734               | 2.856                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s3_mv            | 607.5     | 607.5               | 675                 | 675                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_swing_s3_pct      | 101.4     | 98.67               | 95.77               | 95.09                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_swing_s3_pct      | 103.7     | 100.7               | 100.9               | 99.7                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_p_s3_ps              | 168.2     | 119.9               | 100.5               | 86.14                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_s3_ps        | 88.52     | 58.71               | 58.61               | 52.58                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_s3_ps        | 49.04     | 52.19               | 48.14               | 43.81                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_to_w_s3_pct  | 52.61     | 48.98               | 58.32               | 61.04                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_to_w_s3_pct  | 29.15     | 43.54               | 47.91               | 50.86                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_n_s3_ps              | 184.1     | 120.4               | 107.5               | 89.1                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_s3_ps        | 55.7      | 49.5                | 46.2                | 40.3                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_s3_ps        | 61.5      | 48.1                | 47.4                | 42.1                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_to_w_s3_pct  | 30.26     | 41.11               | 42.98               | 45.23                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_to_w_s3_pct  | 33.41     | 39.95               | 44.09               | 47.25                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| width_difference_s3_ps | -15.86    | -0.534              | -7.007              | -2.955               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| skew_s3_ps             | 13.85     | -1.064              | 3.363               | 3.908                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| rise_match_s3_pct      | 45.51     | 17.03               | 23.68               | 26.44                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| fall_match_s3_pct      | 22.54     | 8.164               | 1.555               | 3.988                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_p_s3_ps          | 222.2     | 169.9               | 186.7               | 133.9                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_n_s3_ps          | 230.7     | 154.5               | 181.8               | 126.6                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_p_s3_ps       | 283.1     | 218.8               | 195                 | 181.9                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_n_s3_ps       | 304.6     | 220.3               | 206.9               | 186.9                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_p_s3_mv             | 262.4     | 241.2               | 276.8               | 371.1                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_n_s3_mv             | 273.4     | 254.8               | 290.1               | 393.8                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_p_s3_pj         | 2.569     | 3.139               | 3.223               | 3.419                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_n_s3_pj         | 2.308     | 2.561               | 2.865               | 2.994                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s4_mv            | 810       | 810                 | 900                 | 900                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_swing_s4_pct      | 104.2     | 101.6               | 101                 | 100.3                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_swing_s4_pct      | 104       | 101.6               | 102.1               | 101.3                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_p_s4_ps              | 242.9     | 161.5               | 141.9               | 122.1                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_s4_ps        | 90.89     | 63.05               | 63.87               | 57.27                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_s4_ps        | 48.81     | 52.09               | 46.88               | 42.6                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_to_w_s4_pct  | 37.42     | 39.04               | 45                  | 46.91                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_to_w_s4_pct  | 20.09     | 32.25               | 33.03               | 34.89                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_n_s4_ps              | 256       | 161                 | 147.6               | 123.8                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_s4_ps        | 57        | 50.5                | 47.8                | 41.5                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_s4_ps        | 64.4      | 49.4                | 48.6                | 42.9                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_to_w_s4_pct  | 22.27     | 31.37               | 32.38               | 33.52                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_to_w_s4_pct  | 25.16     | 30.68               | 32.93               | 34.65                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| width_difference_s4_ps | -13.07    | 0.524               | -5.682              | -1.717               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| skew_s4_ps             | 14.19     | 0.374               | 6.071               | 5.615                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| rise_match_s4_pct      | 45.84     | 22.11               | 28.77               | 31.93                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| fall_match_s4_pct      | 27.53     | 5.305               | 3.614               | 0.7064               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_p_s4_ps          | 241.6     | 177.7               | 194.6               | 139.1                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_n_s4_ps          | 255.5     | 163.9               | 192.4               | 133.4                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_p_s4_ps       | 359       | 261.4               | 237.5               | 218                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_n_s4_ps       | 377.4     | 261.5               | 247.8               | 221.6                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_p_s4_mv             | 259.5     | 235.8               | 271.2               | 369.9                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_n_s4_mv             | 263.6     | 249.2               | 283.3               | 391.1                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_p_s4_pj         | 2.665     | 3.208               | 3.361               | 3.554                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_n_s4_pj         | 2.37      | 2.604               | 2.958               | 3.082                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s5_mv            | 1012      | 1012                | 1125                | 1125                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_swing_s5_pct      | 104.4     | 102.5               | 102.8               | 102.1                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_swing_s5_pct      | 103.9     | 101.8               | 102.3               | 101.7                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_p_s5_ps              | 311.6     | 201.2               | 188.5               | 159.3                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_s5_ps        | 90.24     | 64.7                | 66.26               | 59.33                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_s5_ps        | 49.53     | 52.69               | 47.17               | 42.77                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_to_w_s5_pct  | 28.95     | 32.16               | 35.14               | 37.24                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_to_w_s5_pct  | 15.89     | 26.19               | 25.02               | 26.84                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_n_s5_ps              | 326.3     | 201                 | 193.4               | 161                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_s5_ps        | 58.3      | 51.4                | 48.8                | 42.3                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_s5_ps        | 66.8      | 51                  | 50.2                | 44.2                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_to_w_s5_pct  | 17.87     | 25.57               | 25.23               | 26.27                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_to_w_s5_pct  | 20.47     | 25.37               | 25.96               | 27.45                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| width_difference_s5_ps | -14.65    | 0.206               | -4.853              | -1.682               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| skew_s5_ps             | 13.83     | 1.079               | 7.079               | 6.547                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| rise_match_s5_pct      | 43        | 22.91               | 30.35               | 33.51                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| fall_match_s5_pct      | 29.7      | 3.256               | 6.213               | 3.293                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_p_s5_ps          | 277.2     | 189.4               | 207.9               | 147.4                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_n_s5_ps          | 294.8     | 176.4               | 208.6               | 143                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_p_s5_ps       | 428.1     | 302.4               | 285.1               | 255.7                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_n_s5_ps       | 448.7     | 302.4               | 294.8               | 259.2                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_p_s5_mv             | 259       | 231.4               | 266.6               | 365.3                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_n_s5_mv             | 256.4     | 243.5               | 276.1               | 384.4                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_p_s5_pj         | 2.7       | 3.243               | 3.433               | 3.617                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_n_s5_pj         | 2.398     | 2.625               | 3.003               | 3.118                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s6_mv            | 1215      | 1215                | 1350                | 1350                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_swing_s6_pct      | 104.4     | 102.7               | 103.1               | 102.6                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_swing_s6_pct      | 103.7     | 101.8               | 102.3               | 101.7                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_p_s6_ps              | 374.6     | 233.6               | 231.9               | 190.7                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_s6_ps        | 88.77     | 65.03               | 66.69               | 59.74                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_s6_ps        | 50.34     | 53.54               | 47.79               | 43.33                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_to_w_s6_pct  | 23.7      | 27.84               | 28.76               | 31.33                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_to_w_s6_pct  | 13.44     | 22.92               | 20.61               | 22.72                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_n_s6_ps              | 391       | 234.6               | 237.6               | 193.4                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_s6_ps        | 59.7      | 52.4                | 49.9                | 43                   |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_s6_ps        | 67.5      | 52.2                | 51.8                | 45.4                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_to_w_s6_pct  | 15.27     | 22.34               | 21                  | 22.23                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_to_w_s6_pct  | 17.26     | 22.25               | 21.8                | 23.47                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| width_difference_s6_ps | -16.38    | -0.981              | -5.685              | -2.696               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| skew_s6_ps             | 12.81     | 1.482               | 7.66                | 7.039                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| rise_match_s6_pct      | 39.16     | 21.51               | 28.8                | 32.59                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| fall_match_s6_pct      | 29.12     | 2.536               | 8.061               | 4.677                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_p_s6_ps          | 322.4     | 204.7               | 228.7               | 159.4                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_n_s6_ps          | 340.6     | 191.6               | 231.1               | 155.6                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_p_s6_ps       | 490.1     | 335.3               | 329.1               | 287.5                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_n_s6_ps       | 514.2     | 337                 | 340.2               | 292.5                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_p_s6_mv             | 258.2     | 229.2               | 264.2               | 361.8                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_n_s6_mv             | 253.2     | 238.8               | 269.7               | 377.2                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_p_s6_pj         | 2.717     | 3.261               | 3.466               | 3.646                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_n_s6_pj         | 2.411     | 2.638               | 3.022               | 3.138                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s7_mv            | 1418      | 1418                | 1575                | 1575                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_swing_s7_pct      | 104.4     | 102.8               | 103.2               | 102.7                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_swing_s7_pct      | 103.6     | 101.7               | 102.2               | 101.7                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_p_s7_ps              | 425.8     | 257.4               | 267.3               | 213.7                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_s7_ps        | 88.1      | 64.95               | 66.4                | 59.61                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_s7_ps        | 51.13     | 54.21               | 48.65               | 43.98                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_to_w_s7_pct  | 20.69     | 25.23               | 24.84               | 27.89                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_to_w_s7_pct  | 12.01     | 21.06               | 18.2                | 20.58                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_n_s7_ps              | 441.6     | 258.9               | 274.2               | 217.3                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_s7_ps        | 61.2      | 53.2                | 50.9                | 43.9                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_s7_ps        | 67.2      | 52.6                | 52.6                | 46.1                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_to_w_s7_pct  | 13.86     | 20.55               | 18.56               | 20.2                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_to_w_s7_pct  | 15.22     | 20.32               | 19.18               | 21.21                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| width_difference_s7_ps | -15.84    | -1.495              | -6.886              | -3.588               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| skew_s7_ps             | 11.29     | 1.554               | 7.461               | 7.085                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| rise_match_s7_pct      | 36.03     | 19.89               | 26.43               | 30.36                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| fall_match_s7_pct      | 27.17     | 3.017               | 7.811               | 4.716                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_p_s7_ps          | 358.3     | 219                 | 254.2               | 173.4                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_n_s7_ps          | 374.7     | 205.5               | 257.1               | 169.8                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_p_s7_ps       | 540       | 359                 | 364.5               | 310.6                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_n_s7_ps       | 565.8     | 362.4               | 377.6               | 316.9                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_p_s7_mv             | 257.6     | 227.6               | 262.9               | 360                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_n_s7_mv             | 251.7     | 235.3               | 265                 | 371.4                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_p_s7_pj         | 2.732     | 3.269               | 3.486               | 3.663                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_n_s7_pj         | 2.421     | 2.644               | 3.037               | 3.15                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s8_mv            | 1620      | 1620                | 1800                | 1800                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_swing_s8_pct      | 104.3     | 102.8               | 103.2               | 102.7                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_swing_s8_pct      | 103.6     | 101.7               | 102.2               | 101.7                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_p_s8_ps              | 456.7     | 274.3               | 292.8               | 229.6                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_s8_ps        | 87.7      | 64.88               | 66.13               | 59.58                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_s8_ps        | 50.95     | 54.83               | 49.47               | 44.66                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_to_w_s8_pct  | 19.21     | 23.66               | 22.59               | 25.95                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_to_w_s8_pct  | 11.16     | 19.99               | 16.89               | 19.45                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_n_s8_ps              | 471.4     | 275.9               | 299.8               | 233.3                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_s8_ps        | 62        | 54                  | 52                  | 44.7                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_s8_ps        | 66.7      | 53.1                | 53                  | 46.5                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_to_w_s8_pct  | 13.15     | 19.57               | 17.34               | 19.16                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_to_w_s8_pct  | 14.15     | 19.25               | 17.68               | 19.93                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| width_difference_s8_ps | -14.74    | -1.62               | -6.978              | -3.688               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| skew_s8_ps             | 9.788     | 1.313               | 7.041               | 6.947                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| rise_match_s8_pct      | 34.34     | 18.31               | 23.93               | 28.55                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| fall_match_s8_pct      | 26.77     | 3.197               | 6.886               | 4.037                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_p_s8_ps          | 380.7     | 229.8               | 275.6               | 184.3                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_n_s8_ps          | 395.3     | 215.7               | 278                 | 180.4                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_p_s8_ps       | 569.8     | 376                 | 389.9               | 326.6                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_n_s8_ps       | 596.7     | 379.8               | 403.9               | 333.5                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_p_s8_mv             | 259.6     | 226.2               | 261.7               | 358                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_n_s8_mv             | 251.4     | 233.2               | 262                 | 367.6                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_p_s8_pj         | 2.742     | 3.273               | 3.496               | 3.669                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_n_s8_pj         | 2.429     | 2.647               | 3.043               | 3.155                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| measure_failures       | 5         | 4                   | 5                   | 5                    |
+------------------------+-----------+---------------------+---------------------+----------------------+
| falling_order_min_ps   | 202.2     | 141.2               | 169.3               | 117.8                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_min_ps        | 155.1     | 138                 | 128.6               | 120.4                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_max_ps        | 596.7     | 379.8               | 403.9               | 333.5                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_min_mv              | 171       | 220.8               | 242.6               | 302.5                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_max_pj          | 2.742     | 3.273               | 3.496               | 3.669                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_p_s2_ps              | failed    | 84.81               | failed              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_s2_ps        | failed    | 56.66               | failed              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_s2_ps        | failed    | 55.63               | failed              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_to_w_s2_pct  | failed    | 66.81               | failed              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_to_w_s2_pct  | failed    | 65.59               | failed              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| width_difference_s2_ps | failed    | -2.295              | failed              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| skew_s2_ps             | failed    | -2.893              | failed              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| rise_match_s2_pct      | failed    | 18.84               | failed              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| fall_match_s2_pct      | failed    | 14.51               | failed              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+

Failed at slow_cold: ``setting 0: DRVP window or edges not measured``

Failed at fast_hot_low_supply: ``setting 0: DRVP window or edges not measured``

Failed at slow_devices_low_rc: ``setting 0: DRVP window or edges not measured``

Failed at fast_devices_high_rc: ``setting 0: DRVP window or edges not measured``

power_header (``benches/design/power_header.sp``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

+--------------------+-----------+---------------------+---------------------+----------------------+
| Figure             | slow_cold | fast_hot_low_supply | slow_devices_low_rc | fast_devices_high_rc |
+====================+===========+=====================+=====================+======================+
| vsup               | 1.62      | 1.62                | 1.8                 | 1.8                  |
+--------------------+-----------+---------------------+---------------------+----------------------+
| rest_mv            | 0.000636  | 0.4047              | 0.001368            | 0.007673             |
+--------------------+-----------+---------------------+---------------------+----------------------+
| t_en               | 2.063e-09 | 2.065e-09           | 2.065e-09           | 2.065e-09            |
+--------------------+-----------+---------------------+---------------------+----------------------+
| t_v                | 6.494e-09 | 6.089e-09           | 5.555e-09           | 4.65e-09             |
+--------------------+-----------+---------------------+---------------------+----------------------+
| t_p                | 1.415e-08 | 9.221e-09           | 9.402e-09           | 1.03e-08             |
+--------------------+-----------+---------------------+---------------------+----------------------+
| t_n                | 1.44e-08  | 9.343e-09           | 9.524e-09           | 1.052e-08            |
+--------------------+-----------+---------------------+---------------------+----------------------+
| wake_ns            | 12.34     | 7.277               | 7.459               | 8.453                |
+--------------------+-----------+---------------------+---------------------+----------------------+
| inrush_ma          | 1.011     | 1.264               | 1.346               | 1.652                |
+--------------------+-----------+---------------------+---------------------+----------------------+
| p_before           | 1.62      | 1.62                | 1.8                 | 1.8                  |
+--------------------+-----------+---------------------+---------------------+----------------------+
| n_before           | 1.62      | 1.62                | 1.8                 | 1.8                  |
+--------------------+-----------+---------------------+---------------------+----------------------+
| v_before           | 1.62      | 1.62                | 1.8                 | 1.8                  |
+--------------------+-----------+---------------------+---------------------+----------------------+
| droop_pct          | 2.439     | 2.467               | 2.414               | 2.521                |
+--------------------+-----------+---------------------+---------------------+----------------------+
| coupled_pct        | 0.1808    | 0.1083              | 0.115               | 0.1803               |
+--------------------+-----------+---------------------+---------------------+----------------------+
| pulse_charge_pc    | 0.9466    | 1.111               | 1.176               | 1.259                |
+--------------------+-----------+---------------------+---------------------+----------------------+
| gate_end           | 1.62      | 1.62                | 1.8                 | 1.8                  |
+--------------------+-----------+---------------------+---------------------+----------------------+
| wake_energy_pj     | 7.727     | 8.779               | 10.12               | 10.63                |
+--------------------+-----------+---------------------+---------------------+----------------------+
| off_energy_pj      | 0.3113    | 0.3882              | 0.3606              | 0.3711               |
+--------------------+-----------+---------------------+---------------------+----------------------+
| cycle_energy_pj    | 8.039     | 9.167               | 10.48               | 11                   |
+--------------------+-----------+---------------------+---------------------+----------------------+
| end_current_ua     | 0.06438   | 1.335               | 0.07108             | 0.3408               |
+--------------------+-----------+---------------------+---------------------+----------------------+
| rail_slew_v_per_ns | 0.3577    | 0.4238              | 0.5517              | 0.3019               |
+--------------------+-----------+---------------------+---------------------+----------------------+

power_header_off (``benches/design/power_header_off.sp``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

+------------------+-----------+---------------------+---------------------+----------------------+
| Figure           | slow_cold | fast_hot_low_supply | slow_devices_low_rc | fast_devices_high_rc |
+==================+===========+=====================+=====================+======================+
| off_ua           | 3.586e-05 | 0.06711             | 7.916e-05           | 0.001042             |
+------------------+-----------+---------------------+---------------------+----------------------+
| off_rails_low_ua | 0.0002367 | 0.1371              | 0.0004992           | 0.002521             |
+------------------+-----------+---------------------+---------------------+----------------------+
| p_start          | 1.254     | 0.4476              | 1.263               | 0.5138               |
+------------------+-----------+---------------------+---------------------+----------------------+
| p_end            | 1.254     | 0.4476              | 1.263               | 0.5138               |
+------------------+-----------+---------------------+---------------------+----------------------+
| rail_drift_mv    | 0         | 0                   | 0                   | 0                    |
+------------------+-----------+---------------------+---------------------+----------------------+

pulse_shaper (``benches/design/pulse_shaper.sp``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

+---------------------+-----------+---------------------+---------------------+----------------------+
| Figure              | slow_cold | fast_hot_low_supply | slow_devices_low_rc | fast_devices_high_rc |
+=====================+===========+=====================+=====================+======================+
| vctrl_p210_mv       | 409.7     | 561.6               | 761.1               | 852.5                |
+---------------------+-----------+---------------------+---------------------+----------------------+
| duration_p210_ps    | 209.9     | 210                 | 210.2               | 209.8                |
+---------------------+-----------+---------------------+---------------------+----------------------+
| third_lobe_p210_pct | 1.43      | 1.633               | 1.595               | 1.534                |
+---------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_p260_mv       | 549       | 802.1               | 1007                | 1151                 |
+---------------------+-----------+---------------------+---------------------+----------------------+
| duration_p260_ps    | 259.9     | 259.8               | 260.3               | 259.9                |
+---------------------+-----------+---------------------+---------------------+----------------------+
| third_lobe_p260_pct | 2.021     | 2.28                | 2.192               | 2.109                |
+---------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_n210_mv       | 343.3     | 555.3               | 718.9               | 835                  |
+---------------------+-----------+---------------------+---------------------+----------------------+
| duration_n210_ps    | 209.8     | 210.2               | 209.8               | 209.8                |
+---------------------+-----------+---------------------+---------------------+----------------------+
| third_lobe_n210_pct | 1.58      | 1.679               | 1.705               | 1.602                |
+---------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_n260_mv       | 504.7     | 805.3               | 979.1               | 1137                 |
+---------------------+-----------+---------------------+---------------------+----------------------+
| duration_n260_ps    | 259.8     | 259.8               | 259.8               | 259.9                |
+---------------------+-----------+---------------------+---------------------+----------------------+
| third_lobe_n260_pct | 2.366     | 2.287               | 2.332               | 2.223                |
+---------------------+-----------+---------------------+---------------------+----------------------+
| measure_failures    | 0         | 0                   | 0                   | 0                    |
+---------------------+-----------+---------------------+---------------------+----------------------+
| third_lobe_max_pct  | 2.366     | 2.287               | 2.332               | 2.223                |
+---------------------+-----------+---------------------+---------------------+----------------------+
