Block benches at the range crossings
====================================

This page is written by ``make crossings`` (``python3 -m lorimp.crossings``) and is not edited by hand.

The named corners of the limits file move process, supply, temperature and the passives together. The runs below take each block design bench in ``benches/design/`` once to the crossings that the specification's ranges also allow, on the schematic. They run outside CI, so a failure here gates nothing, and you must read the table to see where a block stops working.

You can repeat the runs with ``make crossings``, which writes this page. Each run has its own folder in ``build/crossings/CROSSING/BENCH/``, and the whole set took 8.0 minutes on 3 cores.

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
| delay_xp_ps           | 187.5     | 145                 | 146.7               | 117                  |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| delay_xn_ps           | 212.7     | 144.2               | 167.5               | 122                  |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| delay_yp_ps           | 197.1     | 156                 | 171.5               | 129.1                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| delay_yn_ps           | 205.8     | 165.2               | 170.6               | 125.6                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| skew_x_ps             | -25.2     | 0.798               | -20.81              | -4.992               |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| skew_y_ps             | -8.664    | -9.214              | 0.916               | 3.537                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| skew_max_ps           | 25.2      | 9.214               | 20.81               | 4.992                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| out_data_fall_high_mv | 4.487     | 3.889               | 5.298               | 5.683                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| out_data_rise_low_mv  | 4.943     | 4.113               | 4.995               | 6.596                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| out_en_fall_high_mv   | 1.052     | 2.018               | 1.895               | 2.881                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| out_en_rise_low_mv    | 1.598     | 1.412               | 1.565               | 1.857                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| out_data_fall_low_mv  | 3.175     | 3.154               | 3.536               | 4.809                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| out_data_rise_high_mv | 8.252     | 6.167               | 9.275               | 8.932                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| out_en_fall_low_mv    | 0.7206    | 1.134               | 1.086               | 1.606                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| out_en_rise_high_mv   | 7.973     | 6.068               | 9.089               | 8.64                 |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| out_movement_max_mv   | 8.252     | 6.167               | 9.275               | 8.932                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| pp_first_p_mv         | 236.5     | 241.9               | 268.2               | 362.7                |
+-----------------------+-----------+---------------------+---------------------+----------------------+
| pp_disabled_mv        | 6.715e-05 | 0.0001128           | 0.0001135           | 0.0001083            |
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
| delta_s0_ps       | -0.896    | -0.078              | -0.312              | 0.033                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s0_mv    | 0.9457    | 1.469               | 1.384               | 1.145                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s1_mv       | 135       | 135                 | 150                 | 150                  |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s1_ps       | 8.8       | 8.248               | 6.191               | 7.232                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s1_mv    | 1.081     | 1.658               | 1.583               | 1.306                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s2_mv       | 270       | 270                 | 300                 | 300                  |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s2_ps       | 29.32     | 18.51               | 15.81               | 16.35                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s2_mv    | 1.243     | 1.869               | 1.805               | 1.484                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s3_mv       | 405       | 405                 | 450                 | 450                  |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s3_ps       | 61.92     | 31.41               | 28.46               | 27.83                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s3_mv    | 1.417     | 2.1                 | 2.045               | 1.678                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s4_mv       | 540       | 540                 | 600                 | 600                  |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s4_ps       | 114       | 48.53               | 46.15               | 43.24                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s4_mv    | 1.608     | 2.347               | 2.307               | 1.885                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s5_mv       | 675       | 675                 | 750                 | 750                  |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s5_ps       | 183.4     | 71.75               | 72.03               | 64.39                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s5_mv    | 1.826     | 2.616               | 2.59                | 2.109                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s6_mv       | 810       | 810                 | 900                 | 900                  |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s6_ps       | 257.5     | 101.5               | 107.8               | 92.67                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s6_mv    | 2.091     | 2.924               | 2.907               | 2.354                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s7_mv       | 945       | 945                 | 1050                | 1050                 |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s7_ps       | 325.7     | 134.8               | 150.9               | 126.5                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s7_mv    | 2.404     | 3.262               | 3.285               | 2.64                 |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s8_mv       | 1080      | 1080                | 1200                | 1200                 |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s8_ps       | 381.4     | 166.3               | 194.6               | 159.9                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s8_mv    | 2.75      | 3.591               | 3.728               | 2.967                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s9_mv       | 1215      | 1215                | 1350                | 1350                 |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s9_ps       | 422.8     | 192.6               | 231                 | 187.1                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s9_mv    | 3.1       | 3.898               | 4.196               | 3.28                 |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s10_mv      | 1350      | 1350                | 1500                | 1500                 |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s10_ps      | 451.7     | 213.5               | 258.3               | 207.4                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s10_mv   | 3.433     | 4.145               | 4.609               | 3.55                 |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s11_mv      | 1485      | 1485                | 1650                | 1650                 |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s11_ps      | 471.9     | 230.1               | 278.9               | 222.7                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s11_mv   | 3.693     | 4.317               | 4.949               | 3.754                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s12_mv      | 1620      | 1620                | 1800                | 1800                 |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_s12_ps      | 486.6     | 243.6               | 294.8               | 234.7                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_s12_mv   | 3.876     | 4.433               | 5.179               | 3.88                 |
+-------------------+-----------+---------------------+---------------------+----------------------+
| measure_failures  | 0         | 0                   | 0                   | 0                    |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_step_min_ps | 9.696     | 8.326               | 6.503               | 7.199                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| delta_max_ps      | 486.6     | 243.6               | 294.8               | 234.7                |
+-------------------+-----------+---------------------+---------------------+----------------------+
| kickback_mv       | 3.876     | 4.433               | 5.179               | 3.88                 |
+-------------------+-----------+---------------------+---------------------+----------------------+

