Booster compensation window
===========================

.. Written by scripts/window.tcl (make window) from the runs below; do not edit.

The boosters' compensation capacitors (cc_boost_n of booster_n and cc_boost_p of booster_p, both passed down from ota_core) set where each booster's loop crosses over. With a large capacitor the booster is slower than the hold loop, and its pole-zero doublet leaves a slow tail that stretches the 0.05 % settling time well beyond the 1 % time. With a small one the booster crosses near the main amplifier's non-dominant pole, and the pair that forms there rings. Today's values are 50 fF each.

Over the grid, settle_ns runs from 4.22 ns (cc_boost_n 200 fF, cc_boost_p 3 fF) to 8.19 ns (cc_boost_n 200 fF, cc_boost_p 800 fF), and today's values give 4.55 ns. The slow end shows the doublet: the largest capacitors add a tail that the 1 % time does not see. At the small end, 3 fF on both boosters gives 4.33 ns with 0.012 % overshoot against 0.007 % today, so no ringing pair appears within the grid. 3 fF is close to the smallest MIM capacitor that the kit allows (1.14 um a side by rule MIM.a, about 2 fF), so the ringing end of the window can't be reached with these capacitors at tt.

Each point is a short variant of the frontend bench at tt on the schematic, written by the script from benches/frontend.sp with four samples in place of six and the two capacitors set by alterparam, with circuits at commit cd05cd8, checkout at 0ad5a7f. settle_ns comes from frontend_post with its extractor, band and flat final value unchanged. The 1 % time and the overshoot are read by the script from the stopped last hold against the same final value.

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
     - 4.33
     - 2.33
     - 0.012
     -  
   * - 12
     - 3
     - 4.42
     - 2.39
     - 0.007
     -  
   * - 50
     - 3
     - 4.52
     - 2.51
     - 0.007
     -  
   * - 200
     - 3
     - 4.22
     - 2.21
     - 0.007
     -  
   * - 800
     - 3
     - 5.79
     - 2.50
     - 0.079
     -  
   * - 3
     - 50
     - 4.35
     - 2.32
     - 0.013
     -  
   * - 12
     - 50
     - 4.46
     - 2.37
     - 0.007
     -  
   * - 50
     - 50
     - 4.55
     - 2.50
     - 0.007
     - today's values
   * - 200
     - 50
     - 4.23
     - 2.23
     - 0.007
     -  
   * - 800
     - 50
     - 5.88
     - 2.51
     - 0.083
     -  
   * - 3
     - 200
     - 4.41
     - 2.34
     - 0.011
     -  
   * - 12
     - 200
     - 4.55
     - 2.40
     - 0.007
     -  
   * - 50
     - 200
     - 4.71
     - 2.54
     - 0.007
     -  
   * - 200
     - 200
     - 4.42
     - 2.31
     - 0.008
     -  
   * - 800
     - 200
     - 6.04
     - 2.57
     - 0.082
     -  
   * - 3
     - 800
     - 8.10
     - 3.08
     - 0.007
     -  
   * - 12
     - 800
     - 7.99
     - 2.98
     - 0.007
     -  
   * - 50
     - 800
     - 7.90
     - 2.74
     - 0.007
     -  
   * - 200
     - 800
     - 8.19
     - 2.54
     - 0.008
     -  
   * - 800
     - 800
     - 5.75
     - 2.78
     - 0.008
     -  

0 of 20 runs gave no settle_ns.
