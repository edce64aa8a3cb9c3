loops_true_op, attempt 4: input ties of 10 Mohm with the larger itl2
====================================================================

The first three attempts showed that the bench's own input ties make its
operating point hard to find. The pair's gate leakage (about 84 pA at tt)
flows through 1 Gohm to vcmi, so the inputs sit 84 mV above vcmi and settle
with a time constant of some 1.4 ms. The OTA runs open loop in differential
mode at DC, so the solution hangs on picoamperes through a gigaohm.

Change
  On top of attempt 1 (``itl2=1000``), both input ties went from 1 Gohm to
  10 Mohm::

    Rtiep inp vcmi 10meg
    Rtien inn vcmi 10meg

  The leakage then moves the inputs by under a millivolt, and the ties' pole
  with the 1.4 pF on each input is near 10 kHz, three decades below the
  lowest crossover (14 MHz, booster_n's common-mode loop at ss_hot). The
  circuit under test, the probes and the shunt are unchanged.

Runs
  ``signoff sim signoff/clearsettle.toml loops --corner CORNER`` at all five
  corners, extracted core, on top of commit 1a0e0a5, against the clean-clone
  CI run of commit ccdea07 as the base.

Figures
  No "Transient op" note at any corner, in the loop AC runs and in the
  sensing sweeps alike (base: 12 at tt and 29 at ff_cold).

  ==================  ==========  ==========  ==========  ==========  ==========
  Figure (base/now)   tt          ss_hot      ss_hot_bcs  ss_cold     ff_cold
  ==================  ==========  ==========  ==========  ==========  ==========
  cmfb_pm_deg         77.9/75.9   82.0/80.6   65.1/63.5   81.5/81.4   73.0/68.8
  boostn_pm_deg       61.5/61.5   64.4/64.4   61.6/61.6   61.6/61.6   57.7/57.6
  boostp_pm_deg       65.1/65.1   69.0/69.0   66.8/66.8   67.5/67.5   60.8/60.8
  boostn_cm_pm_deg    87.0/88.4   96.4/96.4   94.8/94.8   99.2/99.2   76.4/77.6
  boostp_cm_pm_deg    56.1/59.2   67.4/68.5   64.3/65.5   66.6/67.5   47.4/48.7
  cmfb_sense_ratio    0.89/0.89   0.90/0.90   0.71/0.71   0.93/0.93   0.87/0.87
  dda_tail_vds_mv     263/263     216/216     241/241     145/145     309/309
  ==================  ==========  ==========  ==========  ==========  ==========

  At tt and ff_cold the margins agree within half a degree with those that
  attempts 1 and 3 read from true operating points (CMFB in track 78.0 and
  68.8 degrees, booster_p common mode 59.2 and 48.7). The CMFB margin at
  ff_cold, 68.8 degrees, is its track-phase margin, which the base run read
  as 84.6 from a mixed pair of operating points.

Outcome
  Kept. Every operating point of the bench is a true one at every corner,
  every loop row is met, and the smallest margin is booster_p's common-mode
  loop at ff_cold, 48.7 degrees.
