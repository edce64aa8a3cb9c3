Corners
=======

.. Written by scripts/corners.tcl (make corners) from the runs below; do not edit.

The whole front-end was run in the frontend bench over every combination of process (tt, ss, ff, sf, fs), supply (1.08 and 1.32 V) and temperature (-40 and 85 C), on the schematic, with circuits at commit cd05cd8, checkout at d6e70eb. The passives follow the devices as in the locked corners (wcs with ss, bcs with ff, typical otherwise), and the crossings document covers the other pairings. Each case is a corner of the configuration that the script writes into build/corners, run with signoff sim.

The result column lists every row of the frontend bench that is not met at that case, among the rows that hold at every corner (function, settle, settle_stretch, cm_error, reset, cascode_min). Power is judged at tt alone (at most 5 mW) and is given for reference. A missing figure means that the bench did not produce it, with the reason the run gave.

.. list-table::
   :header-rows: 1
   :widths: 12 6 6 6 7 8 7 7 7 34

   * - Case
     - Process
     - Supply (V)
     - Temp (C)
     - Passives
     - Held error (LSB)
     - Settle (ns)
     - Power (mW)
     - CM error (mV)
     - Result
   * - tt_1v08_m40c
     - tt
     - 1.08
     - -40
     - typical
     - 0.070
     - 4.29
     - 1.936
     - 2.71
     - cascode_min missed 8.3 %
   * - tt_1v08_85c
     - tt
     - 1.08
     - 85
     - typical
     - 0.265
     - 5.38
     - 1.950
     - 2.32
     - cascode_min missed 13.5 %
   * - tt_1v32_m40c
     - tt
     - 1.32
     - -40
     - typical
     - 0.025
     - 3.91
     - 2.450
     - 4.16
     - cascode_min missed 7 %
   * - tt_1v32_85c
     - tt
     - 1.32
     - 85
     - typical
     - 0.081
     - 5.00
     - 2.469
     - 5.13
     - cascode_min missed 11 %
   * - ss_1v08_m40c
     - ss
     - 1.08
     - -40
     - wcs
     - 0.066
     - 4.54
     - 1.919
     - 2.30
     - cascode_min missed 6.7 %
   * - ss_1v08_85c
     - ss
     - 1.08
     - 85
     - wcs
     - 0.238
     - 5.55
     - 1.923
     - 0.35
     - cascode_min missed 12.1 %
   * - ss_1v32_m40c
     - ss
     - 1.32
     - -40
     - wcs
     - 0.043
     - 4.06
     - 2.426
     - 3.26
     - cascode_min missed 5.7 %
   * - ss_1v32_85c
     - ss
     - 1.32
     - 85
     - wcs
     - 0.055
     - 5.07
     - 2.439
     - 3.61
     - cascode_min missed 10.1 %
   * - ff_1v08_m40c
     - ff
     - 1.08
     - -40
     - bcs
     - 0.087
     - 4.05
     - 1.958
     - 3.49
     - cascode_min missed 9.1 %
   * - ff_1v08_85c
     - ff
     - 1.08
     - 85
     - bcs
     - 0.287
     - 5.49
     - 1.979
     - 4.95
     - cascode_min missed 14.2 %
   * - ff_1v32_m40c
     - ff
     - 1.32
     - -40
     - bcs
     - 0.008
     - 3.82
     - 2.480
     - 5.63
     - cascode_min missed 7.6 %
   * - ff_1v32_85c
     - ff
     - 1.32
     - 85
     - bcs
     - 0.113
     - 5.12
     - 2.508
     - 7.91
     - cascode_min missed 11.1 %
   * - sf_1v08_m40c
     - sf
     - 1.08
     - -40
     - typical
     - 0.085
     - 4.35
     - 1.937
     - 2.82
     - cascode_min missed 8.2 %
   * - sf_1v08_85c
     - sf
     - 1.08
     - 85
     - typical
     - 0.268
     - 5.45
     - 1.950
     - 2.67
     - cascode_min missed 13.7 %
   * - sf_1v32_m40c
     - sf
     - 1.32
     - -40
     - typical
     - 0.021
     - 3.95
     - 2.451
     - 4.18
     - cascode_min missed 6.8 %
   * - sf_1v32_85c
     - sf
     - 1.32
     - 85
     - typical
     - 0.085
     - 5.03
     - 2.469
     - 5.53
     - cascode_min missed 10.9 %
   * - fs_1v08_m40c
     - fs
     - 1.08
     - -40
     - typical
     - 0.057
     - 4.17
     - 1.936
     - 2.36
     - cascode_min missed 8 %
   * - fs_1v08_85c
     - fs
     - 1.08
     - 85
     - typical
     - 0.253
     - 5.30
     - 1.949
     - 1.84
     - cascode_min missed 13.2 %
   * - fs_1v32_m40c
     - fs
     - 1.32
     - -40
     - typical
     - 0.033
     - 3.86
     - 2.449
     - 4.18
     - cascode_min missed 6.9 %
   * - fs_1v32_85c
     - fs
     - 1.32
     - 85
     - typical
     - 0.076
     - 4.95
     - 2.469
     - 4.92
     - cascode_min missed 10.8 %

21 of 22 runs have a row that is not met or a figure missing. cascode_min is missed at 20 of 20 cases. 

Offset over mismatch
--------------------

The untrimmed offset is taken from the ota_dc bench (offset_mv, the input-referred offset of ota_core with its bias generator, open loop), which resolves it directly. The held error of a zero input in the frontend would need a long run for each seed and mixes the offset with charge injection. Each corner ran 10 samples with signoff's fixed seeds. The second corner is ff_1v08_85c, the case with the largest held error above.

The DC gain of the same samples is given beside the offset.

.. list-table::
   :header-rows: 1
   :widths: 10 8 8 8 16 40

   * - Corner
     - Sigma (mV)
     - Mean (mV)
     - Worst (mV)
     - DC gain (dB)
     - Samples (mV)
   * - tt
     - 0.706
     - -0.282
     - 1.393
     - 74.6 to 77.2
     - -0.473, -0.564, -1.393, -0.455, -1.161, 0.622, 0.236, 0.692, 0.209, -0.532
   * - ff_1v08_85c
     - 1.110
     - -0.318
     - 2.089
     - 67.8 to 70.3, below the 72 dB of dc_gain_mismatch
     - -0.363, -0.067, -2.089, -0.586, -1.764, 0.435, 1.369, 0.846, 0.197, -1.152
