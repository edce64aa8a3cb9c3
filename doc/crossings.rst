Corner crossings
================

.. Written by scripts/crossings.tcl (make crossings) from the runs below; do not edit.

The locked corners pair slow devices with slow passives at 1.08 V (ss_hot, ss_cold), fast with fast at 1.32 V (ff_cold), and slow devices with fast passives when hot (ss_hot_bcs). The specification's ranges also allow the crossings below, and each block's shortest bench was run once at each of them, on the schematic, with circuits at commit cd05cd8, checkout at d6e70eb. The whole front-end ran in a short variant of the frontend bench (four samples, written from benches/frontend.sp), judged by the same rows. Mismatch samples were left out.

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
     - switch_ron 276.912 ohm; switch_on_time 0.38306 ns
     - all rows met
   * - bootstrap_switch
     - switch
     - ff_hot_low
     - switch_ron 200.204 ohm; switch_on_time 0.22144 ns
     - all rows met
   * - bootstrap_switch
     - switch
     - ff_hot_low_wcs
     - switch_ron 185.016 ohm; switch_on_time 0.21423 ns
     - all rows met
   * - bootstrap_switch
     - switch
     - ff_cold_low_wcs
     - switch_ron 177.472 ohm; switch_on_time 0.2237 ns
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
     - dc_gain 73.1232 dB
     - all rows met
   * - ota_core
     - ota_dc
     - ff_hot_low
     - dc_gain 69.3207 dB
     - dc_gain missed 69.3207 dB
   * - ota_core
     - ota_dc
     - ff_hot_low_wcs
     - dc_gain 70.9402 dB
     - dc_gain missed 70.9402 dB
   * - ota_core
     - ota_dc
     - ff_cold_low_wcs
     - dc_gain 75.0289 dB
     - all rows met
   * - ota_core
     - ota_noise
     - ss_cold_bcs
     - noise_in 6.79834 nV/rtHz
     - all rows met
   * - ota_core
     - ota_noise
     - ff_hot_low
     - noise_in 9.39563 nV/rtHz
     - all rows met
   * - ota_core
     - ota_noise
     - ff_hot_low_wcs
     - noise_in 9.03636 nV/rtHz
     - all rows met
   * - ota_core
     - ota_noise
     - ff_cold_low_wcs
     - noise_in 6.30801 nV/rtHz
     - all rows met
   * - ota_core
     - loops
     - ss_cold_bcs
     - cmfb_pm 59.2581 deg; boost_n_pm 45.9634 deg; boost_p_pm 60.0897 deg; boost_n_cm_pm 73.4693 deg; boost_p_cm_pm 71.4977 deg; cmfb_sense 0.693233; dda_tail 169.698 mV
     - all rows met
   * - ota_core
     - loops
     - ff_hot_low
     - cmfb_pm 48.2218 deg; boost_n_pm 51.4366 deg; boost_p_pm 68.2564 deg; boost_n_cm_pm 66.7609 deg; boost_p_cm_pm 414.625 deg; cmfb_sense 0.751222; dda_tail 281.192 mV
     - boost_p_cm_pm of 414.625 deg is no valid phase margin, so its pass is not trusted
   * - ota_core
     - loops
     - ff_hot_low_wcs
     - cmfb_pm 65.644 deg; boost_n_pm 55.1976 deg; boost_p_pm 62.6176 deg; boost_n_cm_pm 72.4127 deg; boost_p_cm_pm 56.0275 deg; cmfb_sense 0.807171; dda_tail 310.125 mV
     - all rows met
   * - ota_core
     - loops
     - ff_cold_low_wcs
     - cmfb_pm 70.3668 deg; boost_n_pm 52.4465 deg; boost_p_pm 57.7903 deg; boost_n_cm_pm 62.423 deg; boost_p_cm_pm 52.3479 deg; cmfb_sense 0.716859; dda_tail 290.686 mV
     - all rows met
   * - bias_gen, ota_core
     - startup
     - ss_cold_bcs
     - startup 0.355215 us
     - all rows met
   * - bias_gen, ota_core
     - startup
     - ff_hot_low
     - startup 0.391965 us
     - all rows met
   * - bias_gen, ota_core
     - startup
     - ff_hot_low_wcs
     - startup 0.364367 us
     - all rows met
   * - bias_gen, ota_core
     - startup
     - ff_cold_low_wcs
     - startup 0.438906 us
     - all rows met
   * - hold network
     - hold_loop
     - ss_cold_bcs
     - hold_pm 64.31 deg; hold_loop_ties 1.0916 mV; hold_loop_read 0.2976 mV
     - all rows met
   * - hold network
     - hold_loop
     - ff_hot_low
     - hold_pm 70.25 deg; hold_loop_ties 4.2761 mV; hold_loop_read 0.6495 mV
     - hold_loop_ties missed 4.2761 mV
   * - hold network
     - hold_loop
     - ff_hot_low_wcs
     - hold_pm 70.01 deg; hold_loop_ties 5.1829 mV; hold_loop_read 1.0081 mV
     - hold_loop_ties missed 5.1829 mV; hold_loop_read missed 1.0081 mV
   * - hold network
     - hold_loop
     - ff_cold_low_wcs
     - hold_pm 67.21 deg; hold_loop_ties 1.1481 mV; hold_loop_read 0.539 mV
     - all rows met
   * - whole front-end
     - frontend
     - ss_cold_bcs
     - function 0.1454 LSB; settle 4.272 ns; settle_stretch 4.272 ns; cm_error 2.936 mV; reset 1.517 mV; cascode_min 7.1 %
     - cascode_min missed 7.1 %
   * - whole front-end
     - frontend
     - ff_hot_low
     - function 0.2871 LSB; settle 5.49 ns; settle_stretch 5.49 ns; cm_error 4.952 mV; reset 1.312 mV; cascode_min 14.2 %
     - cascode_min missed 14.2 %
   * - whole front-end
     - frontend
     - ff_hot_low_wcs
     - function 0.1912 LSB; settle 5.431 ns; settle_stretch 5.431 ns; cm_error 2.252 mV; reset 1.337 mV; cascode_min 13.4 %
     - cascode_min missed 13.4 %
   * - whole front-end
     - frontend
     - ff_cold_low_wcs
     - function 0.0329 LSB; settle 4.364 ns; settle_stretch 4.364 ns; cm_error 3.752 mV; reset 0.919 mV; cascode_min 9 %
     - cascode_min missed 9 %

9 of 32 runs miss a row, lack a figure or give one that can't be trusted. dc_gain is missed at ff_hot_low, ff_hot_low_wcs. hold_loop_ties is missed at ff_hot_low, ff_hot_low_wcs. hold_loop_read is missed at ff_hot_low_wcs. cascode_min is missed at ss_cold_bcs, ff_hot_low, ff_hot_low_wcs, ff_cold_low_wcs. 
