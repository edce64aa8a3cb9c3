Corner crossings
================

.. Written by scripts/crossings.tcl (make crossings) from the runs below; do not edit.

The locked corners pair slow devices with slow passives at 1.08 V (ss_hot, ss_cold), fast with fast at 1.32 V (ff_cold), and slow devices with fast passives when hot (ss_hot_bcs). The specification's ranges also allow the crossings below, and each block's shortest bench was run once at each of them, on the schematic, with circuits at commit 1c26908, checkout at b4c66b8. The whole front-end ran in a short variant of the frontend bench (four samples, written from benches/frontend.sp), judged by the same rows. Mismatch samples were left out.

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 8 8 40

   * - Crossing
     - Process
     - Supply (V)
     - Temp (C)
     - Passives
     - Crosses
   * - ss_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs
     - slow and cold, fast passives
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - bcs
     - fast and hot at low supply
   * - ff_hot_low_wcs
     - ff
     - 1.08
     - 85
     - wcs
     - fast devices, slow passives, hot
   * - ff_cold_low_wcs
     - ff
     - 1.08
     - -40
     - wcs
     - fast devices, slow passives, cold

Slow and cold with slow passives is the locked ss_cold, and slow devices with fast passives when hot is the locked ss_hot_bcs, so both are judged by signoff run and not repeated here.

Results
-------

The figures are every row of the bench at that crossing, and the result names each row that is not met. Rows judged at the typical corner alone (function_typ, power) are left out.

