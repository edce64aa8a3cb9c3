Booster compensation window
===========================

.. Written by scripts/window.tcl (make window) from the runs below; do not edit.

The boosters' compensation capacitors (cc_boost_n of booster_n and cc_boost_p of booster_p, both passed down from ota_core) set where each booster's loop crosses over. With a large capacitor the booster is slower than the hold loop, and its pole-zero doublet leaves a slow tail that stretches the 0.05 % settling time well beyond the 1 % time. With a small one the booster crosses near the main amplifier's non-dominant pole, and the pair that forms there rings. Today's values are 200 fF each.

Over the grid, settle_ns runs from 12.45 ns (cc_boost_n 200 fF, cc_boost_p 3 fF) to 14.89 ns (cc_boost_n 800 fF, cc_boost_p 50 fF), and today's values give 12.62 ns. The slow end shows the doublet: the largest capacitors add a tail that the 1 % time does not see. At the small end, 3 fF on both boosters gives 12.76 ns with 0.001 % overshoot against 0.001 % today, so no ringing pair appears within the grid. 3 fF is close to the smallest MIM capacitor that the kit allows (1.14 um a side by rule MIM.a, about 2 fF), so the ringing end of the window can't be reached with these capacitors at tt.

Each point is a short variant of the frontend bench at tt on the schematic, written by the script from benches/frontend.sp with four samples in place of six and the two capacitors set by alterparam, with circuits at commit 1c26908, checkout at b4c66b8. settle_ns comes from frontend_post with its extractor, band and flat final value unchanged. The 1 % time and the overshoot are read by the script from the stopped last hold against the same final value.

.. image:: window.png

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 40

   * - cc_boost_n (fF)
     - cc_boost_p (fF)
     - settle_ns, 0.05 %
     - 1 % (ns)
     - Overshoot (%)
     - Notes
   * - 3
     - 3
     - 12.76
     - 8.31
     - 0.001
     -  
   * - 12
     - 3
     - 12.76
     - 8.30
     - 0.001
     -  
   * - 50
     - 3
     - 12.76
     - 8.27
     - 0.001
     -  
   * - 200
     - 3
     - 12.45
     - 8.10
     - 0.001
     -  
   * - 800
     - 3
     - 14.84
     - 7.60
     - 0.188
     -  
   * - 3
     - 50
     - 12.86
     - 8.31
     - 0.001
     -  
   * - 12
     - 50
     - 12.86
     - 8.31
     - 0.001
     -  
   * - 50
     - 50
     - 12.85
     - 8.27
     - 0.001
     -  
   * - 200
     - 50
     - 12.51
     - 8.11
     - 0.001
     -  
   * - 800
     - 50
     - 14.89
     - 7.60
     - 0.182
     -  
   * - 3
     - 200
     - 13.06
     - 8.33
     - 0.001
     -  
   * - 12
     - 200
     - 13.05
     - 8.32
     - 0.001
     -  
   * - 50
     - 200
     - 13.00
     - 8.29
     - 0.001
     -  
   * - 200
     - 200
     - 12.62
     - 8.13
     - 0.001
     - today's values
   * - 800
     - 200
     - 14.73
     - 7.62
     - 0.176
     -  
   * - 3
     - 800
     - 13.31
     - 8.51
     - 0.001
     -  
   * - 12
     - 800
     - 13.30
     - 8.50
     - 0.001
     -  
   * - 50
     - 800
     - 13.24
     - 8.47
     - 0.001
     -  
   * - 200
     - 800
     - 12.94
     - 8.32
     - 0.001
     -  
   * - 800
     - 800
     - 14.65
     - 7.75
     - 0.138
     -  

0 of 20 runs gave no settle_ns.
