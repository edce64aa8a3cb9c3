Booster compensation window
===========================

.. Written by scripts/window.tcl (make window) from the runs below; do not edit.

Each booster's loop must cross over above the hold loop and below the main amplifier's non-dominant pole. A booster slower than the hold loop leaves a pole-zero doublet whose slow tail stretches the 0.05 % settling time well beyond the 1 % time. A booster that reaches the non-dominant pole forms a pair there that rings. Today's design has both compensation capacitors at 200 fF (cc_boost_n of booster_n and cc_boost_p of booster_p). The hold loop crosses over at 103.6 MHz with 82.3 degrees of margin (hold_loop bench at tt), which for a loop of two poles puts the non-dominant pole near 764 MHz (f_c / tan(90 - PM)). Both are marked in the plot.

The capacitors alone take booster_n's unity-gain frequency from 232 MHz (200 fF) to 598 MHz (3 fF), still below the non-dominant pole, because the booster's own output devices and the main cascodes' gates load its output. The sweep therefore also scales every current source of both boosters together (the width of every device of booster_n and booster_p whose gate is a bias line or a common-mode control, times the factor, while the input pairs and cascodes keep their size), with the capacitors at 3 fF. This is a setting of the sweep, not a change of the design.

Today's design settles in 12.54 ns with the slower booster at 232 MHz. At the slow end, cc_boost_n 800 fF gives 14.68 ns, the doublet. At the fast end, with the current sources 4 times as wide, the stopped hold overshoots by 0.088 %, above the 0.05 % band, and no longer settles within the hold: the ringing pair. There booster_n crosses over at 256 MHz. There the loops bench finds no unity crossing of booster_p's loop. At 2 times as wide, the boosters' own loop margins had already fallen (to 46.0 and 32.2 degrees) and the held error had risen to 0.42 LSB. At 8 and 16 times as wide the loops bench finds no unity crossing of the boosters' loops, and the held error is 54.78 and 52.48 LSB: the hold is off its input. The two ends bound the window from both sides.

Each point is a short variant of the frontend bench at tt on the schematic, written by the script from benches/frontend.sp with four samples in place of six, and a variant of the loops bench with the same settings, with circuits at commit adcaaab, checkout at 9b6d8df. The capacitors are set by alterparam, and the scaled boosters are schematics that the script writes beside the runs. settle_ns comes from frontend_post with its extractor, band and flat final value unchanged. The 1 % time and the overshoot are read by the script from the stopped last hold against the same final value, and the unity-gain frequencies are the loops bench's unity_hz_bn and unity_hz_bp.

.. image:: window.png

.. list-table::
   :header-rows: 1
   :widths: 8 8 6 9 9 9 8 9 30

   * - cc_boost_n (fF)
     - cc_boost_p (fF)
     - Scale
     - booster_n UGF (MHz)
     - booster_p UGF (MHz)
     - settle_ns, 0.05 %
     - 1 % (ns)
     - Overshoot (%)
     - Notes
   * - 200
     - 3
     - 1
     - 232
     - 530
     - 12.38
     - 8.02
     - 0.001
     -  
   * - 200
     - 50
     - 1
     - 232
     - 424
     - 12.44
     - 8.02
     - 0.001
     -  
   * - 3
     - 200
     - 1
     - 598
     - 256
     - 12.97
     - 8.24
     - 0.001
     -  
   * - 12
     - 200
     - 1
     - 558
     - 256
     - 12.96
     - 8.23
     - 0.001
     -  
   * - 50
     - 200
     - 1
     - 436
     - 256
     - 12.91
     - 8.20
     - 0.001
     -  
   * - 200
     - 200
     - 1
     - 232
     - 256
     - 12.54
     - 8.05
     - 0.001
     - today's design
   * - 800
     - 200
     - 1
     - 83
     - 256
     - 14.68
     - 7.55
     - 0.179
     -  
   * - 200
     - 800
     - 1
     - 232
     - 98
     - 12.86
     - 8.23
     - 0.001
     -  
   * - 3
     - 3
     - 1
     - 598
     - 530
     - 12.69
     - 8.22
     - 0.001
     -  
   * - 3
     - 3
     - 2
     - 584
     - 728
     - 12.30
     - 8.11
     - 0.004
     -  
   * - 3
     - 3
     - 4
     - 256
     - none
     - none
     - 8.59
     - 0.088
     - no unity-gain frequency of booster_p from the loops bench; no settle_ns; cm_error_mv = -26.767; frontend_post: 2 valid samples, 1 held errors read; frontend_post: no settling time, hold at 188.78 ns: not settled, 0.151 mV of drift over its last 20 ns; held_error_lsb = 9.4779
   * - 3
     - 3
     - 8
     - none
     - none
     - none
     - 8.50
     - 0.054
     - no unity-gain frequency of booster_n from the loops bench; no settle_ns; cm_error_mv = -2.789; frontend_post: 2 valid samples, 1 held errors read; frontend_post: no settling time, hold at 138.78 ns: final value 0.446503 is not within 2 % of the sampled input 0.5; hold at 188.78 ns: not settled, 0.133 mV of drift over its last 20 ns; held_error_lsb = 54.7809
   * - 3
     - 3
     - 16
     - none
     - none
     - none
     - 8.83
     - 0.025
     - no unity-gain frequency of booster_n from the loops bench; no settle_ns; cm_error_mv = -3.073; frontend_post: 2 valid samples, 1 held errors read; frontend_post: no settling time, hold at 138.78 ns: final value 0.448755 is not within 2 % of the sampled input 0.5; hold at 188.78 ns: final value -0.448696 is not within 2 % of the sampled input -0.5; held_error_lsb = 52.4750

6 of 27 runs gave a figure short.