.. list-table::
   :header-rows: 1
   :widths: 12 8 12 40 28

   * - Block
     - Bench
     - Crossing
     - Figures
     - Result
   * - bootstrap_switch
     - switch
     - ss_cold_bcs
     - switch_ron 276.912 ohm; switch_on_time 0.38306 ns; switch_stress 1.16872 V
     - all rows met
   * - bootstrap_switch
     - switch
     - ff_hot_low
     - switch_ron 200.204 ohm; switch_on_time 0.22144 ns; switch_stress 1.13286 V
     - all rows met
   * - bootstrap_switch
     - switch
     - ff_hot_low_wcs
     - switch_ron 185.016 ohm; switch_on_time 0.21423 ns; switch_stress 1.13276 V
     - all rows met
   * - bootstrap_switch
     - switch
     - ff_cold_low_wcs
     - switch_ron 177.472 ohm; switch_on_time 0.2237 ns; switch_stress 1.15246 V
     - all rows met
   * - phase_gen
     - phase
     - ss_cold_bcs
     - phase_gap 2.46605 ns; phase_edge 90.3225 ps
     - all rows met
   * - phase_gen
     - phase
     - ff_hot_low
     - phase_gap 2.47676 ns; phase_edge 60.2037 ps
     - all rows met
   * - phase_gen
     - phase
     - ff_hot_low_wcs
     - phase_gap 2.47676 ns; phase_edge 60.2037 ps
     - all rows met
   * - phase_gen
     - phase
     - ff_cold_low_wcs
     - phase_gap 2.47696 ns; phase_edge 56.9389 ps
     - all rows met
   * - ota_core
     - ota_dc
     - ss_cold_bcs
     - dc_gain 81.5482 dB
     - all rows met
   * - ota_core
     - ota_dc
     - ff_hot_low
     - dc_gain 78.0034 dB
     - all rows met
   * - ota_core
     - ota_dc
     - ff_hot_low_wcs
     - dc_gain 78.1546 dB
     - all rows met
   * - ota_core
     - ota_dc
     - ff_cold_low_wcs
     - dc_gain 83.1749 dB
     - all rows met
   * - ota_core
     - ota_noise
     - ss_cold_bcs
     - noise_in 7.38664 nV/rtHz
     - all rows met
   * - ota_core
     - ota_noise
     - ff_hot_low
     - noise_in 8.72573 nV/rtHz
     - all rows met
   * - ota_core
     - ota_noise
     - ff_hot_low_wcs
     - noise_in 8.72744 nV/rtHz
     - all rows met
   * - ota_core
     - ota_noise
     - ff_cold_low_wcs
     - noise_in 6.66565 nV/rtHz
     - all rows met
   * - ota_core
     - loops
     - ss_cold_bcs
     - cmfb_pm 65.1063 deg; boost_n_pm 67.4133 deg; boost_p_pm 72.0642 deg; boost_n_cm_pm 104.927 deg; boost_p_cm_pm 66.4054 deg; cmfb_sense 0.757547; dda_tail 166.111 mV
     - all rows met
   * - ota_core
     - loops
     - ff_hot_low
     - cmfb_pm 66.9685 deg; boost_n_pm 70.5759 deg; boost_p_pm 72.8671 deg; boost_n_cm_pm 97.7857 deg; boost_p_cm_pm 57.8427 deg; cmfb_sense 0.774165; dda_tail 277.827 mV
     - all rows met
   * - ota_core
     - loops
     - ff_hot_low_wcs
     - cmfb_pm 85.8443 deg; boost_n_pm 72.8101 deg; boost_p_pm 74.6034 deg; boost_n_cm_pm 99.2784 deg; boost_p_cm_pm 61.1092 deg; cmfb_sense 0.922782; dda_tail 254.841 mV
     - all rows met
   * - ota_core
     - loops
     - ff_cold_low_wcs
     - cmfb_pm 82.7698 deg; boost_n_pm 70.0479 deg; boost_p_pm 72.3515 deg; boost_n_cm_pm 100.972 deg; boost_p_cm_pm 61.5341 deg; cmfb_sense 0.953998; dda_tail 183.754 mV
     - all rows met
   * - bias_gen, ota_core
     - startup
     - ss_cold_bcs
     - startup 0.874025 us; start_inject 6.29725e-09 %
     - all rows met
   * - bias_gen, ota_core
     - startup
     - ff_hot_low
     - startup 0.618792 us; start_inject 0.000460339 %
     - all rows met
   * - bias_gen, ota_core
     - startup
     - ff_hot_low_wcs
     - startup 0.899283 us; start_inject 0.000460339 %
     - all rows met
   * - bias_gen, ota_core
     - startup
     - ff_cold_low_wcs
     - startup 1.18242 us; start_inject 3.96191e-07 %
     - all rows met
   * - hold network
     - hold_loop
     - ss_cold_bcs
     - hold_pm 79.07 deg; hold_loop_ties 0.862 mV; hold_loop_read 0.5079 mV
     - all rows met
   * - hold network
     - hold_loop
     - ff_hot_low
     - hold_pm 81.79 deg; hold_loop_ties 0.2823 mV; hold_loop_read 0.4082 mV
     - all rows met
   * - hold network
     - hold_loop
     - ff_hot_low_wcs
     - hold_pm 82.46 deg; hold_loop_ties 0.7746 mV; hold_loop_read 0.424 mV
     - all rows met
   * - hold network
     - hold_loop
     - ff_cold_low_wcs
     - hold_pm 81.41 deg; hold_loop_ties 0.8203 mV; hold_loop_read 0.5491 mV
     - all rows met
   * - whole front-end
     - frontend
     - ss_cold_bcs
     - function 0.1002 LSB; settle 10.612 ns; settle_stretch 10.612 ns; cm_error -4.215 mV; reset 1.437 mV; cascode_min 9 %; booster_load_margin 24.6 mV
     - cascode_min missed 9 %
   * - whole front-end
     - frontend
     - ff_hot_low
     - function 0.1653 LSB; settle 13.251 ns; settle_stretch 13.251 ns; cm_error -2.085 mV; reset 1.152 mV; cascode_min 15.4 %; booster_load_margin 22.5 mV
     - cascode_min missed 15.4 %
   * - whole front-end
     - frontend
     - ff_hot_low_wcs
     - function 0.1716 LSB; settle 15.014 ns; settle_stretch 15.014 ns; cm_error -3.847 mV; reset 1.156 mV; cascode_min 13.6 %; booster_load_margin 19.9 mV
     - settle_stretch missed 15.014 ns; cascode_min missed 13.6 %
   * - whole front-end
     - frontend
     - ff_cold_low_wcs
     - function 0.0735 LSB; settle 12.399 ns; settle_stretch 12.399 ns; cm_error -6.521 mV; reset 1.077 mV; cascode_min 8.7 %; booster_load_margin 23.8 mV
     - cascode_min missed 8.7 %

4 of 32 runs miss a row, lack a figure or give one that can't be trusted. cascode_min is missed at ss_cold_bcs, ff_hot_low, ff_hot_low_wcs, ff_cold_low_wcs. settle_stretch is missed at ff_hot_low_wcs. 
