Corners
=======

.. Written by scripts/corners.tcl (make corners) from the runs below; do not edit.

The whole front-end was run in the frontend bench over every combination of process (tt, ss, ff, sf, fs), supply (1.08 and 1.32 V) and temperature (-40 and 85 C), on the schematic, with circuits at commit adcaaab, checkout at bb5ce33. The passives follow the devices as in the locked corners (wcs with ss, bcs with ff, typical otherwise), and the crossings document covers the other pairings. Each case is a corner of the configuration that the script writes into build/corners, run with signoff sim.

The result column lists every row of the frontend bench that is not met at that case, among the rows that hold at every corner (function, settle, settle_stretch, cm_error, reset). Power is judged at tt alone (at most 5 mW) and is given for reference. A missing figure means that the bench did not produce it, with the reason the run gave.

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
     - 0.084
     - 11.40
     - 2.519
     - -5.22
     - all rows met
   * - tt_1v08_85c
     - tt
     - 1.08
     - 85
     - typical
     - 0.163
     - 13.86
     - 2.502
     - -2.76
     - all rows met
   * - tt_1v32_m40c
     - tt
     - 1.32
     - -40
     - typical
     - 0.048
     - 11.13
     - 3.188
     - -4.68
     - all rows met
   * - tt_1v32_85c
     - tt
     - 1.32
     - 85
     - typical
     - 0.098
     - 13.47
     - 3.160
     - -1.70
     - all rows met
   * - ss_1v08_m40c
     - ss
     - 1.08
     - -40
     - wcs
     - 0.089
     - 11.99
     - 2.495
     - -6.27
     - all rows met
   * - ss_1v08_85c
     - ss
     - 1.08
     - 85
     - wcs
     - 0.166
     - 14.59
     - 2.479
     - -4.25
     - all rows met
   * - ss_1v32_m40c
     - ss
     - 1.32
     - -40
     - wcs
     - 0.043
     - 11.71
     - 3.163
     - -5.50
     - all rows met
   * - ss_1v32_85c
     - ss
     - 1.32
     - 85
     - wcs
     - 0.092
     - 14.22
     - 3.135
     - -2.86
     - all rows met
   * - ff_1v08_m40c
     - ff
     - 1.08
     - -40
     - bcs
     - 0.080
     - 10.82
     - 2.545
     - -4.61
     - all rows met
   * - ff_1v08_85c
     - ff
     - 1.08
     - 85
     - bcs
     - 0.164
     - 13.14
     - 2.527
     - -1.47
     - all rows met
   * - ff_1v32_m40c
     - ff
     - 1.32
     - -40
     - bcs
     - 0.052
     - 10.55
     - 3.215
     - -3.74
     - all rows met
   * - ff_1v32_85c
     - ff
     - 1.32
     - 85
     - bcs
     - 0.105
     - 12.70
     - 3.192
     - -0.40
     - all rows met
   * - sf_1v08_m40c
     - sf
     - 1.08
     - -40
     - typical
     - 0.086
     - 11.55
     - 2.525
     - -5.07
     - all rows met
   * - sf_1v08_85c
     - sf
     - 1.08
     - 85
     - typical
     - 0.164
     - 13.97
     - 2.506
     - -2.82
     - all rows met
   * - sf_1v32_m40c
     - sf
     - 1.32
     - -40
     - typical
     - 0.048
     - 11.26
     - 3.193
     - -4.64
     - all rows met
   * - sf_1v32_85c
     - sf
     - 1.32
     - 85
     - typical
     - 0.098
     - 13.59
     - 3.164
     - -1.65
     - all rows met
   * - fs_1v08_m40c
     - fs
     - 1.08
     - -40
     - typical
     - 0.080
     - 11.26
     - 2.514
     - -5.28
     - all rows met
   * - fs_1v08_85c
     - fs
     - 1.08
     - 85
     - typical
     - 0.160
     - 13.75
     - 2.497
     - -2.81
     - all rows met
   * - fs_1v32_m40c
     - fs
     - 1.32
     - -40
     - typical
     - 0.046
     - 11.01
     - 3.184
     - -4.63
     - all rows met
   * - fs_1v32_85c
     - fs
     - 1.32
     - 85
     - typical
     - 0.096
     - 13.36
     - 3.157
     - -1.71
     - all rows met

0 of 22 runs have a row that is not met or a figure missing. No frontend row is missed at any case.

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

The front-end's own untrimmed offset is the held differential output for a zero input, from the offset bench (held_offset_mv): the hold network of track_hold sampled at 20 ns and read over 55 to 60 ns of its hold, with the same samples and seeds. It holds the OTA's offset times (Cs + Cp)/Cs and the charge-injection mismatch of S1, S3 and S2, and is referred to the output, where one LSB is 0.977 mV.

.. list-table::
   :header-rows: 1
   :widths: 10 8 8 8 50

   * - Corner
     - Sigma (mV)
     - Mean (mV)
     - Worst (mV)
     - Samples (mV)
   * - tt
     - 1.509
     - -0.180
     - 3.444
     - 1.455, 0.516, -1.046, 0.944, -0.263, 0.126, -3.444, 0.874, 0.797, -1.760
   * - ss_1v08_85c
     - 1.430
     - -0.070
     - 3.071
     - 1.622, 0.320, -1.303, 0.836, -0.047, 0.127, -3.071, 1.280, 0.798, -1.265
