loops_true_op, attempt 2: fixed starting levels on the loop-break pairs
=======================================================================

Stepping from zero meets a fold at ff_cold (attempt 1), so this attempt
starts the search near the right branch instead. The five opened loops are
the high-impedance part of the bench: the booster outputs, the CMFB control
and the two booster common-mode controls. These are also the nodes that sit
at a rail in the latched state (the startup_latched bench starts from it).

Change
  On top of attempt 1 (``itl2=1000``), both sides of every break pair got a
  nodeset at its level in the true tt operating point of attempt 1::

    .nodeset v(bn_dp)=0.608 v(bn_gp)=0.608 v(bn_dn)=0.608 v(bn_gn)=0.608
    .nodeset v(bp_dp)=0.565 v(bp_gp)=0.565 v(bp_dn)=0.565 v(bp_gn)=0.565
    .nodeset v(cm_d)=0.692 v(cm_g)=0.692
    .nodeset v(bncm_d)=0.779 v(bncm_g)=0.779 v(bpcm_d)=0.298 v(bpcm_g)=0.298

Runs
  ``signoff sim signoff/clearsettle.toml loops --corner tt`` and the same at
  ff_cold, extracted core, on top of commit 9b1c1cb. Before them, single
  ``op`` decks with the same netlist compared sets of nodesets taken from the
  tt operating point at all five corners.

Figures
  In the single ``op`` decks the loop-break set with six-digit levels reached
  a true operating point at all five corners. The same levels on the driver
  side alone, or with the inputs and outputs added, fell back at ff_cold, and
  the inputs and outputs alone fell back at tt and ff_cold. The full bench
  with the levels rounded to millivolts gave:

  =================  =======  ==========  ============  ===============
  Figure             tt base  tt attempt  ff_cold base  ff_cold attempt
  =================  =======  ==========  ============  ===============
  fallbacks          12       3           29            24 (stopped)
  cmfb_pm_deg        77.889   76.696      72.988        40.405
  cmfb_track_pm_deg  92.488   78.074      84.593        40.405
  boostn_pm_deg      61.541   61.502      57.677        57.639
  boostp_pm_deg      65.126   65.106      60.827        60.831
  boostn_cm_pm_deg   86.972   88.273      76.429        77.040
  boostp_cm_pm_deg   56.145   58.689      47.359        47.992
  cmfb_sense_ratio   0.89319  0.8932      0.8723        not reached
  dda_tail_vds_mv    263.02   263.02      308.96        not reached
  =================  =======  ==========  ============  ===============

  At tt both gmin methods failed at 18 of the 19 operating points, and
  source stepping finished 15 of those. One fallback was the first booster_n run,
  whose margin still equals that of attempt 1 within 0.002 degrees, and the
  other two were in the sensing runs. The ff_cold run
  was stopped in its DC sweeps after 24 fallbacks in 18 analyses. There the
  CMFB loop in track read 40.4 degrees at 8.6 MHz, below its 45 degree limit,
  because its two AC runs again solved different operating points. The
  margin is not a property of the circuit, and it shows how far a mixed
  probe pair can move a figure.

Outcome
  Not kept. Which search converges depends on the starting levels down to
  the last digit, and one set of tt levels does not serve ff_cold, where the
  booster_p outputs sit 0.16 V higher.