impulse_former (``benches/design/impulse_former.sp``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

+----------------------+-----------+---------------------+---------------------+----------------------+
| Figure               | slow_cold | fast_hot_low_supply | slow_devices_low_rc | fast_devices_high_rc |
+======================+===========+=====================+=====================+======================+
| vctrl_s0_mv          | 0         | 0                   | 0                   | 0                    |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_s0_ps              | 31        | 18.37               | 21.19               | 16.3                 |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_fall_s0_ps         | 47.36     | 57.74               | 47.17               | 44.13                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_rise_s0_ps         | 54.44     | 58.25               | 55.37               | 50.58                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| falling_order_s0_ps  | 218       | 258                 | 255.8               | 193.7                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_rise_s0_ps         | 62.59     | 68.32               | 64.72               | 55.97                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_fall_s0_ps         | 619.3     | 698.8               | 690.7               | 526.5                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s1_mv          | 202.5     | 202.5               | 225                 | 225                  |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_s1_ps              | 62.69     | 36.58               | 37.25               | 30.35                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_fall_s1_ps         | 47.48     | 57.64               | 47.28               | 44.2                 |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_rise_s1_ps         | 55.47     | 60.05               | 56.22               | 51.62                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| falling_order_s1_ps  | 218.3     | 258.1               | 255.8               | 193.7                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_rise_s1_ps         | 62.68     | 68.48               | 64.73               | 55.86                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_fall_s1_ps         | 619.3     | 698.9               | 690.7               | 526.5                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s2_mv          | 405       | 405                 | 450                 | 450                  |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_s2_ps              | 125.8     | 60.83               | 61.57               | 49.29                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_fall_s2_ps         | 47.58     | 57.84               | 47.09               | 43.99                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_rise_s2_ps         | 56.98     | 62.85               | 57.61               | 53.31                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| falling_order_s2_ps  | 220.9     | 258.8               | 256.4               | 194.1                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_rise_s2_ps         | 62.65     | 68.29               | 64.73               | 55.99                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_fall_s2_ps         | 619.4     | 699                 | 690.8               | 526.6                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s3_mv          | 607.5     | 607.5               | 675                 | 675                  |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_s3_ps              | 221.5     | 94.4                | 97.18               | 76.75                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_fall_s3_ps         | 47.58     | 57.87               | 47.23               | 44.21                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_rise_s3_ps         | 58.19     | 67.19               | 59.44               | 55.87                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| falling_order_s3_ps  | 228.1     | 260.8               | 258.7               | 195.4                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_rise_s3_ps         | 62.52     | 68.53               | 64.79               | 55.96                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_fall_s3_ps         | 619.6     | 699.1               | 690.9               | 526.7                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s4_mv          | 810       | 810                 | 900                 | 900                  |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_s4_ps              | 330.6     | 139.9               | 149.1               | 116.7                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_fall_s4_ps         | 47.58     | 57.87               | 47.23               | 44.22                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_rise_s4_ps         | 58.89     | 72.22               | 61.5                | 59.36                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| falling_order_s4_ps  | 244.8     | 265.4               | 264.3               | 198.6                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_rise_s4_ps         | 62.72     | 68.45               | 64.8                | 56                   |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_fall_s4_ps         | 619.8     | 699.4               | 691.1               | 526.8                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s5_mv          | 1012      | 1012                | 1125                | 1125                 |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_s5_ps              | 434.3     | 190.8               | 212.3               | 165.2                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_fall_s5_ps         | 47.58     | 57.88               | 47.23               | 44.22                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_rise_s5_ps         | 59.98     | 77.19               | 63.62               | 62.89                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| falling_order_s5_ps  | 282       | 274.3               | 276.2               | 205.1                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_rise_s5_ps         | 62.42     | 68.53               | 64.74               | 56.13                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_fall_s5_ps         | 620       | 699.6               | 691.3               | 526.9                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s6_mv          | 1215      | 1215                | 1350                | 1350                 |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_s6_ps              | 520       | 233.8               | 269.8               | 207.8                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_fall_s6_ps         | 47.58     | 57.84               | 47.23               | 44.22                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_rise_s6_ps         | 61.78     | 81.52               | 65.4                | 66.42                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| falling_order_s6_ps  | 346.4     | 288                 | 297.1               | 215.8                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_rise_s6_ps         | 62.62     | 68.59               | 64.86               | 55.9                 |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_fall_s6_ps         | 619.9     | 699.9               | 691.5               | 527.1                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s7_mv          | 1418      | 1418                | 1575                | 1575                 |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_s7_ps              | 573.8     | 265                 | 310.6               | 237.2                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_fall_s7_ps         | 47.58     | 57.84               | 47.22               | 44.22                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_rise_s7_ps         | 64.3      | 84.37               | 67.24               | 69.4                 |
+----------------------+-----------+---------------------+---------------------+----------------------+
| falling_order_s7_ps  | 398.9     | 302.4               | 326.4               | 230.2                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_rise_s7_ps         | 62.66     | 68.61               | 64.82               | 56.01                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_fall_s7_ps         | 619.6     | 700                 | 691.6               | 527.2                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s8_mv          | 1620      | 1620                | 1800                | 1800                 |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_s8_ps              | 603.7     | 287.5               | 338                 | 257                  |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_fall_s8_ps         | 47.58     | 57.84               | 47.23               | 44.22                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_rise_s8_ps         | 65.19     | 85.94               | 68.36               | 71.06                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| falling_order_s8_ps  | 427.5     | 313.8               | 351.2               | 242.2                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| x_rise_s8_ps         | 62.59     | 68.53               | 64.78               | 55.91                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| y_fall_s8_ps         | 619.6     | 700.1               | 691.6               | 527.2                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| measure_failures     | 0         | 0                   | 0                   | 0                    |
+----------------------+-----------+---------------------+---------------------+----------------------+
| edge_max_ps          | 65.19     | 85.94               | 68.36               | 71.06                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_min_ps             | 31        | 18.37               | 21.19               | 16.3                 |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_max_ps             | 603.7     | 287.5               | 338                 | 257                  |
+----------------------+-----------+---------------------+---------------------+----------------------+
| w_step_min_ps        | 29.84     | 18.21               | 16.06               | 14.05                |
+----------------------+-----------+---------------------+---------------------+----------------------+
| falling_order_min_ps | 218       | 258                 | 255.8               | 193.7                |
+----------------------+-----------+---------------------+---------------------+----------------------+

output_driver (``benches/design/output_driver.sp``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

+------------------------+-----------+---------------------+---------------------+----------------------+
| Figure                 | slow_cold | fast_hot_low_supply | slow_devices_low_rc | fast_devices_high_rc |
+========================+===========+=====================+=====================+======================+
| vctrl_s0_mv            | 0         | 0                   | 0                   | 0                    |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_swing_s0_pct      | 33.32     | 56.68               | 65.11               | 53.94                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_swing_s0_pct      | 42.57     | 62.03               | 47.74               | 44.23                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_p_s0_ps          | 465.1     | 362.3               | 401                 | 282.9                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_n_s0_ps          | 445.5     | 333.8               | 406.1               | 279.9                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_p_s0_ps       | 182.1     | 146.6               | 159.2               | 136.7                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_n_s0_ps       | 216.3     | 163.7               | 174.5               | 153.9                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_p_s0_mv             | 147.3     | 207                 | 249.4               | 278.8                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_n_s0_mv             | 172.2     | 207.2               | 189.1               | 223.8                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_p_s0_pj         | 2.776     | 4.186               | 3.916               | 4.099                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_n_s0_pj         | 2.771     | 3.787               | 3.682               | 3.855                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s1_mv            | 202.5     | 202.5               | 225                 | 225                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_swing_s1_pct      | 50.17     | 69.84               | 74.22               | 65.46                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_swing_s1_pct      | 68.16     | 78.72               | 64.16               | 62.12                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_p_s1_ps          | 468       | 364.1               | 402.8               | 284.1                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_n_s1_ps          | 444.1     | 332.6               | 405                 | 279.2                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_p_s1_ps       | 212.6     | 170.5               | 177.4               | 157                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_n_s1_ps       | 244.2     | 186.8               | 167.5               | 152.9                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_p_s1_mv             | 191       | 230.5               | 261.5               | 314.7                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_n_s1_mv             | 236.4     | 239.7               | 236.2               | 294.1                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_p_s1_pj         | 3.076     | 4.434               | 4.229               | 4.426                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_n_s1_pj         | 3.144     | 4.062               | 4.033               | 4.224                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s2_mv            | 405       | 405                 | 450                 | 450                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_swing_s2_pct      | 79.95     | 83.03               | 85.34               | 77.86                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_swing_s2_pct      | 98.81     | 92.02               | 84.63               | 81.84                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_n_s2_ps              | 139.9     | 86.7                | failed              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_s2_ps        | 79.5      | 69.8                | failed              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_s2_ps        | 83.5      | 62.2                | failed              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_to_w_s2_pct  | 56.83     | 80.51               | failed              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_to_w_s2_pct  | 59.69     | 71.74               | failed              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_p_s2_ps          | 472.7     | 366.2               | 404.9               | 285.4                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_n_s2_ps          | 445.7     | 332.5               | 404.9               | 279.1                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_p_s2_ps       | 265.2     | 199.7               | 207                 | 180                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_n_s2_ps       | 298.3     | 213                 | 197.2               | 179.5                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_p_s2_mv             | 231.1     | 241.6               | 268.3               | 340.2                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_n_s2_mv             | 261.7     | 252.6               | 275.6               | 352                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_p_s2_pj         | 3.463     | 4.668               | 4.561               | 4.762                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_n_s2_pj         | 3.573     | 4.306               | 4.426               | 4.617                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s3_mv            | 607.5     | 607.5               | 675                 | 675                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_swing_s3_pct      | 98.65     | 93.83               | 95.01               | 89.65                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_swing_s3_pct      | 103.2     | 98.93               | 98.3                | 95.5                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_p_s3_ps              | 219.2     | 122.5               | 132.6               | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_s3_ps        | 154.4     | 86.37               | 94.59               | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_s3_ps        | 63.34     | 62.9                | 57.24               | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_to_w_s3_pct  | 70.44     | 70.51               | 71.34               | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_to_w_s3_pct  | 28.89     | 51.35               | 43.17               | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_n_s3_ps              | 242.9     | 123.1               | 110.5               | 85.8                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_s3_ps        | 82.8      | 73.5                | 68                  | 60                   |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_s3_ps        | 86.8      | 58.9                | 60.6                | 55.3                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_to_w_s3_pct  | 34.09     | 59.71               | 61.54               | 69.93                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_to_w_s3_pct  | 35.73     | 47.85               | 54.84               | 64.45                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| width_difference_s3_ps | -23.67    | -0.607              | 22.09               | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| skew_s3_ps             | 9.591     | -7.422              | -16.93              | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| rise_match_s3_pct      | 60.38     | 16.11               | 32.71               | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| fall_match_s3_pct      | 31.24     | 6.573               | 5.701               | failed               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_p_s3_ps          | 481.2     | 369.4               | 408.4               | 287.5                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_n_s3_ps          | 453.1     | 334.2               | 407.1               | 280.3                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_p_s3_ps       | 376.1     | 240.5               | 249.8               | 212.9                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_n_s3_ps       | 401.3     | 248.9               | 236.6               | 211.6                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_p_s3_mv             | 242.4     | 244.3               | 271.7               | 356.6                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_n_s3_mv             | 251.5     | 254.3               | 284.8               | 375.8                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_p_s3_pj         | 3.813     | 4.865               | 4.86                | 5.07                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_n_s3_pj         | 3.793     | 4.478               | 4.755               | 4.948                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s4_mv            | 810       | 810                 | 900                 | 900                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_swing_s4_pct      | 102.7     | 99.65               | 100.4               | 97.52                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_swing_s4_pct      | 103.4     | 101.3               | 101.9               | 100.4                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_p_s4_ps              | 333.8     | 174.5               | 190.6               | 141.1                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_s4_ps        | 157.7     | 92.62               | 100.8               | 90.38                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_s4_ps        | 63.2      | 61.47               | 56.39               | 51.61                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_to_w_s4_pct  | 47.26     | 53.08               | 52.9                | 64.05                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_to_w_s4_pct  | 18.93     | 35.23               | 29.59               | 36.57                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_n_s4_ps              | 353.4     | 170.5               | 165.8               | 128.7                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_s4_ps        | 84.8      | 75.3                | 70.9                | 63.2                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_s4_ps        | 90.8      | 60                  | 61.5                | 55.3                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_to_w_s4_pct  | 24        | 44.16               | 42.76               | 49.11                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_to_w_s4_pct  | 25.69     | 35.19               | 37.09               | 42.97                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| width_difference_s4_ps | -19.59    | 3.996               | 24.8                | 12.41                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| skew_s4_ps             | 10.69     | -7.093              | -15.89              | -4.379               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| rise_match_s4_pct      | 60.15     | 20.63               | 34.86               | 35.4                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| fall_match_s4_pct      | 35.85     | 2.415               | 8.669               | 6.907                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_p_s4_ps          | 498.5     | 374.9               | 414.8               | 291.2                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_n_s4_ps          | 471       | 339.2               | 413.2               | 283.8                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_p_s4_ps       | 491.6     | 292.6               | 308                 | 258.4                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_n_s4_ps       | 513.6     | 296.7               | 292                 | 253.2                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_p_s4_mv             | 236.5     | 241.9               | 268.2               | 362.7                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_n_s4_mv             | 240.2     | 250.3               | 279.7               | 382.4                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_p_s4_pj         | 3.976     | 4.986               | 5.069               | 5.292                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_n_s4_pj         | 3.928     | 4.57                | 4.96                | 5.149                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s5_mv            | 1012      | 1012                | 1125                | 1125                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_swing_s5_pct      | 103.2     | 101.6               | 102.1               | 100.8                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_swing_s5_pct      | 103.3     | 101.8               | 102.4               | 101.6                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_p_s5_ps              | 438.3     | 228.9               | 256.8               | 193.2                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_s5_ps        | 159.1     | 94.03               | 102.6               | 92.38                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_s5_ps        | 64.69     | 62.51               | 57.57               | 52.03                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_to_w_s5_pct  | 36.29     | 41.07               | 39.97               | 47.81                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_to_w_s5_pct  | 14.76     | 27.3                | 22.42               | 26.93                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_n_s5_ps              | 457       | 222.3               | 230.2               | 178.4                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_s5_ps        | 86.6      | 76.8                | 72.2                | 64.1                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_s5_ps        | 94.2      | 61.6                | 63.5                | 56.6                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_to_w_s5_pct  | 18.95     | 34.55               | 31.36               | 35.93                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_to_w_s5_pct  | 20.61     | 27.71               | 27.58               | 31.73                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| width_difference_s5_ps | -18.67    | 6.647               | 26.57               | 14.82                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| skew_s5_ps             | 10.99     | -7.159              | -15.35              | -4.238               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| rise_match_s5_pct      | 58.99     | 20.18               | 34.81               | 36.14                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| fall_match_s5_pct      | 37.15     | 1.458               | 9.791               | 8.41                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_p_s5_ps          | 535.5     | 384.6               | 427.3               | 298.2                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_n_s5_ps          | 510.6     | 348.8               | 426.1               | 291                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_p_s5_ps       | 598.2     | 347.8               | 374.9               | 310.5                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_n_s5_ps       | 618.7     | 349.6               | 357.5               | 302.8                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_p_s5_mv             | 229.7     | 236.3               | 261.4               | 358.8                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_n_s5_mv             | 231.1     | 243.9               | 271.3               | 376.6                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_p_s5_pj         | 4.038     | 5.044               | 5.172               | 5.398                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_n_s5_pj         | 3.99      | 4.61                | 5.051               | 5.228                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s6_mv            | 1215      | 1215                | 1350                | 1350                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_swing_s6_pct      | 103.2     | 102.2               | 102.5               | 101.8                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_swing_s6_pct      | 103.2     | 101.9               | 102.3               | 101.8                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_p_s6_ps              | 525.2     | 274                 | 315.5               | 237.6                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_s6_ps        | 158.9     | 95.51               | 104.4               | 93.74                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_s6_ps        | 66.45     | 64.13               | 59.04               | 53.21                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_to_w_s6_pct  | 30.27     | 34.85               | 33.1                | 39.45                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_to_w_s6_pct  | 12.65     | 23.4                | 18.72               | 22.39                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_n_s6_ps              | 542.3     | 266                 | 287.7               | 221.3                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_s6_ps        | 88.4      | 78.5                | 73.9                | 65.5                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_s6_ps        | 95.6      | 63.1                | 65.5                | 58.1                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_to_w_s6_pct  | 16.3      | 29.51               | 25.69               | 29.6                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_to_w_s6_pct  | 17.63     | 23.72               | 22.77               | 26.25                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| width_difference_s6_ps | -17.12    | 8.017               | 27.75               | 16.34                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| skew_s6_ps             | 9.913     | -7.539              | -15.57              | -4.441               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| rise_match_s6_pct      | 57.04     | 19.55               | 34.21               | 35.47                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| fall_match_s6_pct      | 35.97     | 1.616               | 10.37               | 8.794                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_p_s6_ps          | 599.3     | 399.2               | 448.8               | 309.6                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_n_s6_ps          | 576.8     | 363                 | 448.1               | 302.3                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_p_s6_ps       | 686.9     | 393.8               | 434.9               | 355.2                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_n_s6_ps       | 705.5     | 394.9               | 416.7               | 346.5                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_p_s6_mv             | 224.8     | 230.8               | 254.7               | 352.6                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_n_s6_mv             | 226.2     | 238                 | 263.4               | 368.4                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_p_s6_pj         | 4.064     | 5.075               | 5.215               | 5.445                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_n_s6_pj         | 4.015     | 4.634               | 5.088               | 5.263                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s7_mv            | 1418      | 1418                | 1575                | 1575                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_swing_s7_pct      | 103.1     | 102.3               | 102.6               | 102.1                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_swing_s7_pct      | 103.1     | 101.9               | 102.3               | 101.8                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_p_s7_ps              | 580.6     | 306.6               | 357.2               | 268.2                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_s7_ps        | 158       | 96.44               | 105.5               | 94.58                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_s7_ps        | 68.2      | 65.76               | 60.68               | 54.5                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_to_w_s7_pct  | 27.21     | 31.46               | 29.53               | 35.27                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_to_w_s7_pct  | 11.75     | 21.45               | 16.99               | 20.32                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_n_s7_ps              | 595.9     | 297.4               | 328.7               | 251                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_s7_ps        | 90.2      | 80                  | 75.5                | 66.8                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_s7_ps        | 95.5      | 64.1                | 67                  | 59.2                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_to_w_s7_pct  | 15.14     | 26.9                | 22.97               | 26.61                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_to_w_s7_pct  | 16.03     | 21.55               | 20.38               | 23.59                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| width_difference_s7_ps | -15.28    | 9.192               | 28.48               | 17.17                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| skew_s7_ps             | 8.013     | -8.018              | -15.91              | -4.814               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| rise_match_s7_pct      | 54.63     | 18.64               | 33.12               | 34.42                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| fall_match_s7_pct      | 33.36     | 2.56                | 9.901               | 8.262                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_p_s7_ps          | 652       | 414.8               | 478.6               | 324.6                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_n_s7_ps          | 629.5     | 377.5               | 478.2               | 317.3                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_p_s7_ps       | 743.1     | 427.5               | 478.1               | 386.6                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_n_s7_ps       | 760.8     | 428.2               | 459.5               | 377.6                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_p_s7_mv             | 222.8     | 226.2               | 249.6               | 346.3                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_n_s7_mv             | 224.8     | 232.8               | 256.9               | 361.7                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_p_s7_pj         | 4.085     | 5.088               | 5.243               | 5.473                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_n_s7_pj         | 4.035     | 4.645               | 5.113               | 5.286                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_s8_mv            | 1620      | 1620                | 1800                | 1800                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_swing_s8_pct      | 103.1     | 102.4               | 102.6               | 102.2                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_swing_s8_pct      | 103       | 101.8               | 102.2               | 101.8                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_p_s8_ps              | 612       | 330.2               | 385.5               | 288.9                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_s8_ps        | 157       | 97.12               | 106.1               | 95.23                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_s8_ps        | 68.87     | 67.22               | 62.37               | 55.92                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_rise_to_w_s8_pct  | 25.66     | 29.42               | 27.53               | 32.97                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvp_fall_to_w_s8_pct  | 11.25     | 20.36               | 16.18               | 19.36                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| w_n_s8_ps              | 625.6     | 320.1               | 356.1               | 270.9                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_s8_ps        | 90.2      | 81.6                | 77.3                | 68.2                 |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_s8_ps        | 95        | 65                  | 67.8                | 60                   |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_fall_to_w_s8_pct  | 14.42     | 25.49               | 21.71               | 25.18                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| drvn_rise_to_w_s8_pct  | 15.19     | 20.31               | 19.04               | 22.15                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| width_difference_s8_ps | -13.65    | 10.05               | 29.39               | 17.95                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| skew_s8_ps             | 6.431     | -8.45               | -16.55              | -5.043               |
+------------------------+-----------+---------------------+---------------------+----------------------+
| rise_match_s8_pct      | 54.07     | 17.37               | 31.41               | 33.08                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| fall_match_s8_pct      | 31.89     | 3.365               | 8.346               | 7.041                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_p_s8_ps          | 681.7     | 427                 | 504.3               | 337                  |
+------------------------+-----------+---------------------+---------------------+----------------------+
| order_n_s8_ps          | 656.8     | 388.5               | 502.9               | 329.3                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_p_s8_ps       | 773.5     | 452.1               | 507.7               | 408.1                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_n_s8_ps       | 791.8     | 452.4               | 488.9               | 398.8                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_p_s8_mv             | 224.7     | 222.9               | 245.6               | 341.5                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_n_s8_mv             | 227.5     | 229.5               | 252.4               | 355.8                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_p_s8_pj         | 4.1       | 5.095               | 5.256               | 5.482                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_n_s8_pj         | 4.05      | 4.65                | 5.124               | 5.294                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| measure_failures       | 5         | 5                   | 6                   | 7                    |
+------------------------+-----------+---------------------+---------------------+----------------------+
| falling_order_min_ps   | 444.1     | 332.5               | 401                 | 279.1                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_min_ps        | 182.1     | 146.6               | 159.2               | 136.7                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| duration_max_ps        | 791.8     | 452.4               | 507.7               | 408.1                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| pp_min_mv              | 147.3     | 207                 | 189.1               | 223.8                |
+------------------------+-----------+---------------------+---------------------+----------------------+
| energy_max_pj          | 4.1       | 5.095               | 5.256               | 5.482                |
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
| vctrl_p210_mv       | 191.4     | 463.5               | 469.3               | 659.2                |
+---------------------+-----------+---------------------+---------------------+----------------------+
| duration_p210_ps    | 210.1     | 210.2               | 210.2               | 210.2                |
+---------------------+-----------+---------------------+---------------------+----------------------+
| third_lobe_p210_pct | 1.093     | 1.561               | 1.505               | 1.444                |
+---------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_p260_mv       | 393.9     | 688.2               | 718.9               | 905.3                |
+---------------------+-----------+---------------------+---------------------+----------------------+
| duration_p260_ps    | 260       | 260.2               | 259.9               | 259.7                |
+---------------------+-----------+---------------------+---------------------+----------------------+
| third_lobe_p260_pct | 1.863     | 2.256               | 2.143               | 2.062                |
+---------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_n210_mv       | 1.582     | 378.1               | 546.7               | 662.7                |
+---------------------+-----------+---------------------+---------------------+----------------------+
| vctrl_n260_mv       | 327.5     | 653.4               | 785.7               | 929.9                |
+---------------------+-----------+---------------------+---------------------+----------------------+
| duration_n260_ps    | 259.9     | 260                 | 259.9               | 260                  |
+---------------------+-----------+---------------------+---------------------+----------------------+
| third_lobe_n260_pct | 2.095     | 2.14                | 2.207               | 2.092                |
+---------------------+-----------+---------------------+---------------------+----------------------+
| measure_failures    | 1         | 0                   | 0                   | 0                    |
+---------------------+-----------+---------------------+---------------------+----------------------+
| duration_n210_ps    | failed    | 210.1               | 210.1               | 210.2                |
+---------------------+-----------+---------------------+---------------------+----------------------+
| third_lobe_n210_pct | failed    | 1.491               | 1.52                | 1.459                |
+---------------------+-----------+---------------------+---------------------+----------------------+
| third_lobe_max_pct  | failed    | 2.256               | 2.207               | 2.092                |
+---------------------+-----------+---------------------+---------------------+----------------------+

Failed at slow_cold: ``no worst figure because 1 measures failed``
