Corners
=======

.. Written by scripts/corners.tcl (make corners) from the runs below; do not edit.

The whole front-end was run in the frontend bench over every combination of process (tt, ss, ff, sf, fs), supply (1.08 and 1.32 V) and temperature (-40 and 85 C), on the schematic, with circuits at commit 1c26908, checkout at b4c66b8. The passives follow the devices as in the locked corners (wcs with ss, bcs with ff, typical otherwise), and the crossings document covers the other pairings. Each case is a corner of the configuration that the script writes into build/corners, run with signoff sim.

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
     - 0.086
     - 11.48
     - 2.518
     - -5.93
     - cascode_min missed 8.9 %
   * - tt_1v08_85c
     - tt
     - 1.08
     - 85
     - typical
     - 0.166
     - 13.97
     - 2.500
     - -3.36
     - cascode_min missed 13.6 %
   * - tt_1v32_m40c
     - tt
     - 1.32
     - -40
     - typical
     - 0.047
     - 11.20
     - 3.186
     - -5.43
     - cascode_min missed 7.4 %
   * - tt_1v32_85c
     - tt
     - 1.32
     - 85
     - typical
     - 0.098
     - 13.57
     - 3.157
     - -2.38
     - cascode_min missed 12.4 %
   * - ss_1v08_m40c
     - ss
     - 1.08
     - -40
     - wcs
     - 0.094
     - 12.08
     - 2.494
     - -7.04
     - cascode_min missed 7.1 %
   * - ss_1v08_85c
     - ss
     - 1.08
     - 85
     - wcs
     - 0.171
     - 14.75
     - 2.478
     - -4.85
     - cascode_min missed 11.6 %
   * - ss_1v32_m40c
     - ss
     - 1.32
     - -40
     - wcs
     - 0.043
     - 11.79
     - 3.161
     - -6.33
     - cascode_min missed 5.5 %
   * - ss_1v32_85c
     - ss
     - 1.32
     - 85
     - wcs
     - 0.093
     - 14.31
     - 3.133
     - -3.52
     - cascode_min missed 10.5 %
   * - ff_1v08_m40c
     - ff
     - 1.08
     - -40
     - bcs
     - 0.080
     - 10.90
     - 2.543
     - -5.26
     - cascode_min missed 10.4 %
   * - ff_1v08_85c
     - ff
     - 1.08
     - 85
     - bcs
     - 0.166
     - 13.25
     - 2.525
     - -2.12
     - cascode_min missed 15.4 %
   * - ff_1v32_m40c
     - ff
     - 1.32
     - -40
     - bcs
     - 0.051
     - 10.62
     - 3.213
     - -4.40
     - cascode_min missed 9 %
   * - ff_1v32_85c
     - ff
     - 1.32
     - 85
     - bcs
     - 0.105
     - 12.80
     - 3.188
     - -1.18
     - cascode_min missed 14.1 %
   * - sf_1v08_m40c
     - sf
     - 1.08
     - -40
     - typical
     - 0.089
     - 11.63
     - 2.524
     - -5.88
     - cascode_min missed 9.1 %
   * - sf_1v08_85c
     - sf
     - 1.08
     - 85
     - typical
     - 0.167
     - 14.06
     - 2.504
     - -3.59
     - cascode_min missed 13.9 %
   * - sf_1v32_m40c
     - sf
     - 1.32
     - -40
     - typical
     - 0.047
     - 11.31
     - 3.189
     - -5.51
     - cascode_min missed 7.4 %
   * - sf_1v32_85c
     - sf
     - 1.32
     - 85
     - typical
     - 0.098
     - 13.66
     - 3.161
     - -2.56
     - cascode_min missed 12.5 %
   * - fs_1v08_m40c
     - fs
     - 1.08
     - -40
     - typical
     - 0.081
     - 11.35
     - 2.514
     - -5.94
     - cascode_min missed 8.4 %
   * - fs_1v08_85c
     - fs
     - 1.08
     - 85
     - typical
     - 0.162
     - 13.87
     - 2.497
     - -3.31
     - cascode_min missed 13.1 %
   * - fs_1v32_m40c
     - fs
     - 1.32
     - -40
     - typical
     - 0.046
     - 11.09
     - 3.182
     - -5.31
     - cascode_min missed 7.1 %
   * - fs_1v32_85c
     - fs
     - 1.32
     - 85
     - typical
     - 0.096
     - 13.47
     - 3.155
     - -2.26
     - cascode_min missed 12.1 %

20 of 22 runs have a row that is not met or a figure missing. cascode_min is missed at 20 of 20 cases. 

Offset over mismatch
--------------------

The untrimmed offset is taken from the ota_dc bench (offset_mv, the input-referred offset of ota_core with its bias generator, open loop), which resolves it directly. The held error of a zero input in the frontend would need a long run for each seed and mixes the offset with charge injection. Each corner ran 10 samples with signoff's fixed seeds. The second corner is ss_1v08_85c, the case with the largest held error above.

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
     - 1.062
     - -0.035
     - 2.084
     - 81.3 to 82.7
     - 0.589, 1.417, 0.240, 1.453, -0.410, -0.240, -0.344, -2.084, 0.007, -0.975
   * - ss_1v08_85c
     - 1.032
     - -0.037
     - 1.707
     - 76.6 to 78.2
     - 0.642, 1.464, 0.081, 1.446, -0.456, -0.113, -0.719, -1.707, 0.123, -1.129
